# ============================================================================
# core.tcl  --  drawn leaves of the DTMOST core
# ============================================================================

# ----------------------------------------------------------------------------
# Shared helpers (um)
# ----------------------------------------------------------------------------

# Box from two corners in either order, painted on every layer listed
proc rect {layers x1 y1 x2 y2} {
    box values [format %.3fum [expr {min($x1, $x2)}]] [format %.3fum [expr {min($y1, $y2)}]] \
               [format %.3fum [expr {max($x1, $x2)}]] [format %.3fum [expr {max($y1, $y2)}]]
    foreach layer $layers {
        paint $layer
    }
}

proc square {layers x y size} {
    set half [expr {$size / 2.0}]
    rect $layers [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Substrate tap ring on its centre line
proc tap_ring {x1 y1 x2 y2} {
    foreach {layer h} {psd 0.3 psc 0.085 li 0.205 mcon 0.085 m1 0.2} {
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
    }
}

proc pin {net layer x1 y1 x2 y2} {
    rect {} $x1 $y1 $x2 $y2
    label $net center $layer
    port make
}

proc write_cell {cell folder} {
    select top cell
    file mkdir $folder
    gds write [file join $folder $cell.gds]
}

# ----------------------------------------------------------------------------
# DTMOST pair array (dt_pair)
# ----------------------------------------------------------------------------

namespace eval dt_pair {
    # Kit generator output, measured from its drawing: finger pitch is
    # L + 0.29, strips are 0.23 wide metal1 over the finger width, gate pads
    # sit 0.205 above the strips and the guard ring's li 0.745 above them.
    variable strip       0.23
    variable pad_gap     0.205
    variable ring_li     0.745
    variable ring_li_top 0.915
    variable ring_half_x 0.655

    # Device sizes, as in the schematic
    variable unit {w 16 l 2 nf 8}
    variable twin {w 1 l 4 nf 2}

    variable pitch_x   22.0
    variable pitch_y   20.5
    variable track     0.6
    variable strap     1.2
    variable via_pad   0.44
    variable via_cut   0.26

    # Track offsets from a row centre, and strap centres left of the array
    variable slots  {vss {0} a {-2.5 2.5} c {-5 5}}
    variable straps {a 56.5 c 58.5 vss 60.5}

    variable twin_x 68.0
    variable twin_y {10.25 30.75}

    variable tap_x 75.5
    variable tap_y 52.0

    # ------------------------------------------------------------------------
    # Vias and strips
    # ------------------------------------------------------------------------

    proc via1 {x y} {
        variable via_pad
        variable via_cut
        square {metal1 metal2} $x $y $via_pad
        square via1 $x $y $via_cut
    }

    proc via2 {x y} {
        variable track
        variable strap
        square metal2 $x $y $track
        square metal3 $x $y $strap
        square via2 $x $y 0.32
    }

    # Strip centres of a device drawn about the origin
    proc strips {device} {
        set pitch [expr {[dict get $device l] + 0.29}]
        set nf [dict get $device nf]
        set list {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend list [expr {($k - $nf / 2.0) * $pitch}]
        }
        return $list
    }

    proc half_x {device} {
        return [expr {[dict get $device nf] / 2.0 * ([dict get $device l] + 0.29)}]
    }

    # ------------------------------------------------------------------------
    # Device cells
    # ------------------------------------------------------------------------

    # One device from the kit generator, in its own n-well with an n-tap
    # ring, plus a metal1 frame that ties gates, drains and ring together.
    # A dummy also ties its sources to the frame.
    proc device_cell {name device dummy} {
        variable strip
        variable pad_gap
        variable ring_li
        variable ring_li_top
        variable ring_half_x

        load $name -silent
        box values 0 0 0 0
        set params [dict merge [sky130::sky130_fd_pr__pfet_01v8_defaults] $device {m 1 guard 1}]
        sky130::sky130_fd_pr__pfet_01v8_draw $params

        set hw [expr {[dict get $device w] / 2.0}]
        set hx [expr {[half_x $device] + $ring_half_x}]
        set hc [half_x $device]
        set hs [expr {$strip / 2.0}]
        foreach side {1 -1} {
            # Frame over gate pads and ring, 0.06 past the ring's contacts
            rect metal1 -$hx [expr {$side * ($hw + $pad_gap)}] $hx [expr {$side * ($hw + $ring_li_top + 0.06)}]
            rect viali -$hc [expr {$side * ($hw + $ring_li)}] $hc [expr {$side * ($hw + $ring_li_top)}]

            set k 0
            foreach x [strips $device] {
                if {$dummy || $k % 2 == 0} {
                    rect metal1 [expr {$x - $hs}] [expr {$side * $hw}] \
                                [expr {$x + $hs}] [expr {$side * ($hw + $pad_gap)}]
                }
                incr k
            }
        }
    }

    # ------------------------------------------------------------------------
    # Array and wiring
    # ------------------------------------------------------------------------

    # DT1 in the centre, the eight DT2 units on the ring around it and
    # dummies on the outer ring
    proc role {i j} {
        set di [expr {abs($i - 2)}]
        set dj [expr {abs($j - 2)}]
        if {$di == 0 && $dj == 0} {return a}
        if {$di <= 1 && $dj <= 1} {return c}
        return dummy
    }

    proc place {cell x y} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }

    proc row_nets {j} {
        set nets {vss}
        if {$j >= 1 && $j <= 3} {lappend nets c}
        if {$j == 2} {lappend nets a}
        return $nets
    }

    proc draw {} {
        variable unit
        variable twin
        variable pitch_x
        variable pitch_y
        variable track
        variable strap
        variable slots
        variable straps
        variable twin_x
        variable twin_y
        variable tap_x
        variable tap_y
        variable pad_gap
        variable ring_li_top

        device_cell dt_pair_unit $unit 0
        device_cell dt_pair_dummy $unit 1
        device_cell dt_pair_twin $twin 0

        load dt_pair -silent
        set strips [strips $unit]
        set ht [expr {$track / 2.0}]

        # Units
        for {set j 0} {$j < 5} {incr j} {
            for {set i 0} {$i < 5} {incr i} {
                set x [expr {($i - 2) * $pitch_x}]
                set y [expr {($j - 2) * $pitch_y}]
                set net [role $i $j]
                place [expr {$net eq "dummy" ? "dt_pair_dummy" : "dt_pair_unit"}] $x $y
                set k 0
                foreach offset $strips {
                    set strip_net [expr {$k % 2 == 0 ? "vss" : $net}]
                    if {$strip_net ne "dummy"} {
                        foreach dy [dict get $slots $strip_net] {
                            via1 [expr {$x + $offset}] [expr {$y + $dy}]
                        }
                    }
                    incr k
                }
            }
        }

        # Row tracks on metal2, ending on their own straps
        for {set j 0} {$j < 5} {incr j} {
            set y [expr {($j - 2) * $pitch_y}]
            foreach net [row_nets $j] {
                set end [dict get $straps $net]
                foreach dy [dict get $slots $net] {
                    set yt [expr {$y + $dy}]
                    rect metal2 -$end [expr {$yt - $ht}] $end [expr {$yt + $ht}]
                    via2 -$end $yt
                    via2 $end $yt
                }
            }
        }

        # Replica twins, mirrored on both sides, with vss taken from the top
        # of the frame
        set tx [lindex [strips $twin] end]
        set twin_vss [expr {[dict get $twin w] / 2.0 + ($pad_gap + $ring_li_top + 0.06) / 2.0}]
        foreach side {-1 1} {
            foreach ty $twin_y {
                foreach sy {-1 1} {
                    set x [expr {$side * $twin_x}]
                    set y [expr {$sy * $ty}]
                    place dt_pair_twin $x $y
                    set cx [expr {$side * [dict get $straps c]}]
                    via1 $x $y
                    rect metal2 $x [expr {$y - $ht}] $cx [expr {$y + $ht}]
                    via2 $cx $y
                    set vx [expr {$side * [dict get $straps vss]}]
                    set fx [expr {$x - $side * $tx}]
                    set yv [expr {$y + $twin_vss}]
                    via1 $fx $yv
                    rect metal2 $fx [expr {$yv - $ht}] $vx [expr {$yv + $ht}]
                    via2 $vx $yv
                }
            }
        }

        # Straps on metal3
        set hs [expr {$strap / 2.0}]
        foreach net {a c vss} {
            set top 0
            for {set j 0} {$j < 5} {incr j} {
                if {$net in [row_nets $j]} {
                    set top [expr {max($top, abs($j - 2) * $pitch_y + [lindex [dict get $slots $net] end])}]
                }
            }
            if {$net ne "a"} {
                set top [expr {max($top, [lindex $twin_y end] + $twin_vss)}]
            }
            set top [expr {$top + $hs}]
            foreach side {-1 1} {
                set x [expr {$side * [dict get $straps $net]}]
                rect metal3 [expr {$x - $hs}] -$top [expr {$x + $hs}] $top
            }
        }

        # Substrate tap ring, tied to vss at both sides
        tap_ring -$tap_x -$tap_y $tap_x $tap_y
        set vss [dict get $straps vss]
        foreach side {-1 1} {
            set x [expr {$side * $tap_x}]
            via1 $x 0
            rect metal2 $x -$ht [expr {$side * $vss}] $ht
        }

        # Ports on the left straps
        foreach net {a c vss} {
            set x [expr {-[dict get $straps $net]}]
            pin $net metal3 [expr {$x - $hs}] -0.5 [expr {$x + $hs}] 0.5
        }
    }
}

# ----------------------------------------------------------------------------
# Resistor ratio array (r_ratio)
# ----------------------------------------------------------------------------

namespace eval r_ratio {
    # Magic extracts res_high_po L as the drawn body plus 0.16 um, so a body
    # of 54.27 um gives the schematic's L = 54.43 um.
    variable width      2.0
    variable body       54.27
    variable head       2.16
    variable pitch      3.0
    variable dummies    2
    variable track      0.4
    variable track_step 0.9
    variable stub       1.0
    variable ring       1.4
    variable clearance  2.0

    variable counts {R1 4 R2A 40 R2B 40 R3 18}
    variable ends   {R1 {b c} R2A {a vss} R2B {b vss} R3 {vref vss}}
    variable ports  {a b c vref}

    # ------------------------------------------------------------------------
    # Matching pattern
    # ------------------------------------------------------------------------

    # Each resistor spreads half of its units evenly over one half of the
    # row, and the other half is the mirror image, so every resistor has its
    # centroid at the centre of the row.
    proc pattern {} {
        variable counts
        variable dummies
        set total 0
        foreach {name count} $counts {
            incr total [expr {$count / 2}]
        }
        set places {}
        foreach {name count} $counts {
            set units [expr {$count / 2}]
            for {set k 0} {$k < $units} {incr k} {
                lappend places [list [expr {($k + 0.5) * $total / $units}] $name]
            }
        }
        set half [lmap place [lsort -real -index 0 $places] {lindex $place 1}]
        set row [lrepeat $dummies D]
        lappend row {*}$half {*}[lreverse $half] {*}[lrepeat $dummies D]
        return $row
    }

    # ------------------------------------------------------------------------
    # Connections at the heads
    # ------------------------------------------------------------------------

    # Returns {side net slots} for every group of heads that is joined. A
    # chain enters its first unit at the top and alternates, so with an even
    # count both of its ends are at the top.
    proc nets {row} {
        variable counts
        variable ends
        set nets {}
        set heads {}
        foreach {name count} $counts {
            set slots [lsearch -all $row $name]
            lassign [dict get $ends $name] first last
            set side top
            for {set i 0} {$i < [llength $slots] - 1} {incr i} {
                set side [expr {$side eq "top" ? "bottom" : "top"}]
                lappend nets [list $side $name [lrange $slots $i [expr {$i + 1}]]]
            }
            set side [expr {$side eq "top" ? "bottom" : "top"}]
            dict lappend heads $first [list top [lindex $slots 0]]
            dict lappend heads $last [list $side [lindex $slots end]]
        }
        foreach slot [lsearch -all $row D] {
            dict lappend heads vss [list top $slot] [list bottom $slot]
        }
        dict for {net list} $heads {
            foreach side {top bottom} {
                set slots {}
                foreach item $list {
                    if {[lindex $item 0] eq $side} {
                        lappend slots [lindex $item 1]
                    }
                }
                if {[llength $slots] > 0} {
                    lappend nets [list $side $net [lsort -integer $slots]]
                }
            }
        }
        return $nets
    }

    # ------------------------------------------------------------------------
    # Track assignment
    # ------------------------------------------------------------------------

    # Port tracks run to the left edge, and vss runs across the whole array
    # to meet the ring on both sides. Spans are packed on the fewest tracks.
    proc tracks {nets slots} {
        variable ports
        set spans {}
        foreach item $nets {
            lassign $item side net members
            set lo [tcl::mathfunc::min {*}$members]
            set hi [tcl::mathfunc::max {*}$members]
            if {$net eq "vss"} {
                set lo -1
                set hi $slots
            } elseif {$net in $ports} {
                set lo -1
            }
            lappend spans [list $side $net $members $lo $hi]
        }
        set placed {}
        set count {}
        foreach side {top bottom} {
            set last {}
            set list [lsearch -all -inline -index 0 $spans $side]
            foreach span [lsort -integer -index 3 [lsort -integer -decreasing -index 4 $list]] {
                lassign $span - net members lo hi
                set track 0
                while {$track < [llength $last] && [lindex $last $track] >= $lo} {
                    incr track
                }
                if {$track == [llength $last]} {
                    lappend last $hi
                } else {
                    lset last $track $hi
                }
                lappend placed [list $side $net $members $lo $hi $track]
            }
            dict set count $side [llength $last]
        }
        return [list $placed $count]
    }

    # ------------------------------------------------------------------------
    # Units and ring
    # ------------------------------------------------------------------------

    proc unit {x} {
        variable width
        variable body
        variable head
        set half [expr {$width / 2}]
        rect ppolyres [expr {$x - $half}] 0 [expr {$x + $half}] $body
        foreach {y1 y2} [list -$head 0 $body [expr {$body + $head}]] {
            rect xpc [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            rect viali [expr {$x - $half + 0.08}] [expr {$y1 + 0.085}] \
                       [expr {$x + $half - 0.08}] [expr {$y2 - 0.085}]
            rect metal1 [expr {$x - $half + 0.05}] [expr {$y1 + 0.025}] \
                        [expr {$x + $half - 0.05}] [expr {$y2 - 0.025}]
        }
    }

    # Substrate tap ring
    proc ring {x1 y1 x2 y2} {
        variable ring
        set w $ring
        set strips [list \
            $x1 $y1 $x2 [expr {$y1 + $w}] \
            $x1 [expr {$y2 - $w}] $x2 $y2 \
            $x1 $y1 [expr {$x1 + $w}] $y2 \
            [expr {$x2 - $w}] $y1 $x2 $y2]
        foreach {a b c d} $strips {
            rect {psd locali metal1} $a $b $c $d
        }
        foreach {inset size type} {0.2 0.35 psc 0.75 0.45 viali} {
            set i2 [expr {$inset + $size}]
            set strips [list \
                [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $i2}] \
                [expr {$x1 + $inset}] [expr {$y2 - $i2}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] \
                [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $i2}] [expr {$y2 - $inset}] \
                [expr {$x2 - $i2}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
            foreach {a b c d} $strips {
                rect $type $a $b $c $d
            }
        }
    }

    # ------------------------------------------------------------------------
    # Cell
    # ------------------------------------------------------------------------

    proc draw {} {
        variable pitch
        variable body
        variable head
        variable width
        variable track
        variable track_step
        variable stub
        variable ring
        variable clearance
        variable ports

        set row [pattern]
        set slots [llength $row]
        lassign [tracks [nets $row] $slots] placed count

        set half    [expr {$track / 2}]
        set top     [expr {$body + $head + $clearance / 2}]
        set bottom  [expr {-$head - $clearance / 2}]
        set left    [expr {-$width / 2 - $clearance - $ring}]
        set right   [expr {($slots - 1) * $pitch + $width / 2 + $clearance + $ring}]
        set ceiling [expr {$top + ([dict get $count top] - 1) * $track_step + $half + $clearance / 2 + $ring}]
        set floor   [expr {$bottom - ([dict get $count bottom] - 1) * $track_step - $half - $clearance / 2 - $ring}]

        load r_ratio -silent

        # Units and ring
        for {set slot 0} {$slot < $slots} {incr slot} {
            unit [expr {$slot * $pitch}]
        }
        ring $left $floor $right $ceiling

        # Straps and port tracks
        foreach item $placed {
            lassign $item side net members lo hi track_index
            if {$side eq "top"} {
                set y [expr {$top + $track_index * $track_step}]
                set pad [expr {$body + $head - 0.1}]
            } else {
                set y [expr {$bottom - $track_index * $track_step}]
                set pad [expr {-$head + 0.1}]
            }
            set x1 [expr {$lo < 0 ? $left : $lo * $pitch - $half - 0.1}]
            set x2 [expr {$hi >= $slots ? $right : $hi * $pitch + $half + 0.1}]
            rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            foreach slot $members {
                set x [expr {$slot * $pitch}]
                rect metal1 [expr {$x - $stub / 2}] [expr {min($pad, $y - $half)}] \
                            [expr {$x + $stub / 2}] [expr {max($pad, $y + $half)}]
                square via1 $x $y $track
            }
            if {$net eq "vss"} {
                square via1 [expr {$left + $ring / 2}] $y $track
                square via1 [expr {$right - $ring / 2}] $y $track
            }
            if {$net in $ports} {
                pin $net metal2 $left [expr {$y - $half}] [expr {$left + $track}] [expr {$y + $half}]
            }
        }

        # Ground label on the ring
        pin vss metal1 $left $floor [expr {$left + $ring}] [expr {$floor + $ring}]
    }
}

# ----------------------------------------------------------------------------
# Amplifier input quad (in_pair)
# ----------------------------------------------------------------------------

namespace eval in_pair {
    variable length     5.0
    variable width      10.0
    variable strip      0.29
    variable pitch      5.29
    variable fingers    5
    variable channel    2.5
    variable dummy_gap  0.5
    variable ring_gap   1.0

    # Each letter is half a device (five fingers). Units of one side meet at
    # a shared drain or a shared tail strip, so every row is one diffusion.
    variable rows {ABBA 1 BAAB -1}
    variable drains {A fp B fn}
    variable gates  {A inp B inn}

    # Strap places in the row, measured from the channel edge. The second row
    # takes the mirror image with fp and fn exchanged.
    variable straps {1 {tail 0.5 2.5 fn 4.0 6.0 fp 7.5 9.5}
                    -1 {tail 0.5 2.5 fp 4.0 6.0 fn 7.5 9.5}}

    # Gate buses in the channel
    variable buses {inp {0.5 1.3} inn {-1.3 -0.5}}

    # Vertical metal3 lines at each end of the array, counted from the inside
    variable lines      {fn tail fp}
    variable line_width 0.8
    variable line_pitch 1.3
    variable line_inset 1.6

    # ------------------------------------------------------------------------
    # Row coordinates
    # ------------------------------------------------------------------------

    # A rectangle in row coordinates: t is the distance from the channel
    # edge of the row into the row, negative toward the channel.
    proc row_rect {layer side x1 t1 x2 t2} {
        variable channel
        rect $layer $x1 [expr {$side * ($channel + $t1)}] $x2 [expr {$side * ($channel + $t2)}]
    }

    proc strip_x {k} {
        variable pitch
        return [expr {$k * $pitch}]
    }

    proc array_right {} {
        variable fingers
        return [strip_x [expr {4 * $fingers}]]
    }

    # Diffusion contact strip with li and metal1 over it
    proc sd_contact {side x metal} {
        variable width
        row_rect ndc $side [expr {$x - 0.085}] 0.06 [expr {$x + 0.085}] [expr {$width - 0.06}]
        row_rect li  $side [expr {$x - 0.085}] -0.02 [expr {$x + 0.085}] [expr {$width + 0.02}]
        if {$metal} {
            row_rect mcon $side [expr {$x - 0.085}] 0.3 [expr {$x + 0.085}] [expr {$width - 0.3}]
            row_rect m1   $side [expr {$x - 0.2}] 0.2 [expr {$x + 0.2}] [expr {$width - 0.2}]
        }
    }

    # ------------------------------------------------------------------------
    # Matched rows
    # ------------------------------------------------------------------------

    # Net of strip k: odd strips are the common tail, even strips the drain
    # of the unit that holds gate k (the last strip belongs to the last unit).
    proc strip_net {pattern k} {
        variable fingers
        variable drains
        if {$k % 2} {
            return tail
        }
        set unit [expr {min($k, 4 * $fingers - 1) / $fingers}]
        return [dict get $drains [string index $pattern $unit]]
    }

    proc row {pattern side} {
        variable length
        variable width
        variable strip
        variable pitch
        variable fingers
        variable straps
        variable buses
        variable gates
        variable channel

        set gate_count [expr {4 * $fingers}]
        set right [array_right]
        set half [expr {$strip / 2}]

        # Diffusion and gate fingers
        row_rect ndiff $side -$half 0 [expr {$right + $half}] $width
        for {set g 0} {$g < $gate_count} {incr g} {
            set x1 [expr {[strip_x $g] + $half}]
            set x2 [expr {$x1 + $length}]
            row_rect nfet $side $x1 0 $x2 $width
            row_rect poly $side $x1 $width $x2 [expr {$width + 0.13}]
            row_rect poly $side $x1 -0.6 $x2 0
        }

        # Source and drain strips onto their straps
        set places [dict get $straps $side]
        for {set k 0} {$k <= $gate_count} {incr k} {
            set x [strip_x $k]
            sd_contact $side $x 1
            set net [strip_net $pattern $k]
            foreach {name t1 t2} $places {
                if {$name eq $net} {
                    row_rect via1 $side [expr {$x - 0.13}] [expr {$t1 + 0.2}] \
                                        [expr {$x + 0.13}] [expr {$t2 - 0.2}]
                }
            }
        }

        # Gate combs, one for each run of units of the same side
        set unit 0
        foreach run [regexp -all -inline {A+|B+} $pattern] {
            set first [expr {$unit * $fingers}]
            incr unit [string length $run]
            set last [expr {$unit * $fingers - 1}]
            set x1 [expr {[strip_x $first] + $half}]
            set x2 [expr {[strip_x $last] + $half + $length}]
            row_rect poly $side $x1 -0.6 $x2 -0.1
            row_rect pc   $side [expr {$x1 + 0.1}] -0.435 [expr {$x2 - 0.1}] -0.265
            row_rect li   $side [expr {$x1 + 0.02}] -0.435 [expr {$x2 - 0.02}] -0.265
            row_rect mcon $side [expr {$x1 + 0.3}] -0.435 [expr {$x2 - 0.3}] -0.265
            row_rect m1   $side [expr {$x1 + 0.2}] -0.5 [expr {$x2 - 0.2}] -0.2

            # Stubs down to the gate bus. Stubs that cross the other bus
            # are set apart from those of the other row.
            set letter [string index $run 0]
            set bus [dict get $buses [dict get $gates $letter]]
            set y_bus [expr {([lindex $bus 0] + [lindex $bus 1]) / 2}]
            set centre [expr {($x1 + $x2) / 2}]
            if {[string length $run] == 1} {
                set stubs [list $centre]
            } else {
                set shift [expr {($side > 0 ? 3 : 2) * $pitch}]
                set stubs [list [expr {$centre - $shift}] [expr {$centre + $shift}]]
            }
            set y_comb [expr {$side * ($channel - 0.2)}]
            foreach x $stubs {
                rect m1 [expr {$x - 0.3}] $y_comb [expr {$x + 0.3}] [expr {$y_bus - 0.4 * $side}]
                square via1 $x $y_bus 0.26
            }
        }
    }

    # ------------------------------------------------------------------------
    # Dummies
    # ------------------------------------------------------------------------

    # One-finger dummy with its own diffusion, every terminal on vss. The li
    # bar that ties gate and strips runs on to the ring.
    proc dummy {side inner direction ring_li} {
        variable length
        variable width
        variable strip
        set half [expr {$strip / 2}]
        set far  [expr {$inner + $direction * ($half + $length + $strip)}]
        set g1   [expr {$inner + $direction * $half}]
        set g2   [expr {$inner + $direction * ($half + $length)}]
        set x_far [expr {$inner + $direction * ($strip + $length)}]

        row_rect ndiff $side [expr {$inner - $direction * $half}] 0 $far $width
        row_rect nfet  $side $g1 0 $g2 $width
        row_rect poly  $side $g1 $width $g2 [expr {$width + 0.13}]
        row_rect poly  $side $g1 -0.6 $g2 0
        row_rect pc    $side [expr {min($g1, $g2) + 0.1}] -0.435 [expr {max($g1, $g2) - 0.1}] -0.265

        foreach x [list $inner $x_far] {
            sd_contact $side $x 0
            row_rect li $side [expr {$x - 0.085}] -0.435 [expr {$x + 0.085}] 0
        }
        row_rect li $side [expr {$inner - $direction * 0.085}] -0.435 $ring_li -0.265
    }

    # ------------------------------------------------------------------------
    # Cell
    # ------------------------------------------------------------------------

    proc draw {} {
        variable rows
        variable width
        variable strip
        variable channel
        variable length
        variable dummy_gap
        variable ring_gap
        variable straps
        variable buses
        variable lines
        variable line_width
        variable line_pitch
        variable line_inset

        load in_pair -silent

        set half   [expr {$strip / 2}]
        set right  [array_right]
        set left_dummy  [expr {-$strip - $dummy_gap}]
        set right_dummy [expr {$right + $strip + $dummy_gap}]
        set outer [expr {$strip + $dummy_gap + 2 * $strip + $length + $ring_gap + 0.3}]
        set ring_x1 [expr {-$outer}]
        set ring_x2 [expr {$right + $outer}]
        set ring_y  [expr {$channel + $width + $ring_gap + 0.3}]

        # Rows, dummies and ring
        foreach {pattern side} $rows {
            row $pattern $side
            dummy $side $left_dummy -1 $ring_x1
            dummy $side $right_dummy 1 $ring_x2
        }
        tap_ring $ring_x1 -$ring_y $ring_x2 $ring_y

        # Metal3 lines at both ends, and the straps that reach them
        set line_x {}
        set k 0
        foreach net $lines {
            set offset [expr {$line_inset + $k * $line_pitch}]
            dict lappend line_x $net [expr {-$offset}] [expr {$right + $offset}]
            incr k
        }
        set strap_x1 [expr {-$line_inset - ([llength $lines] - 1) * $line_pitch - $line_width}]
        set strap_x2 [expr {$right - $strap_x1}]
        set line_top [expr {$channel + $width}]
        dict for {net places} $line_x {
            foreach x $places {
                rect m3 [expr {$x - $line_width / 2}] -$line_top [expr {$x + $line_width / 2}] $line_top
            }
        }
        foreach {pattern side} $rows {
            foreach {net t1 t2} [dict get $straps $side] {
                row_rect m2 $side $strap_x1 $t1 $strap_x2 $t2
                foreach x [dict get $line_x $net] {
                    row_rect via2 $side [expr {$x - 0.2}] [expr {$t1 + 0.3}] \
                                        [expr {$x + 0.2}] [expr {$t2 - 0.3}]
                }
            }
        }

        # Gate buses and their ports
        dict for {net span} $buses {
            lassign $span y1 y2
            rect m2 -$half $y1 [expr {$right + $half}] $y2
            pin $net m2 -$half $y1 [expr {-$half + 0.8}] $y2
        }

        # Other ports
        foreach net {fp fn tail} {
            set x [lindex [dict get $line_x $net] 0]
            pin $net m3 [expr {$x - $line_width / 2}] -1.0 [expr {$x + $line_width / 2}] 1.0
        }
        pin vss m1 [expr {$ring_x1 - 0.2}] -1.0 [expr {$ring_x1 + 0.2}] 1.0
    }
}

# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

set folder build/layout
if {[info exists ::env(LAYOUT_DIR)] && $::env(LAYOUT_DIR) ne ""} {
    set folder $::env(LAYOUT_DIR)
}
foreach cell {dt_pair r_ratio in_pair} {
    ${cell}::draw
    write_cell $cell $folder
}
quit -noprompt
