set project [pwd]
set out_dir [file join $project build layout]
file mkdir $out_dir
cd $out_dir

# A stale bias.mag would be loaded with its generated subcells missing, which writes
# an empty GDS, so every run starts from a new cell.
file delete -force bias.mag
load bias -silent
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

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

# Via2 lands on a metal 2 track of 0.3 um, so its metal 2 reaches past it along the
# track only.
proc via2 {x y} {
    rect m2 [expr {$x - 0.23}] [expr {$y - 0.15}] [expr {$x + 0.23}] [expr {$y + 0.15}]
    square via2 $x $y 0.14
    square m3 $x $y 0.23
}

proc via3 {x y} {
    square m3 $x $y 0.25
    square via3 $x $y 0.16
    square m4 $x $y 0.3
}

proc track {x0 x1 y} {
    rect m2 [expr {min($x0, $x1) - 0.16}] [expr {$y - 0.15}] [expr {max($x0, $x1) + 0.16}] [expr {$y + 0.15}]
}

proc spine {x y0 y1} {
    rect m3 [expr {$x - 0.2}] [expr {min($y0, $y1) - 0.23}] [expr {$x + 0.2}] [expr {max($y0, $y1) + 0.23}]
}

# metal 1 from a terminal's own metal (y0 to y1) to a via onto the track at track_y
proc to_track {x y0 y1 track_y half_width} {
    set top [expr {max($y1, $track_y + 0.18)}]
    set bottom [expr {min($y0, $track_y - 0.18)}]
    rect m1 [expr {$x - $half_width}] $bottom [expr {$x + $half_width}] $top
    via1 $x $track_y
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

# generated device with its bounding box centred on x and its lower edge at y,
# mirrored left to right if flip
proc place {name type x y flip params} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$params
    select cell $name
    if {$flip} { sideways }
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um $y]
    select clear
}

# MOS GEOMETRY
# Single-finger units, placed by the centre and the lower edge of their diffusion. The
# generator's box reaches edge past the diffusion, or contact_edge on the side of the
# gate contact, whose metal lies gate_near to gate_far from the diffusion. The source
# and drain strips lie at x -+ strip and cover the diffusion. A unit with flip_y has its
# gate contact below.
set mos {
    pfet {type sky130_fd_pr__pfet_01v8 edge 0.31 contact_edge 0.5 gate_near 0.205 gate_far 0.435}
    nfet {type sky130_fd_pr__nfet_01v8 edge 0.13 contact_edge 0.44 gate_near 0.16 gate_far 0.39}
}
set strip_offset {1 0.645 4 2.145}   ;# by gate length

proc mos_unit {name kind w l x y_low {flip_x 0} {flip_y 0}} {
    global mos strip_offset
    set geometry [dict get $mos $kind]
    set edge [dict get $geometry [expr {$flip_y ? "contact_edge" : "edge"}]]
    set params [list w $w l $l nf 1 guard 0 topc [expr {!$flip_y}] botc $flip_y]
    place $name [dict get $geometry type] $x [expr {$y_low - $edge}] $flip_x $params
    set strip [dict get $strip_offset $l]
    set y_high [expr {$y_low + $w}]
    if {$flip_y} {
        set gate_near [expr {$y_low - [dict get $geometry gate_near]}]
        set gate_far [expr {$y_low - [dict get $geometry gate_far]}]
    } else {
        set gate_near [expr {$y_high + [dict get $geometry gate_near]}]
        set gate_far [expr {$y_high + [dict get $geometry gate_far]}]
    }
    return [dict create left [expr {$x - $strip}] right [expr {$x + $strip}] x $x \
        y_low $y_low y_high $y_high gate_near $gate_near gate_far $gate_far]
}

# strip metal stretched from the diffusion to y
proc strip_to {unit side y} {
    set x [dict get $unit $side]
    rect m1 [expr {$x - 0.115}] [expr {min($y, [dict get $unit y_low])}] \
        [expr {$x + 0.115}] [expr {max($y, [dict get $unit y_high])}]
}

# gate contact joined to the strip on one side (a diode, or a dummy's gate)
proc gate_to_strip {unit side} {
    set x [dict get $unit $side]
    set near [dict get $unit gate_near]
    set far [dict get $unit gate_far]
    set edge [expr {$near > [dict get $unit y_low] ? [dict get $unit y_high] - 0.045 : [dict get $unit y_low] + 0.045}]
    rect m1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] $far
    rect m1 [expr {min($x, [dict get $unit x]) - 0.115}] $near [expr {max($x, [dict get $unit x]) + 0.115}] $far
}

proc strip_track {unit side track_y} {
    to_track [dict get $unit $side] [dict get $unit y_low] [dict get $unit y_high] $track_y 0.115
}

proc gate_track {unit track_y} {
    to_track [dict get $unit x] [dict get $unit gate_near] [dict get $unit gate_far] $track_y 0.145
}

# FLOORPLAN
# Bands from the bottom: the RSS row, the MIM capacitors beside the NMOS row, and an
# n-well with the PMOS mirror row under the two DAC reference rows. XRFN stands on its
# own at the right edge. The vertical nets run on metal 3 spines right of the n-well,
# and each MIM top plate reaches its line on metal 4.

set ring_inner 37.1
set ring_outer 37.7
set bar_height 0.6
set bar0_y 0.0
set bar1_y 11.68
set bar2_y 22.35
set top_bar_y 37.85
set top [expr {$top_bar_y + $bar_height}]

set rss_y 6.14
set nmos_y 15.4                   ;# lower edge of the NMOS diffusions
set mirror_y 24.65                ;# lower edge of the PMOS mirror diffusions
set dac_low_y 32.35               ;# lower DAC row, gate contacts on top
set dac_high_y 34.63              ;# upper DAC row, upside down

set well_x0 -36.3
set well_x1 16.6
set well_y0 23.3
set well_y1 36.98
set ntap_y {23.5 31.2 36.18}

set spine_x {vbs 17.0 pmir 17.8 vbp 18.6 kick_det 19.4 kick 20.2 vbn 21.0 sink_ref 2.3}
proc spine_of {net} {
    global spine_x
    return [dict get $spine_x $net]
}

# track heights
set rss_sink_ref_y [expr {$rss_y - 0.3}]
set nmos_low {sink_ref 12.8 kick_det 12.8 kick 13.3 vbp 13.8 ibias 14.3 pmir 14.8}
set nmos_high {vbn 20.3 vbs 20.8 kick_det 21.3 kick 21.8}
set kick_low {kick_det 24.9 kick 25.4 kick_det_gate 26.5 vbp 27.0}
set mirror_vbs_y 27.5
set mirror_pmir_y 30.55
set vbn_top_y 36.0

# SUBSTRATE AND WELL TAPS
foreach y [list $bar0_y $bar1_y $top_bar_y] {
    tap -$ring_outer $y $ring_outer [expr {$y + $bar_height}]
}
tap -$ring_outer $bar2_y 34.6 [expr {$bar2_y + $bar_height}]
tap -$ring_outer 0 -$ring_inner $top
tap $ring_inner 0 $ring_outer $top

rect nwell $well_x0 $well_y0 $well_x1 $well_y1
foreach y $ntap_y {
    tap [expr {$well_x0 + 0.2}] $y [expr {$well_x1 - 0.2}] [expr {$y + $bar_height}] nsd
}
# The n-tap bars share one metal 1 strap at the well's right edge, so that no source
# reaches vdd through the well alone.
set strap_x [expr {$well_x1 - 0.45}]
rect m1 [expr {$strap_x - 0.15}] [expr {[lindex $ntap_y 0] + 0.1}] [expr {$strap_x + 0.15}] [expr {[lindex $ntap_y 2] + 0.5}]

# metal 1 edge of a tap bar, facing up (1) or down (-1)
proc bar_metal {y side} {
    return [expr {$side > 0 ? $y + 0.5 : $y + 0.1}]
}

# RSS ROW
# Twenty segments and a dummy at each end. The series order alternates about the row
# centre (RS0 left of it, RS1 right, RS2 left, ...), so every link crosses the centre
# on its own metal 2 track: the top ends link L(k) to R(k), the bottom ends R(k) to
# L(k+1). A track's metal 1 reaches down (or up) over the segment body from its pad.
set rss_length 5.32
set rss_pitch 3.33
set pad_inner [expr {$rss_length / 2.0 - 0.025}]
set pad_outer [expr {$rss_length / 2.0 + 2.02}]
proc rss_x {index} {
    global rss_pitch
    return [expr {($index - 10.5) * $rss_pitch}]
}

for {set index 0} {$index < 22} {incr index} {
    place rs$index sky130_fd_pr__res_high_po_2p85 [rss_x $index] [expr {$rss_y - $rss_length / 2.0 - 2.08}] 0 \
        [list w 2.85 l $rss_length guard 0]
}

proc rss_end {index side track_y} {
    global rss_y pad_inner pad_outer
    set x [rss_x $index]
    set near [expr {$rss_y + $side * $pad_inner}]
    set far [expr {$rss_y + $side * $pad_outer}]
    to_track $x [expr {min($near, $far)}] [expr {max($near, $far)}] $track_y 0.3
}

proc rss_to_bar {index side} {
    global rss_y pad_outer bar0_y bar1_y
    set x [rss_x $index]
    set far [expr {$rss_y + $side * $pad_outer}]
    set bar [expr {$side > 0 ? [bar_metal $bar1_y -1] : [bar_metal $bar0_y 1]}]
    rect m1 [expr {$x - 0.3}] [expr {min($far, $bar)}] [expr {$x + 0.3}] [expr {max($far, $bar)}]
}

foreach index {0 21} {
    rss_to_bar $index 1
    rss_to_bar $index -1
}

for {set k 1} {$k <= 10} {incr k} {
    set left [expr {11 - $k}]
    set right [expr {10 + $k}]
    set top_y [expr {$rss_y + 0.3 + 0.5 * ($k - 1)}]
    rss_end $left 1 $top_y
    rss_end $right 1 $top_y
    track [rss_x $left] [rss_x $right] $top_y
    if {$k < 10} {
        set bottom_y [expr {$rss_y - 0.3 - 0.5 * $k}]
        rss_end $right -1 $bottom_y
        rss_end [expr {$left - 1}] -1 $bottom_y
        track [rss_x $right] [rss_x [expr {$left - 1}]] $bottom_y
    }
}
rss_to_bar 20 -1                  ;# RS19 ends on vss
rss_end 10 -1 $rss_sink_ref_y
track [rss_x 10] [spine_of sink_ref] $rss_sink_ref_y

# NMOS ROW
# XMSREF, then dummy, XMN2A, XMNREF, XMN1, XMN1, XMNREF, XMN2B, dummy, then the
# start-up pull-down devices. Units right of the matched group's centre are mirrored, so
# each drain is the strip away from that centre. Drains reach their tracks below the
# row, gates theirs above it, and sources drop to the bar.
set nmos_centre 12.23
set nmos_units {
    dummy0 5.44  4    1 {dummy 1}
    mn2a   7.38  3.2  1 {drain vbp gate vbn}
    mnref0 9.32  4    1 {drain ibias}
    mn1a   11.26 4    1 {drain pmir gate vbn}
    mn1b   13.2  4    1 {drain pmir gate vbn}
    mnref1 15.14 4    1 {drain ibias}
    mn2b   17.08 3.2  1 {drain vbp gate vbn}
    dummy1 19.02 4    1 {dummy 1}
    mkn    21.5  1    1 {drain vbp gate kick}
    mkin   23.44 1    1 {drain kick gate kick_det}
    mks    27.0  0.42 4 {drain kick_det gate vbn}
}
set connections {}
proc connect {net x y} {
    global connections
    lappend connections [list $net $x $y]
}

set bar1_top [bar_metal $bar1_y 1]
foreach {name x w l role} $nmos_units {
    set flip [expr {$x > $nmos_centre}]
    set unit [mos_unit $name nfet $w $l $x $nmos_y $flip]
    set drain_side [expr {$flip ? "right" : "left"}]
    set source_side [expr {$flip ? "left" : "right"}]
    strip_to $unit $source_side $bar1_top
    if {[dict exists $role dummy]} {
        strip_to $unit $drain_side $bar1_top
        gate_to_strip $unit $drain_side
        continue
    }
    set drain [dict get $role drain]
    strip_track $unit $drain_side [dict get $nmos_low $drain]
    connect $drain [dict get $unit $drain_side] [dict get $nmos_low $drain]
    if {[dict exists $role gate]} {
        set gate [dict get $role gate]
        gate_track $unit [dict get $nmos_high $gate]
        connect $gate $x [dict get $nmos_high $gate]
    } else {
        gate_to_strip $unit $drain_side
    }
}

# XMSREF, a diode on vbs with its source on sink_ref
set msref [mos_unit msref nfet 4 1 3.5 $nmos_y]
gate_to_strip $msref right
strip_track $msref left [dict get $nmos_low sink_ref]
connect sink_ref [dict get $msref left] [dict get $nmos_low sink_ref]
gate_track $msref [dict get $nmos_high vbs]
connect vbs 3.5 [dict get $nmos_high vbs]

# Each track runs from its spine (or XRFN for ibias) across its connections.
set rfn_x 35.8
proc draw_net_tracks {tracks} {
    global connections rfn_x
    foreach {net y} $tracks {
        set xs {}
        foreach connection $connections {
            lassign $connection name x at
            if {$name eq $net && abs($at - $y) < 0.001} { lappend xs $x }
        }
        if {$net eq "ibias"} {
            lappend xs $rfn_x
        } else {
            lappend xs [spine_of $net]
            via2 [spine_of $net] $y
        }
        track [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y
    }
}
draw_net_tracks $nmos_low
draw_net_tracks $nmos_high

# PMOS MIRROR ROW
# Ten pmir diode units (A) and eleven vbs units (B) interleaved as B A B A ... B ... A B,
# with a dummy at each end, all sources dropped to the n-tap below.
set mirror_pitch 1.94
set mirror_centre -13.8
set order [list dummy]
for {set k -10} {$k <= 10} {incr k} {
    lappend order [expr {abs($k) % 2 == 1 ? "a" : "b"}]
}
lappend order dummy
set mirror_low [bar_metal [lindex $ntap_y 0] 1]
set gate_xs {}
set vbs_xs {}
for {set index 0} {$index < 23} {incr index} {
    set x [expr {$mirror_centre + ($index - 11) * $mirror_pitch}]
    set flip [expr {$index > 11}]
    set unit [mos_unit mp$index pfet 5 1 $x $mirror_y $flip]
    set drain_side [expr {$flip ? "right" : "left"}]
    set source_side [expr {$flip ? "left" : "right"}]
    set role [lindex $order $index]
    strip_to $unit $source_side $mirror_low
    if {$role eq "dummy"} {
        strip_to $unit $drain_side $mirror_low
        gate_to_strip $unit $drain_side
        continue
    }
    if {$role eq "a"} {
        gate_to_strip $unit $drain_side
    } else {
        via1 [dict get $unit $drain_side] $mirror_vbs_y
        lappend vbs_xs [dict get $unit $drain_side]
    }
    gate_track $unit $mirror_pmir_y
    lappend gate_xs $x
}
track [tcl::mathfunc::min {*}$gate_xs] [spine_of pmir] $mirror_pmir_y
via2 [spine_of pmir] $mirror_pmir_y
track [tcl::mathfunc::min {*}$vbs_xs] [spine_of vbs] $mirror_vbs_y
via2 [spine_of vbs] $mirror_vbs_y

# START-UP DETECTOR
# XMKR (a DAC unit on vbp) and the inverter's XMKIP, beside the mirror row.
set mkr [mos_unit mkr pfet 1 4 11.22 $mirror_y]
strip_to $mkr left $mirror_low
strip_track $mkr right [dict get $kick_low kick_det]
gate_track $mkr [dict get $kick_low vbp]

set mkip [mos_unit mkip pfet 1 1 14.89 $mirror_y]
strip_to $mkip left $mirror_low
strip_track $mkip right [dict get $kick_low kick]
gate_track $mkip [dict get $kick_low kick_det_gate]

foreach {net y x} [list kick_det [dict get $kick_low kick_det] [dict get $mkr right] \
        kick [dict get $kick_low kick] [dict get $mkip right] \
        kick_det [dict get $kick_low kick_det_gate] 14.89 \
        vbp [dict get $kick_low vbp] 11.22] {
    track $x [spine_of $net] $y
    via2 [spine_of $net] $y
}

# DAC REFERENCE ROWS
# Two rows of dummy, eight units, dummy, the upper one upside down so that both rows
# put their gate contacts on one metal 1 bar. Each of the sixteen units is a diode on it.
set dac_pitch 4.94
set dac_centre -11.4
set bar_low [expr {$dac_low_y + 1 + 0.205}]
set bar_high [expr {$dac_high_y - 0.205}]
foreach {row y flip tap_y side} [list lo $dac_low_y 0 [lindex $ntap_y 1] 1 hi $dac_high_y 1 [lindex $ntap_y 2] -1] {
    for {set index 0} {$index < 10} {incr index} {
        set x [expr {$dac_centre + ($index - 4.5) * $dac_pitch}]
        set mirrored [expr {$index > 4}]
        set unit [mos_unit du$row$index pfet 1 4 $x $y $mirrored $flip]
        set drain_side [expr {$mirrored ? "right" : "left"}]
        set source_side [expr {$mirrored ? "left" : "right"}]
        strip_to $unit $source_side [bar_metal $tap_y $side]
        if {$index == 0 || $index == 9} {
            strip_to $unit $drain_side [bar_metal $tap_y $side]
        }
        gate_to_strip $unit $drain_side
    }
}
set bar_x0 [expr {$dac_centre - 3.5 * $dac_pitch - 2.26}]
set bar_x1 [expr {$dac_centre + 3.5 * $dac_pitch + 2.26}]
rect m1 $bar_x0 $bar_low $bar_x1 $bar_high
set dac_track_y [expr {($bar_low + $bar_high) / 2.0}]
via1 [expr {$bar_x1 - 0.3}] $dac_track_y
track [expr {$bar_x1 - 0.3}] [spine_of vbp] $dac_track_y
via2 [spine_of vbp] $dac_track_y

# XRFN
# Stands alone at the right edge, ibias at the bottom next to the NMOS row and vbn at
# the top.
set rfn_length 20.1
set rfn_bottom 12.9
set rfn_y [expr {$rfn_bottom + $rfn_length / 2.0 + 2.08}]
place rfn sky130_fd_pr__res_high_po_0p69 $rfn_x $rfn_bottom 0 [list w 0.69 l $rfn_length guard 0]
set rfn_inner [expr {$rfn_length / 2.0 - 0.055}]
set rfn_outer [expr {$rfn_length / 2.0 + 2.05}]
to_track $rfn_x [expr {$rfn_y - $rfn_outer}] [expr {$rfn_y - $rfn_inner}] [dict get $nmos_low ibias] 0.295
to_track $rfn_x [expr {$rfn_y + $rfn_inner}] [expr {$rfn_y + $rfn_outer}] $vbn_top_y 0.295
track [spine_of vbn] $rfn_x $vbn_top_y
via2 [spine_of vbn] $vbn_top_y

# MIM CAPACITORS
# XCPREF, XCSREF and XCNREF from the left, 10.4 um high between the tap bars. XCSREF and
# XCNREF are mirrored, so that XCPREF and XCSREF face each other with their bottom-plate
# strips and XCNREF's plate runs out to the right. Where a capm edge faces the next
# plate the gap is 1.2 um, because capm keeps 1.34 um from other metal 3 (capm.11).
# Plates on vss drop to the bar below, XCPREF's vdd plate rises to the n-tap above.
set mim_y 12.45
set mim_width 11.86
set mim_height 10.4
set mim_x {cpref -36.6 0 csref -24.14 1 cnref -11.08 1}
foreach {name x0 flip} $mim_x {
    place c$name sky130_fd_pr__cap_mim_m3_1 [expr {$x0 + $mim_width / 2.0}] $mim_y $flip {w 10 l 10}
}

# A tab enters the plate by 0.05 um only, inside the margin round capm.
proc plate_tab {x edge via_y} {
    set into [expr {$via_y < $edge ? $edge + 0.05 : $edge - 0.05}]
    set out [expr {$via_y < $edge ? $via_y - 0.3 : $via_y + 0.3}]
    rect m3 [expr {$x - 0.3}] $into [expr {$x + 0.3}] $out
    via2 $x $via_y
    via1 [expr {$x + 0.6}] $via_y
    rect m2 [expr {$x - 0.23}] [expr {$via_y - 0.16}] [expr {$x + 0.76}] [expr {$via_y + 0.16}]
}
set bar1_via_y [expr {$bar1_y + 0.3}]
plate_tab -20.0 $mim_y $bar1_via_y
plate_tab -6.0 $mim_y $bar1_via_y
plate_tab -35.5 [expr {$mim_y + $mim_height}] [expr {[lindex $ntap_y 0] + 0.3}]

# Top plates on metal 4: XCPREF up to the DAC bar, XCSREF up to the mirror's vbs
# track, XCNREF right across the NMOS row to the vbn spine.
proc stack_to_m1 {x y} {
    via3 $x $y
    via2 $x $y
    via1 $x $y
}
set plate_top [expr {$mim_y + 10.005}]
set cpref_strap -29.5
rect m4 [expr {$cpref_strap - 0.3}] [expr {$plate_top - 0.5}] [expr {$cpref_strap + 0.3}] [expr {$dac_track_y + 0.3}]
stack_to_m1 $cpref_strap $dac_track_y

set csref_strap -18.9
rect m4 [expr {$csref_strap - 0.3}] [expr {$plate_top - 0.5}] [expr {$csref_strap + 0.3}] [expr {$mirror_vbs_y + 0.3}]
via3 $csref_strap $mirror_vbs_y
via2 $csref_strap $mirror_vbs_y

set cnref_strap_y 17.5
rect m4 -0.8 [expr {$cnref_strap_y - 0.3}] [expr {[spine_of vbn] + 0.3}] [expr {$cnref_strap_y + 0.3}]
via3 [spine_of vbn] $cnref_strap_y

# SPINES
spine [spine_of sink_ref] $rss_sink_ref_y [dict get $nmos_low sink_ref]
via2 [spine_of sink_ref] $rss_sink_ref_y
via2 [spine_of sink_ref] [dict get $nmos_low sink_ref]
spine [spine_of vbs] [dict get $nmos_high vbs] $mirror_vbs_y
spine [spine_of pmir] [dict get $nmos_low pmir] $mirror_pmir_y
spine [spine_of vbp] [dict get $nmos_low vbp] $dac_track_y
spine [spine_of kick_det] [dict get $nmos_low kick_det] [dict get $kick_low kick_det_gate]
spine [spine_of kick] [dict get $nmos_low kick] [dict get $kick_low kick]
spine [spine_of vbn] $cnref_strap_y $vbn_top_y

# PORTS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

set ibias_y [dict get $nmos_low ibias]
pin ibias m2 30.0 [expr {$ibias_y - 0.15}] 30.4 [expr {$ibias_y + 0.15}] 1
pin vbn m3 [expr {[spine_of vbn] - 0.2}] 30.0 [expr {[spine_of vbn] + 0.2}] 30.4 2
pin vbs m3 [expr {[spine_of vbs] - 0.2}] 24.0 [expr {[spine_of vbs] + 0.2}] 24.4 3
pin vbp m3 [expr {[spine_of vbp] - 0.2}] 32.0 [expr {[spine_of vbp] + 0.2}] 32.4 4
set vdd_y [expr {[lindex $ntap_y 0] + 0.3}]
pin vdd m1 0.0 [expr {$vdd_y - 0.2}] 0.4 [expr {$vdd_y + 0.2}] 5
pin vss m1 [expr {-$ring_outer + 0.1}] 0.1 [expr {-$ring_inner - 0.1}] 0.5 6

foreach net {pmir kick_det kick} {
    set x [spine_of $net]
    box values [um [expr {$x - 0.2}]] [um 22.5] [um [expr {$x + 0.2}]] [um 22.9]
    label $net c m3
}
box values [um [expr {[spine_of sink_ref] - 0.2}]] [um 9.0] [um [expr {[spine_of sink_ref] + 0.2}]] [um 9.4]
label sink_ref c m3

# OUTPUT
select top cell
lassign [box values] x0 y0 x1 y1
puts "bias: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
gds write bias
cd $project
quit -noprompt
