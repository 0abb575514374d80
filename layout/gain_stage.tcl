set project [pwd]
set out_dir [file join $project build layout]
file mkdir $out_dir
cd $out_dir

# A stale gain_stage.mag would be loaded with its generated subcells missing, which
# writes an empty GDS, so every run starts from a new cell.
file delete -force gain_stage.mag
load gain_stage -silent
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

# Via1 gets 0.32 um squares of metal 1 and metal 2, as in the core.
proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}
# Via2 lands on a metal 2 track of 0.36 um, so its metal 2 reaches 0.085 um past
# it along the track only, and its metal 3 square 0.09 um on every side.
proc via2 {x y} {
    rect m2 [expr {$x - 0.23}] [expr {$y - 0.18}] [expr {$x + 0.23}] [expr {$y + 0.18}]
    square via2 $x $y 0.14
    square m3 $x $y 0.23
}

# generated device centred at (x, y), mirrored left to right if flip
proc device {name type x y flip params} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um [expr {$y - ($y1 - $y0) / 2.0}]]
    select clear
}

# tap bar contacted up to metal 1, p-tap (psd) or n-tap (nsd)
proc tap {x0 y0 x1 y1 {implant psd}} {
    set contact [expr {$implant eq "psd" ? "psc" : "nsc"}]
    rect $implant $x0 $y0 $x1 $y1
    set horizontal [expr {$x1 - $x0 > $y1 - $y0}]
    foreach {layer inset half} [list $contact 0.2 0.085 li 0.1 0.17 mcon 0.2 0.085 m1 0.1 0.2] {
        if {$horizontal} {
            set middle [expr {($y0 + $y1) / 2.0}]
            rect $layer [expr {$x0 + $inset}] [expr {$middle - $half}] [expr {$x1 - $inset}] [expr {$middle + $half}]
        } else {
            set middle [expr {($x0 + $x1) / 2.0}]
            rect $layer [expr {$middle - $half}] [expr {$y0 + $inset}] [expr {$middle + $half}] [expr {$y1 - $inset}]
        }
    }
}

proc track {x0 x1 y} {
    rect m2 [expr {min($x0, $x1) - 0.23}] [expr {$y - 0.18}] [expr {max($x0, $x1) + 0.23}] [expr {$y + 0.18}]
}

# metal 1 from a strip (y0 to y1) to a via onto the metal 2 track at track_y
proc to_track {x y0 y1 track_y half_width} {
    set top [expr {max($y1, $track_y + 0.18)}]
    set bottom [expr {min($y0, $track_y - 0.18)}]
    rect m1 [expr {$x - $half_width}] $bottom [expr {$x + $half_width}] $top
    via1 $x $track_y
}

# vertical metal 3 from y0 to y1 with a via2 at each end
proc jumper {x y0 y1} {
    via2 $x $y0
    via2 $x $y1
    rect m3 [expr {$x - 0.23}] $y0 [expr {$x + 0.23}] $y1
}

# FLOORPLAN
# Rows from the bottom: the tail MT, the pair, the loads RL, the followers in deep
# n-well, and the follower sinks MS. Every row is centred on x = 0, with the p side
# (drain_p, outp) on the left and the n side on the right. The drain spines run on
# metal 3 inside the ring, and vbn on a metal 3 spine at x = 0 from the tail gates to
# the sink gates.

set ring_inner 13.35
set ring_outer 13.95
set bar_y {0.0 12.2 25.5 51.6 61.8}
set bar_height 0.6
set top [expr {[lindex $bar_y end] + $bar_height}]

set tail_y 6.4
set pair_y 18.6
set load_y 31.6
set follower_y 44.1
set sink_y 57.0

# deep n-well block: the n-well outline, the p-well holes and the divider between them
set well_outer_x 6.92
set hole_outer_x 5.47
set divider_x 0.6
set well_bottom 36.9
set hole_bottom 38.35
set hole_top 49.85
set well_top 51.3
set ntap_in 0.425                 ;# n-tap inset from the n-well edges
set ntap_bottom [expr {$well_bottom + $ntap_in}]
set ntap_top [expr {$well_top - $ntap_in}]

set drain_spine 7.6
set pair_pitch 1.1
set l1_pitch 1.29                 ;# finger pitch of the generated l = 1 devices
set follower_pitch 0.54           ;# finger pitch of the generated l = 0.25 followers
set load_pitch 3.33

# SUBSTRATE TAPS
foreach y $bar_y {
    tap -$ring_outer $y $ring_outer [expr {$y + $bar_height}]
}
tap -$ring_outer 0 -$ring_inner $top
tap $ring_inner 0 $ring_outer $top

# TAIL
# Twenty fingers in one generated device. Even strips are sources and drop to the tap
# bar below, odd strips are drains on the tail track over the device.
device mt sky130_fd_pr__nfet_01v8 0 $tail_y 0 {w 10 l 1 nf 20 guard 0 topc 1 botc 0}
set tail_track [expr {$tail_y + 2.5}]
for {set k 0} {$k <= 20} {incr k} {
    set x [expr {($k - 10) * $l1_pitch}]
    if {$k % 2 == 0} {
        rect m1 [expr {$x - 0.115}] [expr {[lindex $bar_y 0] + 0.3}] [expr {$x + 0.115}] [expr {$tail_y - 5.155}]
    } else {
        via1 $x $tail_track
    }
}
track [expr {-9 * $l1_pitch}] [expr {9 * $l1_pitch}] $tail_track
set tail_gate_y [expr {$tail_y + 5.2}]
rect m1 -12.735 [expr {$tail_y + 5.005}] 12.735 [expr {$tail_y + 5.4}]

# PAIR
# Single-finger units of w = 10 um, each on its own diffusion, in the order dummy,
# A B B A A B B A, dummy, where A is XMPP (inp) and B is XMPN (inn). Strips lie at
# x -+ 0.27 (drain on the left unless mirrored), the diffusion from y - 5.155 to
# y + 4.845 and the gate contact metal from y + 5.005 to y + 5.235. Units right of the
# centre are mirrored.
set pair_tracks [dict create drain_p 3.9 drain_n 2.8 tail -3.8 inp 5.7 inn 6.3]
set connections {}
set units {dummy a b b a a b b a dummy}
set count [llength $units]
for {set index 0} {$index < $count} {incr index} {
    set role [lindex $units $index]
    set x [expr {($index - ($count - 1) / 2.0) * $pair_pitch}]
    set flip [expr {$x > 0}]
    device mp$index sky130_fd_pr__nfet_01v8_lvt $x $pair_y $flip {w 10 l 0.25 nf 1 guard 0 topc 1 botc 0}
    set drain_x [expr {$flip ? $x + 0.27 : $x - 0.27}]
    set source_x [expr {$flip ? $x - 0.27 : $x + 0.27}]
    if {$role eq "dummy"} {
        # gate to drain at the top, both strips to the ring at the bottom
        rect m1 [expr {$drain_x - 0.115}] [expr {$pair_y + 4.8}] [expr {$drain_x + 0.115}] [expr {$pair_y + 5.235}]
        rect m1 $drain_x [expr {$pair_y + 5.005}] $x [expr {$pair_y + 5.235}]
        set ring [expr {$flip ? $ring_inner + 0.3 : -$ring_inner - 0.3}]
        rect m1 [expr {min($ring, $source_x, $drain_x) - 0.115}] [expr {$pair_y - 5.155}] \
            [expr {max($ring, $source_x, $drain_x) + 0.115}] [expr {$pair_y - 4.855}]
        continue
    }
    set drain [expr {$role eq "a" ? "drain_n" : "drain_p"}]
    set gate [expr {$role eq "a" ? "inp" : "inn"}]
    foreach {net strip_x} [list $drain $drain_x tail $source_x] {
        set track_y [expr {$pair_y + [dict get $pair_tracks $net]}]
        to_track $strip_x [expr {$pair_y - 5.155}] [expr {$pair_y + 4.845}] $track_y 0.115
        lappend connections [list $net $strip_x]
    }
    set track_y [expr {$pair_y + [dict get $pair_tracks $gate]}]
    to_track $x [expr {$pair_y + 5.005}] [expr {$pair_y + 5.235}] $track_y 0.145
    lappend connections [list $gate $x]
}

proc reach {net} {
    global connections
    set xs {}
    foreach connection $connections {
        lassign $connection name x
        if {$name eq $net} { lappend xs $x }
    }
    return $xs
}

# Both gate tracks span the same four units either side, so inp and inn carry the same wire.
set gate_reach [tcl::mathfunc::max {*}[lmap x [concat [reach inp] [reach inn]] {expr {abs($x)}}]]
foreach net {inp inn} {
    track -$gate_reach $gate_reach [expr {$pair_y + [dict get $pair_tracks $net]}]
}
set tail_reach [tcl::mathfunc::max {*}[lmap x [reach tail] {expr {abs($x)}}]]
track -$tail_reach $tail_reach [expr {$pair_y + [dict get $pair_tracks tail]}]

# The drain tracks run from their own spine as far as the farther of the two sides'
# connections reach, so both are equally long.
set drain_reach 0
foreach x [reach drain_p] { set drain_reach [expr {max($drain_reach, $x)}] }
foreach x [reach drain_n] { set drain_reach [expr {max($drain_reach, -$x)}] }
track -$drain_spine $drain_reach [expr {$pair_y + [dict get $pair_tracks drain_p]}]
track $drain_spine -$drain_reach [expr {$pair_y + [dict get $pair_tracks drain_n]}]

# tail node between the pair and MT
foreach x {-2.2 2.2} {
    jumper $x $tail_track [expr {$pair_y + [dict get $pair_tracks tail]}]
}

# LOADS
# Two 2.85 um segments a side in parallel, in the order dummy, P N N P, dummy. The vdd
# ends run straight up into the n-tap of the deep n-well ring. Each dummy has its two
# ends joined by metal 1 over its body and dropped to the tap bar below.
set load_length 5.76
set load_end [expr {$load_length / 2.0 + 2.02}]    ;# outer edge of the generator's end pads
set load_low [list drain_p [expr {0.55 - $load_end}] drain_n [expr {1.25 - $load_end}]]
set segments {dummy drain_p drain_n drain_n drain_p dummy}
set count [llength $segments]
for {set index 0} {$index < $count} {incr index} {
    set net [lindex $segments $index]
    set x [expr {($index - ($count - 1) / 2.0) * $load_pitch}]
    device rl$index sky130_fd_pr__res_high_po_2p85 $x $load_y 0 [list w 2.85 l $load_length guard 0]
    if {$net eq "dummy"} {
        rect m1 [expr {$x - 0.3}] [expr {[lindex $bar_y 2] + 0.3}] [expr {$x + 0.3}] [expr {$load_y + $load_end}]
        continue
    }
    via1 $x [expr {$load_y + [dict get $load_low $net]}]
    rect m1 [expr {$x - 1.405}] [expr {$load_y + $load_end}] [expr {$x + 1.405}] [expr {$ntap_bottom + 0.3}]
}
set load_reach [expr {1.5 * $load_pitch}]
track -$drain_spine $load_reach [expr {$load_y + [dict get $load_low drain_p]}]
track $drain_spine -$load_reach [expr {$load_y + [dict get $load_low drain_n]}]

# FOLLOWERS IN DEEP N-WELL
# One deep n-well holds both followers, each in its own p-well hole of the n-well ring,
# with an n-well divider on x = 0. The ring reaches 0.4 um past the deep n-well and
# 1.05 um into it. Each hole holds a six-finger follower and, on its outer side, the
# p-tap that ties the well to the follower's source.
rect nwell -$well_outer_x $well_bottom $well_outer_x $well_top
rect dnwell [expr {-$well_outer_x + 0.4}] [expr {$well_bottom + 0.4}] [expr {$well_outer_x - 0.4}] [expr {$well_top - 0.4}]
foreach sign {-1 1} {
    rect pwell [expr {$sign * $hole_outer_x}] $hole_bottom [expr {$sign * $divider_x}] $hole_top
}

# n-tap on the ring and the divider, all vdd
set ntap_x [expr {$well_outer_x - $ntap_in}]
tap -$ntap_x $ntap_bottom $ntap_x [expr {$ntap_bottom + 0.6}] nsd
tap -$ntap_x [expr {$ntap_top - 0.6}] $ntap_x $ntap_top nsd
tap -$ntap_x $ntap_bottom [expr {-$ntap_x + 0.6}] $ntap_top nsd
tap [expr {$ntap_x - 0.6}] $ntap_bottom $ntap_x $ntap_top nsd
tap -0.3 $ntap_bottom 0.3 $ntap_top nsd

# Sources (even strips) and the well tap are on outp or outn, drains (odd strips) on
# vdd. The generator puts every other gate contact at the bottom, so a metal 1 bar joins
# each row of contacts and reaches the drain spine on its own track.
set follower_x [expr {$divider_x + 0.34 + 1.765}]
set out_track [expr {$follower_y + 2.0}]
set vdd_track [expr {$follower_y - 2.0}]
set gate_tracks [list [expr {$follower_y + 5.4}] [expr {$follower_y - 5.4}]]
foreach {side sign} {p -1 n 1} {
    set x [expr {$sign * $follower_x}]
    device mf$side sky130_fd_pr__nfet_01v8_lvt $x $follower_y [expr {$sign > 0}] {w 10 l 0.25 nf 6 guard 0 topc 1 botc 1}
    for {set k 0} {$k <= 6} {incr k} {
        set strip_x [expr {$x - $sign * ($k - 3) * $follower_pitch}]
        via1 $strip_x [expr {$k % 2 == 0 ? $out_track : $vdd_track}]
    }

    set tap_x [expr {$sign * ($hole_outer_x - 0.13 - 0.3)}]
    tap [expr {$tap_x - 0.3}] [expr {$hole_bottom + 0.13}] [expr {$tap_x + 0.3}] [expr {$hole_top - 0.13}]
    via1 $tap_x $out_track
    track $tap_x [expr {$x - $sign * 3 * $follower_pitch}] $out_track

    foreach track_y $gate_tracks {
        set gate_side [expr {$track_y > $follower_y ? 1 : -1}]
        set near [expr {$follower_y + $gate_side * 5.16}]
        set far [expr {$follower_y + $gate_side * 5.56}]
        rect m1 [expr {$x - 1.495}] $near [expr {$x + 1.495}] $far
        via1 [expr {$x + $sign * 1.35}] $track_y
        track [expr {$sign * $drain_spine}] [expr {$x + $sign * 1.35}] $track_y
    }
}
track [expr {-$follower_x - 3 * $follower_pitch}] [expr {$follower_x + 3 * $follower_pitch}] $vdd_track
via1 0 $vdd_track

# SINKS
# Both sinks in one generated device of twelve fingers: strips 1, 3 and 5 are outp,
# 7, 9 and 11 outn, and every even strip is a source on vss, the middle one shared.
device ms sky130_fd_pr__nfet_01v8 0 $sink_y 0 {w 8 l 1 nf 12 guard 0 topc 1 botc 0}
set sink_track [expr {$sink_y + 1.0}]
for {set k 0} {$k <= 12} {incr k} {
    set x [expr {($k - 6) * $l1_pitch}]
    if {$k % 2 == 0} {
        rect m1 [expr {$x - 0.115}] [expr {[lindex $bar_y 3] + 0.3}] [expr {$x + 0.115}] [expr {$sink_y - 4.155}]
    } else {
        via1 $x $sink_track
    }
}
set sink_gate_y [expr {$sink_y + 4.2}]
rect m1 -7.575 [expr {$sink_y + 4.005}] 7.575 [expr {$sink_y + 4.4}]
foreach sign {-1 1} {
    track [expr {$sign * 1 * $l1_pitch}] [expr {$sign * 5 * $l1_pitch}] $sink_track
    jumper [expr {$sign * 3 * $l1_pitch}] $out_track $sink_track
}

# SPINES
set spine_low [expr {$pair_y + [dict get $pair_tracks drain_n]}]
set spine_high [lindex $gate_tracks 0]
foreach sign {-1 1} {
    set x [expr {$sign * $drain_spine}]
    rect m3 [expr {$x - 0.23}] [expr {$spine_low - 0.23}] [expr {$x + 0.23}] [expr {$spine_high + 0.23}]
    foreach y [list [expr {$pair_y + [dict get $pair_tracks [expr {$sign < 0 ? "drain_p" : "drain_n"}]]}] \
            [expr {$load_y + [dict get $load_low [expr {$sign < 0 ? "drain_p" : "drain_n"}]]}] {*}$gate_tracks] {
        via2 $x $y
    }
}

via1 0 $tail_gate_y
via1 0 $sink_gate_y
jumper 0 $tail_gate_y $sink_gate_y

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

set inp_y [expr {$pair_y + [dict get $pair_tracks inp]}]
set inn_y [expr {$pair_y + [dict get $pair_tracks inn]}]
pin inp m2 [expr {-$gate_reach - 0.16}] [expr {$inp_y - 0.15}] [expr {-$gate_reach + 0.2}] [expr {$inp_y + 0.15}] 1
pin inn m2 [expr {$gate_reach - 0.2}] [expr {$inn_y - 0.15}] [expr {$gate_reach + 0.16}] [expr {$inn_y + 0.15}] 2
set out_x [expr {3 * $l1_pitch}]
pin outp m3 [expr {-$out_x - 0.2}] 53.0 [expr {-$out_x + 0.2}] 53.4 3
pin outn m3 [expr {$out_x - 0.2}] 53.0 [expr {$out_x + 0.2}] 53.4 4
pin vbn m3 -0.2 30.0 0.2 30.4 5
pin vdd m1 -0.2 [expr {$ntap_bottom + 0.1}] 0.2 [expr {$ntap_bottom + 0.5}] 6
pin vss m1 -0.2 0.1 0.2 0.5 7

foreach {net x y} [list drain_p -$drain_spine 35.0 drain_n $drain_spine 35.0] {
    box values [um [expr {$x - 0.2}]] [um $y] [um [expr {$x + 0.2}]] [um [expr {$y + 0.4}]]
    label $net c m3
}

# OUTPUT
select top cell
lassign [box values] x0 y0 x1 y1
puts "gain_stage: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
gds write gain_stage
cd $project
quit -noprompt
