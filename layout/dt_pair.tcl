# ============================================================================
# dt_pair.tcl  --  common-centroid DTMOST pair array
# ============================================================================

# ----------------------------------------------------------------------------
# Geometry (um)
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
    variable well_x      0.835
    variable well_y      1.095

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

    variable tap_x    75.5
    variable tap_y    52.0
    variable tap_diff 0.6
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

namespace eval dt_pair {
    proc rect {x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    }

    proc square {x y size} {
        set h [expr {$size / 2.0}]
        rect [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    proc via1 {x y} {
        variable via_pad
        variable via_cut
        square $x $y $via_pad
        paint metal1
        paint metal2
        square $x $y $via_cut
        paint via1
    }

    proc via2 {x y} {
        variable track
        variable strap
        square $x $y $track
        paint metal2
        square $x $y $strap
        paint metal3
        square $x $y 0.32
        paint via2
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
        set pitch [expr {[dict get $device l] + 0.29}]
        return [expr {[dict get $device nf] / 2.0 * $pitch}]
    }
}

# ----------------------------------------------------------------------------
# Device cells
# ----------------------------------------------------------------------------

namespace eval dt_pair {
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
        set hs [expr {$strip / 2.0}]
        foreach side {1 -1} {
            # Frame over gate pads and ring, 0.06 past the ring's contacts
            set y1 [expr {$side * ($hw + $pad_gap)}]
            set y2 [expr {$side * ($hw + $ring_li_top + 0.06)}]
            rect -$hx [expr {min($y1, $y2)}] $hx [expr {max($y1, $y2)}]
            paint metal1
            set y1 [expr {$side * ($hw + $ring_li)}]
            set y2 [expr {$side * ($hw + $ring_li_top)}]
            set hc [half_x $device]
            rect -$hc [expr {min($y1, $y2)}] $hc [expr {max($y1, $y2)}]
            paint viali

            set k 0
            foreach x [strips $device] {
                if {$dummy || $k % 2 == 0} {
                    set y1 [expr {$side * $hw}]
                    set y2 [expr {$side * ($hw + $pad_gap)}]
                    rect [expr {$x - $hs}] [expr {min($y1, $y2)}] [expr {$x + $hs}] [expr {max($y1, $y2)}]
                    paint metal1
                }
                incr k
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Array and wiring
# ----------------------------------------------------------------------------

namespace eval dt_pair {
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

    proc draw {folder} {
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
        variable tap_diff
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
                    rect -$end [expr {$yt - $ht}] $end [expr {$yt + $ht}]
                    paint metal2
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
                    rect [expr {min($x, $cx)}] [expr {$y - $ht}] [expr {max($x, $cx)}] [expr {$y + $ht}]
                    paint metal2
                    via2 $cx $y
                    set vx [expr {$side * [dict get $straps vss]}]
                    set fx [expr {$x - $side * $tx}]
                    set yv [expr {$y + $twin_vss}]
                    via1 $fx $yv
                    rect [expr {min($fx, $vx)}] [expr {$yv - $ht}] [expr {max($fx, $vx)}] [expr {$yv + $ht}]
                    paint metal2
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
                rect [expr {$x - $hs}] -$top [expr {$x + $hs}] $top
                paint metal3
            }
        }

        # Substrate tap ring, tied to vss at both sides
        set hd [expr {$tap_diff / 2.0}]
        foreach {x1 y1 x2 y2} [list -$tap_x -$tap_y $tap_x -$tap_y  -$tap_x $tap_y $tap_x $tap_y \
                                    -$tap_x -$tap_y -$tap_x $tap_y  $tap_x -$tap_y $tap_x $tap_y] {
            rect [expr {$x1 - $hd}] [expr {$y1 - $hd}] [expr {$x2 + $hd}] [expr {$y2 + $hd}]
            paint psd
            rect [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
            paint li
            paint metal1
            rect [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
            paint psc
            paint viali
        }
        set vss [dict get $straps vss]
        foreach side {-1 1} {
            set x [expr {$side * $tap_x}]
            via1 $x 0
            rect [expr {min($x, $side * $vss)}] -$ht [expr {max($x, $side * $vss)}] $ht
            paint metal2
        }

        # Ports on the left straps
        foreach net {a c vss} {
            set x [expr {-[dict get $straps $net]}]
            rect [expr {$x - $hs}] -0.5 [expr {$x + $hs}] 0.5
            label $net center metal3
            port make
        }

        select top cell
        file mkdir $folder
        gds write [file join $folder dt_pair.gds]
    }
}

# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

namespace eval dt_pair {
    variable folder build/layout
    if {[info exists ::env(LAYOUT_DIR)] && $::env(LAYOUT_DIR) ne ""} {
        set folder $::env(LAYOUT_DIR)
    }
    draw $folder
}
quit -noprompt
