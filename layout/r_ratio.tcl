# ============================================================================
# r_ratio.tcl  --  interdigitated res_high_po ratio array
# ============================================================================

namespace eval r_ratio {

    # ------------------------------------------------------------------------
    # Unit and array geometry (um)
    # ------------------------------------------------------------------------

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

    proc box_um {x1 y1 x2 y2} {
        box values [format %.3fum $x1] [format %.3fum $y1] \
                   [format %.3fum $x2] [format %.3fum $y2]
    }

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
    # Drawing
    # ------------------------------------------------------------------------

    proc unit {x} {
        variable width
        variable body
        variable head
        set half [expr {$width / 2}]
        box_um [expr {$x - $half}] 0 [expr {$x + $half}] $body
        paint ppolyres
        foreach {y1 y2} [list -$head 0 $body [expr {$body + $head}]] {
            box_um [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
            paint xpc
            box_um [expr {$x - $half + 0.08}] [expr {$y1 + 0.085}] \
                   [expr {$x + $half - 0.08}] [expr {$y2 - 0.085}]
            paint viali
            box_um [expr {$x - $half + 0.05}] [expr {$y1 + 0.025}] \
                   [expr {$x + $half - 0.05}] [expr {$y2 - 0.025}]
            paint metal1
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
            box_um $a $b $c $d
            paint psd
            paint locali
            paint metal1
        }
        foreach {inset size type} {0.2 0.35 psc 0.75 0.45 viali} {
            set i2 [expr {$inset + $size}]
            set strips [list \
                [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $i2}] \
                [expr {$x1 + $inset}] [expr {$y2 - $i2}] [expr {$x2 - $inset}] [expr {$y2 - $inset}] \
                [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x1 + $i2}] [expr {$y2 - $inset}] \
                [expr {$x2 - $i2}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]]
            foreach {a b c d} $strips {
                box_um $a $b $c $d
                paint $type
            }
        }
    }

    proc via {x y} {
        variable track
        set half [expr {$track / 2}]
        box_um [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        paint via1
    }

    proc draw {folder} {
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

        # Units
        for {set slot 0} {$slot < $slots} {incr slot} {
            unit [expr {$slot * $pitch}]
        }

        # Substrate ring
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
            box_um $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
            paint metal2
            foreach slot $members {
                set x [expr {$slot * $pitch}]
                box_um [expr {$x - $stub / 2}] [expr {min($pad, $y - $half)}] \
                       [expr {$x + $stub / 2}] [expr {max($pad, $y + $half)}]
                paint metal1
                via $x $y
            }
            if {$net eq "vss"} {
                via [expr {$left + $ring / 2}] $y
                via [expr {$right - $ring / 2}] $y
            }
            if {$net in $ports} {
                box_um $left [expr {$y - $half}] [expr {$left + $track}] [expr {$y + $half}]
                label $net center metal2
                port make
            }
        }

        # Ground label on the ring
        box_um $left $floor [expr {$left + $ring}] [expr {$floor + $ring}]
        label vss center metal1
        port make

        select top cell
        file mkdir $folder
        gds write [file join $folder r_ratio.gds]
    }
}

# ----------------------------------------------------------------------------
# Top level
# ----------------------------------------------------------------------------

namespace eval r_ratio {
    variable folder build/layout
    if {[info exists ::env(LAYOUT_DIR)] && $::env(LAYOUT_DIR) ne ""} {
        set folder $::env(LAYOUT_DIR)
    }
    draw $folder
}
quit -noprompt
