set project [pwd]
set out_dir [file join $project build layout]
file mkdir $out_dir
cd $out_dir

# A stale comparator.mag would be loaded with its generated subcells missing, which
# writes an empty GDS, so every run starts from a new cell.
file delete -force comparator.mag
load comparator -silent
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
# Via2 gets a 0.37 um square of metal 2, which the KLayout deck (via2.4a, via2.5) asks
# for at the ends of tracks.
proc via2 {x y} {
    square m2 $x $y 0.185
    square via2 $x $y 0.14
}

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

proc ntap {x0 y0 x1 y1} {
    rect nsd $x0 $y0 $x1 $y1
    set middle [expr {($y0 + $y1) / 2.0}]
    foreach {layer inset half} {nsc 0.2 0.085 li 0.1 0.17 mcon 0.2 0.085 m1 0.1 0.2} {
        rect $layer [expr {$x0 + $inset}] [expr {$middle - $half}] [expr {$x1 - $inset}] [expr {$middle + $half}]
    }
}

# Generated MOS with its diffusion centred at (x, y). Upside-down devices have their
# gate contacts below the diffusion. The generators draw the contacts 0.16 um (nfet)
# or 0.205 um (pfet) past the diffusion and centre the cell 0.155 um or 0.095 um above
# the diffusion centre. Strips and gates are returned left to right.
# With l = 0.15 and more than one finger the generators put every other gate contact
# below the diffusion, which this does not follow, so such devices are placed as
# separate fingers.
proc mos {name type x y w l nf upside} {
    set pfet [string match *pfet* $type]
    set offset [expr {$pfet ? 0.095 : 0.155}]
    set gap [expr {$pfet ? 0.205 : 0.16}]
    set side [expr {$upside ? -1 : 1}]
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 0 topc 1 botc 0
    select cell $name
    if {$upside} { upsidedown }
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um [expr {$y + $side * $offset - ($y1 - $y0) / 2.0}]]
    select clear

    set pitch [expr {$l + 0.29}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} { lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}] }
    set gates {}
    for {set j 0} {$j < $nf} {incr j} { lappend gates [expr {$x + ($j + 0.5 - $nf / 2.0) * $pitch}] }
    set edge [expr {$y + $w / 2.0 + $gap}]
    set pad [list $edge [expr {$edge + 0.23}]]
    if {$upside} { set pad [list [expr {2 * $y - $edge - 0.23}] [expr {2 * $y - $edge}]] }
    return [dict create strips $strips gates $gates pad $pad \
        far [expr {$y - $side * $w / 2.0}] near [expr {$y + $side * $w / 2.0}]]
}

# Every via onto a track is {net x y half}, half being the half height of its metal 2;
# the tracks are drawn from this list at the end.
set connections {}
proc connect {net x y {half 0.16}} {
    global connections
    lappend connections [list $net $x $y $half]
}

# metal1 from a strip or gate contact at y_from to a via onto the track of net at y_to
proc tie {net x y_from y_to {half 0.115}} {
    if {abs($y_from - $y_to) > 0.001} {
        rect m1 [expr {$x - $half}] $y_from [expr {$x + $half}] $y_to
    }
    via1 $x $y_to
    connect $net $x $y_to
}

# strips of a device to their tracks, in the order of its strips; supplies run
# straight to the bar at rail_y instead, other empty names are left open
proc strips_to {device nets tracks rail_y} {
    foreach x [dict get $device strips] net $nets {
        set far [dict get $device far]
        set start [expr {$far + ($far < [dict get $device near] ? 0.1 : -0.1)}]
        if {$net eq "vss" || $net eq "vdd"} {
            rect m1 [expr {$x - 0.115}] $start [expr {$x + 0.115}] $rail_y
        } elseif {$net ne ""} {
            tie $net $x $start [dict get $tracks $net]
        }
    }
}

proc pad_edge {device toward_y} {
    lassign [dict get $device pad] low high
    return [expr {$toward_y > $high ? $low + 0.1 : $high - 0.1}]
}

proc gate_to {device j net y} {
    set x [lindex [dict get $device gates] $j]
    tie $net $x [pad_edge $device $y] $y
}

# one metal1 line between the gate contacts of an nfet and a pfet of the same net
proc gate_line {net n_device p_device y} {
    set x [lindex [dict get $n_device gates] 0]
    lassign [dict get $n_device pad] n_low n_high
    lassign [dict get $p_device pad] p_low p_high
    rect m1 [expr {$x - 0.115}] [expr {min($n_low, $p_low)}] [expr {$x + 0.115}] [expr {max($n_high, $p_high)}]
    via1 $x $y
    connect $net $x $y
}

# metal3 link at x through the tracks of net at the heights ys
set links {}
proc link {net x ys} {
    global links
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect m3 [expr {$x - 0.2}] [expr {$low - 0.2}] [expr {$x + 0.2}] [expr {$high + 0.2}]
    foreach y $ys {
        via2 $x $y
        connect $net $x $y 0.185
    }
    lappend links [list $net $x $low $high]
}

# A twin pair's tracks are drawn as mirror images about x = 0, each covering the
# mirror of the other's reach, so that both sides carry the same wire.
set twins {}
proc twin {net_a y_a net_b y_b} {
    global twins
    lappend twins [list $net_a $y_a $net_b $y_b]
}

proc track_key {net y} { return "$net [format %.3f $y]" }

proc draw_tracks {} {
    global connections twins links
    set reach [dict create]
    set pads [dict create]
    foreach connection $connections {
        lassign $connection net x y half
        set key [track_key $net $y]
        dict lappend pads $key [list $x $half]
        if {[dict exists $reach $key]} {
            lassign [dict get $reach $key] low high
            dict set reach $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set reach $key [list $x $x]
        }
    }
    foreach pair $twins {
        lassign $pair net_a y_a net_b y_b
        set key_a [track_key $net_a $y_a]
        set key_b [track_key $net_b $y_b]
        lassign [dict get $reach $key_a] a_low a_high
        lassign [dict get $reach $key_b] b_low b_high
        set low [expr {min($a_low, -$b_high)}]
        set high [expr {max($a_high, -$b_low)}]
        dict set reach $key_a [list $low $high]
        dict set reach $key_b [list [expr {-$high}] [expr {-$low}]]
    }

    # Tracks of different nets on one height must keep 0.14 um apart.
    set keys [dict keys $reach]
    foreach key_a $keys {
        lassign $key_a net_a y_a
        lassign [dict get $reach $key_a] a_low a_high
        foreach key_b $keys {
            lassign $key_b net_b y_b
            if {$net_a eq $net_b || $y_a != $y_b} { continue }
            lassign [dict get $reach $key_b] b_low b_high
            if {$a_high + 0.2 + 0.14 > $b_low - 0.2 && $b_high + 0.2 + 0.14 > $a_low - 0.2} {
                error "tracks $key_a and $key_b overlap"
            }
        }
    }
    foreach link_a $links {
        lassign $link_a net_a x_a low_a high_a
        foreach link_b $links {
            lassign $link_b net_b x_b low_b high_b
            if {$link_a eq $link_b} { continue }
            if {abs($x_a - $x_b) < 0.7 && $low_a - 0.5 < $high_b && $low_b - 0.5 < $high_a} {
                error "links $net_a at $x_a and $net_b at $x_b collide"
            }
        }
    }

    # Pads closer than 0.6 um along a track are joined at pad height to avoid notches.
    dict for {key range} $reach {
        lassign $key net y
        lassign $range low high
        rect m2 [expr {$low - 0.2}] [expr {$y - 0.15}] [expr {$high + 0.2}] [expr {$y + 0.15}]
        set previous {}
        foreach pad [lsort -real -index 0 [dict get $pads $key]] {
            lassign $pad x half
            if {[llength $previous]} {
                lassign $previous last_x last_half
                if {$x - $last_x < 0.6} {
                    set fill [expr {min($half, $last_half)}]
                    rect m2 $last_x [expr {$y - $fill}] $x [expr {$y + $fill}]
                }
            }
            set previous $pad
        }
    }
}

# FLOORPLAN
# From the bottom: the logic rows, the SA pfet and nfet rows, the preamplifier tail,
# the two rows of the input pair and the poly loads with an input switch column on
# either side. The layout is mirrored about x = 0: the inn, pre_p and set side lies
# left, the inp, pre_n and reset side right. Nets meet on metal 2 tracks along the
# rows and metal 3 links and spines across them. Spines run outside the rows, from
# the centre outwards pre_*, in*_gate, en, en_b and vdd.
set ring_inner 13.9
set ring_outer 14.5
set top 88.7
set bars {27.8 36.1 49.1 62.1}
set spine {pre 10.2 gate 11.0 en 11.8 en_b 12.6 vdd 13.4}

proc spine_x {name sign} {
    global spine
    return [expr {$sign * [dict get $spine $name]}]
}

# SUBSTRATE AND WELL TAPS
tap -$ring_outer 0.0 $ring_outer 0.6
tap -$ring_outer [expr {$top - 0.6}] $ring_outer $top
tap -$ring_outer 0.0 -$ring_inner $top
tap $ring_inner 0.0 $ring_outer $top
foreach y $bars {
    tap -$ring_inner $y $ring_inner [expr {$y + 0.6}]
}

# one n-well for the logic and SA pfet rows with its tap between them
rect nwell -8.6 7.5 8.6 18.8
ntap -8.2 12.7 8.2 13.2
set vdd_rail 12.95
rect m1 -13.1 [expr {$vdd_rail - 0.2}] 13.1 [expr {$vdd_rail + 0.2}]

# LOGIC
# Enable inverter, clock gating NAND and its inverter, the bias switches. nfets below
# with their gates up, pfets above upside down, so each shared gate is one vertical
# line through the gate channel.
set logic_n_tracks {gate_mid 3.6 en_b 3.1 clk_nand 2.6 clk_latch 2.1 tail_gate 1.6 vbn 1.1}
set logic_gate_tracks {en 5.8 clk 6.3 clk_nand 6.8 en_b 7.3}
set logic_p_tracks {clk_nand 10.1 en_b 10.6 clk_latch 11.1 vbn 11.6 tail_gate 12.1}
set logic_n_bottom 4.1
set logic_p_bottom 8.1
set logic_pitch 1.13

proc logic_n {name column w} {
    global logic_n_bottom logic_pitch
    return [mos $name sky130_fd_pr__nfet_01v8 [expr {$column * $logic_pitch}] \
        [expr {$logic_n_bottom + $w / 2.0}] $w 0.15 1 0]
}
proc logic_p {name column w} {
    global logic_p_bottom logic_pitch
    return [mos $name sky130_fd_pr__pfet_01v8 [expr {$column * $logic_pitch}] \
        [expr {$logic_p_bottom + $w / 2.0}] $w 0.15 1 1]
}

set en_inv_n [logic_n en_inv_n -3 0.42]
set en_inv_p [logic_p en_inv_p -3 0.84]
set nand_na [logic_n gate_nand_na -2 0.84]
set nand_pa [logic_p gate_nand_pa -2 0.84]
set nand_nb [logic_n gate_nand_nb -1 0.84]
set nand_pb [logic_p gate_nand_pb -1 0.84]
set inv_na [logic_n gate_inv_na 0 0.75]
set inv_pa [logic_p gate_inv_pa 0 1.5]
set inv_nb [logic_n gate_inv_nb 1 0.75]
set inv_pb [logic_p gate_inv_pb 1 1.5]
set pass_n [logic_n bias_pass_n 2 0.84]
set pass_p [logic_p bias_pass_p 2 0.84]
set bias_off [logic_n bias_off 3 0.42]

foreach {device nets} [list $en_inv_n {vss en_b} $nand_na {clk_nand gate_mid} $nand_nb {gate_mid vss} \
        $inv_na {clk_latch vss} $inv_nb {vss clk_latch} $pass_n {tail_gate vbn} $bias_off {tail_gate vss}] {
    strips_to $device $nets $logic_n_tracks 0.3
}
foreach {device nets} [list $en_inv_p {vdd en_b} $nand_pa {clk_nand vdd} $nand_pb {vdd clk_nand} \
        $inv_pa {clk_latch vdd} $inv_pb {vdd clk_latch} $pass_p {tail_gate vbn}] {
    strips_to $device $nets $logic_p_tracks $vdd_rail
}

gate_line en $en_inv_n $en_inv_p [dict get $logic_gate_tracks en]
gate_line clk $nand_na $nand_pa [dict get $logic_gate_tracks clk]
gate_line en $nand_nb $nand_pb [dict get $logic_gate_tracks en]
gate_line clk_nand $inv_na $inv_pa [dict get $logic_gate_tracks clk_nand]
gate_line clk_nand $inv_nb $inv_pb [dict get $logic_gate_tracks clk_nand]
gate_to $pass_n 0 en [dict get $logic_gate_tracks en]
gate_to $pass_p 0 en_b [dict get $logic_gate_tracks en_b]
gate_to $bias_off 0 en_b [dict get $logic_gate_tracks en_b]

link en_b -2.8 [list [dict get $logic_n_tracks en_b] [dict get $logic_gate_tracks en_b] [dict get $logic_p_tracks en_b]]
link clk_nand -1.7 [list [dict get $logic_n_tracks clk_nand] [dict get $logic_gate_tracks clk_nand] [dict get $logic_p_tracks clk_nand]]
link vbn 2.9 [list [dict get $logic_n_tracks vbn] [dict get $logic_p_tracks vbn]]

# clk track out to its pin
connect clk -5.6 [dict get $logic_gate_tracks clk]

# STRONGARM LATCH, BUFFERS AND SR LATCH
# Each half is drawn by one procedure for sign -1 (set side) and +1 (reset side), so
# set_n, set_x and set see the wiring of reset_n, reset_x and reset mirrored. Columns
# from the centre: tail half and set_x precharge, input device and precharge,
# cross-coupled pair, buffer, the two NOR inputs. pfets below with their gates up,
# nfets above upside down.
set sa_p_bottom 16.2
set sa_n_bottom 22.8
set sa_columns {0.55 2.25 4.025 5.23 6.36 7.49}
set sa_gate_tracks {out 19.0 clk_latch 19.5 set_n 20.0 set 20.5 reset 20.5 reset_n 21.0 clk_shield 21.5 out_b 22.0 pre_p 22.5 pre_n 22.5}
set sa_link {x 3.1 n 4.65 s 5.8 o 6.95}

proc sa_n {name x w l nf} {
    global sa_n_bottom
    return [mos $name sky130_fd_pr__nfet_01v8 $x [expr {$sa_n_bottom + $w / 2.0}] $w $l $nf 1]
}

proc sa_p {name x w l} {
    global sa_p_bottom
    return [mos $name sky130_fd_pr__pfet_01v8 $x [expr {$sa_p_bottom + $w / 2.0}] $w $l 1 0]
}

# nets of a device's strips listed inner first, returned in order of x
proc inner_first {sign nets} {
    return [expr {$sign < 0 ? [lreverse $nets] : $nets}]
}

proc sa_half {sign} {
    global sa_p_bottom sa_n_bottom sa_columns sa_gate_tracks sa_link
    if {$sign < 0} {
        lassign {set pre_p set_x set_n reset_n out_b out sr_outb_mid} side pre x_net n_net other_n sr_net other_sr mid
    } else {
        lassign {reset pre_n reset_x reset_n set_n out out_b sr_out_mid} side pre x_net n_net other_n sr_net other_sr mid
    }
    set n_tracks [dict create sa_tail 25.3 $x_net 25.8 $n_net 26.3 $side 26.8 $sr_net 27.3]
    set p_tracks [dict create $x_net 13.7 $n_net 14.2 $side 14.7 $mid 15.2 $sr_net 15.7]
    lassign [lmap c $sa_columns {expr {$sign * $c}}] c0 c1 c2 c3 c4 c5
    set suffix [expr {$sign < 0 ? "l" : "r"}]

    set tail [sa_n sa_tail_$suffix $c0 1 0.15 1]
    set input [sa_n sa_in_$side $c1 2 0.5 2]
    set cross_n [sa_n sa_n_$side $c2 2 0.3 1]
    set buffer_n [sa_n buf_${side}_n $c3 0.42 0.15 1]
    set nor_a_n [sa_n sr_${sr_net}_na $c4 0.42 0.15 1]
    set nor_b_n [sa_n sr_${sr_net}_nb $c5 0.42 0.15 1]
    set pre_x [sa_p sa_pre_${side}_x $c0 1 0.15]
    set precharge [sa_p sa_pre_$side $c1 1 0.15]
    set cross_p [sa_p sa_p_$side $c2 2 0.3]
    set buffer_p [sa_p buf_${side}_p $c3 0.84 0.15]
    set nor_a_p [sa_p sr_${sr_net}_pa $c4 1.68 0.15]
    set nor_b_p [sa_p sr_${sr_net}_pb $c5 1.68 0.15]

    strips_to $tail [inner_first $sign {sa_tail vss}] $n_tracks 27.9
    strips_to $input [inner_first $sign [list sa_tail $x_net sa_tail]] $n_tracks 27.9
    strips_to $cross_n [inner_first $sign [list $x_net $n_net]] $n_tracks 27.9
    strips_to $buffer_n [inner_first $sign [list vss $side]] $n_tracks 27.9
    strips_to $nor_a_n [inner_first $sign [list vss $sr_net]] $n_tracks 27.9
    strips_to $nor_b_n [inner_first $sign [list $sr_net vss]] $n_tracks 27.9
    strips_to $pre_x [inner_first $sign [list vdd $x_net]] $p_tracks 13.1
    strips_to $precharge [inner_first $sign [list vdd $n_net]] $p_tracks 13.1
    strips_to $cross_p [inner_first $sign [list vdd $n_net]] $p_tracks 13.1
    strips_to $buffer_p [inner_first $sign [list vdd $side]] $p_tracks 13.1
    strips_to $nor_a_p [inner_first $sign [list vdd $mid]] $p_tracks 13.1
    strips_to $nor_b_p [inner_first $sign [list $mid $sr_net]] $p_tracks 13.1

    # The two gate contacts of the input device are joined and reach pre_* from above.
    lassign [dict get $input pad] low high
    rect m1 [expr {$c1 - 0.625}] $low [expr {$c1 + 0.625}] $high
    tie $pre $c1 [expr {$low + 0.1}] [dict get $sa_gate_tracks $pre]
    gate_to $precharge 0 clk_latch [dict get $sa_gate_tracks clk_latch]
    gate_line clk_latch $tail $pre_x [dict get $sa_gate_tracks clk_latch]
    via1 $c0 [dict get $sa_gate_tracks clk_shield]
    connect clk_latch $c0 [dict get $sa_gate_tracks clk_shield]
    gate_line $other_n $cross_n $cross_p [dict get $sa_gate_tracks $other_n]
    gate_line $n_net $buffer_n $buffer_p [dict get $sa_gate_tracks $n_net]
    gate_line $side $nor_a_n $nor_a_p [dict get $sa_gate_tracks $side]
    gate_line $other_sr $nor_b_n $nor_b_p [dict get $sa_gate_tracks $other_sr]

    link $x_net [expr {$sign * [dict get $sa_link x]}] [list [dict get $p_tracks $x_net] [dict get $n_tracks $x_net]]
    foreach {name net} [list n $n_net s $side o $sr_net] {
        link $net [expr {$sign * [dict get $sa_link $name]}] \
            [list [dict get $p_tracks $net] [dict get $sa_gate_tracks $net] [dict get $n_tracks $net]]
    }
}

sa_half -1
sa_half 1

# clk_latch rises from the logic on the centre line. Its two tracks in the gate
# channel shield the cross tracks of set_n and reset_n from those of out and out_b
# over their whole length. Without them the SR latch's edges during a slow decision
# coupled into set_n or reset_n, and out repeated its previous decision by 0.04 to
# 0.06 mV.
link clk_latch 0.0 [list [dict get $logic_n_tracks clk_latch] [dict get $logic_p_tracks clk_latch] \
    [dict get $sa_gate_tracks clk_latch] [dict get $sa_gate_tracks clk_shield]]
foreach name {clk_latch clk_shield} {
    set y [dict get $sa_gate_tracks $name]
    connect clk_latch [lindex $sa_columns 3] $y
    twin clk_latch $y clk_latch $y
}

# PREAMPLIFIER TAIL
# Upside down, gates to tail_gate below and the vss strips up to the bar.
set tail_gate_y 28.9
set tail_y 32.6
set tail [mos pre_tail sky130_fd_pr__nfet_01v8 0.0 $tail_y 6 1 4 1]
foreach x [dict get $tail strips] net {vss pre_tail vss pre_tail vss} {
    if {$net eq "vss"} {
        rect m1 [expr {$x - 0.115}] [expr {$tail_y + 2.9}] [expr {$x + 0.115}] 36.3
    } else {
        via1 $x $tail_y
        connect pre_tail $x $tail_y
    }
}
for {set j 0} {$j < 4} {incr j} { gate_to $tail $j tail_gate $tail_gate_y }
link tail_gate -8.6 [list [dict get $logic_n_tracks tail_gate] [dict get $logic_p_tracks tail_gate] $tail_gate_y]

# INPUT PAIR
# Two rows of eight fingers, ABBAABBA over BAABBAAB, with A on inp (drain pre_n) and
# B on inn (drain pre_p): common centroid in both directions, and each side has five
# drain strips. The rows swap the heights of the drain and gate tracks of the two
# sides, so that both carry the same wire. A dummy at each end has every terminal on
# vss and reaches the bar below.
proc pair_row {name y pattern drain_tracks gate_tracks tail_track bar_top} {
    set row [mos $name sky130_fd_pr__nfet_01v8_lvt 0.0 $y 10 2 8 0]
    set side_of {A {pre_n inp_gate} B {pre_p inn_gate}}
    set strips [dict get $row strips]
    foreach x $strips k {0 1 2 3 4 5 6 7 8} {
        if {$k % 2} {
            via1 $x [dict get $tail_track pre_tail]
            connect pre_tail $x [dict get $tail_track pre_tail]
        } else {
            set finger [expr {$k == 8 ? 7 : $k}]
            set drain [lindex [dict get $side_of [string index $pattern $finger]] 0]
            via1 $x [dict get $drain_tracks $drain]
            connect $drain $x [dict get $drain_tracks $drain]
        }
    }
    foreach j {0 1 2 3 4 5 6 7} {
        set gate [lindex [dict get $side_of [string index $pattern $j]] 1]
        gate_to $row $j $gate [dict get $gate_tracks $gate]
    }
    lassign [dict get $row pad] pad_low pad_high
    foreach sign {-1 1} {
        set x [expr {$sign * 11.095}]
        set dummy [mos ${name}_dummy_[expr {$sign < 0 ? "l" : "r"}] sky130_fd_pr__nfet_01v8_lvt $x $y 10 2 1 0]
        lassign [dict get $dummy strips] left right
        set outer [expr {$sign < 0 ? $left : $right}]
        rect m1 $x $pad_low [expr {$outer + $sign * 0.115}] $pad_high
        rect m1 [expr {$outer - 0.115}] [expr {$y + 4.7}] [expr {$outer + 0.115}] $pad_high
        foreach strip [list $left $right] {
            rect m1 [expr {$strip - 0.115}] [expr {$bar_top - 0.2}] [expr {$strip + 0.115}] [expr {$y - 4.9}]
        }
        rect m1 [expr {$left - 0.115}] [expr {$bar_top - 0.2}] [expr {$right + 0.115}] [expr {$bar_top + 0.1}]
    }
}

pair_row pair_lower 42.2 BAABBAAB {pre_p 44.7 pre_n 42.2} {inn_gate 48.1 inp_gate 48.6} {pre_tail 39.7} 36.6
pair_row pair_upper 55.2 ABBAABBA {pre_n 57.7 pre_p 55.2} {inp_gate 61.1 inn_gate 61.6} {pre_tail 52.7} 49.6
twin pre_n 42.2 pre_p 44.7
twin pre_n 57.7 pre_p 55.2
twin inp_gate 48.6 inn_gate 48.1
twin inp_gate 61.1 inn_gate 61.6
link pre_tail 0.0 {32.6 39.7 52.7}

# POLY LOADS
# Segments S R S R ... from the left, with S on pre_n's chain and R on pre_p's, so
# each chain is the mirror image of the other. Ends and joints land on metal 2 tracks
# over the 2.1 um metal 1 heads. The two joints at the bottom overlap and take two
# heights, the only part that is not mirrored.
set load_y 75.38
set load_pitch 1.89
set load_head_low 9.945
set load_head_high 12.05
set load_bottom {vdd 63.65 pre_n 64.15 pre_p 64.15 load_n_2 64.65 load_p_2 65.15}
set load_top {load_n_1 85.75 load_p_1 85.75 load_n_3 86.25 load_p_3 86.25}
set segments {
    {vss vss} {vdd load_n_1} {pre_p load_p_3} {load_n_2 load_n_1} {load_p_2 load_p_3}
    {load_n_2 load_n_3} {load_p_2 load_p_1} {pre_n load_n_3} {vdd load_p_1} {vss vss}
}
set index 0
foreach segment $segments {
    lassign $segment bottom_net top_net
    set x [expr {($index - 4.5) * $load_pitch}]
    box values [um $x] [um $load_y] [um $x] [um $load_y]
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 load$index w 1.41 l 20 guard 0
    select cell load$index
    lassign [box values] x0 y0 x1 y1
    move to [um [expr {$x - ($x1 - $x0) / 2.0}]] [um [expr {$load_y - ($y1 - $y0) / 2.0}]]
    select clear
    if {$bottom_net eq "vss"} {
        rect m1 [expr {$x - 0.3}] 62.4 [expr {$x + 0.3}] [expr {$load_y - $load_head_low}]
        rect m1 [expr {$x - 0.3}] [expr {$load_y + $load_head_low}] [expr {$x + 0.3}] [expr {$top - 0.4}]
    } else {
        tie $bottom_net $x [expr {$load_y - $load_head_high}] [dict get $load_bottom $bottom_net] 0.3
        tie $top_net $x [expr {$load_y + $load_head_high}] [dict get $load_top $top_net] 0.3
    }
    incr index
}
twin load_n_1 85.75 load_p_1 85.75
twin load_n_3 86.25 load_p_3 86.25

# INPUT SWITCHES
# A column beside the loads on each side: the pfet (nf 4) in its own n-well at the
# bottom, the two nfet halves above it.
proc switch_column {sign} {
    global vdd_rail
    set input [expr {$sign < 0 ? "inn" : "inp"}]
    set gate ${input}_gate
    set suffix [expr {$sign < 0 ? "n" : "p"}]
    set x_p [expr {$sign * 11.7}]
    rect nwell [expr {$x_p - 1.7}] 63.2 [expr {$x_p + 1.7}] 75.3
    ntap [expr {$x_p - 1.4}] 63.5 [expr {$x_p + 1.4}] 64.0
    via1 $x_p 63.65
    connect vdd $x_p 63.65

    set switch_p [mos in_${suffix}_p sky130_fd_pr__pfet_01v8_lvt $x_p 69.6 10 0.35 4 0]
    foreach x [dict get $switch_p strips] net [list $input $gate $input $gate $input] {
        set y [expr {$net eq $input ? 67.6 : 71.6}]
        via1 $x $y
        connect $net $x $y
    }
    lassign [dict get $switch_p gates] first - - last
    lassign [dict get $switch_p pad] low high
    rect m1 [expr {$first - 0.155}] $low [expr {$last + 0.155}] $high
    tie en_b [expr {$sign * 12.02}] [expr {$low + 0.1}] 75.5

    foreach offset {11.2 12.2} nets [list [list $input $gate] [list $gate $input]] {
        set x [expr {$sign * $offset}]
        set switch_n [mos in_${suffix}_n[expr {$offset > 12 ? "b" : "a"}] sky130_fd_pr__nfet_01v8_lvt $x 81.0 10 0.15 1 0]
        if {$sign < 0} { set nets [lreverse $nets] }
        foreach strip [dict get $switch_n strips] net $nets {
            set y [expr {$net eq $input ? 79.0 : 83.0}]
            via1 $strip $y
            connect $net $strip $y
        }
        gate_to $switch_n 0 en 86.9
    }

    # the two input tracks join on a metal 2 bar outside the spines
    set bar_x [expr {$sign * 13.6}]
    connect $input $bar_x 67.6
    connect $input $bar_x 79.0
    rect m2 [expr {$bar_x - 0.15}] 67.6 [expr {$bar_x + 0.15}] 79.0

    if {$sign < 0} {
        link inn_gate [spine_x gate $sign] {48.1 61.6 71.6 83.0}
        link pre_p [spine_x pre $sign] [list [dict get $::sa_gate_tracks pre_p] 44.7 55.2 64.15]
    } else {
        link inp_gate [spine_x gate $sign] {48.6 61.1 71.6 83.0}
        link pre_n [spine_x pre $sign] [list [dict get $::sa_gate_tracks pre_n] 42.2 57.7 64.15]
    }
    link en [spine_x en $sign] {5.8 86.9}
    link en_b [spine_x en_b $sign] {7.3 75.5}
    link vdd [spine_x vdd $sign] [list $vdd_rail 63.65]
    via1 [expr {$sign * 12.9}] $vdd_rail
    connect vdd [expr {$sign * 12.9}] $vdd_rail
}

switch_column -1
switch_column 1

draw_tracks

# PORTS AND NET LABELS
proc pin {name layer x0 y0 x1 y1 index} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    port make $index
}

proc name_net {name layer x y} {
    box values [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
}

pin inp m2 13.45 72.0 13.75 72.4 1
pin inn m2 -13.75 72.0 -13.45 72.4 2
pin clk m2 -5.7 [expr {[dict get $logic_gate_tracks clk] - 0.15}] -5.4 [expr {[dict get $logic_gate_tracks clk] + 0.15}] 3
pin en m3 -12.0 30.0 -11.6 30.4 4
pin out m3 [expr {6.95 - 0.2}] 17.0 [expr {6.95 + 0.2}] 17.4 5
pin vbn m3 2.7 4.0 3.1 4.4 6
pin vdd m3 -13.6 30.0 -13.2 30.4 7
pin vss m1 [expr {-$ring_outer + 0.1}] 1.0 [expr {-$ring_inner - 0.1}] 1.4 8

foreach {name x y} {pre_p -10.2 30.0 pre_n 10.2 30.0 inn_gate -11.0 50.0 inp_gate 11.0 50.0 \
        pre_tail 0.0 34.5 tail_gate -8.6 24.0 clk_latch 0.0 17.0 en_b -12.6 30.0 \
        set_x -3.1 17.0 reset_x 3.1 17.0 set_n -4.65 17.0 reset_n 4.65 17.0 set -5.8 17.0 reset 5.8 17.0 \
        out_b -6.95 17.0 clk_nand -1.7 8.0} {
    name_net $name m3 $x $y
}
foreach {name x y} {sa_tail 0.0 25.3 sr_outb_mid -6.9 15.2 sr_out_mid 6.9 15.2 gate_mid -1.7 3.6 \
        load_n_1 -4.7 85.75 load_p_1 4.7 85.75 load_n_2 -0.9 64.65 load_p_2 0.9 65.15 \
        load_n_3 2.8 86.25 load_p_3 -2.8 86.25} {
    name_net $name m2 $x $y
}

# OUTPUT
select top cell
lassign [box values] x0 y0 x1 y1
puts "comparator: [format %.2f [expr {$x1 - $x0}]] x [format %.2f [expr {$y1 - $y0}]] um"
gds write comparator
cd $project
quit -noprompt
