drc off
units internal
snap internal

proc u {x} { return [expr {round($x * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# a square contact tile centred at x y, inside metal pads of the given half sizes
proc via {cut lower upper x y {half 0.13} {pad 0.2}} {
    rect $lower [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc device {name x y} {
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $name child 0 0 parent [u $x] [u $y]
}

proc mos {type w l args} {
    return [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 w $w l $l nf 1 guard 0 topc 0 botc 0 {*}$args]
}

# poly contact on a gate strip, landing on a metal1 track
proc gate_contact {x y l} {
    set half [expr {max($l / 2.0, 0.2)}]
    rect poly [expr {$x - $half}] [expr {$y - 0.2}] [expr {$x + $half}] [expr {$y + 0.2}]
    rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.15}] [expr {$x + 0.145}] [expr {$y + 0.15}]
}

# a drain stripe widened away from the gate, with a via1 along it, under an m2 strap
proc drain_strap {c side y1 y2 {width 0.36}} {
    set x1 [expr {$c - $side * 0.115}]
    set x2 [expr {$c + $side * 0.315}]
    rect m1 [expr {min($x1, $x2)}] $y1 [expr {max($x1, $x2)}] $y2
    set xv [expr {$c + $side * 0.1}]
    rect via1 [expr {$xv - 0.13}] [expr {$y1 + 0.03}] [expr {$xv + 0.13}] [expr {$y2 - 0.03}]
    return $xv
}

proc tap_strip {diff cont x1 x2 y1 y2} {
    set ym [expr {($y1 + $y2) / 2.0}]
    rect $diff $x1 $y1 $x2 $y2
    rect $cont [expr {$x1 + 0.1}] [expr {$ym - 0.085}] [expr {$x2 - 0.1}] [expr {$ym + 0.085}]
    rect li $x1 [expr {$ym - 0.17}] $x2 [expr {$ym + 0.17}]
    rect mcon [expr {$x1 + 0.1}] [expr {$ym - 0.085}] [expr {$x2 - 0.1}] [expr {$ym + 0.085}]
}

# device cells from the kit's generators
set cells [dict create]
foreach {key type w l} {
    n0.42 nfet 0.42 1 p0.42 pfet 0.42 1
    n0.5 nfet 0.5 0.15 p1 pfet 1 0.15 n1 nfet 1 0.15 p2 pfet 2 0.15
    n2 nfet 2 0.15 n4 nfet 4 0.15 p5 pfet 5 0.15 p8 pfet 8 0.15
} {
    dict set cells $key [mos $type $w $l]
}
set passcell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 4 l 0.15 nf 2 guard 0 topc 0 botc 0]
# vreg decoupling with its gate on vreg
set capcell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 10 l 10 nf 1 guard 1 topc 1 botc 0]

load core
set centre 75.0

# driver rows with nmos tops at 7 um, pmos bottoms at 12.5 um and the gate tracks between
set ntop 7.0
set pbot 12.5
set tracks [dict create VREGTIE 7.5 A3 8.05 B3 8.6 A1 9.15 CK 9.7 A2 10.25 B2 10.8 VSSTIE 11.35]
set spans [dict create]

proc reach {net x} {
    global spans
    if {[dict exists $spans $net]} {
        lassign [dict get $spans $net] lo hi
        dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set spans $net [list $x $x]
    }
}

# columns by offset from the centre line, with pmos and nmos widths, length, input, output and the side
# that the output leaves on
# the transmission gate in chain 2 stands where the second inverter stands in chain 1
set columns {
    0 2 1 0.15 CK A1 1
    -1 1 0.5 0.15 A1 A2 -1
    -2 0.42 0.42 1 A2 B2 -1
    -3 2 1 0.15 A2 A3 -1
    -4 0.42 0.42 1 A3 B3 -1
    -5 8 4 0.15 A3 BP1 -1
    1 1 0.5 0.15 TG B2 1
    2 0.42 0.42 1 B2 A2 1
    3 2 1 0.15 B2 B3 1
    4 0.42 0.42 1 B3 A3 1
    5 8 4 0.15 B3 BP2 1
}

foreach {index wp wn l in out side} $columns {
    set x [expr {$centre + 3.0 * $index}]
    device [dict get $cells p[expr {$wp == 0.42 ? "0.42" : $wp}]] $x [expr {$pbot + $wp / 2.0}]
    device [dict get $cells n[expr {$wn == 0.42 ? "0.42" : $wn}]] $x [expr {$ntop - $wn / 2.0}]
    set offset [expr {$l / 2.0 + 0.145}]
    set drain [expr {$x + $side * $offset}]
    set source [expr {$x - $side * $offset}]
    # the plate drivers' straps are wider, as they carry the flying capacitors' edge current
    set strap [expr {[string match BP* $out] ? 0.3 : 0.18}]

    # drains
    drain_strap $drain $side [expr {$ntop - $wn}] $ntop
    set xv [drain_strap $drain $side $pbot [expr {$pbot + $wp}]]
    rect m2 [expr {$xv - $strap}] [expr {$ntop - $wn}] [expr {$xv + $strap}] [expr {$pbot + $wp}]
    if {[dict exists $tracks $out]} {
        via via1 m1 m2 $xv [dict get $tracks $out] 0.13 0.15
        reach $out $xv
    } else {
        set bottom_plate($out) [list $xv [expr {$ntop - $wn}] [expr {$pbot + $wp}]]
    }

    if {$in eq "TG"} {
        # both sides of the transmission gate carry signal (A1 inside, B2 outside)
        drain_strap $source [expr {-$side}] [expr {$ntop - $wn}] $ntop
        set xs [drain_strap $source [expr {-$side}] $pbot [expr {$pbot + $wp}]]
        rect m2 [expr {$xs - 0.18}] [expr {$ntop - $wn}] [expr {$xs + 0.18}] [expr {$pbot + $wp}]
        via via1 m1 m2 $xs [dict get $tracks A1] 0.13 0.15
        reach A1 $xs
        rect poly [expr {$x - $l / 2.0}] $ntop [expr {$x + $l / 2.0}] [dict get $tracks VREGTIE]
        gate_contact $x [dict get $tracks VREGTIE] $l
        rect poly [expr {$x - $l / 2.0}] [dict get $tracks VSSTIE] [expr {$x + $l / 2.0}] $pbot
        gate_contact $x [dict get $tracks VSSTIE] $l
        reach VREGTIE $x
        reach VSSTIE $x
        continue
    }

    # sources to the rails
    rect m1 [expr {$source - 0.115}] 2.2 [expr {$source + 0.115}] [expr {$ntop - $wn + 0.01}]
    rect m1 [expr {$source - 0.115}] [expr {$pbot + $wp - 0.01}] [expr {$source + 0.115}] 21.3

    # gate strip and its input contact
    rect poly [expr {$x - $l / 2.0}] $ntop [expr {$x + $l / 2.0}] $pbot
    gate_contact $x [dict get $tracks $in] $l
    reach $in $x
}

# gate tie and clock exits to the right of chain 2
reach VREGTIE 92.2
reach VSSTIE 92.8
reach CK 93.4
dict for {net span} $spans {
    lassign $span lo hi
    set y [dict get $tracks $net]
    rect m1 [expr {$lo - 0.2}] [expr {$y - 0.15}] [expr {$hi + 0.2}] [expr {$y + 0.15}]
}
via via1 m1 m2 92.2 [dict get $tracks VREGTIE] 0.13 0.18
rect m2 92.02 [dict get $tracks VREGTIE] 92.38 21.3
via via1 m1 m2 92.2 21.3 0.13 0.18
via via1 m1 m2 92.8 [dict get $tracks VSSTIE] 0.13 0.18
rect m2 92.62 2.2 92.98 [dict get $tracks VSSTIE]
via via1 m1 m2 92.8 2.2 0.13 0.18
via via1 m1 m2 93.4 [dict get $tracks CK] 0.13 0.18
rect m2 93.22 0 93.58 [dict get $tracks CK]

# driver wells and rails
rect nwell 57.6 12.0 92.4 22.1
tap_strip nsubdiff nsc 58.0 92.0 21.0 21.6
rect m1 0 20.9 150 21.7
tap_strip psubdiff psc 58.0 92.0 1.9 2.5
rect m1 0 1.8 150 2.6

# plate drives up to the bottom plates on metal3
foreach out {BP1 BP2} {
    lassign $bottom_plate($out) xv y1 y2
    rect via2 [expr {$xv - 0.2}] [expr {$y1 + 0.1}] [expr {$xv + 0.2}] [expr {$y2 - 0.1}]
    set xo [expr {$out eq "BP1" ? $xv - 1.7 : $xv + 1.7}]
    rect m3 [expr {min($xo, $xv - 0.3)}] $y1 [expr {max($xo, $xv + 0.3)}] 61.0
}

# deep n-well under the doubler nmos, its p-well tapped to vreg and its ring to vdd
rect dnwell 66.57 30.5 83.43 36.83
rect pwell 67.6 31.53 82.4 35.8
rect nwell 66.17 30.1 83.83 31.53
rect nwell 66.17 35.8 83.83 37.23
rect nwell 66.17 30.1 67.6 37.23
rect nwell 82.4 30.1 83.83 37.23
tap_strip nsubdiff nsc 68.0 82.0 30.5 31.1
rect m1 68.0 30.4 82.0 31.2
tap_strip psubdiff psc 68.5 81.5 32.0 32.6
rect m1 68.5 31.9 81.5 32.7

# doubler pmos well on vout, 4.5 um clear of the deep n-well (nwell.7)
rect nwell 68.0 41.5 82.0 48.6
tap_strip nsubdiff nsc 68.5 81.5 47.5 48.1
rect m1 68.5 47.4 81.5 48.2

# cross-coupled pairs, each side an inverter from vout to vreg with its drains facing the centre line
set tracky [dict create N1 38.6 N2 39.6]
foreach {net in x side} {N1 N2 72.0 1 N2 N1 78.0 -1} {
    device [dict get $cells p5] $x 44.5
    device [dict get $cells n2] $x 34.0
    set drain [expr {$x + $side * 0.22}]
    set source [expr {$x - $side * 0.22}]
    drain_strap $drain $side 33.0 35.0
    set xv [drain_strap $drain $side 42.0 47.0]
    rect m2 [expr {$xv - 0.18}] 33.0 [expr {$xv + 0.18}] 47.0
    rect m1 [expr {$source - 0.115}] 32.3 [expr {$source + 0.115}] 33.01
    rect m1 [expr {$source - 0.115}] 46.99 [expr {$source + 0.115}] 47.8
    rect poly [expr {$x - 0.075}] 35.0 [expr {$x + 0.075}] 42.0
    gate_contact $x [dict get $tracky $in] 0.15
    via via1 m1 m2 $xv [dict get $tracky $net] 0.13 0.15
    set far [expr {$side > 0 ? 78.2 : 71.8}]
    set y [dict get $tracky $net]
    rect m1 [expr {min($xv, $far) - 0.2}] [expr {$y - 0.15}] [expr {max($xv, $far) + 0.2}] [expr {$y + 0.15}]

    # flying node up to its capacitor's top plate on metal4
    set xs [expr {$x - $side * 8.0}]
    rect m2 [expr {min($xs, $xv) - 0.3}] 40.2 [expr {max($xs, $xv) + 0.3}] 40.8
    via via2 m2 m3 $xs 40.5 0.2 0.5
    rect m4 [expr {$xs - 1.0}] 40.0 [expr {$xs + 1.0}] 62.0
    via via3 m3 m4 $xs 40.5 0.2 0.5
}

# pass device in the ring's well, sources on the ring's tap
# the generator puts one gate contact below the left finger and one above the right finger,
# so the right source leaves sideways and the fingers are joined by poly below the diffusion
rect nwell 70.0 23.6 80.0 30.2
device $passcell 75.0 26.6
rect m1 74.405 28.59 74.635 30.8
rect m1 75.365 27.8 76.2 28.6
rect m1 75.8 27.8 76.2 30.8
rect m1 75.095 28.805 75.385 29.2
rect poly 75.165 23.8 75.315 24.6
rect poly 74.595 23.8 75.315 24.115
rect m1 72.0 24.165 74.905 24.395
via via1 m1 m2 72.2 24.28 0.13 0.22
rect m2 0 24.13 72.35 24.43
rect m1 74.8 24.6 75.2 28.6
rect via1 74.87 24.65 75.13 28.55
rect m2 74.82 21.0 75.18 32.7
via via1 m1 m2 75.0 21.3 0.13 0.18
via via1 m1 m2 75.0 32.3 0.13 0.18
via via1 m1 m2 68.5 30.8 0.13 0.18
rect m2 0 30.5 68.7 31.1

# vreg decoupling either side of the drivers
foreach cx {10.0 23.0 36.0 114.0 127.0 140.0} {
    device $capcell $cx 11.0
    rect m1 [expr {$cx - 1.0}] 16.0 [expr {$cx + 1.0}] 21.3
    foreach c [list [expr {$cx - 5.145}] [expr {$cx + 5.145}]] {
        rect m1 [expr {$c - 0.115}] 2.2 [expr {$c + 0.115}] 5.86
        rect mcon [expr {$c - 0.085}] 5.285 [expr {$c + 0.085}] 5.455
    }
}

# flying capacitors of 2 x 2 units of 28 um, mirrored about the centre line
foreach mirror {1 -1} {
    foreach {x1 x2} {16.3 44.3 45.5 73.5} {
        foreach {y1 y2} {61.0 89.0 90.2 118.2} {
            set a [expr {$centre + $mirror * ($x1 - $centre)}]
            set b [expr {$centre + $mirror * ($x2 - $centre)}]
            rect mimcap [expr {min($a, $b)}] $y1 [expr {max($a, $b)}] $y2
            rect mimcc [expr {min($a, $b) + 0.2}] [expr {$y1 + 0.2}] [expr {max($a, $b) - 0.2}] [expr {$y2 - 0.2}]
        }
    }
    set a [expr {$centre + $mirror * (16.1 - $centre)}]
    set b [expr {$centre + $mirror * (73.7 - $centre)}]
    rect m3 [expr {min($a, $b)}] 60.8 [expr {max($a, $b)}] 118.4
    set a [expr {$centre + $mirror * (16.45 - $centre)}]
    set b [expr {$centre + $mirror * (73.35 - $centre)}]
    rect m4 [expr {min($a, $b)}] 61.15 [expr {max($a, $b)}] 118.05
}

# ports
set port 1
foreach {name layer x1 y1 x2 y2} {
    CK m2 93.22 0 93.58 0.5
    NG m2 0 24.13 0.5 24.43
    VREG m1 149.5 20.9 150 21.7
    VOUT m2 149.5 47.5 150 48.1
    VDD m2 0 30.5 0.5 31.1
    VSS m1 0 1.8 0.5 2.6
} {
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    label $name c $layer
    port make $port
    incr port
}
via via1 m1 m2 81.0 47.8 0.13 0.18
rect m2 80.8 47.5 150 48.1

select top cell
file mkdir build/layout
gds write build/layout/core.gds
quit -noprompt
