set project [pwd]
set out_dir [file join $project build layout]
file mkdir $out_dir
cd $out_dir

# A stale rgc_core.mag would be loaded with its generated subcells missing, which
# writes an empty GDS, so every run starts from a new cell.
file delete -force rgc_core.mag
load rgc_core -silent
units microns
snap internal
drc off

# HELPERS

proc um {value} {
    return [format %.3f $value]um
}

proc rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via1 gets 0.32 um squares of metal 1 and metal 2, 0.03 um past its 0.26 um square
# on every side, as Magic (via.5a, met2.5) and the KLayout deck (m2.5) ask.
proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}
proc via2 {x y} { square via2 $x $y 0.14 }
proc via3 {x y} { square via3 $x $y 0.16 }

# generated device with its origin at (x, y), mirrored left to right if flip
proc device {name type x y flip params} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# p-tap bar, contacted up to metal1
proc tap {x0 y0 x1 y1} {
    rect psd $x0 $y0 $x1 $y1
    set horizontal [expr {$x1 - $x0 > $y1 - $y0}]
    foreach {layer inset half} {psc 0.2 0.085 li 0.1 0.17 mcon 0.2 0.085 m1 0.1 0.2} {
        if {$horizontal} {
            set middle [expr {($y0 + $y1) / 2.0}]
            rect $layer [expr {$x0 + $inset}] [expr {$middle - $half}] [expr {$x1 - $inset}] [expr {$middle + $half}]
        } else {
            set middle [expr {($x0 + $x1) / 2.0}]
            rect $layer [expr {$middle - $half}] [expr {$y0 + $inset}] [expr {$middle + $half}] [expr {$y1 - $inset}]
        }
    }
}

# metal1 from a terminal's own metal (y0 to y1) to a via onto the m2 track at track_y
proc to_track {x y0 y1 track_y half_width} {
    set top [expr {max($y1, $track_y + 0.18)}]
    set bottom [expr {min($y0, $track_y - 0.18)}]
    rect m1 [expr {$x - $half_width}] $bottom [expr {$x + $half_width}] $top
    via1 $x $track_y
}

proc track {x0 x1 y} {
    rect m2 [expr {min($x0, $x1)}] [expr {$y - 0.15}] [expr {max($x0, $x1)}] [expr {$y + 0.15}]
}

# Every connection to a track is {net x y}; the tracks are drawn from this list.
set connections {}
proc connect {net x y} {
    global connections
    lappend connections [list $net $x $y]
}

proc xs_of {net y} {
    global connections
    set xs {}
    foreach connection $connections {
        lassign $connection name x at
        if {$name eq $net && abs($at - $y) < 0.001} { lappend xs $x }
    }
    return $xs
}

# FLOORPLAN
# Rows from the bottom: the sinks MS, M1 with the boosters MB, RD, RB with RSB, RSS,
# and the MIM dummy below them. RD sits next to M1 to keep out_* short, and RSS goes
# to the top, where only the sink spines have to reach it. Every row is centred on
# x = 0. Signal nets reach their vertical m3 spines on the left, replica nets the
# mirrored ones on the right, and a vss shield runs outside each group of spines.

# The ring leaves 0.55 um from the end poly of the 2.85 um resistor rows to the tap,
# where poly.9 asks for 0.48 um.
set ring_inner 10.3
set ring_outer 10.9
set bar_y {0.0 12.2 26.7 42.22 53.88 65.56}
set bar_height 0.6

set ms_y 6.4
set m1_y 18.64
set rd_y 34.76
set rb_y 48.35
set rss_y 60.02

set mos_pitch 1.0
set ms_pitch 1.85

set spine_slot {gate 0 boost 1 out 2 sink 3 in 4 shield 5}   ;# counted outwards from the ring
proc spine_x {base side} {
    global spine_slot ring_outer
    set x [expr {$ring_outer + 0.7 + 0.8 * [dict get $spine_slot $base]}]
    return [expr {$side eq "sig" ? -$x : $x}]
}

# track heights above the row origin
set m1_tracks {out_sig 3.9 out_rep 2.8 gate_sig 1.7 gate_rep 0.6 boost_sig -0.5 boost_rep -1.6 in_sig -2.7 in_rep -3.8}
set m1_gate_tracks {gate_sig 5.7 gate_rep 6.3 in_sig 6.9 in_rep 7.5}
set ms_tracks {in_sig 3.9 in_rep 2.8 sink_sig -2.7 sink_rep -3.8}
# The tracks of a twin pair keep the same offset at both ends of their spines, so that
# the two spines have one length.
set rd_low_tracks {out_rep -6.1 vdd -5.55 out_sig -5.0}
set rd_high_tracks {rd_mid_sig 5.2 rd_mid_rep 5.8}
set rb_low_tracks {gate_rep -4.25 vdd -3.7 gate_sig -3.15}
set rb_high_tracks {boost_rep 2.9 rb_mid_sig 3.45 boost_sig 4.0 rb_mid_rep 4.55}
set rss_low_tracks {sink_rep -4.2 sink_sig -3.1}
set rss_high_tracks {rss_mid_sig 3.2 rss_mid_rep 3.8}

# SUBSTRATE TAPS
set top [expr {[lindex $bar_y end] + $bar_height}]
foreach y $bar_y {
    tap -$ring_outer $y $ring_outer [expr {$y + $bar_height}]
}
tap -$ring_outer 0 -$ring_inner $top
tap $ring_inner 0 $ring_outer $top

# MOS ROWS
# Each unit is one finger of w = 10 um. Its strips lie at x -+ strip (drain on the
# left unless mirrored), its diffusion from y - 5.155 to y + 4.845 and its gate contact
# metal from y + 5.005 to y + 5.235. Units right of the centre are mirrored.
proc mos_row {prefix type params units pitch y strip pad_half tracks gate_tracks} {
    global ring_inner
    set count [llength $units]
    set index 0
    foreach unit $units {
        lassign $unit role drain source gate
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        set flip [expr {$x > 0}]
        device ${prefix}$index $type $x $y $flip $params
        set drain_x [expr {$flip ? $x + $strip : $x - $strip}]
        set source_x [expr {$flip ? $x - $strip : $x + $strip}]
        if {$role eq "dummy"} {
            # gate to drain at the top, both strips to the ring at the bottom
            rect m1 [expr {$drain_x - 0.115}] [expr {$y + 4.8}] [expr {$drain_x + 0.115}] [expr {$y + 5.235}]
            rect m1 [expr {min($drain_x, $x) - 0.115}] [expr {$y + 5.005}] [expr {max($drain_x, $x) + 0.115}] [expr {$y + 5.235}]
            set ring [expr {$flip ? $ring_inner + 0.3 : -$ring_inner - 0.3}]
            rect m1 [expr {min($ring, $source_x, $drain_x) - 0.115}] [expr {$y - 5.155}] \
                [expr {max($ring, $source_x, $drain_x) + 0.115}] [expr {$y - 4.855}]
        } else {
            foreach {net strip_x} [list $drain $drain_x $source $source_x] {
                set track_y [expr {$y + [dict get $tracks $net]}]
                connect $net $strip_x $track_y
                to_track $strip_x [expr {$y - 5.155}] [expr {$y + 4.845}] $track_y 0.115
            }
            if {[dict exists $gate_tracks $gate]} {
                set track_y [expr {$y + [dict get $gate_tracks $gate]}]
                connect $gate $x $track_y
                to_track $x [expr {$y + 5.005}] [expr {$y + 5.235}] $track_y $pad_half
            }
        }
        incr index
    }
}

set dummy {dummy {} {} {}}
proc m1_unit {side} { return [list m1 out_$side in_$side gate_$side] }
proc mb_unit {side} { return [list mb gate_$side boost_$side in_$side] }
proc ms_unit {side} { return [list ms in_$side sink_$side vbs] }

mos_row m sky130_fd_pr__nfet_01v8_lvt {w 10 l 0.15 nf 1 guard 0 topc 1 botc 0} [list $dummy \
    [m1_unit sig] [m1_unit sig] [m1_unit rep] [m1_unit rep] \
    [mb_unit sig] [mb_unit rep] [mb_unit rep] [mb_unit sig] \
    [m1_unit rep] [m1_unit rep] [m1_unit sig] [m1_unit sig] $dummy] \
    $mos_pitch $m1_y 0.22 0.145 $m1_tracks $m1_gate_tracks

mos_row s sky130_fd_pr__nfet_01v8 {w 10 l 1 nf 1 guard 0 topc 1 botc 0} [list $dummy \
    [ms_unit sig] [ms_unit sig] [ms_unit rep] [ms_unit rep] \
    [ms_unit rep] [ms_unit rep] [ms_unit sig] [ms_unit sig] $dummy] \
    $ms_pitch $ms_y 0.645 0.48 $ms_tracks {}

# one vbs bar across the gate contacts of the eight sink units
set vbs_x [expr {3.5 * $ms_pitch + 0.48}]
rect m1 -$vbs_x [expr {$ms_y + 5.005}] $vbs_x [expr {$ms_y + 5.235}]

# RESISTOR ROWS
# Each segment is {length low_net high_net}. Its end pads span y -+ (l/2 - inner)
# to y -+ (l/2 + outer), as the generator draws them for that width, and a vss end
# runs straight to the next tap bar. The pitch keeps 0.48 um between the bodies.
# Every row reads S R S R from the left, so that each replica segment is the mirror
# image of its signal twin and the vdd and vss ends of both sides sit at the same
# distance from the centre. A row cannot be both mirrored and common-centroid: the
# two sides' centroids lie one pitch apart.
set narrow {generator sky130_fd_pr__res_high_po_1p41 width 1.41 pitch 1.89 inner 0.055 outer 2.05}
set wide {generator sky130_fd_pr__res_high_po_2p85 width 2.85 pitch 3.33 inner 0.025 outer 2.02}

proc res_row {prefix kind y segments low_tracks high_tracks} {
    global bar_y bar_height
    set count [llength $segments]
    set pitch [dict get $kind pitch]
    set index 0
    foreach segment $segments {
        lassign $segment length low high
        set x [expr {($index - ($count - 1) / 2.0) * $pitch}]
        device ${prefix}$index [dict get $kind generator] $x $y 0 \
            [list w [dict get $kind width] l $length guard 0]
        set inner [expr {$length / 2.0 - [dict get $kind inner]}]
        set outer [expr {$length / 2.0 + [dict get $kind outer]}]
        foreach {net side tracks} [list $low -1 $low_tracks $high 1 $high_tracks] {
            set near [expr {$y + $side * $inner}]
            set far [expr {$y + $side * $outer}]
            if {$net eq "vss"} {
                foreach bar $bar_y {
                    if {$side > 0 && $bar > $y} { set bar_metal [expr {$bar + 0.2}]; break }
                    if {$side < 0 && $bar < $y} { set bar_metal [expr {$bar + $bar_height - 0.2}] }
                }
                rect m1 [expr {$x - 0.3}] [expr {min($far, $bar_metal)}] [expr {$x + 0.3}] [expr {max($far, $bar_metal)}]
            } else {
                set track_y [expr {$y + [dict get $tracks $net]}]
                connect $net $x $track_y
                to_track $x [expr {min($near, $far)}] [expr {max($near, $far)}] $track_y 0.3
            }
        }
        incr index
    }
}

set rd 9.16
set rss 5.32
set rb 5.3
res_row r $wide $rd_y [list [list $rd vss vss] \
    [list $rd out_sig rd_mid_sig] [list $rd vdd rd_mid_rep] \
    [list $rd vdd rd_mid_sig] [list $rd out_rep rd_mid_rep] [list $rd vss vss]] \
    $rd_low_tracks $rd_high_tracks

res_row ss $wide $rss_y [list [list $rss vss vss] \
    [list $rss sink_sig rss_mid_sig] [list $rss vss rss_mid_rep] \
    [list $rss vss rss_mid_sig] [list $rss sink_rep rss_mid_rep] [list $rss vss vss]] \
    $rss_low_tracks $rss_high_tracks

res_row b $narrow $rb_y [list [list $rb vss vss] \
    [list $rb gate_sig rb_mid_sig] [list $rb vdd rb_mid_rep] \
    [list $rb vss boost_sig] [list $rb vss boost_rep] \
    [list $rb vss boost_sig] [list $rb vss boost_rep] \
    [list $rb vdd rb_mid_sig] [list $rb gate_rep rb_mid_rep] [list $rb vss vss]] \
    $rb_low_tracks $rb_high_tracks

# TRACKS AND SPINES
# A signal track runs from its spine across the row as far as the farther of the
# signal and replica connections reach, and the replica track is its mirror image,
# so both sides carry the same wire.
set spine_range {}
proc spine_reach {net y} {
    global spine_range
    set low $y
    set high $y
    if {[dict exists $spine_range $net]} {
        lassign [dict get $spine_range $net] low high
    }
    dict set spine_range $net [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
}

proc draw_tracks {row_y tracks} {
    global spine_slot
    foreach {net offset} $tracks {
        set y [expr {$row_y + $offset}]
        if {$net eq "vdd"} {
            set reach [tcl::mathfunc::max {*}[lmap x [xs_of $net $y] {expr {abs($x)}}]]
            track [expr {-$reach - 0.2}] [expr {$reach + 0.2}] $y
            via2 0 $y
            spine_reach vdd $y
            continue
        }
        regexp {^(.*)_(sig|rep)$} $net -> base side
        set other ${base}_[expr {$side eq "sig" ? "rep" : "sig"}]
        set other_y [expr {$row_y + [dict get $tracks $other]}]
        set sign [expr {$side eq "sig" ? 1 : -1}]
        set reach -1e9
        set start -1e9
        foreach x [xs_of $net $y] {
            set reach [expr {max($reach, $sign * $x)}]
            set start [expr {max($start, -$sign * $x)}]
        }
        foreach x [xs_of $other $other_y] {
            set reach [expr {max($reach, -$sign * $x)}]
            set start [expr {max($start, $sign * $x)}]
        }
        set end [expr {$sign * ($reach + 0.2)}]
        if {[dict exists $spine_slot $base]} {
            set spine [spine_x $base $side]
            track [expr {$spine - $sign * 0.25}] $end $y
            via2 $spine $y
            spine_reach $net $y
        } else {
            track [expr {-$sign * ($start + 0.2)}] $end $y
        }
    }
}

draw_tracks $m1_y $m1_tracks
draw_tracks $m1_y $m1_gate_tracks
draw_tracks $ms_y $ms_tracks
draw_tracks $rd_y $rd_low_tracks
draw_tracks $rd_y $rd_high_tracks
draw_tracks $rb_y $rb_low_tracks
draw_tracks $rb_y $rb_high_tracks
draw_tracks $rss_y $rss_low_tracks
draw_tracks $rss_y $rss_high_tracks

# Both input spines run from the MIM dummy's corner to the higher of their last tracks,
# so in_sig carries the same spine as in_rep.
set spine_bottom 0.0
set spine_top [expr {max([lindex [dict get $spine_range in_sig] 1], [lindex [dict get $spine_range in_rep] 1])}]
foreach side {sig rep} {
    dict set spine_range in_$side [list [expr {$spine_bottom + 0.25}] $spine_top]
}

dict for {net range} $spine_range {
    lassign $range low high
    set x 0.0
    if {[regexp {^(.*)_(sig|rep)$} $net -> base side]} { set x [spine_x $base $side] }
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.25}] [expr {$x + 0.2}] [expr {$high + 0.25}]
}

# MIM DUMMY
# Mirrored so that its bottom-plate contact is on the side away from in_rep. The
# plate keeps 1.5 um from the spines (capm.11 asks 1.34 um of Magic, capm.2b 1.2 um
# of the KLayout deck).
set in_rep_x [spine_x in rep]
set mim_x [expr {$in_rep_x + 0.2 - 8.68}]
set mim_y [expr {$spine_bottom - 1.5 - 7.95}]
device cdum sky130_fd_pr__cap_mim_m3_1 $mim_x $mim_y 1 {w 15.5 l 15.5}

via3 $in_rep_x 0.25
rect m4 [expr {$in_rep_x - 0.7}] [expr {$mim_y + 6.8}] [expr {$in_rep_x + 0.2}] 0.45

# The bottom plate leaves on a metal3 tab at x = 0 under the dummy, away from every
# spine, so pd_return couples to neither side's wiring.
set pd_return_bottom [expr {$mim_y - 7.95 - 1.0}]
rect m3 -0.3 $pd_return_bottom 0.3 [expr {$mim_y - 7.9}]

# SHIELDS
# One vss track outside each group of spines, over their whole height, tied to the
# ring at every tap bar.
set shield_x [spine_x shield rep]
foreach sign {-1 1} {
    set x [expr {$sign * $shield_x}]
    rect m3 [expr {$x - 0.2}] 0.0 [expr {$x + 0.2}] $top
    foreach bar $bar_y {
        set y [expr {$bar + $bar_height / 2.0}]
        set ring_x [expr {$sign * ($ring_inner + $ring_outer) / 2.0}]
        via1 $ring_x $y
        track $ring_x [expr {$x + $sign * 0.25}] $y
        via2 $x $y
    }
}

# PORTS AND NET LABELS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

proc spine_pin {name base side y index} {
    set x [spine_x $base $side]
    pin $name m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}] $index
}

spine_pin in_sig in sig 2.0 1
spine_pin in_rep in rep 2.0 2
spine_pin out_sig out sig 25.0 3
spine_pin out_rep out rep 25.0 4
pin vbs m1 -1.0 [expr {$ms_y + 5.005}] 1.0 [expr {$ms_y + 5.235}] 5
pin pd_return m3 -0.3 $pd_return_bottom 0.3 [expr {$pd_return_bottom + 0.4}] 6
pin vdd m3 -0.2 36.0 0.2 36.4 7
pin vss m1 [expr {-$ring_outer + 0.1}] 0.1 [expr {-$ring_inner - 0.1}] 0.5 8

# Inner nets are labelled too, so that benches can probe them under a layout fault.
foreach base {gate boost sink} {
    foreach side {sig rep} {
        set x [spine_x $base $side]
        set low [lindex [dict get $spine_range ${base}_$side] 0]
        box values [um [expr {$x - 0.2}]] [um $low] [um [expr {$x + 0.2}]] [um [expr {$low + 0.3}]]
        label ${base}_$side c m3
    }
}
foreach {net row_y tracks} [list rd_mid_sig $rd_y $rd_high_tracks rd_mid_rep $rd_y $rd_high_tracks \
        rss_mid_sig $rss_y $rss_high_tracks rss_mid_rep $rss_y $rss_high_tracks \
        rb_mid_sig $rb_y $rb_high_tracks rb_mid_rep $rb_y $rb_high_tracks] {
    set y [expr {$row_y + [dict get $tracks $net]}]
    set x [lindex [xs_of $net $y] 0]
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $net c m2
}

# OUTPUT
select top cell
lassign [box values] x0 y0 x1 y1
puts "rgc_core: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
gds write rgc_core
cd $project
quit -noprompt
