# follower and sinks, w per finger
set follower_w 20
set follower_l 0.45
set follower_nf 16
set sink_cascode_w 10
set sink_cascode_l 1
set sink_cascode_nf 4
set sink_mirror_w 10
set sink_mirror_l 2
set sink_mirror_nf 8

# trim cells
set trim_w 3
set trim_l 15
set half_w 1.5
set trim_cascode_w 1
set trim_cascode_l 5
set switch_w 0.5
set switch_l 0.13

# trim resistor, mid-scale pmos mirror, code inverters
set rtrim_w 2
set rtrim_l 4.9
set pair_w 7
set pair_l 2
set pair_nf 8
set pair_cascode_l 1
set inverter_nw 0.5
set inverter_pw 1
set inverter_l 0.13

# fine dac: divider branches' cascodes, the shared output and dump cascodes
set branch_w 1
set branch_l 2
set shared_out_w 5
set shared_dump_w 6
set shared_l 5

# trim groups by column, top row first (5 to 0 are TRIM5 to TRIM0, h the half cell)
set trim_map {
    54533545
    54522545
    54533545
    5451h545
    54501545
    54533545
    54522545
    54533545
}

# mid-scale rows above and below the trim rows, outer row first, and dummy rows at the ends
set mid_counts {8 9}
set dummy_rows 1

# segment row through the array's centre, west to east: the six segments pair about the
# centre and the mid-scale source's odd unit (m) sits on it
set segment_order {4 2 0 m 1 3 5}

set out build/layout/mira_core.gds

# drawing helpers, in um on the 5 nm grid
proc grid {v} {format %.3f [expr {round($v / 0.005) * 0.005}]}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc pad {layer x y {w 0.3} {h 0.5}} {
    rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

proc cut {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# cuts from metal a to metal b, with a pad on each metal in between
proc stack {x y a b} {
    for {set n $a} {$n < $b} {incr n} {
        if {$n > $a} {pad m$n $x $y}
        cut $n $x $y
    }
}

proc pin {name layer x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

proc code {bit} {
    expr {$bit eq "h" ? "trim_half" : "trim$bit"}
}

proc device {type args} {
    magic::gencell_makecell sg13g2::$type {*}$args doports 0
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}

# a quarter turn, channel along y
proc turn {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell 90 child 0 0
}

proc complement {name} {
    string map {trim trimb fine_seg fine_segb fine_div fine_divb} $name
}

proc halfsize {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {($x2 - $x1) / 2}] [expr {($y2 - $y1) / 2}]]
}

# stripe k of a fingered device centred on x, at the generator's finger pitch
proc stripe {x k nf l} {expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}}

# via2 on every other stripe of a fingered device, k = parity, parity + 2, ...
proc stripe_vias {x nf l parity y1 y2} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        set s [stripe $x $k $nf $l]
        rect via2 [expr {$s - 0.1}] $y1 [expr {$s + 0.1}] $y2
    }
}

# generated cells
set fingered {guard 1 conn_gates 1 viasrc 90 viadrn 90 viagate 100}
set bare {guard 0 viasrc 0 viadrn 0 viagate 0}
set follower [device sg13_hv_nmos w $follower_w l $follower_l nf $follower_nf {*}$fingered]
# the cascode's ring lies on the mirror's, which carries the contacts
set sink_cascode [device sg13_hv_nmos w $sink_cascode_w l $sink_cascode_l nf $sink_cascode_nf {*}$fingered gbc 0]
set sink_mirror [device sg13_hv_nmos w $sink_mirror_w l $sink_mirror_l nf $sink_mirror_nf {*}$fingered]
# the pair's mirror fingers carry the ring contacts that its cascodes' rings lie on
set pair_mirror [device sg13_hv_pmos w $pair_w l $pair_l nf $pair_nf {*}$fingered]
set pair_cascode_a [device sg13_hv_pmos w $pair_w l $pair_cascode_l nf [expr {$pair_nf / 4}] {*}$fingered gtc 0]
set pair_cascode_b [device sg13_hv_pmos w $pair_w l $pair_cascode_l nf [expr {$pair_nf / 2}] {*}$fingered gtc 0]
set rtrim [device rppd w $rtrim_w l $rtrim_l bar 0]
# the mirror's gate contacts cover half its length, so its drain and source leave on metal1
set trim_mirror [device sg13_hv_nmos w $trim_w l $trim_l polycov 50 {*}$bare]
set half_mirror [device sg13_hv_nmos w $half_w l $trim_l polycov 50 {*}$bare]
set trim_cascode [device sg13_hv_nmos w $trim_cascode_w l $trim_cascode_l {*}$bare]
set trim_switch [device sg13_lv_nmos w $switch_w l $switch_l {*}$bare]
set inverter_n [device sg13_lv_nmos w $inverter_nw l $inverter_l {*}$bare]
set inverter_p [device sg13_lv_pmos w $inverter_pw l $inverter_l {*}$bare]
# the fine dac's switches have a bottom gate contact only, so their drains can leave upwards
set open_switch [device sg13_lv_nmos w $switch_w l $switch_l topc 0 {*}$bare]
set branch_cascode [device sg13_hv_nmos w $branch_w l $branch_l {*}$bare]
set shared_out [device sg13_hv_nmos w $shared_out_w l $shared_l {*}$bare]
set shared_dump [device sg13_hv_nmos w $shared_dump_w l $shared_l {*}$bare]

# a generated guard ring's centre line lies 0.46 um inside the cell's box (0.77 um on hv pmos),
# the outer edge of its active 0.31 um inside on hv nmos
set ring_out 0.31
lassign [halfsize $follower] follower_hx follower_hy
lassign [halfsize $sink_cascode] cascode_hx cascode_hy
lassign [halfsize $sink_mirror] mirror_hx mirror_hy
lassign [halfsize $pair_mirror] pair_hx pair_hy
set cascode_a_hx [lindex [halfsize $pair_cascode_a] 0]
set cascode_b_hx [lindex [halfsize $pair_cascode_b] 0]
lassign [halfsize $rtrim] rtrim_hx rtrim_hy

# without its top gate contact the generator centres a switch below its channel
set switch_shift [expr {[lindex [halfsize $trim_switch] 1] - [lindex [halfsize $open_switch] 1]}]

load mira_core
units microns

# main array: followers on top, then cascodes and mirrors, the sinks' rings shared down each column
set pitch [expr {2 * $mirror_hx + 1.0}]
set yf 0.0

# follower row in one deep n-well: each unit on a p-well island 0.65 um past its ring, n-well
# between the islands and 0.65 um around them out to the deep n-well's edge, the cascodes' rings
# 0.65 um below that
set margin 0.65
set island_hx [expr {$follower_hx - $ring_out + $margin}]
set island_hy [expr {$follower_hy - $ring_out + $margin}]
set deep_hx [expr {5 * $pitch + $island_hx + $margin}]
set deep_hy [expr {$island_hy + $margin}]
set yc [expr {$yf - $deep_hy - $margin - ($cascode_hy - $ring_out)}]
set ym [expr {$yc - ($cascode_hy - 0.46) - ($mirror_hy - 0.46)}]
set ring_m [expr {$mirror_hx - 0.46}]
set ring_f [expr {$follower_hx - 0.46}]

# stripe reach of the generator's 90% vias, gate strip centres, gate strip half widths
foreach {name w l nf} [list f $follower_w $follower_l $follower_nf c $sink_cascode_w $sink_cascode_l $sink_cascode_nf \
                           m $sink_mirror_w $sink_mirror_l $sink_mirror_nf] {
    set s$name [expr {($w - 0.15) * 0.45 + 0.045}]
    set g$name [expr {$w / 2.0 + 0.22}]
    set x$name [expr {$nf / 2.0 * ($l + 0.38)}]
}

# spines on metal4 over the left dummy column
set x_avss [expr {-5 * $pitch - 8.0}]
set x_avdd [expr {$x_avss + 2.0}]
set x_vcn [expr {$x_avss + 4.0}]
set x_vgn [expr {$x_avss + 6.0}]

# supply straps and gate buses across the rows, the avdd strap over both dummies for the n-well's taps
set right [expr {4 * $pitch}]
rect m3 [expr {$x_avdd - 0.3}] [expr {$yf + 0.5}] [expr {5 * $pitch + $xf + 0.2}] [expr {$yf + $sf - 0.2}]
rect m3 [expr {-$right - $xf}] [expr {$yf + $gf - 0.25}] [expr {$right + $xf}] [expr {$yf + $gf + 0.25}]
rect m3 [expr {$x_vcn - 0.3}] [expr {$yc + $gc - 0.25}] [expr {$right + $xc + 0.3}] [expr {$yc + $gc + 0.25}]
rect m3 [expr {$x_vgn - 0.3}] [expr {$ym - $gm - 0.25}] [expr {$right + $xm + 0.3}] [expr {$ym - $gm + 0.25}]
rect m3 [expr {$x_avss - 0.3}] [expr {$ym - $sm + 0.2}] [expr {5 * $pitch + $ring_m + 0.4}] [expr {$ym - 0.5}]

# avss bar on topmetal1 over the sinks, tied to the strap at both ends and on either side of every unit;
# the strap alone drops a parabola along the row that the common centroid does not cancel
set ystrap [expr {$ym - ($sm - 0.7) / 2.0 - 0.5}]
rect m6 [expr {$x_avss - 1.0}] [expr {$ym - 8.5}] [expr {-$x_avss + 2.45}] [expr {$ym + 1.5}]
set ties [list $x_avss [expr {-$x_avss}]]
for {set i -4} {$i <= 4} {incr i} {
    lappend ties [expr {$i * $pitch - 5.0}] [expr {$i * $pitch + 5.0}]
}
foreach xt $ties {
    if {$xt != $x_avss} {
        rect via3 [expr {$xt - 0.1}] [expr {$ystrap - 1.0}] [expr {$xt + 0.1}] [expr {$ystrap + 1.0}]
        rect m4 [expr {$xt - 0.3}] [expr {$ystrap - 1.2}] [expr {$xt + 0.3}] [expr {$ystrap + 1.2}]
    }
    rect via4 [expr {$xt - 0.1}] [expr {$ystrap - 1.0}] [expr {$xt + 0.1}] [expr {$ystrap + 1.0}]
    rect m5 [expr {$xt - 0.3}] [expr {$ystrap - 1.2}] [expr {$xt + 2.1}] [expr {$ystrap + 1.2}]
    rect via5 [expr {$xt + 0.5}] [expr {$ystrap - 1.15}] [expr {$xt + 2.0}] [expr {$ystrap + 1.15}]
}

# vrefp bus on metal5, open around the replica's tap and closed above it
set notch 0.7
rect m5 [expr {-$right - 1.0}] [expr {$yf - 8.0}] [expr {-$notch}] [expr {$yf - 2.5}]
rect m5 $notch [expr {$yf - 8.0}] [expr {$right + 1.0}] [expr {$yf - 2.5}]
rect m5 [expr {-$notch}] [expr {$yf - 3.95}] $notch [expr {$yf - 2.5}]

# deep n-well and n-well but for the islands, on avdd by a tap down each strip between two units
rect dnwell [expr {-$deep_hx}] [expr {$yf - $deep_hy}] $deep_hx [expr {$yf + $deep_hy}]
rect nwell [expr {-$deep_hx}] [expr {$yf - $deep_hy}] $deep_hx [expr {$yf + $deep_hy}]
set tap_hy [expr {$follower_hy - $ring_out}]
for {set i -5} {$i <= 5} {incr i} {
    set x [expr {$i * $pitch}]
    box values [grid [expr {$x - $island_hx}]]um [grid [expr {$yf - $island_hy}]]um [grid [expr {$x + $island_hx}]]um [grid [expr {$yf + $island_hy}]]um
    erase nwell
    if {$i == 5} continue
    set xs [expr {$x + $pitch / 2.0}]
    rect hvnsc [expr {$xs - 0.08}] [expr {$yf - $tap_hy}] [expr {$xs + 0.08}] [expr {$yf + $tap_hy}]
    rect hvnsd [expr {$xs - 0.15}] [expr {$yf - $tap_hy - 0.07}] [expr {$xs + 0.15}] [expr {$yf + $tap_hy + 0.07}]
    rect m1 [expr {$xs - 0.15}] [expr {$yf - $tap_hy - 0.05}] [expr {$xs + 0.15}] [expr {$yf + $tap_hy + 0.05}]
    rect m2 [expr {$xs - 0.2}] [expr {$yf + 0.5}] [expr {$xs + 0.2}] [expr {$yf + $sf - 0.2}]
    rect via1 [expr {$xs - 0.1}] [expr {$yf + 0.7}] [expr {$xs + 0.1}] [expr {$yf + $sf - 0.4}]
    rect via2 [expr {$xs - 0.1}] [expr {$yf + 0.7}] [expr {$xs + 0.1}] [expr {$yf + $sf - 0.4}]
}

for {set i -5} {$i <= 5} {incr i} {
    set x [expr {$i * $pitch}]
    place $follower $x $yf
    place $sink_cascode $x $yc
    place $sink_mirror $x $ym

    # ring tie to the avss strap
    foreach side {-1 1} {
        set xr [expr {$x + $side * ($ring_m + 0.12)}]
        rect m1 [expr {$xr - 0.2}] [expr {$ym - 3.5}] [expr {$xr + 0.2}] [expr {$ym - 1.5}]
        rect m2 [expr {$xr - 0.2}] [expr {$ym - 3.5}] [expr {$xr + 0.2}] [expr {$ym - 1.5}]
        rect via1 [expr {$xr - 0.1}] [expr {$ym - 3.4}] [expr {$xr + 0.1}] [expr {$ym - 1.6}]
        rect via2 [expr {$xr - 0.1}] [expr {$ym - 3.4}] [expr {$xr + 0.1}] [expr {$ym - 1.6}]
    }

    # follower's ring to its source on the output's metal3, a dummy's to its plate
    foreach side {-1 1} {
        set xr [expr {$x + $side * ($ring_f + 0.12)}]
        rect m1 [expr {$xr - 0.2}] [expr {$yf - $sf + 0.2}] [expr {$xr + 0.2}] [expr {$yf - 0.5}]
        rect m2 [expr {$xr - 0.2}] [expr {$yf - $sf + 0.2}] [expr {$xr + 0.2}] [expr {$yf - 0.5}]
        rect via1 [expr {$xr - 0.1}] [expr {$yf - $sf + 0.4}] [expr {$xr + 0.1}] [expr {$yf - 0.7}]
        if {abs($i) < 5} {
            rect via2 [expr {$xr - 0.1}] [expr {$yf - $sf + 0.4}] [expr {$xr + 0.1}] [expr {$yf - 0.7}]
        }
    }

    # dummies: every terminal on one metal2 plate, tied to the rings and the avss strap
    if {abs($i) == 5} {
        rect m2 [expr {$x - $ring_f - 0.32}] [expr {$yc + $gc + 0.3}] [expr {$x + $ring_f + 0.32}] [expr {$yf + $gf + 0.3}]
        rect m2 [expr {$x - $cascode_hx + 0.55}] [expr {$ym + $gm + 0.3}] [expr {$x + $cascode_hx - 0.55}] [expr {$yc + $gc + 0.3}]
        rect m2 [expr {$x - $ring_m - 0.32}] [expr {$ym - $gm - 0.3}] [expr {$x + $ring_m + 0.32}] [expr {$ym + $gm + 0.3}]
        rect via2 [expr {$x - 5.0}] [expr {$ym - 2.6}] [expr {$x + 5.0}] [expr {$ym - 2.4}]
        continue
    }

    # follower: even stripes avdd, odd stripes the output
    stripe_vias $x $follower_nf $follower_l 0 [expr {$yf + 0.7}] [expr {$yf + $sf - 0.4}]
    rect m3 [expr {$x - $ring_f - 0.32}] [expr {$yf - $sf + 0.2}] [expr {$x + $ring_f + 0.32}] [expr {$yf - 0.5}]
    stripe_vias $x $follower_nf $follower_l 1 [expr {$yf - $sf + 0.4}] [expr {$yf - 0.7}]
    rect via2 [expr {$x - $xf + 0.3}] [expr {$yf + $gf - 0.1}] [expr {$x + $xf - 0.3}] [expr {$yf + $gf + 0.1}]

    # cascode: even stripes the output, odd stripes the mirror drain
    rect m3 [expr {$x - $xc - 0.2}] [expr {$yc + 0.5}] [expr {$x + $xc + 0.2}] [expr {$yc + $sc - 0.2}]
    rect m3 [expr {$x - $xc - 0.2}] [expr {$yc - $sc + 0.2}] [expr {$x + $xc + 0.2}] [expr {$yc - 0.5}]
    stripe_vias $x $sink_cascode_nf $sink_cascode_l 0 [expr {$yc + 0.7}] [expr {$yc + $sc - 0.4}]
    stripe_vias $x $sink_cascode_nf $sink_cascode_l 1 [expr {$yc - $sc + 0.4}] [expr {$yc - 0.7}]
    rect via2 [expr {$x - $xc + 0.3}] [expr {$yc + $gc - 0.1}] [expr {$x + $xc - 0.3}] [expr {$yc + $gc + 0.1}]

    # mirror: even stripes its drain, odd stripes avss
    rect m3 [expr {$x - $xm - 0.2}] [expr {$ym + 0.5}] [expr {$x + $xm + 0.2}] [expr {$ym + $sm - 0.2}]
    stripe_vias $x $sink_mirror_nf $sink_mirror_l 0 [expr {$ym + 0.7}] [expr {$ym + $sm - 0.4}]
    stripe_vias $x $sink_mirror_nf $sink_mirror_l 1 [expr {$ym - $sm + 0.4}] [expr {$ym - 0.7}]
    rect via2 [expr {$x - $xm + 0.3}] [expr {$ym - $gm - 0.1}] [expr {$x + $xm - 0.3}] [expr {$ym - $gm + 0.1}]

    # metal4 down the column: output to cascode drain, cascode source to mirror drain;
    # every unit meets metal5 at the same point, the replica on its own sense line
    rect m4 [expr {$x - 0.2}] [expr {$yc + 0.8}] [expr {$x + 0.2}] [expr {$yf - 0.8}]
    rect via3 [expr {$x - 0.1}] [expr {$yf - 3.0}] [expr {$x + 0.1}] [expr {$yf - 1.0}]
    rect via3 [expr {$x - 0.1}] [expr {$yc + 1.0}] [expr {$x + 0.1}] [expr {$yc + 3.0}]
    rect m4 [expr {$x + 1.8}] [expr {$ym + 0.8}] [expr {$x + 2.2}] [expr {$yc - 0.8}]
    rect via3 [expr {$x + 1.9}] [expr {$yc - 3.0}] [expr {$x + 2.1}] [expr {$yc - 1.0}]
    rect via3 [expr {$x + 1.9}] [expr {$ym + 1.0}] [expr {$x + 2.1}] [expr {$ym + 3.0}]
    rect via4 [expr {$x - 0.1}] [expr {$yf - 7.5}] [expr {$x + 0.1}] [expr {$yf - 4.5}]
}

# mid-scale pmos pair: mirror row above its cascode row in one n-ring, a b b a across the
# mirror's drains and a b a across the cascodes (a the diode side, b the output)
proc pmos_pair {xq yq yk} {
    global pair_mirror pair_cascode_a pair_cascode_b pair_w pair_l pair_nf pair_cascode_l pair_hx cascode_a_hx cascode_b_hx
    set s [expr {($pair_w - 0.15) * 0.45 + 0.045}]
    set g [expr {$pair_w / 2.0 + 0.22}]
    set half [expr {$pair_nf / 2.0 * ($pair_l + 0.38)}]
    set na [expr {$pair_nf / 4}]
    set nb [expr {$pair_nf / 2}]
    set half_a [expr {$na / 2.0 * ($pair_cascode_l + 0.38)}]
    set half_b [expr {$nb / 2.0 * ($pair_cascode_l + 0.38)}]
    set xa [expr {($cascode_b_hx - 0.77) + ($cascode_a_hx - 0.77)}]
    place $pair_mirror $xq $yq
    place $pair_cascode_b $xq $yk
    foreach side {-1 1} {place $pair_cascode_a [expr {$xq + $side * $xa}] $yk}

    # mirror: even stripes avdd, 1 and 7 the diode's drain, 3 and 5 the output's
    set xring [expr {$xq + $pair_hx - 0.77}]
    rect m3 [expr {$xq - $half - 0.2}] [expr {$yq + 0.5}] [expr {$xring + 0.4}] [expr {$yq + $s - 0.2}]
    stripe_vias $xq $pair_nf $pair_l 0 [expr {$yq + 0.7}] [expr {$yq + $s - 0.4}]
    set a1 [stripe $xq 1 $pair_nf $pair_l]
    set a2 [stripe $xq [expr {$pair_nf - 1}] $pair_nf $pair_l]
    set b1 [stripe $xq 3 $pair_nf $pair_l]
    set b2 [stripe $xq [expr {$pair_nf - 3}] $pair_nf $pair_l]
    rect m3 [expr {$a1 - 0.2}] [expr {$yq - $s + 0.2}] [expr {$a2 + 0.2}] [expr {$yq - 1.7}]
    rect m3 [expr {$b1 - 0.2}] [expr {$yq - 1.45}] [expr {$b2 + 0.2}] [expr {$yq - 0.5}]
    foreach xs [list $a1 $a2] {rect via2 [expr {$xs - 0.1}] [expr {$yq - $s + 0.4}] [expr {$xs + 0.1}] [expr {$yq - 1.9}]}
    foreach xs [list $b1 $b2] {rect via2 [expr {$xs - 0.1}] [expr {$yq - 1.25}] [expr {$xs + 0.1}] [expr {$yq - 0.7}]}

    # n-ring to the avdd strap
    rect m1 [expr {$xring - 0.08}] [expr {$yq + 0.5}] [expr {$xring + 0.32}] [expr {$yq + $s - 0.2}]
    rect m2 [expr {$xring - 0.08}] [expr {$yq + 0.5}] [expr {$xring + 0.32}] [expr {$yq + $s - 0.2}]
    rect via1 [expr {$xring + 0.02}] [expr {$yq + 0.7}] [expr {$xring + 0.22}] [expr {$yq + $s - 0.4}]
    rect via2 [expr {$xring + 0.02}] [expr {$yq + 0.7}] [expr {$xring + 0.22}] [expr {$yq + $s - 0.4}]

    # mirror gates on their top contacts
    rect m3 [expr {$xq - $half}] [expr {$yq + $g - 0.25}] [expr {$xq + $half}] [expr {$yq + $g + 0.25}]
    rect via2 [expr {$xq - $half + 0.3}] [expr {$yq + $g - 0.1}] [expr {$xq + $half - 0.3}] [expr {$yq + $g + 0.1}]

    # cascodes: sources on the upper stripes, drains on the lower, gates on the bottom contacts
    foreach {xc n hc} [list [expr {$xq - $xa}] $na $half_a $xq $nb $half_b [expr {$xq + $xa}] $na $half_a] {
        rect m3 [expr {$xc - $hc - 0.2}] [expr {$yk + 0.5}] [expr {$xc + $hc + 0.2}] [expr {$yk + $s - 0.2}]
        rect m3 [expr {$xc - $hc - 0.2}] [expr {$yk - $s + 0.2}] [expr {$xc + $hc + 0.2}] [expr {$yk - 0.5}]
        stripe_vias $xc $n $pair_cascode_l 0 [expr {$yk + 0.7}] [expr {$yk + $s - 0.4}]
        stripe_vias $xc $n $pair_cascode_l 1 [expr {$yk - $s + 0.4}] [expr {$yk - 0.7}]
        rect via2 [expr {$xc - $hc + 0.3}] [expr {$yk - $g - 0.1}] [expr {$xc + $hc - 0.3}] [expr {$yk - $g + 0.1}]
    }
    rect m3 [expr {$xq - $xa - $half_a}] [expr {$yk - $g - 0.25}] [expr {$xq + $xa + $half_a}] [expr {$yk - $g + 0.25}]

    # metal4: mirror drains to cascode sources, cascode a drains to the mirror gates
    set ya_band [expr {$yq - ($s + 1.5) / 2.0}]
    set yb_band [expr {$yq - 0.975}]
    set ysource [expr {$yk + ($s + 0.3) / 2.0}]
    set ydrain [expr {$yk - ($s + 0.3) / 2.0}]
    foreach side {-1 1} {
        set x [expr {$xq + $side * $xa}]
        rect m4 [expr {$x - 0.2}] [expr {$ysource - 0.25}] [expr {$x + 0.2}] [expr {$ya_band + 0.25}]
        cut 3 $x $ysource
        cut 3 $x $ya_band
        set x [expr {$xq + $side * ($xa + $half_a - 0.1)}]
        rect m4 [expr {$x - 0.2}] [expr {$ydrain - 0.25}] [expr {$x + 0.2}] [expr {$yq + $g + 0.25}]
        cut 3 $x $ydrain
        cut 3 $x [expr {$yq + $g}]
    }
    rect m4 [expr {$xq - 0.2}] [expr {$ysource - 0.25}] [expr {$xq + 0.2}] [expr {$yb_band + 0.25}]
    cut 3 $xq $ysource
    cut 3 $xq $yb_band

    # output drains up to metal5
    stack $xq $ydrain 3 5
}

# trim resistor under the replica
set tr [expr {$rtrim_l / 2.0 + 0.24}]
set yp [expr {$ym - $mirror_hy - 1.5 - $rtrim_hy}]
place $rtrim 0 $yp

# replica sense line down to the resistor
rect m5 -0.2 [expr {$yp + $tr - 0.25}] 0.2 [expr {$yf - 4.45}]
stack 0 [expr {$yp + $tr}] 2 5

# vfb at the resistor foot, on a metal5 spine into the trim array
stack 0 [expr {$yp - $tr}] 2 5

# trim cell geometry, from the cell's lower left corner; as the generator draws them,
# contact centres sit 0.19 um beyond the gate and gate contacts 0.22 um beyond the channel
set gs [expr {$switch_w / 2.0 + 0.22}]
set gk [expr {$trim_cascode_w / 2.0 + 0.22}]
set mirror_top [expr {1.0 + $trim_w}]
set yb [expr {$mirror_top + 1.3 + max($trim_cascode_w / 2.0, $gs - 0.2)}]
set yg [expr {$gs + 0.07}]
set ya [expr {$yg + 0.71}]
set cell_h [expr {$yb + max($ya + 0.35, $gk + 0.88)}]
set hc [expr {$trim_cascode_l / 2.0 + 0.34}]
set dc [expr {$trim_cascode_l / 2.0 + 0.19}]
set hs [expr {$switch_l / 2.0 + 0.34}]
set ds [expr {$switch_l / 2.0 + 0.19}]
set dm [expr {$trim_l / 2.0 + 0.19}]
set xa_casc [expr {0.36 + $hc}]
set xa_sw [expr {$xa_casc + $hc + 1.0 + $hs}]
set xb_sw [expr {$xa_sw + 1.3}]
set xb_casc [expr {$xb_sw + $hs + 1.0 + $hc}]
set cell_w [expr {max($trim_l + 2.0, $xb_casc + $hc + 0.75)}]
set xmir [expr {$cell_w / 2.0}]
set xgate [expr {$xmir + ($trim_l - 0.14) * 0.15}]
set xm_node [expr {($xa_sw + $xb_sw) / 2.0}]

proc trim_cell {x0 y0 mirror w en enb} {
    global trim_cascode trim_switch switch_w mirror_top yb gs gk yg ya dc ds dm xa_casc xa_sw xb_sw xb_casc xmir xgate xm_node
    set top [expr {$y0 + $mirror_top}]
    set y [expr {$y0 + $yb}]
    set ma [expr {$x0 + $xa_casc}]
    set mb [expr {$x0 + $xb_casc}]
    set mx [expr {$x0 + $xmir}]
    place $mirror $mx [expr {$top - $w / 2.0}]
    place $trim_cascode $ma $y
    place $trim_cascode $mb $y

    # dummy: mirror and cascodes shorted to the tap strip
    if {$en eq ""} {
        rect m1 [expr {$mx - $dm - 0.13}] [expr {$y0 + 0.17}] [expr {$mx + $dm + 0.13}] [expr {$top + 0.3}]
        foreach xc [list $ma $mb] {
            rect m1 [expr {$xc - $dc - 0.13}] [expr {$y - 0.8}] [expr {$xc + $dc + 0.13}] [expr {$y + 0.8}]
            rect m1 [expr {$xc - 0.2}] [expr {$top + 0.3}] [expr {$xc + 0.2}] [expr {$y - 0.8}]
        }
        return
    }
    set sa [expr {$x0 + $xa_sw}]
    set sb [expr {$x0 + $xb_sw}]
    place $trim_switch $sa $y
    place $trim_switch $sb $y

    # metal1 over the unused bottom gate contacts, too small alone for the area rule
    foreach xs [list $sa $sb] {
        rect m1 [expr {$xs - 0.15}] [expr {$y - $gs - 0.22}] [expr {$xs + 0.15}] [expr {$y - $gs + 0.08}]
    }

    # mirror source to the tap strip, drain to the switches
    rect m1 [expr {$mx + $dm - 0.13}] [expr {$y0 + 0.17}] [expr {$mx + $dm + 0.13}] [expr {$top - $w + 0.2}]
    rect m1 [expr {$mx - $dm - 0.13}] [expr {$top - 0.2}] [expr {$mx - $dm + 0.13}] [expr {$top + 0.75}]
    set xn [expr {$x0 + $xm_node}]
    rect m1 [expr {$mx - $dm - 0.13}] [expr {$top + 0.55}] [expr {$xn + 0.1}] [expr {$top + 0.75}]
    rect m1 [expr {$xn - 0.1}] [expr {$top + 0.55}] [expr {$xn + 0.1}] $y
    set ch [expr {max(0.18, $switch_w / 2.0 - 0.07)}]
    rect m1 [expr {$sa + $ds - 0.13}] [expr {$y - $ch}] [expr {$sb - $ds + 0.13}] [expr {$y + $ch}]

    # switch to cascode on each side
    rect m1 [expr {$ma + $dc - 0.13}] [expr {$y - 0.18}] [expr {$sa - $ds + 0.13}] [expr {$y + 0.18}]
    rect m1 [expr {$sb + $ds - 0.13}] [expr {$y - 0.18}] [expr {$mb - $dc + 0.13}] [expr {$y + 0.18}]

    # vfb from the steered-in cascode
    set xo [expr {$ma - $dc}]
    pad m2 $xo [expr {$y - 0.18}]
    cut 1 $xo [expr {$y - 0.18}]
    cut 2 $xo [expr {$y - 0.18}]

    # avdd to the dump cascode
    set xd [expr {$mb + $dc}]
    rect m2 [expr {$xd - 0.15}] [expr {$y - 0.07}] [expr {$xd + 0.15}] [expr {$y + $ya + 0.2}]
    cut 1 $xd [expr {$y + 0.18}]
    cut 2 $xd [expr {$y + $ya}]

    # vcn down to its bus
    foreach xc [list $ma $mb] {
        pad m1 $xc [expr {$y + $gk}] 0.5 0.3
        rect m2 [expr {$xc - 0.15}] [expr {$top - 1.4}] [expr {$xc + 0.15}] [expr {$y + $gk + 0.15}]
        cut 1 $xc [expr {$y + $gk}]
        cut 2 $xc [expr {$top - 1.15}]
    }

    # vgn from the mirror's top gate contact
    set xg [expr {$x0 + $xgate}]
    pad m1 $xg [expr {$top + 0.22}] 0.5 0.3
    pad m2 $xg [expr {$top + 0.2}]
    cut 1 $xg [expr {$top + 0.22}]
    cut 2 $xg [expr {$top + 0.2}]

    # switch gates to their code lines
    foreach xs [list $sa $sb] line [list $en $enb] {
        set yl [expr {$y + $yg}]
        rect m1 [expr {$xs - 0.15}] [expr {$y + $gs - 0.08}] [expr {$xs + 0.15}] [expr {$y + $gs + 0.22}]
        rect m2 [expr {min($xs, $line) - 0.15}] [expr {$yl - 0.25}] [expr {max($xs, $line) + 0.15}] [expr {$yl + 0.25}]
        cut 1 $xs $yl
        pad m3 $line $yl
        cut 2 $line $yl
        cut 3 $line $yl
    }
}

# mid-scale unit: the trim unit's mirror and one cascode, with every unit's mirror drain
# and cascode drain on their row buses
set y_mrm [expr {$mirror_top + 0.87}]
set y_mrs [expr {$yb + 0.525}]
set x_mrs [expr {($xa_casc + $dc + $xa_sw - $ds) / 2.0}]

proc mid_cell {x0 y0 {tracks {}}} {
    global trim_mirror trim_cascode trim_w mirror_top yb gk dc dm xa_casc xmir xgate xm_node y_mrm y_mrs x_mrs
    set top [expr {$y0 + $mirror_top}]
    set y [expr {$y0 + $yb}]
    set ma [expr {$x0 + $xa_casc}]
    set mx [expr {$x0 + $xmir}]
    place $trim_mirror $mx [expr {$top - $trim_w / 2.0}]
    place $trim_cascode $ma $y

    # mirror source to the tap strip, drain straight to the cascode
    rect m1 [expr {$mx + $dm - 0.13}] [expr {$y0 + 0.17}] [expr {$mx + $dm + 0.13}] [expr {$top - $trim_w + 0.2}]
    rect m1 [expr {$mx - $dm - 0.13}] [expr {$top - 0.2}] [expr {$mx - $dm + 0.13}] [expr {$top + 0.75}]
    set xn [expr {$x0 + $xm_node}]
    rect m1 [expr {$mx - $dm - 0.13}] [expr {$top + 0.55}] [expr {$xn + 0.1}] [expr {$top + 0.75}]
    rect m1 [expr {$xn - 0.1}] [expr {$top + 0.55}] [expr {$xn + 0.1}] $y
    rect m1 [expr {$ma + $dc - 0.13}] [expr {$y - 0.18}] [expr {$xn + 0.1}] [expr {$y + 0.18}]

    if {[llength $tracks]} {
        # mrs and mrd up to tracks over the row
        lassign $tracks y_source y_drain
        set xs [expr {$x0 + $x_mrs}]
        rect m2 [expr {$xs - 0.15}] [expr {$y - 0.15}] [expr {$xs + 0.15}] [expr {$y_source + 0.25}]
        cut 1 $xs $y
        cut 2 $xs $y_source
        set xo [expr {$ma - $dc}]
        rect m2 [expr {$xo - 0.15}] [expr {$y + 0.03}] [expr {$xo + 0.15}] [expr {$y_drain + 0.25}]
        cut 1 $xo [expr {$y + 0.18}]
        cut 2 $xo $y_drain
    } else {
        # the mirror drain and cascode source (both buses) and mrd up to their buses
        pad m1 $xn [expr {$y0 + $y_mrm}]
        pad m2 $xn [expr {$y0 + $y_mrm}]
        cut 1 $xn [expr {$y0 + $y_mrm}]
        cut 2 $xn [expr {$y0 + $y_mrm}]
        set xs [expr {$x0 + $x_mrs}]
        rect m2 [expr {$xs - 0.15}] [expr {$y - 0.25}] [expr {$xs + 0.15}] [expr {$y0 + $y_mrs + 0.25}]
        cut 1 $xs $y
        cut 2 $xs [expr {$y0 + $y_mrs}]
        set xo [expr {$ma - $dc}]
        pad m2 $xo [expr {$y - 0.18}]
        cut 1 $xo [expr {$y - 0.18}]
        cut 2 $xo [expr {$y - 0.18}]
    }

    # vcn and vgn as in the trim cell
    pad m1 $ma [expr {$y + $gk}] 0.5 0.3
    rect m2 [expr {$ma - 0.15}] [expr {$top - 1.4}] [expr {$ma + 0.15}] [expr {$y + $gk + 0.15}]
    cut 1 $ma [expr {$y + $gk}]
    cut 2 $ma [expr {$top - 1.15}]
    set xg [expr {$x0 + $xgate}]
    pad m1 $xg [expr {$top + 0.22}] 0.5 0.3
    pad m2 $xg [expr {$top + 0.2}]
    cut 1 $xg [expr {$top + 0.22}]
    cut 2 $xg [expr {$top + 0.2}]
}

# segment row: the trim unit's mirror under four switches at the switches' pitch, so su sf sd
# from the west, and the dump, full and divide sides up to tracks over the row, where the
# centre unit's mrs and mrd also run
set segment_pitch 1.3
set segment_tracks {1.25 1.95 2.65 3.35 4.05}
set segment_h [expr {$yb + [lindex $segment_tracks end] + 0.6}]

proc segment_cell {x0 y0 gates} {
    global trim_mirror open_switch switch_shift trim_w mirror_top yb gs ds dm xmir xgate segment_pitch segment_tracks lines
    set top [expr {$y0 + $mirror_top}]
    set y [expr {$y0 + $yb}]
    set mx [expr {$x0 + $xmir}]
    place $trim_mirror $mx [expr {$top - $trim_w / 2.0}]
    set xs {}
    foreach k {-1.5 -0.5 0.5 1.5} {
        set x [expr {$mx + $k * $segment_pitch}]
        lappend xs $x
        place $open_switch $x [expr {$y - $switch_shift}]
    }
    lassign $xs so su sf sd

    # mirror source to the tap strip, drain up between so and su
    rect m1 [expr {$mx + $dm - 0.13}] [expr {$y0 + 0.17}] [expr {$mx + $dm + 0.13}] [expr {$top - $trim_w + 0.2}]
    rect m1 [expr {$mx - $dm - 0.13}] [expr {$top - 0.2}] [expr {$mx - $dm + 0.13}] [expr {$top + 0.75}]
    set xn [expr {($so + $su) / 2.0}]
    rect m1 [expr {$mx - $dm - 0.13}] [expr {$top + 0.55}] [expr {$xn + 0.1}] [expr {$top + 0.75}]
    rect m1 [expr {$xn - 0.1}] [expr {$top + 0.55}] [expr {$xn + 0.1}] $y
    rect m1 [expr {$so + $ds - 0.13}] [expr {$y - 0.18}] [expr {$su - $ds + 0.13}] [expr {$y + 0.18}]

    # vgn as in the trim cell
    set xg [expr {$x0 + $xgate}]
    pad m1 $xg [expr {$top + 0.22}] 0.5 0.3
    pad m2 $xg [expr {$top + 0.2}]
    cut 1 $xg [expr {$top + 0.22}]
    cut 2 $xg [expr {$top + 0.2}]

    # su to sf along the row, and over sf to sd
    rect m1 [expr {$su + $ds - 0.13}] [expr {$y - 0.18}] [expr {$sf - $ds + 0.13}] [expr {$y + 0.18}]
    set xu [expr {$sd - $ds}]
    rect m1 [expr {$xu - 0.13}] [expr {$y - 0.18}] [expr {$xu + 0.13}] [expr {$y + 1.05}]
    rect m1 [expr {$mx - 0.1}] [expr {$y + 0.85}] [expr {$xu + 0.13}] [expr {$y + 1.05}]
    rect m1 [expr {$mx - 0.1}] $y [expr {$mx + 0.1}] [expr {$y + 1.05}]

    # dump, full and divide
    foreach x [list [expr {$so - $ds}] [expr {$sf + $ds}] [expr {$sd + $ds}]] track [lrange $segment_tracks 0 2] {
        set yt [expr {$y + $track}]
        rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.3}]
        rect m2 [expr {$x - 0.15}] [expr {$y - 0.05}] [expr {$x + 0.15}] [expr {$yt + 0.25}]
        cut 1 $x [expr {$y + 0.1}]
        cut 2 $x $yt
    }

    # gates down to their code lines
    set yl [expr {$y - $gs - 0.07}]
    foreach x $xs net $gates {
        rect m1 [expr {$x - 0.15}] [expr {$y - $gs - 0.22}] [expr {$x + 0.15}] [expr {$y - $gs + 0.08}]
        pad m2 $x $yl
        pad m3 $x $yl
        cut 1 $x $yl
        cut 2 $x $yl
        cut 3 $x $yl
        lappend lines [list $x $yl $net]
    }
}

# a segment's lines: so and su take the segment below (dvdd and avss for the first),
# sf and sd its own (avss and dvdd for the last)
proc segment_gates {s} {
    if {$s == 0} {
        set below {avss dvdd}
    } else {
        set below [list fine_segb[expr {$s - 1}] fine_seg[expr {$s - 1}]]
    }
    if {$s == 5} {
        set own {avss dvdd}
    } else {
        set own [list fine_seg$s fine_segb$s]
    }
    concat $below $own
}

# array rows, top first: dummy rows, mid-scale rows, the trim rows about the segment row,
# mid-scale rows, dummy rows
set columns [string length [lindex $trim_map 0]]
set half_trim [expr {[llength $trim_map] / 2}]
set plan {}
for {set k 0} {$k < $dummy_rows} {incr k} {lappend plan [list dummy $columns]}
foreach n $mid_counts {lappend plan [list mid $n]}
foreach row [lrange $trim_map 0 [expr {$half_trim - 1}]] {lappend plan [list trim $row]}
lappend plan [list segment [llength $segment_order]]
foreach row [lrange $trim_map $half_trim end] {lappend plan [list trim $row]}
foreach n [lreverse $mid_counts] {lappend plan [list mid $n]}
for {set k 0} {$k < $dummy_rows} {incr k} {lappend plan [list dummy $columns]}

# every row centred on the array's axis, its units between two dummies
proc slot {count k} {
    global cell_w
    expr {($k - $count / 2.0 - 1) * $cell_w}
}

set ytop [expr {$yp - $rtrim_hy - 1.5}]
set x_first [slot $columns 0]
set x_last [expr {[slot $columns [expr {$columns + 1}]] + $cell_w}]
set row_ys {}
set y0 $ytop
foreach entry $plan {
    set y0 [expr {$y0 - ([lindex $entry 0] eq "segment" ? $segment_h : $cell_h)}]
    lappend row_ys $y0
}
set ybot $y0
set trim_rows [lsearch -all -index 0 $plan trim]
set mid_rows [lsearch -all -index 0 $plan mid]
set y_first_trim [lindex $row_ys [lindex $trim_rows 0]]
set y_last_trim [lindex $row_ys [lindex $trim_rows end]]
set y_last_bused [lindex $row_ys [lindex $mid_rows end]]

# spines beside the array: dvdd on the west, the mid-scale units' links on the east
set x_dvdd [expr {$x_vgn + 2.0}]
set x_mrs_link [expr {$x_last + 2.0}]
set x_mrm_link [expr {$x_last + 3.5}]
set x_mrd_link [expr {$x_last + 5.0}]

# code lines: per column the groups it holds, an en and an enb line for each
set signals {}
foreach bit {0 1 2 3 4 5 h} {
    set name [code $bit]
    lappend signals $name [complement $name]
}
for {set c 0} {$c < $columns} {incr c} {
    set groups {}
    foreach row $trim_map {
        set bit [string index $row $c]
        if {[lsearch $groups $bit] < 0} {lappend groups $bit}
    }
    set x0 [expr {$x_first + ($c + 1) * $cell_w}]
    set k 0
    foreach bit $groups {
        set line_en($c,$bit) [expr {$x0 + $xa_sw - 0.7 * $k}]
        set line_enb($c,$bit) [expr {$x0 + $xb_sw + 0.7 * $k}]
        incr k
    }
}

set x_west [expr {$x_avss + 12.0}]

# divider row under the array, west to east: the dump and output cascodes, a dummy, the
# sixteen branches and a dummy; its landings for the segment row's tracks are fixed here
set x_inv [expr {$x_west + 3.0}]
set coarse_inverters 7
set segment_inverters 5
set x_divider [expr {$x_inv + 3.0 * ($coarse_inverters + $segment_inverters - 1) + 2.5}]
set shared_dump_hx [expr {$shared_dump_w / 2.0 + 0.37}]
set shared_out_hx [expr {$shared_out_w / 2.0 + 0.37}]
set branch_dx [expr {1.0 + $branch_w / 2.0}]
set branch_hx [expr {$branch_dx + $branch_w / 2.0 + 0.37}]
set branch_gap 1.26
set branch_pitch [expr {2 * $branch_hx + $branch_gap}]
set x_shared_dump [expr {$x_divider + $shared_dump_hx}]
set x_shared_out [expr {$x_shared_dump + $shared_dump_hx + $branch_gap + $shared_out_hx}]
set x_branch_west [expr {$x_shared_out + $shared_out_hx + $branch_gap + $branch_hx}]
set branches 16
set landings [list $x_shared_dump $x_shared_out $x_branch_west]

set lines {}
set mid_ys {}
set centre [lsearch $segment_order m]
foreach entry $plan y0 $row_ys {
    lassign $entry kind what
    set count [expr {$kind eq "trim" ? $columns : $what}]
    set west [slot $count 1]
    set east [slot $count [expr {$count + 1}]]

    # tap strip, avss spine
    box values [grid [expr {[slot $count 0] + 0.3}]]um [grid [expr {$y0 + 0.17}]]um [grid [expr {$east + $cell_w - 0.3}]]um [grid [expr {$y0 + 0.33}]]um
    sg13g2::hvsubconn_draw
    rect m1 [expr {$x_avss - 0.15}] [expr {$y0 + 0.17}] [expr {[slot $count 0] + 1.0}] [expr {$y0 + 0.33}]
    pad m1 $x_avss [expr {$y0 + 0.25}]
    stack $x_avss [expr {$y0 + 0.25}] 1 4

    set tm [expr {$y0 + $mirror_top}]
    set y [expr {$y0 + $yb}]
    trim_cell [slot $count 0] $y0 $trim_mirror $trim_w "" ""
    trim_cell $east $y0 $trim_mirror $trim_w "" ""
    if {$kind eq "dummy"} {
        for {set k 1} {$k <= $count} {incr k} {
            trim_cell [slot $count $k] $y0 $trim_mirror $trim_w "" ""
        }
        continue
    }

    # bias buses, vcn in the segment row only as far as its mid-scale unit
    set vcn_end [expr {$kind eq "segment" ? [slot $count [expr {$centre + 1}]] + $xa_casc + 0.5 : $east}]
    rect m3 [expr {$x_vcn - 0.3}] [expr {$tm - 1.4}] $vcn_end [expr {$tm - 0.9}]
    rect m3 [expr {$x_vgn - 0.3}] [expr {$tm - 0.05}] $east [expr {$tm + 0.45}]
    cut 3 $x_vcn [expr {$tm - 1.15}]
    cut 3 $x_vgn [expr {$tm + 0.2}]

    if {$kind eq "mid"} {
        # dvdd for the switches, the units' three nodes out to their links; mrm is 0.34 um
        # wide, under the 0.39 um of a wide line, as it runs 0.25 um from vgn and 0.26 um
        # from mrd, both 0.5 um wide, where a wide neighbour needs 0.24 um (M3.e)
        rect m3 [expr {$x_dvdd - 0.3}] [expr {$y + $ya - 0.2}] $east [expr {$y + $ya + 0.2}]
        cut 3 $x_dvdd [expr {$y + $ya}]
        foreach {x yl half} [list $x_mrm_link [expr {$y0 + $y_mrm}] 0.17 $x_mrs_link [expr {$y0 + $y_mrs}] 0.2 $x_mrd_link [expr {$y - 0.25}] 0.25] {
            rect m3 $west [expr {$yl - $half}] [expr {$x + 0.3}] [expr {$yl + $half}]
            cut 3 $x $yl
        }
        lappend mid_ys $y0
        for {set k 1} {$k <= $count} {incr k} {
            mid_cell [slot $count $k] $y0
        }
        continue
    }

    if {$kind eq "segment"} {
        set tracks {}
        foreach track $segment_tracks {lappend tracks [expr {$y + $track}]}
        for {set k 1} {$k <= $count} {incr k} {
            set item [lindex $segment_order [expr {$k - 1}]]
            if {$item eq "m"} {
                set x_centre [slot $count $k]
                mid_cell $x_centre $y0 [lrange $tracks 3 4]
            } else {
                segment_cell [slot $count $k] $y0 [segment_gates $item]
            }
        }

        # dump, full and divide from their landings to the last segment, mrs and mrd to their links
        set reach [expr {[slot $count $count] + $xmir + 1.5 * $segment_pitch + $ds + 0.15}]
        foreach x $landings yt [lrange $tracks 0 2] {
            rect m3 [expr {$x - 0.3}] [expr {$yt - 0.2}] $reach [expr {$yt + 0.2}]
            stack $x $yt 3 5
        }
        foreach x [list [expr {$x_centre + $x_mrs}] [expr {$x_centre + $xa_casc - $dc}]] link [list $x_mrs_link $x_mrd_link] yt [lrange $tracks 3 4] {
            rect m3 [expr {$x - 0.15}] [expr {$yt - 0.2}] [expr {$link + 0.3}] [expr {$yt + 0.2}]
            cut 3 $link $yt
        }
        set segment_tracks_y $tracks
        continue
    }

    # vfb and avdd buses of a trim row
    rect m3 $west [expr {$y - 0.5}] $east $y
    rect m3 [expr {$x_avdd - 0.3}] [expr {$y + $ya - 0.2}] $east [expr {$y + $ya + 0.2}]
    cut 3 $x_avdd [expr {$y + $ya}]
    pad m4 0 [expr {$y - 0.25}]
    cut 3 0 [expr {$y - 0.25}]
    cut 4 0 [expr {$y - 0.25}]

    for {set c 0} {$c < $columns} {incr c} {
        set x0 [slot $columns [expr {$c + 1}]]
        set bit [string index $what $c]
        if {$bit eq "h"} {
            trim_cell $x0 $y0 $half_mirror $half_w $line_en($c,$bit) $line_enb($c,$bit)
        } else {
            trim_cell $x0 $y0 $trim_mirror $trim_w $line_en($c,$bit) $line_enb($c,$bit)
        }
    }
}

pin vfb m3 0 [expr {$yp - $tr}]

# mid-scale pmos pair east of the array at the trim rows' centre, away from every sink
set sq [expr {($pair_w - 0.15) * 0.45 + 0.045}]
set gq [expr {$pair_w / 2.0 + 0.22}]
set xq [expr {$x_mrd_link + 2.5 + $pair_hx}]
set ys [expr {($y_first_trim + $cell_h + $y_last_trim) / 2.0}]
set yq [expr {$ys + ($pair_hy - 0.77)}]
set yk [expr {$ys - ($pair_hy - 0.77)}]
pmos_pair $xq $yq $yk
pin vcp m3 $xq [expr {$yk - $gq}]

# vfb from the pair's output on metal5 across to the spine
set ydrain_q [expr {$yk - ($sq + 0.3) / 2.0}]
rect m5 -0.2 [expr {$ydrain_q - 0.25}] [expr {$xq + 0.2}] [expr {$ydrain_q + 0.25}]

# mid-scale links: mrm and mrs between the rows, mrd between the rows and to the pair's mirror gates
set y_mid_top [lindex $mid_ys 0]
set y_mid_bottom [lindex $mid_ys end]
foreach {x offset} [list $x_mrm_link $y_mrm $x_mrs_link $y_mrs] {
    rect m4 [expr {$x - 0.2}] [expr {$y_mid_bottom + $offset - 0.25}] [expr {$x + 0.2}] [expr {$y_mid_top + $offset + 0.25}]
}
rect m4 [expr {$x_mrd_link - 0.2}] [expr {$y_mid_bottom + $yb - 0.5}] [expr {$x_mrd_link + 0.2}] [expr {$y_mid_top + $yb}]
rect m3 [expr {$x_mrd_link - 0.3}] [expr {$yq + $gq - 0.25}] [expr {$xq - 9.0}] [expr {$yq + $gq + 0.25}]
cut 3 $x_mrd_link [expr {$yq + $gq}]

# avdd from the follower strap down the east side to the pair's mirror
set xfeed [expr {$right + $xf}]
rect m4 [expr {$xfeed - 0.2}] [expr {$yq + 1.0}] [expr {$xfeed + 0.2}] [expr {$yf + 6.0}]
rect via3 [expr {$xfeed - 0.1}] [expr {$yq + 1.2}] [expr {$xfeed + 0.1}] [expr {$yq + $sq - 0.4}]
rect via3 [expr {$xfeed - 0.1}] [expr {$yf + 2.0}] [expr {$xfeed + 0.1}] [expr {$yf + 5.5}]

# code collectors under the array: the coarse and segment lines, their complements, dvdd and avss
set collected $signals
for {set s 0} {$s < 5} {incr s} {lappend collected fine_seg$s fine_segb$s}
lappend collected dvdd avss
set j 0
foreach name $collected {
    set ycol($name) [expr {$ybot - 0.8 - 0.7 * $j}]
    set start $x_west
    if {$name eq "dvdd"} {set start $x_dvdd}
    if {$name eq "avss"} {set start $x_avss}
    rect m3 [expr {$start - 0.3}] [expr {$ycol($name) - 0.15}] [expr {$x_last - $cell_w}] [expr {$ycol($name) + 0.15}]
    if {$start != $x_west} {
        pad m3 $start $ycol($name)
        cut 3 $start $ycol($name)
    }
    incr j
}
for {set c 0} {$c < $columns} {incr c} {
    foreach key [array names line_en $c,*] {
        set bit [lindex [split $key ,] 1]
        set name [code $bit]
        foreach x [list $line_en($key) $line_enb($key)] sig [list $name [complement $name]] {
            rect m4 [expr {$x - 0.15}] [expr {$ycol($sig) - 0.25}] [expr {$x + 0.15}] [expr {$y_first_trim + $yb + $yg + 0.25}]
            cut 3 $x $ycol($sig)
        }
    }
}
foreach line $lines {
    lassign $line x yl sig
    rect m4 [expr {$x - 0.15}] [expr {$ycol($sig) - 0.25}] [expr {$x + 0.15}] [expr {$yl + 0.25}]
    cut 3 $x $ycol($sig)
}

# divider row: cascodes turned a quarter so the branches stand at 6 um, drains on the vfb and
# avdd tracks over the taller of the branch and shared cascodes, vcn across their middle, divide
# over the branches' sources, the switches under them
set half_branch [expr {$branch_l / 2.0 + 0.34}]
set half_row [expr {max($half_branch, $shared_l / 2.0 + 0.34)}]
set yd [expr {$ycol([lindex $collected end]) - 1.25 - $half_row - 1.66}]
set y_vfb_d [expr {$yd + $half_row + 0.96}]
set y_avdd_d [expr {$yd + $half_row + 1.66}]
set y_divide_d [expr {$yd - $half_branch}]
set y_switch_d [expr {$yd - $half_branch - 1.0 - ($switch_w / 2.0 + 0.18)}]
set y_gate_d [expr {$y_switch_d - $gs - 0.07}]
set y_tap_d [expr {$y_switch_d - 1.25}]
set x_branch_east [expr {$x_branch_west + ($branches + 1) * $branch_pitch}]

proc branch {xb en enb} {
    global branch_cascode open_switch switch_shift branch_w branch_dx half_branch yd y_vfb_d y_avdd_d y_divide_d y_switch_d y_gate_d y_tap_d gs ds
    set xl [expr {$xb - $branch_dx}]
    set xr [expr {$xb + $branch_dx}]
    set sl [expr {$xb - 0.65}]
    set sr [expr {$xb + 0.65}]
    set y $y_switch_d
    turn $branch_cascode $xl $yd
    turn $branch_cascode $xr $yd
    place $open_switch $sl [expr {$y - $switch_shift}]
    place $open_switch $sr [expr {$y - $switch_shift}]
    set edge [expr {$half_branch - 0.15}]
    set reach [expr {$branch_w / 2.0 - 0.07}]
    set gate [expr {$branch_w / 2.0 + 0.22}]

    # dummy: every terminal on one metal1 plate down to the tap strip
    if {$en eq ""} {
        rect m1 [expr {$xl - $gate - 0.15}] [expr {$y_tap_d - 0.08}] [expr {$xr + $gate + 0.15}] [expr {$yd + $half_branch + 0.11}]
        return
    }

    # cascode sources down to the switches' outer sides, divide between the switches
    foreach xc [list $xl $xr] xs [list $sl $sr] side {-1 1} {
        set xv [expr {$xc - $side * ($reach - 0.13)}]
        set xo [expr {$xs + $side * $ds}]
        rect m1 [expr {$xv - 0.13}] [expr {$y - 0.18}] [expr {$xv + 0.13}] [expr {$yd - $edge}]
        rect m1 [expr {min($xv, $xo) - 0.13}] [expr {$y - 0.18}] [expr {max($xv, $xo) + 0.13}] [expr {$y + 0.18}]
    }
    rect m1 [expr {$sl + $ds - 0.13}] [expr {$y - 0.18}] [expr {$sr - $ds + 0.13}] [expr {$y + 0.3}]
    rect m2 [expr {$xb - 0.15}] [expr {$y - 0.05}] [expr {$xb + 0.15}] [expr {$y_divide_d + 0.25}]
    cut 1 $xb [expr {$y + 0.1}]
    cut 2 $xb $y_divide_d

    # vcn on the inner gate strips
    foreach x [list [expr {$xl + $gate}] [expr {$xr - $gate}]] {
        pad m1 $x $yd
        pad m2 $x $yd
        cut 1 $x $yd
        cut 2 $x $yd
    }

    # drains up to avdd and vfb
    foreach xc [list $xl $xr] yt [list $y_avdd_d $y_vfb_d] {
        rect m1 [expr {$xc - $reach}] [expr {$yd + $edge}] [expr {$xc + $reach}] [expr {$yd + $half_branch + 0.11}]
        rect m2 [expr {$xc - 0.15}] [expr {$yd + $edge + 0.02}] [expr {$xc + 0.15}] [expr {$yt + 0.25}]
        cut 1 $xc [expr {$yd + $edge + 0.13}]
        cut 2 $xc $yt
    }

    # gates on their bottom contacts, an avss gate straight down to the tap strip
    foreach xs [list $sl $sr] net [list $enb $en] {
        if {$net eq "avss"} {
            rect m1 [expr {$xs - 0.15}] [expr {$y_tap_d - 0.08}] [expr {$xs + 0.15}] [expr {$y - $gs + 0.08}]
            continue
        }
        rect m1 [expr {$xs - 0.15}] [expr {$y - $gs - 0.22}] [expr {$xs + 0.15}] [expr {$y - $gs + 0.08}]
        cut 1 $xs $y_gate_d
    }
}

# a shared cascode, source from the segment row on metal5, drain up to its track
proc shared_cascode {cell x w yt ysource} {
    global shared_l yd
    turn $cell $x $yd
    set end [expr {$shared_l / 2.0 + 0.19}]
    set reach [expr {$w / 2.0 - 0.07}]
    rect m1 [expr {$x - $reach}] [expr {$yd + $end - 0.08}] [expr {$x + $reach}] [expr {$yd + $end + 0.26}]
    rect m2 [expr {$x - 0.15}] [expr {$yd + $end - 0.03}] [expr {$x + 0.15}] [expr {$yt + 0.25}]
    cut 1 $x [expr {$yd + $end + 0.09}]
    cut 2 $x $yt
    set ys [expr {$yd - $end - 0.09}]
    rect m1 [expr {$x - $reach}] [expr {$yd - $end - 0.26}] [expr {$x + $reach}] [expr {$yd - $end + 0.08}]
    stack $x $ys 1 5
    rect m5 [expr {$x - 0.2}] [expr {$ys - 0.25}] [expr {$x + 0.2}] [expr {$ysource + 0.25}]
    set xg [expr {$x + $w / 2.0 + 0.22}]
    pad m1 $xg $yd
    pad m2 $xg $yd
    cut 1 $xg $yd
    cut 2 $xg $yd
}

lassign $segment_tracks_y y_dump_s y_full_s y_divide_s
shared_cascode $shared_dump $x_shared_dump $shared_dump_w $y_avdd_d $y_dump_s
shared_cascode $shared_out $x_shared_out $shared_out_w $y_vfb_d $y_full_s
branch $x_branch_west "" ""
branch $x_branch_east "" ""

# branches in centre-out order, so a gradient along the row does not add up over the code
set xb_last [expr {$x_branch_east - $branch_pitch}]
for {set j 0} {$j < $branches} {incr j} {
    if {$j % 2 == 0} {
        set q [expr {$branches / 2 + $j / 2}]
    } else {
        set q [expr {$branches / 2 - 1 - ($j - 1) / 2}]
    }
    set xb($j) [expr {$x_branch_west + ($q + 1) * $branch_pitch}]
    if {$j == $branches - 1} {
        branch $xb($j) avss dvdd
    } else {
        branch $xb($j) fine_div$j fine_divb$j
    }
}

# divider tracks: vfb from the spine, avdd and vcn from theirs, divide from its landing
rect m3 [expr {$x_shared_out - 0.3}] [expr {$y_vfb_d - 0.2}] [expr {$xb_last + $branch_dx + 0.3}] [expr {$y_vfb_d + 0.2}]
stack 0 $y_vfb_d 3 5
rect m3 [expr {$x_avdd - 0.3}] [expr {$y_avdd_d - 0.2}] [expr {$xb_last - $branch_dx + 0.3}] [expr {$y_avdd_d + 0.2}]
cut 3 $x_avdd $y_avdd_d
rect m3 [expr {$x_vcn - 0.3}] [expr {$yd - 0.25}] [expr {$xb_last + 1.2}] [expr {$yd + 0.25}]
cut 3 $x_vcn $yd
rect m3 [expr {$x_branch_west - 0.3}] [expr {$y_divide_d - 0.25}] [expr {$xb_last + 0.3}] [expr {$y_divide_d + 0.25}]
stack $x_branch_west $y_divide_d 3 5
rect m5 [expr {$x_branch_west - 0.2}] [expr {$y_divide_d - 0.25}] [expr {$x_branch_west + 0.2}] [expr {$y_divide_s + 0.25}]

# divider tap strip
box values [grid [expr {$x_divider + 0.3}]]um [grid [expr {$y_tap_d - 0.08}]]um [grid [expr {$x_branch_east + $branch_hx}]]um [grid [expr {$y_tap_d + 0.08}]]um
sg13g2::hvsubconn_draw
rect m1 [expr {$x_avss - 0.15}] [expr {$y_tap_d - 0.08}] [expr {$x_divider + 1.0}] [expr {$y_tap_d + 0.08}]
pad m1 $x_avss $y_tap_d
stack $x_avss $y_tap_d 1 4

# vfb spine from the resistor's foot down through the trim array to the divider
rect m5 -0.2 [expr {$y_vfb_d - 0.25}] 0.2 [expr {$yp - $tr + 0.25}]

# spines from the main array down the left side
rect m4 [expr {$x_avdd - 0.2}] [expr {$y_avdd_d - 0.25}] [expr {$x_avdd + 0.2}] [expr {$yf + $sf - 0.3}]
rect via3 [expr {$x_avdd - 0.1}] [expr {$yf + 1.0}] [expr {$x_avdd + 0.1}] [expr {$yf + $sf - 0.5}]
rect m4 [expr {$x_vcn - 0.2}] [expr {$yd - 0.25}] [expr {$x_vcn + 0.2}] [expr {$yc + $gc + 0.25}]
cut 3 $x_vcn [expr {$yc + $gc}]
rect m4 [expr {$x_vgn - 0.2}] [expr {$y_last_bused + $mirror_top - 0.05}] [expr {$x_vgn + 0.2}] [expr {$ym - $gm + 0.25}]
cut 3 $x_vgn [expr {$ym - $gm}]

# code inverters on dvdd under the divider, sources to the tap strips: the coarse and segment
# inverters to the west, each divider inverter under its branch
set yip [expr {$y_tap_d - 3.0}]
set yin [expr {$yip - 2.5}]
set ymid [expr {($yip + $yin) / 2.0}]
set dn [expr {$inverter_l / 2.0 + 0.19}]
set gate_n [expr {$inverter_nw / 2.0 + 0.22}]
set gate_p [expr {$inverter_pw / 2.0 + 0.22}]

proc inverter {x} {
    global inverter_p inverter_n yip yin ymid dn gate_n gate_p
    place $inverter_p $x $yip
    place $inverter_n $x $yin

    # metal1 over the unused gate contacts, as in the trim cells
    rect m1 [expr {$x - 0.15}] [expr {$yip + $gate_p - 0.08}] [expr {$x + 0.15}] [expr {$yip + $gate_p + 0.22}]
    rect m1 [expr {$x - 0.15}] [expr {$yin - $gate_n - 0.22}] [expr {$x + 0.15}] [expr {$yin - $gate_n + 0.08}]

    # sources out to the rails
    rect m1 [expr {$x + $dn - 0.13}] [expr {$yip - 0.1}] [expr {$x + 1.26}] [expr {$yip + 0.1}]
    rect m1 [expr {$x + 1.0}] [expr {$yip - 0.1}] [expr {$x + 1.26}] [expr {$yip + 1.53}]
    rect m1 [expr {$x + $dn - 0.13}] [expr {$yin - 0.1}] [expr {$x + 1.26}] [expr {$yin + 0.1}]
    rect m1 [expr {$x + 1.0}] [expr {$yin - 1.33}] [expr {$x + 1.26}] [expr {$yin + 0.1}]

    # gate, drains
    rect m1 [expr {$x - 0.13}] [expr {$yin + $gate_n - 0.08}] [expr {$x + 0.13}] [expr {$yip - $gate_p + 0.08}]
    set xd [expr {$x - $dn}]
    rect m2 [expr {$xd - 0.15}] [expr {$yin - 0.25}] [expr {$xd + 0.15}] [expr {$yip + 0.25}]
    cut 1 $xd $yin
    cut 1 $xd $yip
}

set k 0
set names {}
foreach bit {0 1 2 3 4 5 h} {lappend names [code $bit]}
for {set s 0} {$s < $segment_inverters} {incr s} {lappend names fine_seg$s}
foreach name $names {
    set x [expr {$x_inv + 3.0 * $k}]
    inverter $x

    # input and output lines up to their collectors
    rect m1 [expr {$x - 0.13}] [expr {$ymid - 0.13}] [expr {$x + 0.75}] [expr {$ymid + 0.13}]
    pad m1 [expr {$x + 0.6}] $ymid
    stack [expr {$x + 0.6}] $ymid 1 4
    rect m4 [expr {$x + 0.45}] [expr {$ymid - 0.25}] [expr {$x + 0.75}] [expr {$ycol($name) + 0.25}]
    cut 3 [expr {$x + 0.6}] $ycol($name)
    set xd [expr {$x - $dn}]
    stack $xd $yip 2 4
    set comp [complement $name]
    rect m4 [expr {$xd - 0.15}] [expr {$yip - 0.25}] [expr {$xd + 0.15}] [expr {$ycol($comp) + 0.25}]
    cut 3 $xd $ycol($comp)

    pin $name m3 [expr {$x_west + 0.3}] $ycol($name)
    incr k
}

# divider inverters: the drain straight up to the branch's enb switch, the input over to its en line
set x_end $x_inv
for {set j 0} {$j < $branches - 1} {incr j} {
    set x [expr {$xb($j) - 0.65 + $dn}]
    set x_end [expr {max($x_end, $x)}]
    inverter $x
    set xe [expr {$xb($j) + 0.65}]
    set xd [expr {$x - $dn}]
    rect m1 [expr {$x - 0.13}] [expr {$ymid - 0.13}] [expr {$xe + 0.15}] [expr {$ymid + 0.13}]
    pad m1 $xe $ymid
    cut 1 $xe $ymid
    rect m2 [expr {$xe - 0.15}] [expr {$ymid - 0.25}] [expr {$xe + 0.15}] [expr {$y_gate_d + 0.15}]
    rect m2 [expr {$xd - 0.15}] $yip [expr {$xd + 0.15}] [expr {$y_gate_d + 0.15}]
    pin fine_div$j m2 $xe $ymid
}

# the last branch always dumps, its enb down to the dvdd rail
set x $xb([expr {$branches - 1}])
rect m2 [expr {$x - 0.8}] [expr {$yip + 1.2}] [expr {$x - 0.5}] [expr {$y_gate_d + 0.15}]
pad m1 [expr {$x - 0.65}] [expr {$yip + 1.45}]
cut 1 [expr {$x - 0.65}] [expr {$yip + 1.45}]

# tap strips of the inverters: n-tap in one well on dvdd, p-tap on avss
rect nwell [expr {$x_inv - 1.2}] [expr {$yip - 0.81}] [expr {$x_end + 1.6}] [expr {$yip + 1.91}]
box values [grid [expr {$x_inv - 0.8}]]um [grid [expr {$yip + 1.37}]]um [grid [expr {$x_end + 1.26}]]um [grid [expr {$yip + 1.53}]]um
paint nsc
box grow c 0.07um
paint nsd
rect m1 [expr {$x_inv - 0.85}] [expr {$yip + 1.37}] [expr {$x_end + 1.31}] [expr {$yip + 1.53}]
pin dvdd m1 [expr {$x_inv}] [expr {$yip + 1.45}]

# dvdd spine up to the mid-scale rows' switch buses
rect m1 [expr {$x_dvdd - 0.15}] [expr {$yip + 1.37}] [expr {$x_inv - 0.85}] [expr {$yip + 1.53}]
pad m1 $x_dvdd [expr {$yip + 1.45}]
stack $x_dvdd [expr {$yip + 1.45}] 1 4
rect m4 [expr {$x_dvdd - 0.2}] [expr {$yip + 1.2}] [expr {$x_dvdd + 0.2}] [expr {$y_mid_top + $yb + $ya + 0.25}]

box values [grid [expr {$x_inv - 0.8}]]um [grid [expr {$yin - 1.33}]]um [grid [expr {$x_end + 1.26}]]um [grid [expr {$yin - 1.17}]]um
sg13g2::subconn_draw
rect m1 [expr {$x_avss - 0.15}] [expr {$yin - 1.33}] [expr {$x_inv - 0.8}] [expr {$yin - 1.17}]
pad m1 $x_avss [expr {$yin - 1.25}]
stack $x_avss [expr {$yin - 1.25}] 1 4
rect m4 [expr {$x_avss - 0.2}] [expr {$yin - 1.5}] [expr {$x_avss + 0.2}] [expr {$ym - 0.8}]
rect via3 [expr {$x_avss - 0.1}] [expr {$ym - 3.5}] [expr {$x_avss + 0.1}] [expr {$ym - 1.0}]

# ports on the main array
pin avdd m3 [expr {$x_avdd}] [expr {$yf + 4.0}]
pin avss m3 [expr {$x_avss}] [expr {$ym - 2.0}]
pin g m3 0 [expr {$yf + $gf}]
pin vrefp m5 [expr {-$pitch}] [expr {$yf - 6.0}]
pin vcn m3 [expr {$x_vcn}] [expr {$yc + $gc}]
pin vgn m3 [expr {$x_vgn}] [expr {$ym - $gm}]

select top cell
file mkdir [file dirname $out]
gds write $out
quit -noprompt
