# ============================================================================
# in_pair.tcl  --  common-centroid amplifier input pair
# ============================================================================

# ----------------------------------------------------------------------------
# Geometry (um)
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
    variable ring_width 0.6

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
}

# ----------------------------------------------------------------------------
# Drawing primitives
# ----------------------------------------------------------------------------

namespace eval in_pair {
    proc rect {layer x1 y1 x2 y2} {
        set xl [expr {min($x1, $x2)}]
        set xh [expr {max($x1, $x2)}]
        set yl [expr {min($y1, $y2)}]
        set yh [expr {max($y1, $y2)}]
        box values [format %.3fum $xl] [format %.3fum $yl] \
                   [format %.3fum $xh] [format %.3fum $yh]
        paint $layer
    }

    # A rectangle in row coordinates: t is the distance from the channel
    # edge of the row into the row, negative toward the channel.
    proc row_rect {layer side x1 t1 x2 t2} {
        variable channel
        set y1 [expr {$side * ($channel + $t1)}]
        set y2 [expr {$side * ($channel + $t2)}]
        rect $layer $x1 $y1 $x2 $y2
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

    proc via1_at {x y} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
}

# ----------------------------------------------------------------------------
# Matched rows
# ----------------------------------------------------------------------------

namespace eval in_pair {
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
                via1_at $x $y_bus
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Dummies, substrate ring and metal3 lines
# ----------------------------------------------------------------------------

namespace eval in_pair {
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
        set lo [expr {min($g1, $g2)}]
        set hi [expr {max($g1, $g2)}]
        row_rect pc    $side [expr {$lo + 0.1}] -0.435 [expr {$hi - 0.1}] -0.265

        foreach x [list $inner $x_far] {
            sd_contact $side $x 0
            row_rect li $side [expr {$x - 0.085}] -0.435 [expr {$x + 0.085}] 0
        }
        row_rect li $side [expr {$inner - $direction * 0.085}] -0.435 $ring_li -0.265
    }

    # Tap ring on its centre line, each layer as a band of its own half width
    proc ring {x1 y1 x2 y2} {
        foreach {layer h} {psd 0.3 psc 0.085 li 0.205 mcon 0.085 m1 0.2} {
            rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y2 + $h}]
            rect $layer [expr {$x2 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
            rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y1 + $h}]
            rect $layer [expr {$x1 - $h}] [expr {$y2 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
        }
    }
}

# ----------------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------------

namespace eval in_pair {
    proc draw {folder} {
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
        box values 0 0 0 0

        set half   [expr {$strip / 2}]
        set right  [array_right]
        set middle [expr {$right / 2}]
        set left_dummy  [expr {-$strip - $dummy_gap}]
        set right_dummy [expr {$right + $strip + $dummy_gap}]
        set outer [expr {$strip + $dummy_gap + 2 * $strip + $length + $ring_gap + 0.3}]
        set ring_x1 [expr {-$outer}]
        set ring_x2 [expr {$right + $outer}]
        set ring_y  [expr {$channel + $width + $ring_gap + 0.3}]

        # Rows and dummies
        foreach {pattern side} $rows {
            row $pattern $side
            dummy $side $left_dummy -1 $ring_x1
            dummy $side $right_dummy 1 $ring_x2
        }
        ring $ring_x1 -$ring_y $ring_x2 $ring_y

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

        # Gate buses
        dict for {net span} $buses {
            lassign $span y1 y2
            rect m2 -$half $y1 [expr {$right + $half}] $y2
        }

        # Ports
        dict for {net span} $buses {
            lassign $span y1 y2
            box values [format %.3fum -$half] [format %.3fum $y1] \
                       [format %.3fum [expr {-$half + 0.8}]] [format %.3fum $y2]
            label $net center m2
            port make
        }
        foreach net {fp fn tail} {
            set x [lindex [dict get $line_x $net] 0]
            box values [format %.3fum [expr {$x - $line_width / 2}]] [format %.3fum -1.0] \
                       [format %.3fum [expr {$x + $line_width / 2}]] [format %.3fum 1.0]
            label $net center m3
            port make
        }
        box values [format %.3fum [expr {$ring_x1 - 0.2}]] [format %.3fum -1.0] \
                   [format %.3fum [expr {$ring_x1 + 0.2}]] [format %.3fum 1.0]
        label vss center m1
        port make

        select top cell
        file mkdir $folder
        gds write [file join $folder in_pair.gds]
    }
}

# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

namespace eval in_pair {
    variable folder build/layout
    if {[info exists ::env(LAYOUT_DIR)] && $::env(LAYOUT_DIR) ne ""} {
        set folder $::env(LAYOUT_DIR)
    }
    draw $folder
}
quit -noprompt
