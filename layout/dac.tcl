set project [pwd]
set out_dir [file join $project build layout]
file mkdir $out_dir
cd $out_dir

# A stale dac.mag would be loaded with its generated subcells missing, which writes an
# empty GDS, so every run starts from a new cell.
file delete -force dac.mag
load dac -silent
units microns
snap internal
drc off

# HELPERS

proc um {value} {
    return [format %.3f $value]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 gets 0.32 um squares of metal 1 and metal 2, 0.03 um past its 0.26 um square.
proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

# Via2 sits on metal 2 that runs on by at least 0.185 um from its centre in one
# direction (via2.4a), and gets a 0.33 um square of metal 3 (met3.4).
proc via2 {x y} {
    square via2 $x $y 0.14
    square m3 $x $y 0.165
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m4 $x $y 0.2
}

# Metal 2 at x from a via1 at y0 up or down to a via2 at y1. Cuts of different levels
# never overlap anywhere in this cell, so no stacked contact is drawn.
proc riser {x y0 y1} {
    via1 $x $y0
    rect m2 [expr {$x - 0.16}] [expr {min($y0, $y1) - 0.2}] [expr {$x + 0.16}] [expr {max($y0, $y1) + 0.2}]
    via2 $x $y1
}

proc tap {kind x0 y0 x1 y1} {
    rect ${kind}sd $x0 $y0 $x1 $y1
    set horizontal [expr {$x1 - $x0 > $y1 - $y0}]
    foreach {layer inset half} [list ${kind}sc 0.2 0.085 li 0.1 0.17 mcon 0.2 0.085 m1 0.1 0.2] {
        if {$horizontal} {
            set middle [expr {($y0 + $y1) / 2.0}]
            rect $layer [expr {$x0 + $inset}] [expr {$middle - $half}] [expr {$x1 - $inset}] [expr {$middle + $half}]
        } else {
            set middle [expr {($x0 + $x1) / 2.0}]
            rect $layer [expr {$middle - $half}] [expr {$y0 + $inset}] [expr {$middle + $half}] [expr {$y1 - $inset}]
        }
    }
}

# Each generated device is made once and its first instance removed. Copies are placed
# with the device's own origin at (x, y), upside down for orientation v.
set defs {}
proc define {key type params} {
    global defs
    box values 0 0 0 0
    magic::gencell sky130::$type $key {*}$params
    dict set defs $key [instance list celldef $key]
    select cell $key
    delete
    select clear
}

proc place {key x y {orient ""}} {
    global defs
    box values 0 0 0 0
    getcell [dict get $defs $key] {*}$orient child 0 0 parent [um $x] [um $y]
    select clear
}

# Shapes already drawn on metal 1 to 4, each {net x0 y0 x1 y1}. Magic's spacing
# rules do not know nets, so a shape of the same net must touch or keep the spacing too.
set shapes {m1 {} m2 {} m3 {} m4 {}}
set spacing {m1 0.14 m2 0.14 m3 0.3 m4 0.3}
proc note {layer net x0 y0 x1 y1} {
    global shapes
    dict lappend shapes $layer [list $net [expr {min($x0, $x1)}] [expr {min($y0, $y1)}] \
        [expr {max($x0, $x1)}] [expr {max($y0, $y1)}]]
}

proc clear {layer net x0 y0 x1 y1} {
    global shapes spacing
    set space [dict get $spacing $layer]
    foreach shape [dict get $shapes $layer] {
        lassign $shape other a0 b0 a1 b1
        set gap [expr {max($a0 - $x1, $x0 - $a1, $b0 - $y1, $y0 - $b1)}]
        if {$gap >= $space - 1e-6} { continue }
        if {$other eq $net && $gap <= 0} { continue }
        return 0
    }
    return 1
}

proc draw {layer net x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    note $layer $net $x0 $y0 $x1 $y1
}

# DEVICES
define pair sky130_fd_pr__pfet_01v8 {w 1 l 4 nf 2 guard 0 topc 1 botc 0}
define stack sky130_fd_pr__pfet_01v8 {w 1.12 l 4 nf 4 guard 0 topc 1 botc 0}
define end_pair sky130_fd_pr__pfet_01v8 {w 1 l 4 nf 1 guard 0 topc 1 botc 0}
define end_stack sky130_fd_pr__pfet_01v8 {w 1.12 l 4 nf 1 guard 0 topc 1 botc 0}
foreach width {0.42 0.5 1 2} {
    define switch_$width sky130_fd_pr__pfet_01v8_lvt [list w $width l 0.35 nf 2 guard 0 topc 1 botc 1]
}
define driver_p sky130_fd_pr__pfet_01v8 {w 0.84 l 0.15 nf 2 guard 0 topc 1 botc 1}
define driver_n sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 2 guard 0 topc 1 botc 1}

set width_of {pair 1.0 stack 1.12}
set finger 4.29                              ;# strip pitch of the l = 4 fingers
set slot 9.14                                ;# pair diffusion of 8.87 um and 0.27 um spacing

# ARRAY PLAN
# Rows of the upper half from the top. A pair is two units on one generated device with
# their strips listed from the left, a stack is one fine unit (four segments in series)
# over two slots. vdd strips go to the channel rail, int strips stay inside the stack.
# Bit 5 fills the two outer rows, so that its sum node, whose wiring counts towards the
# output capacitance, needs one track in each half. Bit 4 sits on a checkerboard with
# the small coarse bits in the next two rows, and every fine unit in the six centre rows.
set upper_rows {
    {{pair vdd sum5 vdd} {pair vdd sum5 vdd} {pair vdd sum5 vdd} {pair vdd sum5 vdd}}
    {{pair vdd sum5 vdd} {pair vdd sum5 vdd} {pair vdd sum5 vdd} {pair vdd sum5 vdd}}
    {{pair vdd sum4 vdd} {pair vdd sum3 vdd} {pair vdd sum4 vdd} {pair vdd sum2 vdd}}
    {{pair vdd sum3 vdd} {pair vdd sum4 vdd} {pair sum1 vdd sum0} {pair vdd sum4 vdd}}
    {{pair vdd vdd vdd} {pair vdd vdd vdd} {stack vdd int int int iout_sig}}
    {{stack sum_test int int int vdd} {stack fsum2 int int int vdd}}
    {{stack fsum2 int int int vdd} {stack sum_test int int int vdd}}
    {{stack vdd int int int fsum1} {stack vdd int int int fsum0}}
}

# The lower half is the upper half turned by 180 degrees about the array centre, so every
# bit has its centroid there. Where the upper half holds a single unit (bit 0, the fine
# signal unit, fine bit 0) its image holds the coarse rounding unit, the fine rounding
# unit and the fifth test unit. Stacks keep the side of their drain: the units whose
# sum node reaches iout_sig at the zero trim have it on the right, next to the spines, and
# their neighbours across a channel have theirs at the far end, so no two drains meet.
set image {sum0 sum_rc iout_sig sum_rf fsum0 sum_test}
set lower_rows {}
foreach row [lreverse $upper_rows] {
    set mirrored {}
    foreach item [lreverse $row] {
        set strips [lmap net [lrange $item 1 end] {
            expr {[dict exists $image $net] ? [dict get $image $net] : $net}
        }]
        if {[lindex $item 0] eq "pair"} { set strips [lreverse $strips] }
        lappend mirrored [list [lindex $item 0] {*}$strips]
    }
    lappend lower_rows $mirrored
}

# The replica unit has no twin. It takes the dummy place at the right end of row 12, so
# that iout_rep leaves the array beside the spines as iout_sig does from row 5.
lset lower_rows 3 2 {pair vdd vdd iout_rep}
set dummy_row [lrepeat 4 {pair vdd vdd vdd}]
set rows [list $dummy_row {*}$upper_rows {*}$lower_rows $dummy_row]
set row_count [llength $rows]

# ROW HEIGHTS
# Rows alternate upside down (L, gates below) and upright (U, gates above), so each U row
# and the L row under it face one channel with the vdd rail and the sum tracks, and each
# L row and the U row under it share one vbp line. e is the diffusion edge on the channel
# side. Every channel holds an n-tap 0.27 um from both rows, which keeps the array within
# the 15 um of latch-up rule LU.3 and gives every row the same surroundings. Across a vbp
# line the poly heads keep 0.21 um.
proc row_width {row} {
    global width_of
    return [tcl::mathfunc::max {*}[lmap item $row {dict get $width_of [lindex $item 0]}]]
}

set edge {}
set e 0.0
for {set r 0} {$r < $row_count} {incr r} {
    if {$r > 0} {
        if {$r % 2 == 0} {
            set e [expr {$e - 0.95}]
        } else {
            set e [expr {$e - [row_width [lindex $rows [expr {$r - 1}]]] - [row_width [lindex $rows $r]] - 1.18}]
        }
    }
    lappend edge $e
}
set centre [expr {([lindex $edge 0] + [lindex $edge end]) / 2.0}]
set edge [lmap e $edge {expr {$e - $centre}}]
proc upright {r} { return [expr {$r % 2 == 1}] }

# COLUMNS
# Spines of the sum nodes right of the array, then the switches and their drivers. The
# nets whose capacitance reaches iout_sig at the zero trim have the first spines, so that
# their tracks end soonest.
set spine_order {sum5 fsum0 fsum1 sum_test fsum2 sum4 sum0 sum2 sum3 sum1 sum_rc sum_rf}
set spine_x {}
set index 0
foreach net $spine_order {
    dict set spine_x $net [expr {24.4 + 0.7 * $index}]
    incr index
}
set x_switch [expr {[dict get $spine_x [lindex $spine_order end]] + 1.7}]
dict set spine_x iout_sig [expr {$x_switch - 0.64}]
dict set spine_x iout_rep [expr {$x_switch + 0.64}]

set x_p [expr {$x_switch + 1.8}]
set x_n [expr {$x_p + 1.9}]
set x_port [expr {$x_n + 0.9}]
set well_right [expr {$x_p + 0.85}]

# ROWS
set end_x [expr {1.5 * $slot + 4.435 + 0.27 + 2.29}]
set ntap_left -24.0
set ntap_right 24.0
set strip_records {}                         ;# {net x row middle} of every strip on a track
set pads {}                                  ;# {x0 x1 y0 y1 active} of every gate, by row

for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $rows $r]
    set e [lindex $edge $r]
    set up [upright $r]
    set side [expr {$up ? 1 : -1}]
    set orient [expr {$up ? "" : "v"}]

    # items from the left, with the dummies at both ends
    set items {}
    lappend items [list end_[lindex $row 0 0] [expr {-$end_x}] vdd vdd]
    set index 0
    foreach item $row {
        set kind [lindex $item 0]
        if {$kind eq "pair"} {
            set x [expr {($index - 1.5) * $slot}]
            incr index
        } else {
            set x [expr {($index - 1.0) * $slot}]
            incr index 2
        }
        lappend items [list $kind $x {*}[lrange $item 1 end]]
    }
    lappend items [list end_[lindex $row end 0] $end_x vdd vdd]

    set row_pads {}
    foreach item $items {
        set strips [lassign $item key x]
        set kind [expr {[string match end_* $key] ? [string range $key 4 end] : $key}]
        set w [dict get $width_of $kind]
        set y0 [expr {$e + $side * ($w / 2.0 + 0.18)}]
        place $key $x $y0 $orient

        set count [llength $strips]
        set strip_xs {}
        set index 0
        foreach net $strips {
            set strip_x [expr {$x + ($index - ($count - 1) / 2.0) * $finger}]
            lappend strip_xs $strip_x
            note m1 $net [expr {$strip_x - 0.115}] $e [expr {$strip_x + 0.115}] [expr {$e + $side * $w}]
            if {$net eq "vdd"} {
                draw m1 vdd [expr {$strip_x - 0.115}] $e [expr {$strip_x + 0.115}] [expr {$e - $side * 0.475}]
            } elseif {$net ne "int"} {
                lappend strip_records [list $net $strip_x $r [expr {$e + $side * $w / 2.0}]]
            }
            incr index
        }

        # A finger between two vdd strips is a dummy. Its gate is tied to vdd through a
        # strip that it shares with no working finger, so that LVS drops it and it puts
        # no load on vbp.
        set band [list [expr {$e + $side * ($w + 0.205)}] [expr {$e + $side * ($w + 0.435)}]]
        for {set f 0} {$f < $count - 1} {incr f} {
            set left [lindex $strips $f]
            set right [lindex $strips [expr {$f + 1}]]
            set gate_x [expr {([lindex $strip_xs $f] + [lindex $strip_xs [expr {$f + 1}]]) / 2.0}]
            set active [expr {!($left eq "vdd" && $right eq "vdd")}]
            lappend row_pads [list [expr {$gate_x - 1.98}] [expr {$gate_x + 1.98}] {*}[lsort -real $band] $active]
        }
        set end_pad [expr {[string match end_* $key] || $r == 0 || $r == $row_count - 1}]
        for {set f 0} {$f < $count - 1} {incr f} {
            set active [lindex $row_pads end-[expr {$count - 2 - $f}] 4]
            if {$active || $end_pad} { continue }
            foreach s [list $f [expr {$f + 1}]] other [list [expr {$f - 1}] [expr {$f + 1}]] {
                if {$other < 0 || $other >= $count - 1 || ![lindex $row_pads end-[expr {$count - 2 - $other}] 4]} {
                    set strip_x [lindex $strip_xs $s]
                    rect m1 [expr {$strip_x - 0.3}] [expr {$e + $side * $w}] [expr {$strip_x + 0.3}] [lindex $band 1]
                    break
                }
            }
        }
        if {[string match end_* $key]} {
            set outer [expr {$x < 0 ? $ntap_left + 0.1 : $ntap_right - 0.1}]
            rect m1 $outer [lindex $band 0] [expr {$x < 0 ? $x + 1.98 : $x - 1.98}] [lindex $band 1]
        }
    }
    lappend pads $row_pads

    # n-tap on the channel side, whose metal 1 is the vdd rail of both rows
    set tap_right [expr {$r == 0 || $r == $row_count - 1 ? $well_right - 0.4 : $ntap_right}]
    tap n $ntap_left [expr {$e - $side * 0.27}] $tap_right [expr {$e - $side * 0.68}]
}

# VBP LINES
# Each L row shares a vbp line with the U row under it. The line covers both rows' gate
# contacts where every gate between the end dummies is a unit. Where one row holds a
# dummy, the line runs on the other row's contacts only and reaches the first row's unit
# gates with a tab each. The dummy rows get a line of their own at vdd.
set vbp_x [expr {1.5 * $slot + 4.435}]
set vbp_lines {}
for {set r 0} {$r < $row_count - 1} {incr r 2} {
    set below [expr {$r + 1}]
    set inner {}
    foreach row [list $r $below] {
        set row_inner [lrange [lindex $pads $row] 1 end-1]
        set all [expr {[llength [lsearch -all -index 4 $row_inner 0]] == 0}]
        lappend inner [list $row $row_inner $all]
    }
    lassign $inner upper lower
    if {$r == 0 || $below == $row_count - 1} {
        set dummy [expr {$r == 0 ? $r : $below}]
        set units [expr {$r == 0 ? $below : $r}]
        lassign [lindex $pads $dummy 0] x0 x1 y0 y1
        rect m1 [expr {$ntap_left + 0.1}] $y0 [expr {$ntap_right - 0.1}] $y1
        lassign [lindex $pads $units 1] x0 x1 y0 y1
        rect m1 [expr {-$vbp_x}] $y0 $vbp_x $y1
        lappend vbp_lines [expr {($y0 + $y1) / 2.0}]
    } elseif {[lindex $upper 2] && [lindex $lower 2]} {
        set y1 [tcl::mathfunc::min {*}[lmap pad [lindex $upper 1] {lindex $pad 3}]]
        set y0 [tcl::mathfunc::max {*}[lmap pad [lindex $lower 1] {lindex $pad 2}]]
        rect m1 [expr {-$vbp_x}] $y0 $vbp_x $y1
        lappend vbp_lines [expr {($y0 + $y1) / 2.0}]
    } else {
        if {[lindex $upper 2]} {
            lassign [list $upper $lower] full part
        } else {
            lassign [list $lower $upper] full part
        }
        lassign [lindex $full 1 0] x0 x1 y0 y1
        rect m1 [expr {-$vbp_x}] $y0 $vbp_x $y1
        lappend vbp_lines [expr {($y0 + $y1) / 2.0}]
        foreach pad [lindex $part 1] {
            lassign $pad x0 x1 p0 p1 active
            if {$active} { rect m1 $x0 [expr {min($p0, $y0)}] $x1 [expr {max($p1, $y1)}] }
        }
    }
}

# Magic makes the nitride poly cut of each generated device on its own, and where two
# rows' gate contacts meet across a vbp line the pieces leave notches under 0.27 um
# (npc.2). One cut over each boundary, given as a mask hint, closes them.
set npc_hints {}
for {set r 0} {$r < $row_count - 1} {incr r 2} {
    set tops {}
    set bottoms {}
    foreach row [list $r [expr {$r + 1}]] {
        set group {}
        foreach pad [concat [lrange [lindex $pads $row] 1 end-1] {{0 0 0 0 0}}] {
            lassign $pad x0 x1 y0 y1
            if {$row == $r} { lappend bottoms $y0 } elseif {$y1 != 0} { lappend tops $y1 }
            if {[llength $group] && ([lindex $group 2] != $y0 || [lindex $group 3] != $y1)} {
                lassign $group g0 g1 b0 b1
                lappend npc_hints [expr {$g0 - 0.1}] [expr {$b0 - 0.1}] [expr {$g1 + 0.1}] [expr {$b1 + 0.1}]
                set group {}
            }
            if {[llength $group]} {
                lset group 1 $x1
            } else {
                set group [list $x0 $x1 $y0 $y1]
            }
        }
    }
    set bottoms [lsearch -all -inline -not $bottoms 0]
    lappend npc_hints [expr {-$vbp_x - 0.1}] [tcl::mathfunc::min {*}$tops] [expr {$vbp_x + 0.1}] [tcl::mathfunc::max {*}$bottoms]
}

# vbp straps over the outer and inner gates of the array
foreach x [list [expr {-(1.5 * $slot + 2.145)}] [expr {-(0.5 * $slot + 2.145)}] \
        [expr {0.5 * $slot + 2.145}] [expr {1.5 * $slot + 2.145}]] {
    foreach y $vbp_lines { via1 $x $y }
    draw m2 vbp [expr {$x - 0.16}] [expr {[lindex $vbp_lines end] - 0.16}] [expr {$x + 0.16}] [expr {[lindex $vbp_lines 0] + 0.16}]
}

# SUM TRACKS
# Channel k lies between rows 2k - 1 and 2k. Its tracks spread over the two rows, each
# from its leftmost strip to the spine channel on the right.
set channels {}
foreach record $strip_records {
    lassign $record net x r
    set k [expr {($r + 1) / 2}]
    if {![dict exists $channels $k]} { dict set channels $k {} }
    if {[lsearch [dict get $channels $k] $net] < 0} { dict lappend channels $k $net }
}

# The nets whose capacitance reaches iout_sig at the zero trim run on metal 4, which lies
# further from the gates and rails than metal 3, and take the edges of their channel's
# band. The other tracks keep their distance from them, packed at 0.775 um. A net alone
# in its channel runs over its upper row rather than over the vdd rail.
set critical {iout_sig iout_rep sum5 fsum0 fsum1}
set track_y {}
dict for {k nets} $channels {
    set middle [expr {[lindex $edge [expr {2 * $k - 1}]] - 0.475}]
    set outer [lmap net $nets {expr {$net in $critical ? $net : [continue]}}]
    set inner [lmap net $nets {expr {$net in $critical ? [continue] : $net}}]
    set count [llength $nets]
    if {$count == 1} {
        dict set track_y $k,[lindex $nets 0] [expr {$middle + 1.0}]
        continue
    }
    if {[llength $outer] == 0} {
        set pitch [expr {min(1.2, 3.1 / ($count - 1))}]
        set first [expr {$middle - ($count - 1) / 2.0 * $pitch}]
    } elseif {[llength $outer] == 1} {
        set side [expr {$outer eq "iout_rep" ? 1 : -1}]
        dict set track_y $k,$outer [expr {$middle + $side * 1.55}]
        set pitch 0.775
        set first [expr {$side > 0 ? $middle - 1.55 : $middle + 1.55 - ([llength $inner] - 1) * $pitch}]
    } else {
        dict set track_y $k,[lindex $outer 0] [expr {$middle - 1.55}]
        dict set track_y $k,[lindex $outer 1] [expr {$middle + 1.55}]
        set pitch 0.775
        set first [expr {$middle - ([llength $inner] - 1) / 2.0 * $pitch}]
    }
    set index 0
    foreach net [expr {[llength $outer] ? $inner : $nets}] {
        dict set track_y $k,$net [expr {$first + $index * $pitch}]
        incr index
    }
}

# Stubs run on metal 2 from each drain strip to its track. Where another net's stub from
# the facing row already passes over the strip, the strip reaches sideways on metal 1
# over its own gate to a free column. Upright rows are routed first and keep their columns.
# A stub is only as wide as its vias (0.28 um), so that it stays inside the 0.29 um of
# contacted diffusion and puts no fringe on the gates beside it.
set track_start {}
foreach record [lsort -command {apply {{a b} {
        expr {[upright [lindex $b 2]] - [upright [lindex $a 2]]}}}} $strip_records] {
    lassign $record net x r middle
    set k [expr {($r + 1) / 2}]
    set y [dict get $track_y $k,$net]
    set found 0
    foreach lane {0 1.0 -1.0 1.5 -1.5 2.0 -2.0 0.6 -0.6} {
        foreach shift {0 -0.3 0.3} {
            set via_y [expr {$middle + $shift}]
            if {abs($via_y - $y) < 0.3} { continue }
            set lane_x [expr {$x + $lane}]
            set sideways [list [expr {min($x, $lane_x) - 0.13}] [expr {$via_y - 0.16}] [expr {max($x, $lane_x) + 0.13}] [expr {$via_y + 0.16}]]
            set drop [list [expr {$lane_x - 0.14}] [expr {min($via_y, $y) - 0.2}] [expr {$lane_x + 0.14}] [expr {max($via_y, $y) + 0.2}]]
            if {[clear m1 $net {*}$sideways] && [clear m2 $net {*}$drop]} {
                set found 1
                break
            }
        }
        if {$found} { break }
    }
    if {!$found} { error "no column for the $net stub at x = $x" }
    draw m1 $net {*}$sideways
    square via1 $lane_x $via_y 0.13
    draw m2 $net {*}$drop
    via2 $lane_x $y
    if {$net in $critical} {
        draw m3 $net [expr {$lane_x - 0.2}] [expr {$y - 0.2}] [expr {$lane_x + 0.7}] [expr {$y + 0.2}]
        via3 [expr {$lane_x + 0.5}] $y
    }
    set start [expr {$lane_x - 0.2}]
    if {[dict exists $track_start $k,$net]} { set start [expr {min($start, [dict get $track_start $k,$net])}] }
    dict set track_start $k,$net $start
}

# The always-on units sit in channels 3 and 6. Their tracks run to the output spines with
# one length, so the shorter one starts left of its unit by the difference.
set output_keys {3,iout_sig 6,iout_rep}
set output_length 0.0
foreach key $output_keys {
    set net [lindex [split $key ,] 1]
    set output_length [expr {max($output_length, [dict get $spine_x $net] + 0.2 - [dict get $track_start $key])}]
}
foreach key $output_keys {
    set net [lindex [split $key ,] 1]
    dict set track_start $key [expr {[dict get $spine_x $net] + 0.2 - $output_length}]
}

set spine_span {}
proc reach {net y} {
    global spine_span
    set low $y
    set high $y
    if {[dict exists $spine_span $net]} { lassign [dict get $spine_span $net] low high }
    dict set spine_span $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

dict for {key start} $track_start {
    lassign [split $key ,] k net
    set y [dict get $track_y $key]
    set spine [dict get $spine_x $net]
    if {$net in $critical} {
        draw m4 $net [expr {$start + 0.3}] [expr {$y - 0.15}] [expr {$spine - 0.3}] [expr {$y + 0.15}]
        draw m3 $net [expr {$spine - 0.7}] [expr {$y - 0.2}] [expr {$spine + 0.2}] [expr {$y + 0.2}]
        via3 [expr {$spine - 0.5}] $y
    } else {
        draw m3 $net $start [expr {$y - 0.17}] [expr {$spine + 0.2}] [expr {$y + 0.17}]
    }
    via2 $spine $y
    reach $net $y
}

# SWITCHES AND DRIVERS
# One channel a bit, from the top: {input width left_strip sum right_strip g1_finger aim}.
# Each switch pair is one generated device whose middle strip is the sum node, and its
# two inverters are one pfet and one nfet pair beside it. The first inverter drives the
# finger named by g1_finger, the second the other one. Bits whose dump goes to vss sit at
# the ends of the column, where their vss line leaves along the strip without crossing
# an output spine. Each other switch aims at the height of one of its net's tracks, so
# that its metal 4 stub drops onto that track with little or no turn.
set switch_plan {
    {test 0.42 iout_sig sum_test vss left top}
    {d5 2 iout_sig sum5 iout_rep left 1,sum5}
    {d0 0.42 iout_sig sum0 iout_rep left 2,sum0}
    {d4 1 iout_sig sum4 iout_rep left 2,sum4}
    {f0 0.42 iout_sig fsum0 iout_rep left 4,fsum0}
    {f1 0.42 iout_sig fsum1 iout_rep left 4,fsum1}
    {f2 0.42 iout_sig fsum2 iout_rep left 5,fsum2}
    {d2 0.42 iout_sig sum2 iout_rep left 7,sum2}
    {d3 0.5 iout_sig sum3 iout_rep left 7,sum3}
    {d1 0.42 iout_sig sum1 iout_rep left 7,sum1}
    {round_coarse 0.42 vss sum_rc iout_rep right bottom}
    {round_fine 0.42 vss sum_rf iout_rep right bottom}
}

# channel heights: the g1 line above and the g2 line below clear the switch gate pads
set above {}
set below {}
foreach channel $switch_plan {
    set ws [lindex $channel 1]
    lappend above [expr {max($ws / 2.0 + 0.69, 0.9)}]
    lappend below [expr {max($ws / 2.0 + 0.69, 1.2)}]
}
set count [llength $switch_plan]
set highest [expr {[lindex $edge 0] - 0.615 - [lindex $above 0]}]
set lowest [expr {[lindex $edge end] + 0.615 + [lindex $below end]}]

# Least-squares heights in the planned order with each pair of neighbours at least a
# channel apart: a pool-adjacent-violators fit of the aims, shifted by the running sum of
# the channel pitches so that the order becomes a plain non-increasing one.
proc place_column {aims} {
    global above below count highest lowest
    set offset 0.0
    set blocks {}
    for {set i 0} {$i < $count} {incr i} {
        lappend blocks [list [expr {[lindex $aims $i] + $offset}] 1]
        while {[llength $blocks] > 1} {
            lassign [lindex $blocks end-1] mean_a size_a
            lassign [lindex $blocks end] mean_b size_b
            if {$mean_a >= $mean_b} { break }
            set size [expr {$size_a + $size_b}]
            set blocks [lreplace $blocks end-1 end [list [expr {($mean_a * $size_a + $mean_b * $size_b) / $size}] $size]]
        }
        if {$i < $count - 1} {
            set offset [expr {$offset + [lindex $below $i] + [lindex $above [expr {$i + 1}]] + 0.37}]
        }
    }
    set centres {}
    set offset 0.0
    set i 0
    foreach block $blocks {
        lassign $block mean size
        for {set n 0} {$n < $size} {incr n} {
            lappend centres [expr {$mean - $offset}]
            if {$i < $count - 1} {
                set offset [expr {$offset + [lindex $below $i] + [lindex $above [expr {$i + 1}]] + 0.37}]
            }
            incr i
        }
    }
    lset centres 0 [expr {min([lindex $centres 0], $highest)}]
    for {set i 1} {$i < $count} {incr i} {
        set limit [expr {[lindex $centres [expr {$i - 1}]] - [lindex $below [expr {$i - 1}]] - [lindex $above $i] - 0.37}]
        lset centres $i [expr {min([lindex $centres $i], $limit)}]
    }
    lset centres end [expr {max([lindex $centres end], $lowest)}]
    for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
        set limit [expr {[lindex $centres [expr {$i + 1}]] + [lindex $below $i] + [lindex $above [expr {$i + 1}]] + 0.37}]
        lset centres $i [expr {max([lindex $centres $i], $limit)}]
    }
    if {[lindex $centres 0] > $highest + 1e-6} { error "the switch column does not fit beside the array" }
    return $centres
}

# The output tracks cross the column beside or over the sum via stacks. A switch whose
# stack would meet one is aimed further away and the column placed again.
set aims {}
foreach channel $switch_plan {
    set aim [lindex $channel 6]
    switch $aim {
        top { lappend aims $highest }
        bottom { lappend aims $lowest }
        default { lappend aims [expr {[dict get $track_y $aim] - 0.95}] }
    }
}
for {set attempt 0} {$attempt < 20} {incr attempt} {
    set centres [place_column $aims]
    set moved 0
    set i 0
    foreach yc $centres {
        foreach key $output_keys {
            set y [dict get $track_y $key]
            set pad_low [expr {$yc + 0.285}]
            set pad_high [expr {$yc + 1.14}]
            if {$y + 0.47 > $pad_low && $y - 0.47 < $pad_high} {
                set away [expr {$y > ($pad_low + $pad_high) / 2.0 ? -1 : 1}]
                lset aims $i [expr {[lindex $aims $i] + 0.25 * $away}]
                set moved 1
            }
        }
        incr i
    }
    if {!$moved} { break }
}
if {$moved} { error "an output track meets a sum via stack in the switch column" }

set vss_up {}
set vss_down {}
set input_y {}
set m4_level {}
foreach channel $switch_plan yc $centres {
    lassign $channel input ws left sum right g1_finger
    set half [expr {$ws / 2.0}]
    set top_line [expr {$yc + max($half + 0.69, 0.9)}]
    set bottom_line [expr {$yc - max($half + 0.69, 1.2)}]

    place switch_$ws $x_switch $yc
    place driver_p $x_p $yc
    place driver_n $x_n $yc

    # outer strips to the output spines or to vss
    foreach net [list $left $right] x [list [expr {$x_switch - 0.64}] [expr {$x_switch + 0.64}]] {
        via1 $x $yc
        if {$net ne "vss"} {
            reach $net $yc
        } elseif {$x < $x_switch} {
            lappend vss_down $x $yc
        } else {
            lappend vss_up $x $yc
        }
    }

    # sum strip up to metal 4
    riser $x_switch $yc [expr {$yc + 0.45}]
    draw m3 $sum [expr {$x_switch - 0.2}] [expr {$yc + 0.285}] [expr {$x_switch + 0.2}] [expr {$yc + 1.14}]
    via3 $x_switch [expr {$yc + 0.95}]
    dict set m4_level $sum [expr {$yc + 0.95}]

    # Every gate contact of the switch grows towards the diffusion to metal 1's minimum
    # area, the two that carry no line as well.
    foreach pad_x [list [expr {$x_switch - 0.32}] [expr {$x_switch + 0.32}]] {
        rect m1 [expr {$pad_x - 0.155}] [expr {$yc + $half + 0.145}] [expr {$pad_x + 0.155}] [expr {$yc + $half + 0.435}]
        rect m1 [expr {$pad_x - 0.155}] [expr {$yc - $half - 0.435}] [expr {$pad_x + 0.155}] [expr {$yc - $half - 0.145}]
    }

    # gate lines: g1 over the devices, g2 under them
    set g1_x [expr {$g1_finger eq "left" ? $x_switch - 0.32 : $x_switch + 0.32}]
    set g2_x [expr {$g1_finger eq "left" ? $x_switch + 0.32 : $x_switch - 0.32}]
    rect m1 [expr {$g1_x - 0.155}] [expr {$yc + $half + 0.205}] [expr {$g1_x + 0.155}] $top_line
    rect m1 [expr {$g1_x - 0.155}] [expr {$top_line - 0.115}] [expr {$x_n + 0.385}] [expr {$top_line + 0.115}]
    rect m1 [expr {$x_p - 0.595}] [expr {$yc + 0.42}] [expr {$x_p - 0.365}] $top_line
    rect m1 [expr {$x_p + 0.095}] [expr {$yc + 0.625}] [expr {$x_p + 0.385}] $top_line
    rect m1 [expr {$x_n - 0.595}] [expr {$yc + 0.21}] [expr {$x_n - 0.365}] $top_line
    rect m1 [expr {$x_n + 0.095}] [expr {$yc + 0.37}] [expr {$x_n + 0.385}] $top_line

    rect m1 [expr {$g2_x - 0.155}] [expr {$yc - $half - 0.205}] [expr {$g2_x + 0.155}] $bottom_line
    rect m1 [expr {$g2_x - 0.155}] [expr {$bottom_line - 0.115}] [expr {$x_n + 0.595}] [expr {$bottom_line + 0.115}]
    rect m1 [expr {$x_p + 0.365}] [expr {$yc - 0.42}] [expr {$x_p + 0.595}] $bottom_line
    rect m1 [expr {$x_n + 0.365}] [expr {$yc - 0.21}] [expr {$x_n + 0.595}] $bottom_line

    # input from the right edge to both first-inverter gates
    rect m1 [expr {$x_p - 0.4}] [expr {$yc - 0.945}] [expr {$x_p - 0.08}] [expr {$yc - 0.625}]
    square via1 [expr {$x_p - 0.24}] [expr {$yc - 0.785}] 0.13
    rect m1 [expr {$x_n - 0.4}] [expr {$yc - 0.69}] [expr {$x_n - 0.08}] [expr {$yc - 0.37}]
    square via1 [expr {$x_n - 0.24}] [expr {$yc - 0.53}] 0.13
    rect m2 [expr {$x_p - 0.4}] [expr {$yc - 0.945}] $x_port [expr {$yc - 0.37}]
    dict set input_y $input [expr {$yc - 0.6575}]

    # inverter sources to the supply straps
    riser $x_p $yc [expr {$yc + 0.35}]
    riser $x_n $yc [expr {$yc + 0.35}]
}

# SUM STUBS
# Each sum node leaves its switch on metal 4 at the switch's height. It either turns onto
# the end of one of its own tracks, drawn on past the spine, or drops straight onto its
# spine, drawn on to that height. The shorter free way is taken.
dict for {net level} $m4_level {
    draw m4 $net [expr {[dict get $spine_x $net] + 0.25}] [expr {$level - 0.2}] [expr {$x_switch + 0.2}] [expr {$level + 0.2}]
}

dict for {net level} $m4_level {
    set spine [dict get $spine_x $net]
    lassign [dict get $spine_span $net] low high
    set own {}
    dict for {key y} $track_y {
        if {[lindex [split $key ,] 1] eq $net} { lappend own $y }
    }
    set options {}
    foreach y $own {
        set x [expr {$spine + 0.45}]
        if {$net in $critical} {
            set end {}
            set drop [list [expr {$x - 0.75}] [expr {min($y, $level) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $level) + 0.2}]]
        } else {
            set end [list [expr {$x - 0.45}] [expr {$y - 0.17}] [expr {$x + 0.2}] [expr {$y + 0.17}]]
            set drop [list [expr {$x - 0.2}] [expr {min($y, $level) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $level) + 0.2}]]
        }
        lappend options [list [expr {abs($y - $level)}] $x $y $end $drop]
    }
    foreach offset {0.5 -0.5} {
        set via_y [expr {$level - $offset}]
        set near_own 0
        foreach y $own {
            if {abs($via_y - $y) > 1e-6 && abs($via_y - $y) < 0.4} { set near_own 1 }
        }
        if {$near_own} { continue }
        lappend options [list [expr {max(0.0, $low - $via_y, $via_y - $high)}] $spine $via_y \
            [list [expr {$spine - 0.2}] [expr {min($via_y - 0.165, $level - 0.19)}] [expr {$spine + 0.2}] [expr {max($via_y + 0.165, $level + 0.19)}]] \
            [list [expr {$spine - 0.2}] [expr {$level - 0.2}] [expr {$spine + 0.45}] [expr {$level + 0.2}]]]
    }
    set found 0
    foreach option [lsort -real -index 0 $options] {
        lassign $option cost x via_y pad drop
        if {([llength $pad] == 0 || [clear m3 $net {*}$pad]) && [clear m4 $net {*}$drop]} {
            set found 1
            break
        }
    }
    if {!$found} { error "no free way for $net from metal 4 to its spine" }
    if {[llength $pad]} { draw m3 $net {*}$pad }
    draw m4 $net {*}$drop
    if {$x == $spine} {
        square via2 $spine $via_y 0.14
        via3 $spine $level
        reach $net $via_y
    } elseif {[llength $pad]} {
        via3 $x $via_y
    }
}

# The signal output spine runs past the test switch by the length that the replica spine
# gains below, so both outputs carry the same wire.
lassign [dict get $spine_span iout_sig] sig_low sig_high
lassign [dict get $spine_span iout_rep] rep_low rep_high
dict set spine_span iout_sig [list $sig_low [expr {$sig_low + $rep_high - $rep_low}]]

# SPINES
dict for {net span} $spine_span {
    lassign $span low high
    set x [dict get $spine_x $net]
    rect m2 [expr {$x - 0.16}] [expr {$low - 0.2}] [expr {$x + 0.16}] [expr {$high + 0.2}]
}

# WELL AND TAPS
set top [lindex $edge 0]
set bottom [lindex $edge end]
tap n $ntap_left [expr {$bottom - 0.68}] [expr {$ntap_left + 0.6}] [expr {$top + 0.68}]
tap n [expr {$ntap_right - 0.6}] [expr {$bottom - 0.68}] $ntap_right [expr {$top + 0.68}]
rect nwell [expr {$ntap_left - 0.4}] [expr {$bottom - 1.08}] $well_right [expr {$top + 1.08}]

set ring_in_x0 [expr {$ntap_left - 1.0}]
set ring_in_x1 [expr {$x_port + 0.4}]
set ring_in_y0 [expr {$bottom - 1.68}]
set ring_in_y1 [expr {$top + 1.68}]
tap p [expr {$ring_in_x0 - 0.6}] [expr {$ring_in_y1}] [expr {$ring_in_x1 + 0.6}] [expr {$ring_in_y1 + 0.6}]
tap p [expr {$ring_in_x0 - 0.6}] [expr {$ring_in_y0 - 0.6}] [expr {$ring_in_x1 + 0.6}] $ring_in_y0
tap p [expr {$ring_in_x0 - 0.6}] [expr {$ring_in_y0 - 0.6}] $ring_in_x0 [expr {$ring_in_y1 + 0.6}]
tap p $ring_in_x1 [expr {$ring_in_y0 - 0.6}] [expr {$ring_in_x1 + 0.6}] [expr {$ring_in_y1 + 0.6}]
set ring_top [expr {$ring_in_y1 + 0.3}]
set ring_bottom [expr {$ring_in_y0 - 0.3}]

# supply straps on metal 3 over the inverters, down to the tap bars at both ends
foreach {x bar_top bar_bottom} [list $x_p [expr {$top + 0.475}] [expr {$bottom - 0.475}] \
        $x_n $ring_top $ring_bottom] {
    rect m3 [expr {$x - 0.2}] [expr {$bar_bottom + 0.3}] [expr {$x + 0.2}] [expr {$bar_top - 0.3}]
    riser $x $bar_top [expr {$bar_top - 0.5}]
    riser $x $bar_bottom [expr {$bar_bottom + 0.5}]
}

# dumped units to the ring
foreach {x y} $vss_up {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$ring_top + 0.16}]
    via1 $x $ring_top
}
foreach {x y} $vss_down {
    rect m2 [expr {$x - 0.16}] [expr {$ring_bottom - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $ring_bottom
}

# PORTS AND NET LABELS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

set index 1
foreach input {d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test} {
    set y [dict get $input_y $input]
    pin $input m2 [expr {$x_port - 0.4}] [expr {$y - 0.15}] $x_port [expr {$y + 0.15}] $index
    incr index
}
foreach net {iout_sig iout_rep} {
    set x [dict get $spine_x $net]
    set y [lindex [dict get $spine_span $net] 0]
    pin $net m2 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$y + 0.4}] $index
    incr index
}
pin vbp m2 [expr {-(1.5 * $slot + 2.305)}] -0.2 [expr {-(1.5 * $slot + 1.985)}] 0.2 15
pin vdd m1 [expr {$ntap_left + 0.1}] -0.2 [expr {$ntap_left + 0.5}] 0.2 16
pin vss m1 [expr {$ring_in_x0 - 0.5}] -0.2 [expr {$ring_in_x0 - 0.1}] 0.2 17

# The sum nodes are labelled too, so that benches can probe them under a layout fault.
foreach net $spine_order {
    set x [dict get $spine_x $net]
    set y [lindex [dict get $spine_span $net] 0]
    box values [um [expr {$x - 0.16}]] [um $y] [um [expr {$x + 0.16}]] [um [expr {$y + 0.3}]]
    label $net c m2
}

# OUTPUT
select top cell
property MASKHINTS_NPC [join [lmap value $npc_hints {format %.3f $value}]]
lassign [box values] x0 y0 x1 y1
puts "dac: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
gds write dac
cd $project
quit -noprompt
