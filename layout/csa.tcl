# sizes from xschem/csa.sch
set m1_w 5000
set m1_l 0.4
set m2_w 490
set m2_l 1
set m2_fingers 98
set m3_w 266.7
set m3_l 0.6
set m3_fingers 20
set m4_w 1200
set m4_l 1
set m4_fingers 120
set r2_w 10
set r2_l 13.45
set r4_w 5
set r4_l 18.98
set rf_w 0.5
set rf_l 422.5
set cf_side 32.6
set cl_side 18
set m5_w 4
set m5_l 0.5
set m5_fingers 2

# every finger is extracted as a device of its own, with its own gate and bulk
# network in the model. Wider fingers raise the noise of the input device and
# narrower ones slow every bench of the channel, so it has 200 fingers of 25 um.
set m1_unit 20
set m1_columns 5
set m1_rows 2

set out build/layout
set top csa

# helpers

proc on_grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rectangle {layer x0 y0 x1 y1} {
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    paint $layer
}

proc cut {level x0 y0 x1 y1} {
    set metals {m1 m2 m3 m4 m5 m6}
    if {$level == 5} {
        set grow 0.32
    } else {
        set grow 0.06
    }
    foreach layer [lrange $metals [expr {$level - 1}] $level] {
        rectangle $layer [expr {$x0 - $grow}] [expr {$y0 - $grow}] [expr {$x1 + $grow}] [expr {$y1 + $grow}]
    }
    rectangle via$level $x0 $y0 $x1 $y1
}

proc cuts {from to x0 y0 x1 y1} {
    for {set level $from} {$level < $to} {incr level} {
        cut $level $x0 $y0 $x1 $y1
    }
}

proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell $generator $name {*}$args
    select cell $name
    move to [on_grid $x]um [on_grid $y]um
    select cell $name
    return [box values]
}

# a tap ring whose inner edge is the rectangle given
proc tap_ring {diffusion contact x0 y0 x1 y1 {width 0.5}} {
    set inset [expr {($width - 0.16) / 2}]
    set outer [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outer ox0 oy0 ox1 oy1
    foreach {a0 b0 a1 b1} [list $ox0 $oy0 $ox1 $y0 $ox0 $y1 $ox1 $oy1 $ox0 $y0 $x0 $y1 $x1 $y0 $ox1 $y1] {
        rectangle $diffusion $a0 $b0 $a1 $b1
        rectangle m1 $a0 $b0 $a1 $b1
    }
    rectangle $contact [expr {$ox0 + $inset}] [expr {$oy0 + $inset}] [expr {$ox1 - $inset}] [expr {$y0 - $inset}]
    rectangle $contact [expr {$ox0 + $inset}] [expr {$y1 + $inset}] [expr {$ox1 - $inset}] [expr {$oy1 - $inset}]
    rectangle $contact [expr {$ox0 + $inset}] [expr {$y0 + 0.3}] [expr {$x0 - $inset}] [expr {$y1 - 0.3}]
    rectangle $contact [expr {$x1 + $inset}] [expr {$y0 + 0.3}] [expr {$ox1 - $inset}] [expr {$y1 - 0.3}]
    return $outer
}

proc pin {name layer x0 y0 x1 y1} {
    rectangle $layer $x0 $y0 $x1 $y1
    box values [on_grid $x0]um [on_grid $y0]um [on_grid $x1]um [on_grid $y1]um
    label $name c $layer
}

# where a generated transistor's diffusion lies, and the bands over the drains
# and sources that its via stubs, 40% of each contact, reach
proc mos_rows {box w kind} {
    lassign $box x0 y0 x1 y1
    set margin [expr {$kind eq "pmos" ? 0.62 : 0}]
    set over [expr {$kind eq "pmos" ? 0.62 : 0.37}]
    set dx0 [expr {$x0 + $margin}]
    set dx1 [expr {$x1 - $margin}]
    set dy0 [expr {$y0 + $over}]
    set dy1 [expr {$y1 - $over}]
    return [dict create \
        diffusion [list $dx0 $dy0 $dx1 $dy1] \
        low_band [list [expr {$dy0 + 0.13}] [expr {$dy0 + 0.4 * $w - 0.1}]] \
        high_band [list [expr {$dy1 - 0.4 * $w + 0.1}] [expr {$dy1 - 0.13}]] \
        stubs [list [expr {$dx0 + 0.05}] [expr {$dx1 - 0.05}]]]
}

# one transistor as a row: a band over its drains, one over its sources, and
# both gate bars joined by a strap at one end
proc mos_row {name generator x y w l fingers kind drains strap} {
    # a leading + puts the vias at the bottom of each contact, - at the top
    if {$drains eq "low"} {
        set drain_via +40
        set source_via -40
    } else {
        set drain_via -40
        set source_via +40
    }
    set box [device $name $generator $x $y w $w l $l nf $fingers guard 0 conn_gates 1 \
        viadrn $drain_via viasrc $source_via viagate 0]
    set rows [mos_rows $box $w $kind]
    lassign [dict get $rows diffusion] dx0 dy0 dx1 dy1
    lassign [dict get $rows stubs] s0 s1
    set sources [expr {$drains eq "low" ? "high" : "low"}]
    lassign [dict get $rows ${drains}_band] d0 d1
    lassign [dict get $rows ${sources}_band] r0 r1
    rectangle m2 $s0 $d0 $s1 $d1
    rectangle m2 $s0 $r0 $s1 $r1
    if {$strap eq "left"} {
        set a0 [expr {$dx0 - 0.9}]
        set a1 [expr {$dx0 - 0.4}]
        set b0 $a0
        set b1 [expr {$dx1 - 0.15}]
    } else {
        set a0 [expr {$dx1 + 0.4}]
        set a1 [expr {$dx1 + 0.9}]
        set b0 [expr {$dx0 + 0.15}]
        set b1 $a1
    }
    set g0 [expr {$dy0 - 0.6}]
    set g1 [expr {$dy1 + 0.6}]
    rectangle m1 $b0 $g0 $b1 [expr {$dy0 - 0.14}]
    rectangle m1 $b0 [expr {$dy1 + 0.14}] $b1 $g1
    rectangle m1 $a0 $g0 $a1 $g1
    return [dict create diffusion [list $dx0 $dy0 $dx1 $dy1] \
        drain [list $s0 $d0 $s1 $d1] source [list $s0 $r0 $s1 $r1] strap [list $a0 $g0 $a1 $g1]]
}

# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD
# (7/0), so those shapes go into a GDS cell of their own, written here and read
# back with 'gds readonly', which makes Magic copy it into its output unchanged
proc gds_marks {path cell rects} {
    set stamp [binary format S12 {126 1 1 0 0 0 126 1 1 0 0 0}]
    set data [binary format SSS 6 0x0002 600]
    append data [binary format SS 28 0x0102] $stamp
    append data [binary format SS 10 0x0206] marks\0
    # user unit 1e-3 and database unit 1e-9 m, as GDS reals
    append data [binary format SSH16H16 20 0x0305 3E4189374BC6A7F0 3944B82FA09B5A54]
    append data [binary format SS 28 0x0502] $stamp
    if {[string length $cell] % 2} {
        append cell \0
    }
    append data [binary format SS [expr {4 + [string length $cell]}] 0x0606] $cell
    foreach rect $rects {
        lassign $rect layer type x0 y0 x1 y1
        set points {}
        foreach {x y} [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0] {
            lappend points [expr {round($x * 1000)}] [expr {round($y * 1000)}]
        }
        append data [binary format SS 4 0x0800]
        append data [binary format SSS 6 0x0D02 $layer]
        append data [binary format SSS 6 0x0E02 $type]
        append data [binary format SSI10 44 0x1003 $points]
        append data [binary format SS 4 0x1100]
    }
    append data [binary format SSSS 4 0x0700 4 0x0400]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

# sizes given to the generators lie on the 5 nm grid
set m1_finger [on_grid [expr {double($m1_w) / ($m1_unit * $m1_columns * $m1_rows)}]]

load $top -silent
box values 0 0 0 0
set marks {}

# folding sink, drains up toward the input device
set left 3.2
set m2_f [on_grid [expr {double($m2_w) / $m2_fingers}]]
set m2 [mos_row m2 sg13g2::sg13_hv_nmos [expr {$left}] 1.33 $m2_f $m2_l $m2_fingers nmos high left]
lassign [dict get $m2 diffusion] m2_x0 m2_y0 m2_x1 m2_y1
set m2_ring [tap_ring hvpsd hvpsc [expr {$m2_x0 - 1.5}] [expr {$m2_y0 - 1.2}] [expr {$m2_x1 + 1.5}] [expr {$m2_y1 + 1.2}]]
lassign [dict get $m2 drain] - m2_fold0 - m2_fold1
lassign [dict get $m2 source] m2_s0 m2_src0 m2_s1 m2_src1
lassign [dict get $m2 strap] a0 a1 a2 a3
cut 1 [expr {$a0 + 0.1}] [expr {$m2_y0 + 1}] [expr {$a2 - 0.1}] [expr {$m2_y0 + 2}]
pin nsink m2 0 [expr {$m2_y0 + 0.94}] [expr {$a2 - 0.04}] [expr {$m2_y0 + 2.06}]

# the sink's 1.95 mA leaves its sources on metal2 and a metal3 band under the row,
# because the replica of R2 in csa_bias copies R2 alone
rectangle m3 $m2_s0 -3.0 [expr {$m2_s1 + 6.0}] [expr {$m2_src1 + 0.06}]
for {set x [expr {$m2_s0 + 1.0}]} {$x < $m2_s1 - 3.0} {set x [expr {$x + 6.0}]} {
    cut 2 $x [expr {$m2_src0 + 0.1}] [expr {$x + 4.0}] [expr {$m2_src1 - 0.1}]
}

# input device: identical units, gates strapped between units and rows, an
# n-tap strip between rows for latch-up. The drains are collected over the lowest
# 16% of each finger, which keeps the drain band off most of the gates.
set pitch [expr {$m1_l + 0.38}]
set gap 1.6
set unit_w [expr {$m1_unit * $pitch + 0.3}]
set unit_x [expr {$unit_w + $gap}]
set unit_y [expr {$m1_finger + 2.3}]
set m1_y0 [expr {[lindex $m2_ring 3] + 1.0 + 0.62 + 0.5 + 1.2}]
device m1 sg13g2::sg13_hv_pmos [expr {$left - 0.62}] [expr {$m1_y0 - 0.62}] \
    w $m1_finger l $m1_l nf $m1_unit guard 0 conn_gates 1 viadrn +16 viasrc -40 viagate 0
select cell m1
box values [expr {$left - 0.62}]um [expr {$m1_y0 - 0.62}]um \
    [expr {$left - 0.62 + $unit_x}]um [expr {$m1_y0 - 0.62 + $unit_y}]um
array $m1_columns $m1_rows
set m1_x0 $left
set m1_x1 [expr {$left + ($m1_columns - 1) * $unit_x + $unit_w}]
set m1_y1 [expr {$m1_y0 + ($m1_rows - 1) * $unit_y + $m1_finger}]
set centres {}
for {set c 0} {$c < $m1_columns} {incr c} {
    lappend centres [expr {$left + $c * $unit_x + $unit_w / 2}]
}
set straps [list [expr {$m1_x0 - 0.75}]]
for {set c 1} {$c < $m1_columns} {incr c} {
    lappend straps [expr {$left + $c * $unit_x - $gap / 2}]
}
lappend straps [expr {$m1_x1 + 0.75}]
set m1_ring [tap_ring hvnsd hvnsc [expr {$m1_x0 - 1.6}] [expr {$m1_y0 - 1.2}] [expr {$m1_x1 + 1.6}] [expr {$m1_y1 + 1.2}]]
lassign $m1_ring n0 n1 n2 n3
rectangle nwell [expr {$n0 - 0.62}] [expr {$n1 - 0.62}] [expr {$n2 + 0.62}] [expr {$n3 + 0.62}]
set in_x0 [expr {$n2 + 1.2}]
set in_x1 [expr {$in_x0 + 3.0}]
for {set r 0} {$r < $m1_rows} {incr r} {
    set dy0 [expr {$m1_y0 + $r * $unit_y}]
    set dy1 [expr {$dy0 + $m1_finger}]
    set fold($r) [list [expr {$dy0 + 0.13}] [expr {$dy0 + 0.16 * $m1_finger - 0.1}]]
    set vdd($r) [list [expr {$dy1 - 0.4 * $m1_finger + 0.1}] [expr {$dy1 - 0.13}]]
    rectangle m2 [expr {$m1_x0 + 0.05}] [lindex $fold($r) 0] [expr {$m1_x1 - 0.05}] [lindex $fold($r) 1]
    rectangle m2 [expr {$n0 + 0.05}] [lindex $vdd($r) 0] [expr {$n2 - 0.05}] [lindex $vdd($r) 1]
    foreach x [list [expr {$n0 + 0.1}] [expr {$n2 - 0.4}]] {
        cut 1 $x [expr {[lindex $vdd($r) 0] + 0.2}] [expr {$x + 0.3}] [expr {[lindex $vdd($r) 1] - 0.2}]
    }
    rectangle m1 [expr {$m1_x0 - 1.0}] [expr {$dy0 - 0.6}] [expr {$m1_x1 + 1.0}] [expr {$dy0 - 0.14}]
    rectangle m1 [expr {$m1_x0 - 1.0}] [expr {$dy1 + 0.14}] [expr {$m1_x1 + 1.0}] [expr {$dy1 + 0.6}]
    foreach x [lrange $straps 1 end-1] {
        rectangle m1 [expr {$x - 0.21}] [expr {$dy0 - 0.6}] [expr {$x + 0.21}] [expr {$dy1 + 0.6}]
    }
    # sources up to the strip or the ring above
    set tap0 [expr {$dy1 + 0.9}]
    if {$r < $m1_rows - 1} {
        rectangle hvnsd $m1_x0 $tap0 $m1_x1 [expr {$tap0 + 0.5}]
        rectangle m1 $m1_x0 $tap0 $m1_x1 [expr {$tap0 + 0.5}]
        rectangle hvnsc [expr {$m1_x0 + 0.3}] [expr {$tap0 + 0.17}] [expr {$m1_x1 - 0.3}] [expr {$tap0 + 0.33}]
    } else {
        set tap0 [expr {$dy1 + 1.2}]
    }
    foreach x $centres {
        rectangle m2 [expr {$x - 0.5}] [expr {[lindex $vdd($r) 1] - 0.5}] [expr {$x + 0.5}] [expr {$tap0 + 0.5}]
        cut 1 [expr {$x - 0.35}] [expr {$tap0 + 0.1}] [expr {$x + 0.35}] [expr {$tap0 + 0.4}]
    }

    # gate bus across the middle of the row on metal4 and metal5, down to every
    # strap between units, for a gate resistance well under an ohm
    set middle [expr {([lindex $fold($r) 1] + [lindex $vdd($r) 0]) / 2}]
    set bus($r) [list [expr {$middle - 2.0}] [expr {$middle + 2.0}]]
    foreach x $straps {
        cut 1 [expr {$x - 0.15}] [expr {$middle - 3.0}] [expr {$x + 0.15}] [expr {$middle + 3.0}]
        rectangle m2 [expr {$x - 0.6}] [expr {$middle - 3.0}] [expr {$x + 0.6}] [expr {$middle + 3.0}]
        cuts 2 5 [expr {$x - 0.45}] [expr {$middle - 1.8}] [expr {$x + 0.45}] [expr {$middle + 1.8}]
    }
    foreach layer {m4 m5} {
        rectangle $layer [expr {[lindex $straps 0] - 0.6}] [lindex $bus($r) 0] $in_x1 [lindex $bus($r) 1]
    }
}
foreach x [list [expr {$m1_x0 - 1.0}] [expr {$m1_x1 + 0.5}]] {
    rectangle m1 $x [expr {$m1_y0 - 0.6}] [expr {$x + 0.5}] [expr {$m1_y1 + 0.6}]
}

# gate trunk beside the array, joining the rows' buses, with the pad's pin at its top
set in_y1 [expr {[lindex $bus(1) 1] + 4.0}]
foreach layer {m4 m5} {
    rectangle $layer $in_x0 [lindex $bus(0) 0] $in_x1 $in_y1
}
pin in m4 $in_x0 [expr {$in_y1 - 1.5}] $in_x1 $in_y1

# supply of the input device: each row's source band up through metal3 and
# metal4 plates to a topmetal1 sheet over the array, which holds the vdd pin, so
# that its 1.8 mA meets no narrow wire
set folds {}
foreach x $centres {
    lappend folds [expr {$x - 0.6}] [expr {$x + 0.6}]
}
for {set r 0} {$r < $m1_rows} {incr r} {
    lassign $vdd($r) v0 v1
    if {$r == 0} {
        set edges [list [expr {$n0 + 0.5}] {*}$folds [expr {$n2 - 0.5}]]
    } else {
        set edges [list [expr {$n0 + 0.5}] [expr {$n2 - 0.5}]]
    }
    foreach {e0 e1} $edges {
        set x0 [expr {$e0 + 0.5}]
        set x1 [expr {$e1 - 0.5}]
        cut 2 $x0 [expr {$v0 + 0.4}] $x1 [expr {$v1 - 0.4}]
        cut 3 $x0 [expr {$v0 + 0.4}] $x1 [expr {$v1 - 0.4}]
    }
    rectangle m4 [expr {$n0 + 0.5}] $v0 [expr {$n2 - 0.5}] $v1
    for {set x [expr {$n0 + 2.0}]} {$x < $n2 - 6.0} {set x [expr {$x + 8.0}]} {
        cuts 4 6 $x [expr {$v0 + 1.0}] [expr {$x + 4.0}] [expr {$v1 - 1.0}]
    }
}
# the sheet is two strips and two columns, since topmetal1 wider than 30 um needs slits
set sheet_x1 [expr {$n2 - 0.5}]
for {set r 0} {$r < $m1_rows} {incr r} {
    rectangle m6 [expr {$n0 + 0.5}] [expr {[lindex $vdd($r) 0] - 1.0}] $sheet_x1 [expr {[lindex $vdd($r) 1] + 1.0}]
}
foreach x [list [expr {$n0 + 0.5}] [expr {$sheet_x1 - 10.0}]] {
    rectangle m6 $x [expr {[lindex $vdd(0) 0] - 1.0}] [expr {$x + 10.0}] [expr {[lindex $vdd(1) 1] + 1.0}]
}
pin vdd m6 [expr {$n0 + 0.5}] [expr {[lindex $vdd(1) 1] - 1.0}] $sheet_x1 [expr {[lindex $vdd(1) 1] + 1.0}]

# folded node: drains of every unit down to the sink
foreach x $centres {
    rectangle m3 [expr {$x - 0.6}] [expr {$m2_fold0 + 0.1}] [expr {$x + 0.6}] [expr {[lindex $fold([expr {$m1_rows - 1}]) 1] - 0.1}]
    cut 2 [expr {$x - 0.45}] [expr {$m2_fold0 + 0.2}] [expr {$x + 0.45}] [expr {$m2_fold1 - 0.2}]
    for {set r 0} {$r < $m1_rows} {incr r} {
        cut 2 [expr {$x - 0.45}] [expr {[lindex $fold($r) 0] + 0.2}] [expr {$x + 0.45}] [expr {[lindex $fold($r) 1] - 0.2}]
    }
}

# cascode, beside the input device on the sink's ring, clear of the gate trunk and
# the feedback pin
set m3_f [on_grid [expr {double($m3_w) / $m3_fingers}]]
set fb_x [expr {$in_x1 + 0.6}]
set m3_left [expr {$fb_x + 0.8 + 2.5 + 0.5 + 1.5}]
set m3_bottom [expr {[lindex $m2_ring 3] + 1.2}]
set m3 [mos_row m3 sg13g2::sg13_hv_nmos $m3_left [expr {$m3_bottom - 0.37}] $m3_f $m3_l $m3_fingers nmos high right]
lassign [dict get $m3 diffusion] m3_x0 m3_y0 m3_x1 m3_y1
set m3_ring [tap_ring hvpsd hvpsc [expr {$m3_x0 - 1.5}] [expr {$m3_y0 - 1.2}] [expr {$m3_x1 + 1.5}] [expr {$m3_y1 + 1.2}]]
lassign [dict get $m3 source] - m3_src0 - m3_src1
lassign [dict get $m3 drain] - m3_out0 - m3_out1
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$m3_x0 + (0.5 + $k) * ($m3_x1 - $m3_x0) / 3}]
    rectangle m3 [expr {$x - 0.6}] [expr {$m2_fold0 + 0.1}] [expr {$x + 0.6}] [expr {$m3_src1 - 0.1}]
    cut 2 [expr {$x - 0.45}] [expr {$m2_fold0 + 0.2}] [expr {$x + 0.45}] [expr {$m2_fold1 - 0.2}]
    cut 2 [expr {$x - 0.45}] [expr {$m3_src0 + 0.2}] [expr {$x + 0.45}] [expr {$m3_src1 - 0.2}]
}
lassign [dict get $m3 strap] a0 a1 a2 a3
cuts 1 4 [expr {$a0 + 0.1}] [expr {$m3_y0 + 1}] [expr {$a2 - 0.1}] [expr {$m3_y0 + 2}]
pin ncas m4 [expr {$a0 + 0.04}] 0 [expr {$a2 - 0.04}] [expr {$m3_y0 + 2.06}]

# sink degeneration, beside the sink, each end on a via array
set r2_left [expr {[lindex $m2_ring 2] + 1.5}]
set r2_box [device r2 sg13g2::rppd $r2_left [expr {$m2_src0 - 0.2}] w $r2_w l $r2_l bar 0 guard 0]
lassign $r2_box r2_x0 r2_y0 r2_x1 r2_y1
lappend marks [list 111 0 [expr {$r2_x0 - 0.18}] [expr {$r2_y0 - 0.18}] [expr {$r2_x1 + 0.18}] [expr {$r2_y1 + 0.18}]]
rectangle m2 $m2_s1 $m2_src0 [expr {$r2_x1 - 0.07}] $m2_src1
rectangle m3 $m2_s1 -3.0 [expr {$r2_x1 - 0.07}] [expr {$m2_src1 + 0.06}]
cut 2 [expr {$r2_x0 + 0.3}] [expr {$m2_src0 + 0.1}] [expr {$r2_x1 - 0.3}] [expr {$m2_src1 - 0.1}]
rectangle m2 [expr {$r2_x0 + 0.07}] [expr {$r2_y1 - 0.375}] [expr {$r2_x1 - 0.07}] [expr {$r2_y1 + 1.2}]
cut 2 [expr {$r2_x0 + 0.3}] [expr {$r2_y1 - 0.3}] [expr {$r2_x1 - 0.3}] [expr {$r2_y1 + 1.0}]
pin vss m3 [expr {$r2_x0 + 0.07}] [expr {$r2_y1 - 0.36}] [expr {$r2_x1 - 0.07}] [expr {$r2_y1 + 2.5}]
set vss_y [expr {$r2_y1 + 0.4}]
rectangle m2 [expr {[lindex $m3_ring 2] - 0.5}] $vss_y [expr {$r2_x1 - 0.07}] [expr {$vss_y + 0.8}]
cut 1 [expr {[lindex $m3_ring 2] - 0.4}] [expr {$vss_y + 0.1}] [expr {[lindex $m3_ring 2] - 0.1}] [expr {$vss_y + 0.7}]

# feedback resistor, in series parts no longer than the input device is wide;
# an odd count puts its two ends on opposite sides
set rf_parts 1
while {double($rf_l) / $rf_parts + 0.86 > $n2 + 0.5 - $left} {
    incr rf_parts 2
}
set rf_part [on_grid [expr {double($rf_l) / $rf_parts}]]
set rf_pitch 2.0
set rf_y0 [expr {$n3 + 0.62 + 1.0 + 0.5 + 1.2}]
set rf_top [expr {$rf_y0 + ($rf_parts - 1) * $rf_pitch}]
for {set k 0} {$k < $rf_parts} {incr k} {
    box values 0 0 0 0
    magic::gencell sg13g2::rhigh rf$k w $rf_w l $rf_part bar 0 guard 0
    select cell rf$k
    rotate 90
    move to ${left}um [on_grid [expr {$rf_top - $k * $rf_pitch}]]um
    select cell rf$k
    set rf_box($k) [box values]
    lassign $rf_box($k) x0 y0 x1 y1
    foreach layer {111 7} {
        lappend marks [list $layer 0 [expr {$x0 - 0.18}] [expr {$y0 - 0.18}] [expr {$x1 + 0.18}] [expr {$y1 + 0.18}]]
    }
}
lassign $rf_box(0) rf_x0 - rf_x1 rf_y1
for {set k 0} {$k < $rf_parts - 1} {incr k} {
    set x [expr {$k % 2 ? $rf_x0 + 0.005 : $rf_x1 - 0.375}]
    set y [lindex $rf_box($k) 1]
    rectangle m2 $x [expr {$y - $rf_pitch + 0.07}] [expr {$x + 0.37}] [expr {$y + 0.43}]
}

# p-tap guard around the feedback resistor, whose fb end is the input node, tied
# to vss by metal3 down the left side to the sink's ring
set guard [tap_ring hvpsd hvpsc [expr {$rf_x0 - 1.2}] [expr {$rf_y0 - 1.2}] [expr {$rf_x1 + 1.2}] [expr {$rf_y1 + 1.2}]]
lassign $guard g0 g1 g2 g3
cuts 1 3 [expr {$g0 + 0.1}] [expr {$g1 + 1.0}] [expr {$g0 + 0.4}] [expr {$g3 - 1.0}]
cuts 1 3 [expr {[lindex $m2_ring 0] + 0.1}] 4.5 [expr {[lindex $m2_ring 0] + 0.4}] 7.0
rectangle m3 -2.0 4.44 [expr {[lindex $m2_ring 0] + 0.46}] 7.06
rectangle m3 -2.0 4.44 -1.2 [expr {$g3 - 0.94}]
rectangle m3 -2.0 [expr {$g1 + 0.94}] [expr {$g0 + 0.46}] [expr {$g3 - 0.94}]

# load, across the top
set m4_f [on_grid [expr {double($m4_w) / $m4_fingers}]]
set m4_bottom [expr {$g3 + 1.0 + 0.62 + 0.5 + 1.2 + 0.62}]
set m4 [mos_row m4 sg13g2::sg13_hv_pmos [expr {$left - 0.62}] [expr {$m4_bottom - 0.62}] $m4_f $m4_l $m4_fingers pmos low left]
lassign [dict get $m4 diffusion] m4_x0 m4_y0 m4_x1 m4_y1
set m4_ring [tap_ring hvnsd hvnsc [expr {$m4_x0 - 1.6}] [expr {$m4_y0 - 1.2}] [expr {$m4_x1 + 1.6}] [expr {$m4_y1 + 1.2}]]
lassign $m4_ring p0 p1 p2 p3
rectangle nwell [expr {$p0 - 0.62}] [expr {$p1 - 0.62}] [expr {$p2 + 0.62}] [expr {$p3 + 0.62}]
lassign [dict get $m4 drain] - m4_out0 - m4_out1
lassign [dict get $m4 source] - m4_src0 - m4_src1
lassign [dict get $m4 strap] a0 a1 a2 a3
cut 1 [expr {$a0 + 0.1}] [expr {$m4_y0 + 5}] [expr {$a2 - 0.1}] [expr {$m4_y0 + 6}]
pin pload m2 0 [expr {$m4_y0 + 4.94}] [expr {$a2 - 0.04}] [expr {$m4_y0 + 6.06}]

# output end of the feedback resistor to the load's drains
rectangle m2 [expr {$rf_x0 + 0.005}] [expr {$rf_top + 0.07}] [expr {$rf_x0 + 0.375}] [expr {$m4_out0 + 1}]

# load degeneration, beside the load
set r4_left [expr {$p2 + 0.62 + 1.5}]
set r4_box [device r4 sg13g2::rppd $r4_left [expr {$m4_src1 + 0.3 - $r4_l - 0.86}] w $r4_w l $r4_l bar 0 guard 0]
lassign $r4_box r4_x0 r4_y0 r4_x1 r4_y1
lappend marks [list 111 0 [expr {$r4_x0 - 0.18}] [expr {$r4_y0 - 0.18}] [expr {$r4_x1 + 0.18}] [expr {$r4_y1 + 0.18}]]
rectangle m2 [lindex [dict get $m4 source] 2] $m4_src0 [expr {$r4_x0 + 1}] $m4_src1
rectangle m2 [expr {$r4_x0 + 0.07}] [expr {$r4_y0 + 0.005}] [expr {$r4_x1 - 0.07}] [expr {$r4_y0 + 0.375}]
rectangle m2 [expr {$p2 - 0.45}] [expr {$r4_y0 + 0.005}] [expr {$r4_x0 + 1}] [expr {$r4_y0 + 0.8}]
rectangle m2 [expr {$p2 - 0.45}] [expr {$r4_y0 + 0.005}] [expr {$p2 - 0.05}] [expr {$p1 + 1}]
cut 1 [expr {$p2 - 0.4}] [expr {$p1 + 0.2}] [expr {$p2 - 0.1}] [expr {$p1 + 0.8}]

# feedback and load capacitors above the cascode, bottom plates on M5
set cf_unit [on_grid [expr {$cf_side / 2.0}]]
lassign $m3_ring q0 q1 q2 q3
set cf_box [device cf sg13g2::cap_cmim $q0 [expr {$q3 + 1.2}] w $cf_unit l $cf_unit nx 2 ny 2]
lassign $cf_box cf_x0 cf_y0 cf_x1 cf_y1
set cf_xm [expr {($cf_x0 + $cf_x1) / 2}]
rectangle m5 [expr {$cf_xm - 1}] $cf_y0 [expr {$cf_xm + 1}] $cf_y1
rectangle m6 [expr {$cf_xm - 2}] [expr {$cf_y0 + 0.8}] [expr {$cf_xm + 2}] [expr {$cf_y1 - 0.8}]
set cl_box [device cl sg13g2::cap_cmim [expr {$cf_x1 + 2}] $cf_y0 w $cl_side l $cl_side]
lassign $cl_box cl_x0 cl_y0 cl_x1 cl_y1
set cl_xm [expr {($cl_x0 + $cl_x1) / 2}]

# supply of the load: a topmetal1 strip along its ring from the sheet over the
# input device to the supply end of R4
set strip0 [expr {$p1 - 1.2}]
set strip1 [expr {$p1 + 0.8}]
rectangle m2 [expr {$p2 + 0.3}] [expr {$r4_y0 - 2.0}] [expr {$r4_x0 + 1}] [expr {$r4_y0 + 0.8}]
cuts 2 6 [expr {$p2 + 0.5}] [expr {$r4_y0 - 1.8}] [expr {$r4_x0 - 0.2}] [expr {$r4_y0 + 0.6}]
rectangle m6 [expr {$n0 + 0.5}] $strip0 [expr {$r4_x0 + 0.12}] $strip1
rectangle m6 [expr {$p2 - 0.5}] [expr {$r4_y0 - 2.12}] [expr {$r4_x0 + 0.12}] $strip1
rectangle m6 [expr {$n0 + 0.5}] [expr {[lindex $vdd(1) 1] + 0.5}] [expr {$n0 + 10.5}] $strip1
for {set x [expr {$p0 + 6.0}]} {$x < $p2 - 4.0} {set x [expr {$x + 16.0}]} {
    if {abs($x + 1.25 - ($cf_x0 + 4)) > 5.0} {
        cuts 1 6 $x [expr {$p1 + 0.1}] [expr {$x + 2.5}] [expr {$p1 + 0.4}]
    }
}

# output: cascode drains, both bottom plates and the load's drains
foreach k {0.2 0.5 0.8} {
    set x [expr {$m3_x0 + $k * ($m3_x1 - $m3_x0)}]
    cuts 2 5 [expr {$x - 0.5}] [expr {$m3_out0 + 0.3}] [expr {$x + 0.5}] [expr {$m3_out1 - 0.3}]
}
rectangle m5 $m3_x0 [expr {$m3_out0 + 0.24}] [expr {$m3_x1 - 1}] [expr {$cf_y0 + 1}]
rectangle m5 [expr {$m3_x1 - 1.5}] [expr {$cf_y0 - 2.2}] [expr {$cl_xm + 1.5}] [expr {$cf_y0 - 0.9}]
cut 5 [expr {$cl_xm - 1}] [expr {$cf_y0 - 2.0}] [expr {$cl_xm + 1}] [expr {$cf_y0 - 1.2}]
rectangle m6 [expr {$cl_xm - 1.32}] [expr {$cf_y0 - 2.32}] [expr {$cl_xm + 1.32}] [expr {$cl_y0 + 1.5}]
set out_x [expr {$cf_x0 + 3}]
rectangle m5 $out_x [expr {$cf_y1 - 1}] [expr {$out_x + 2}] [expr {$m4_out1 - 0.24}]
cuts 2 5 [expr {$out_x + 0.1}] [expr {$m4_out0 + 0.3}] [expr {$out_x + 1.9}] [expr {$m4_out1 - 0.3}]
pin out m5 $out_x [expr {$cf_y1 + 1}] [expr {$out_x + 2}] [expr {$cf_y1 + 3}]

# power-down clamp under the load's ring, whose bottom side is its ring's top and
# ties its well and sources to vdd. Its drains reach the gate trunk's pin on
# metal4, left of the feedback capacitor and clear of the feedback node's vias.
set m5_f [on_grid [expr {double($m5_w) / $m5_fingers}]]
set m5 [mos_row m5 sg13g2::sg13_hv_pmos [expr {$out_x + 6}] [expr {$p1 - 1.2 - $m5_f - 0.62}] $m5_f $m5_l $m5_fingers pmos low left]
lassign [dict get $m5 diffusion] m5_x0 m5_y0 m5_x1 m5_y1
set m5_ring [tap_ring hvnsd hvnsc [expr {$m5_x0 - 1.6}] [expr {$m5_y0 - 1.2}] [expr {$m5_x1 + 1.6}] $p1]
lassign $m5_ring c0 c1 c2 c3
rectangle nwell [expr {$c0 - 0.62}] [expr {$c1 - 0.62}] [expr {$c2 + 0.62}] [expr {$p1 + 0.5}]
lassign [dict get $m5 source] m5_s0 m5_src0 m5_s1 m5_src1
lassign [dict get $m5 drain] - m5_in0 - m5_in1
set x [expr {($m5_s0 + $m5_s1) / 2}]
rectangle m2 [expr {$x - 0.4}] $m5_src0 [expr {$x + 0.4}] [expr {$p1 + 0.46}]
cut 1 [expr {$x - 0.3}] [expr {$p1 + 0.1}] [expr {$x + 0.3}] [expr {$p1 + 0.4}]
cuts 2 4 [expr {$m5_s0 + 0.2}] [expr {$m5_in0 + 0.1}] [expr {$m5_s1 - 0.2}] [expr {$m5_in1 - 0.1}]
set clamp_x [expr {$fb_x + 1.5}]
rectangle m4 $clamp_x [expr {$m5_in0 + 0.04}] [expr {$m5_s1 - 0.14}] [expr {$m5_in1 - 0.04}]
rectangle m4 $clamp_x [expr {$in_y1 - 1.4}] [expr {$clamp_x + 0.6}] [expr {$m5_in1 - 0.04}]
rectangle m4 $in_x0 [expr {$in_y1 - 1.4}] [expr {$clamp_x + 0.6}] [expr {$in_y1 - 0.6}]
lassign [dict get $m5 strap] a0 a1 a2 a3
cut 1 [expr {$a0 + 0.1}] [expr {$a1 + 0.3}] [expr {$a2 - 0.1}] [expr {$a1 + 0.9}]
pin enable m2 [expr {$a0 + 0.04}] [expr {$a1 + 0.24}] [expr {$a2 - 0.04}] [expr {$a1 + 0.96}]

# load capacitor's bottom plate to the sink degeneration's ground end
cuts 2 5 [expr {$cl_x1 - 2}] [expr {$cl_y0 + 0.3}] [expr {$cl_x1 - 0.5}] [expr {$cl_y0 + 1.5}]
rectangle m2 [expr {$cl_x1 - 2}] $vss_y [expr {$cl_x1 - 0.5}] [expr {$cl_y0 + 1.5}]
rectangle m2 [expr {$r2_x1 - 1}] $vss_y [expr {$cl_x1 - 0.5}] [expr {$vss_y + 0.8}]

# feedback node: last part of the resistor down beside the gate trunk, where its
# pin lies next to the input's, and across to the top plate
lassign $rf_box([expr {$rf_parts - 1}]) - y - -
rectangle m2 [expr {$rf_x1 - 0.375}] [expr {$y + 0.07}] [expr {$fb_x + 0.8}] [expr {$y + 0.43}]
rectangle m2 $fb_x [expr {$in_y1 - 1.5}] [expr {$fb_x + 0.8}] [expr {$y + 0.43}]
cuts 2 6 $fb_x [expr {$cf_y1 + 2.3}] [expr {$fb_x + 0.8}] [expr {$cf_y1 + 3.5}]
rectangle m6 [expr {$fb_x - 0.32}] [expr {$cf_y1 - 1.7}] [expr {$cf_x0 + 2.5}] [expr {$cf_y1 + 3.82}]
pin fb m2 $fb_x [expr {$in_y1 - 1.5}] [expr {$fb_x + 0.8}] $in_y1

select top cell
file mkdir $out
gds_marks [file normalize $out/${top}_marks.gds] ${top}_marks $marks
gds readonly true
gds read $out/${top}_marks.gds
load $top
box values 0 0 0 0
getcell ${top}_marks
gds write $out/$top.gds
quit -noprompt
