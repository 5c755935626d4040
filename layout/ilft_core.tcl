# ---------------------------------------------------------------------------
# ilft_core.tcl   Magic layout of the ILFT drawn core
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------- sizes

# npn13G2: emitters (Nx). cmim: side. rppd: w, l and
# straight segments in series. nmos: w, l and fingers (ng). um. A cap or
# npn13G2 listed once stands for its mirrored partner too.
set sizes {
    osc/Q1    npn   5     -      -
    osc/C2P   cmim  6.5   -      -
    osc/RT    rppd  0.5   18     1
    osc/RB    rppd  2     2      1
    osc/Q10A  npn   7     -      -
    osc/Q10B  npn   7     -      -
    bank/C0P  cmim  2.85  -      -
    bank/C1P  cmim  4.19  -      -
    bank/M0   nmos  29    0.13   12
    bank/M1   nmos  58    0.13   23
    bank/R0P  rppd  0.5   19     1
    bank/R1P  rppd  0.5   19     1
    bank/R0G  rppd  0.5   4.5    1
    bank/R1G  rppd  0.5   4.5    1
    bank/R0S  rppd  0.5   194    12
    bank/R1S  rppd  0.5   194    12
    bank/C0G  cmim  11.6  -      -
    bank/C1G  cmim  11.6  -      -
    bank/RD1  rppd  0.5   131.2  8
    bank/RD2  rppd  0.5   9.5    1
    bank/CD   cmim  25.5  -      -
    buf/C1    cmim  5     -      -
    buf/R1    rppd  0.5   2      1
    buf/Q5    npn   4     -      -
    buf/Q7    npn   8     -      -
    buf/R3    rppd  20    1      1
    buf/C3    cmim  12    -      -
    buf/C5    cmim  3.2   -      -
    buf/C7    cmim  20    -      -
    buf/C8    cmim  10    -      -
    pair/Q3   npn   4     -      -
    pair/Q9A  npn   7     -      -
    pair/Q9B  npn   7     -      -
    pair/CT   cmim  20    -      -
    pair/C3   cmim  11.5  -      -
    pair/R3   rppd  0.5   3.7    1
    pair/CCP  cmim  14    -      -
    pair/CNP  cmim  2     -      -
    pair/C5   cmim  26    -      -
}

set pitch   1.85      ;# between the emitters of an npn13G2
set reach   3.35      ;# npn13G2 edge beyond its outer emitter
set xq      17.0      ;# innermost npn13G2 emitter
set margin  2.5       ;# between device groups

# ---------------------------------------------------------------- set-up

drc off
locking disable
gds readonly true
gds read build/layout/npn13G2.gds

foreach {name model a b n} $sizes {
    set size($name) [list $model $a $b $n]
}

proc a {name} {lindex $::size($name) 1}
proc b {name} {lindex $::size($name) 2}
proc n {name} {lindex $::size($name) 3}

# Extents of the generated devices: a cap_cmim's Metal5 plate and TopMetal1
# top (half sides), an upright rppd's segment, half height and half width
# with its guard ring, the offset of its terminals, an nmos guard ring and
# its finger width.
proc plate {name} {expr {[a $name] / 2.0 + 0.6}}
proc top   {name} {expr {[a $name] / 2.0 - 0.2}}
proc rlen  {name} {expr {round(double([b $name]) / [n $name] / 0.005) * 0.005}}
proc rhalf {name} {expr {[rlen $name] / 2.0 + 1.17}}
proc rwide {name} {expr {([n $name] - 1) * ([a $name] + 0.48) / 2.0 + [a $name] / 2.0 + 0.74}}
proc rpad  {name} {expr {[rlen $name] / 2.0 + 0.28}}
proc mhalf {name} {expr {[n $name] / 2.0 * ([b $name] + 0.38) + 0.69}}
proc mtall {name} {expr {[finger $name] / 2.0 + 0.77}}
proc finger {name} {expr {round(double([a $name]) / [n $name] / 0.01) * 0.01}}

# ---------------------------------------------------------------- drawing

load ilft_core -silent
set drawn ilft_core

# Every shape is given for the P half (x <= 0) and drawn with its mirror
# image, so the two halves stay alike. Shapes of a device on the axis are
# drawn once, inside single.
set mirrored 1

proc area {x1 y1 x2 y2} {
    box [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
}

proc paint_box {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc rect {layer x1 y1 x2 y2} {
    paint_box $layer $x1 $y1 $x2 $y2
    if {$::mirrored} {
        paint_box $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
    }
}

proc single {body} {
    set ::mirrored 0
    uplevel 1 $body
    set ::mirrored 1
}

proc hwire {layer width x1 x2 y} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer width x y1 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

# via stack between metal levels (6 and 7 are TopMetal1 and 2), centred
# on x y. TopVia1 is kept to one cut, so that TopMetal1 encloses it by
# 0.42 um (TV1.d).
proc via {from to x y {w 0.6} {h 0.6}} {
    for {set level $from} {$level < $to} {incr level} {
        set cw [expr {max($w, 0.4) / 2.0}]
        set ch [expr {max($h, 0.4) / 2.0}]
        switch $level {
            5 { set cw 0.45; set ch 0.45 }
            6 { set cw [expr {max($cw, 1.0)}]; set ch [expr {max($ch, 1.0)}] }
        }
        rect via$level [expr {$x - $cw}] [expr {$y - $ch}] [expr {$x + $cw}] [expr {$y + $ch}]
    }
    if {$to == 6} {
        rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    }
}

# port label, with the N name at the mirrored place
proc pin {layer x y name {image ""}} {
    foreach xx [list $x [expr {-$x}]] text [list $name $image] {
        if {$text ne ""} {
            box $xx $y $xx $y
            label $text c $layer
            port make
        }
    }
}

# ---------------------------------------------------------------- devices

# Each size is generated once, in a scratch cell, and placed by its centre.
# An npn13G2 is the kit PyCell's cell of its Nx, from layout/npn_cells.py.
proc generate {name} {
    lassign $::size($name) model a b n
    if {$model eq "npn"} {
        return npn13G2_$a
    }
    if {[info exists ::made($::size($name))]} {
        return $::made($::size($name))
    }
    load scratch -silent
    box 0 0 0 0
    switch $model {
        cmim { magic::gencell sg13g2::cap_cmim proto w $a l $a }
        rppd { magic::gencell sg13g2::rppd proto w $a l [format %.3f [rlen $name]] nx $n bar 0 }
        nmos { magic::gencell sg13g2::sg13_lv_nmos proto w [format %.2f [finger $name]] l $b nf $n \
                   conn_gates 1 guard 1 viasrc 0 viadrn 0 viagate 100 }
    }
    select cell proto
    set cell [lindex [what -list] 2 0 1]
    delete
    if {$model eq "nmos"} {
        load $cell
        stagger $name
    }
    load $::drawn -silent
    set ::made($::size($name)) $cell
    return $cell
}

# Bank switch, edited inside its generated cell. Each strip keeps its
# contacts on one half of the finger, the P strips (odd) below the middle
# and the N strips (even) above it, so that no P strip faces an N strip on
# Metal1. The silicide carries the current along the bare half. Each strip
# also gives up 0.15 um at its outer end, away from the gate bar. The gate
# bars lose their Metal2 and Via1 but for a window on the lower bar where
# the gate line is contacted.
proc stagger {name} {
    set n [n $name]
    set w [finger $name]
    set step [expr {[b $name] + 0.38}]
    set reach [expr {$w / 2.0 - 0.07}]

    # strips
    for {set k 0} {$k <= $n} {incr k} {
        set x [expr {($k - $n / 2.0) * $step}]
        set bare [expr {$k % 2 ? 1 : -1}]
        foreach {y1 y2} [list [expr {-$bare * 0.1}] [expr {$bare * $reach}] \
                              [expr {-$bare * $reach}] [expr {-$bare * ($reach - 0.15)}]] {
            area [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
            erase ndc
            erase m1
            paint ndiff
        }
    }

    # gate bars
    set edge [expr {$n / 2.0 * $step}]
    set x_gate [expr {$::line_side($name) * [gate_x $name]}]
    foreach side {-1 1} {
        set spans [list -$edge $edge]
        if {$side < 0} {
            set spans [list -$edge [expr {$x_gate - 0.3}] [expr {$x_gate + 0.3}] $edge]
        }
        foreach {x1 x2} $spans {
            area $x1 [expr {$side * ($w / 2.0 + 0.07)}] $x2 [expr {$side * ($w / 2.0 + 0.37)}]
            erase via1
            erase m2
            area $x1 [expr {$side * ($w / 2.0 + 0.115)}] $x2 [expr {$side * ($w / 2.0 + 0.325)}]
            paint m1
        }
    }
}

# distance from the axis of the gate contact nearest 0.7 um
proc gate_x {name} {
    set n [n $name]
    set step [expr {[b $name] + 0.38}]
    expr {(ceil(0.7 / $step - ($n % 2 ? 0 : 0.5)) + ($n % 2 ? 0 : 0.5)) * $step}
}

# A device at x y, and its mirror image (the same device, or a second
# name) at -x y.
proc place {names x y {orient 0}} {
    lassign $names left right
    if {$right eq ""} {
        set right $left
    }
    box 0 0 0 0
    getcell [generate $left] $orient child 0 0 parent $x $y
    if {$x != 0} {
        set image [dict get {0 h 90 90h 180 v 270 270h} $orient]
        getcell [generate $right] $image child 0 0 parent [expr {-$x}] $y
    }
}

# outermost emitter of an npn13G2
proc last {name} {expr {$::xq + ([a $name] - 1) * $::pitch}}

# An npn13G2 outward from the inner column: Metal1 base bus below,
# collector bus above, Metal3 emitter bus through the middle, and at every
# emitter a strap to each bar and a Via2 onto the emitter. The Metal1 buses
# of every row span the widest device.
proc npn_row {name y} {
    set y_base [expr {$y + $::base}]
    set y_coll [expr {$y + $::coll}]
    place $name [expr {-($::xq + [last $name]) / 2.0}] $y
    for {set k 0} {$k < [a $name]} {incr k} {
        set x [expr {-($::xq + $k * $::pitch)}]
        vwire metal1 1.0 $x $y_base [expr {$y - 1.1}]
        vwire metal1 1.0 $x [expr {$y + 1.1}] $y_coll
        via 2 3 $x $y 1.0 1.0
    }
    hwire metal1 0.7 -$::inner -$::outer $y_base
    hwire metal1 0.7 -$::inner -$::outer $y_coll
    hwire metal3 1.0 [expr {-$::xq + 0.5}] [expr {-[last $name] - 0.5}] $y
}

# a cap drawn as two equal halves in parallel, beside each other in y
proc halves {name} {expr {round([a $name] / sqrt(2.0) / 0.005) * 0.005}}

# Straps that join the segments of an upright rppd in series. Returns the
# places of its two free terminals: the first segment's top, then the last
# segment's top (even count) or bottom (odd count).
proc series {name x y} {
    set n [n $name]
    set step [expr {[a $name] + 0.48}]
    set pad [rpad $name]
    set first [expr {$x - ($n - 1) / 2.0 * $step}]
    for {set k 0} {$k < $n - 1} {incr k} {
        set x1 [expr {$first + $k * $step}]
        set yy [expr {$k % 2 ? $y + $pad : $y - $pad}]
        hwire metal2 0.37 [expr {$x1 - 0.18}] [expr {$x1 + $step + 0.18}] $yy
    }
    set last [expr {$first + ($n - 1) * $step}]
    return [list $first [expr {$y + $pad}] $last [expr {$n % 2 ? $y - $pad : $y + $pad}]]
}

# ---------------------------------------------------------------- floorplan

# columns (P half); the buffer's emitter resistor R3, wider than Q5,
# stands beside its bias resistor R1 and may reach past the npn13G2 rows
set x_last  [expr {max([last osc/Q1], [last osc/Q10A], [last buf/Q5], [last buf/Q7], \
                       [last pair/Q3], [last pair/Q9A])}]
set x_r1    [expr {-($xq - 4.7)}]
set x_re    [expr {$x_r1 - [rwide buf/R1] - 1.7 - [rwide buf/R3]}]
set inner   [expr {$xq - 0.975}]               ;# bus ends at the bars
set outer   [expr {$x_last + 0.975}]
set xo      [expr {max($x_last + $reach, [rwide buf/R3] - $x_re)}]
set xs      [expr {-($xo + 1.0)}]              ;# stacks beside the rows
set xe      [expr {-($outer + 0.5)}]           ;# joins at the outer bus ends
set xj      [expr {-($xq - 3.6)}]              ;# joins at the inner bus ends
set xcap    [expr {-($xo + $margin + 0.5)}]    ;# inner edge of the outer caps
set size(pair/CT/2) [list cmim [halves pair/CT] - -]
set widest  [expr {2 * max([plate osc/C2P], [plate buf/C1], [plate buf/C3], [plate buf/C5], \
                           [plate pair/CCP], [plate pair/CT/2])}]
set edge    [expr {$xo + 2 * $margin + 0.5 + $widest + 2.0}]
set ring    [expr {$edge - 1.0}]               ;# centre of the substrate ring

# bank columns: switches on the axis, feeds beside them, caps outside
set x_feed0 [expr {[mhalf bank/M0] + 0.67}]
set x_feed1 [expr {max([mhalf bank/M1] + 1.13, $x_feed0 + 2.5)}]
set x_bank  [expr {-($x_feed1 + 0.45 + max([plate bank/C0P], [plate bank/C1P]))}]
set line_side(bank/M0) -1                      ;# G0 runs down left of the axis
set line_side(bank/M1)  1                      ;# and G1 right of it

# rows of npn13G2 and the offsets of their buses
set base    -3.95
set coll     4.3
set y_pair  -10.5
set y_osc    0.0
set y_buf   14.5
set y_cas   24.5
set y_et    34.5

# The pair's tail sources stand two rows down, so that TAIL crosses the
# axis on their collector bus below the bank switches and caps.
set y_q9    [expr {$y_pair - 20.0}]

# Outer caps beside the oscillator and the pair, from the top down. C2P
# sits below the BP line to the edge, so that BP runs over no plate.
set y_cp    [expr {$y_osc + $coll}]
set y_c2p   [expr {min($y_cp - [plate buf/C1] - $margin, $y_osc + $base - 1.3) - [plate osc/C2P]}]
set y_ccp   [expr {$y_c2p - [plate osc/C2P] - $margin - [plate pair/CCP]}]
set y_ct    [expr {$y_ccp - [plate pair/CCP] - $margin - [plate pair/CT/2]}]

# bank and its networks under the oscillator, the pair's input caps
# beside them
set y_bp    [expr {$y_osc + $base}]
set y_bit1  [expr {$y_bp - [a osc/RT] / 2.0 - 0.74 - 1.5 - max([mtall bank/M1], [plate bank/C1P])}]
set y_bit0  [expr {$y_bit1 - max([mtall bank/M1], [plate bank/C1P]) - 1.5 - max([mtall bank/M0], [plate bank/C0P])}]
set y_feed  [expr {$y_bit0 - [mtall bank/M0] - 1.0 - max([rhalf bank/R0P], [rhalf bank/R1P])}]
set y_c3    [expr {$y_q9 + $base - 0.35 - $margin - [plate pair/C3]}]
set y_rowb  [expr {min($y_feed - max([rhalf bank/R0P], [rhalf bank/R1P]), \
                       $y_c3 - [plate pair/C3], $y_ct - [plate pair/CT/2]) - $margin}]
set y_rail  [expr {$y_rowb + 1.25}]
set y_gate  [expr {$y_rowb + 2.6}]
set y_rowc  [expr {$y_rowb - max(2 * [plate pair/C5], 2 * [rhalf bank/R0S], \
                   2 * [plate bank/C0G] + $margin + 2 * [rhalf bank/R0G]) - $margin - 0.5}]
set y_rd    [expr {$y_rowc - max([rhalf bank/RD1], [rhalf bank/RD2])}]
set bottom  [expr {-$y_rowc + 2 * max([plate bank/CD], [rhalf bank/RD1], [rhalf bank/RD2]) + $margin + 2.0}]

# base feed of the tank above the oscillator tail
set y_rb    [expr {$y_et + $coll + 0.35 + $margin + [rhalf osc/RB]}]
set top     [expr {$y_rb + [rhalf osc/RB] + $margin + 2.0}]

proc outer_x {name} {expr {$::xcap - [plate $name]}}

# ---------------------------------------------------------------- oscillator

npn_row osc/Q1 $y_osc

# tank resistor RT across the base buses (BP, BN), which leave on Metal4
place osc/RT 0 $y_bp 90
via 1 2 [expr {-$inner - 0.3}] $y_bp 0.5 0.5
hwire metal2 0.5 [expr {-$inner - 0.3}] [expr {-[rpad osc/RT]}] $y_bp
hwire metal1 0.7 -$outer [expr {-$outer - 1.2}] $y_bp
via 1 4 [expr {-$outer - 0.9}] $y_bp
hwire metal4 0.7 [expr {-$outer - 0.9}] -$edge $y_bp
pin metal4 [expr {-$edge + 1}] $y_bp BP BN

# collectors (CP, CN) onto the buffer input cap bottoms
hwire metal1 0.7 -$outer $xs $y_cp
via 1 5 $xs $y_cp
set x_c1 [outer_x buf/C1]
place buf/C1 $x_c1 $y_cp
hwire metal5 1.0 $xs -$edge $y_cp
pin metal5 [expr {-$edge + 1}] $y_cp CP CN

# emitters (EP, EN) onto the degeneration cap top
hwire metal3 1.0 [expr {-[last osc/Q1] - 0.5}] $xs $y_osc
vwire metal3 1.0 $xs $y_osc $y_c2p
via 3 6 $xs $y_c2p
set x_c2 [outer_x osc/C2P]
place osc/C2P $x_c2 $y_c2p
hwire metal6 1.64 $xs $x_c2 $y_c2p
hwire metal6 2.0 $x_c2 -$edge $y_c2p
pin metal6 [expr {-$edge + 1}] $y_c2p EP EN
hwire metal5 1.5 [expr {$x_c2 - [plate osc/C2P]}] -$ring [expr {$y_c2p - 2.3}]
via 1 5 -$ring [expr {$y_c2p - 2.3}] 1.0 0.8

# tail sources Q10A and Q10B above the cascodes: collectors (ET) and bases
# (VB_TAIL) joined at the inner ends and across the axis, emitters to the
# ring
npn_row osc/Q10A $y_et
hwire metal1 0.7 -$inner [expr {$xj - 0.25}] [expr {$y_et + $coll}]
via 1 2 $xj [expr {$y_et + $coll}] 0.5 0.5
hwire metal2 0.5 $xj 0 [expr {$y_et + $coll}]
hwire metal3 1.0 [expr {-[last osc/Q10A] - 0.5}] -$ring $y_et
via 1 3 -$ring $y_et
hwire metal1 0.7 -$inner [expr {$xj + 0.85}] [expr {$y_et + $base}]
via 1 2 [expr {$xj + 0.6}] [expr {$y_et + $base}] 0.5 0.5
hwire metal2 0.5 [expr {$xj + 0.6}] 0 [expr {$y_et + $base}]

# RB (VB_OSC to BT) on the axis at the top; VB_OSC runs down Metal4 to the
# pair's base feeds
place osc/RB 0 $y_rb
set x_vbo [expr {-([last pair/Q3] + $reach + 1.5 + [rwide pair/R3])}]
set y_vbo [expr {$y_rb - [rpad osc/RB]}]
hwire metal2 0.4 $x_vbo 0 $y_vbo
via 2 4 $x_vbo $y_vbo 0.5 0.4
vwire metal4 0.6 $x_vbo [expr {$y_pair + [rpad pair/R3]}] $top
single {
    set yy [expr {$y_rb + [rpad osc/RB]}]
    paint_box via2 -0.5 [expr {$yy - 0.2}] 0.5 [expr {$yy + 0.2}]
    paint_box metal3 -0.5 $yy 0.5 $top
    pin metal3 0 [expr {$top - 1}] BT
    set yy [expr {$y_et + $coll}]
    paint_box via2 2.8 [expr {$yy - 0.2}] 3.2 [expr {$yy + 0.2}]
    paint_box metal3 2.8 $yy 3.2 $top
    pin metal3 3.0 [expr {$top - 1}] ET
    set yy [expr {$y_et + $base}]
    paint_box via2 -6.7 [expr {$yy - 0.2}] -6.3 [expr {$yy + 0.2}]
    paint_box metal3 -6.7 $yy -6.3 $top
    pin metal3 -6.5 [expr {$top - 1}] VB_TAIL
    pin metal4 $x_vbo [expr {$top - 1}] VB_OSC
}

# ---------------------------------------------------------------- bank

# BP (BN) from the RT terminal down the cap tops on TopMetal1
via 2 6 $x_bank $y_bp
place bank/C1P $x_bank $y_bit1
place bank/C0P $x_bank $y_bit0
vwire metal6 1.64 $x_bank $y_bp $y_bit0

# Switch on the axis. The P strips join on a Metal2 bus along their
# contacts below the middle, the N strips on one above it, each bus
# leaving on its own side to the cap and down Metal4 to the feed
# resistor. Returns the height of the lower gate bar.
proc bank_bit {switch cap feed y x_feed} {
    set n [n $switch]
    set w [finger $switch]
    set step [expr {[b $switch] + 0.38}]
    set half [expr {$n / 2.0 * $step}]
    set buses [list [expr {$y - $w / 2.0 + 0.5}] [expr {$y + $w / 2.0 - 0.5}]]
    set reach [list [expr {$half - ($n % 2 ? 0 : $step) + 0.13}] [expr {-$half - 0.13}]]
    set plate_edge [expr {-$::x_bank - [plate $cap]}]
    set y_pad [expr {$::y_feed + [rpad $feed]}]
    place $switch 0 $y
    single {
        for {set k 0} {$k <= $n} {incr k} {
            set x [expr {($k - $n / 2.0) * $step}]
            set yy [lindex $buses [expr {1 - $k % 2}]]
            paint_box via1 [expr {$x - 0.13}] [expr {$yy - 0.15}] [expr {$x + 0.13}] [expr {$yy + 0.15}]
        }
        foreach side {-1 1} yy $buses end $reach {
            set xx [expr {$side * $x_feed}]
            paint_box metal5 [expr {$side * $plate_edge}] [expr {$yy - 0.3}] $xx [expr {$yy + 0.3}]
            paint_box metal2 $xx [expr {$yy - 0.2}] $end [expr {$yy + 0.2}]
            foreach level {via2 via3 via4} {
                paint_box $level [expr {$xx - 0.3}] [expr {$yy - 0.3}] [expr {$xx + 0.3}] [expr {$yy + 0.3}]
            }
            paint_box metal4 [expr {$xx - 0.15}] $yy [expr {$xx + 0.15}] $y_pad
        }
    }
    place $feed [expr {-$x_feed}] $::y_feed
    via 2 4 [expr {-$x_feed}] $y_pad 0.4 0.4
    return [expr {$y - $w / 2.0 - 0.22}]
}

set gate1 [bank_bit bank/M1 bank/C1P bank/R1P $y_bit1 $x_feed1]
set gate0 [bank_bit bank/M0 bank/C0P bank/R0P $y_bit0 $x_feed0]
set x_gate1 [gate_x bank/M1]
set x_gate0 [gate_x bank/M0]

# feed resistors to VCH
set y_vch [expr {$y_feed - [rpad bank/R0P]}]
hwire metal2 0.37 -$x_feed1 0 $y_vch

# G0 down the left of the axis and G1 down the right, on Metal3
single {
    foreach y [list $gate0 $gate1] x [list -$x_gate0 $x_gate1] {
        paint_box via2 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
        paint_box metal3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $y_gate
    }
}

# Row B: each gate's shunt R0S (R1S), cap C0G (C1G) and series R0G (R1G)
set x_rs [expr {-([plate pair/C5] + $margin + [rwide bank/R0S])}]
set y_rs [expr {$y_rowb - [rhalf bank/R0S]}]
place {bank/R0S bank/R1S} $x_rs $y_rs
lassign [series bank/R0S $x_rs $y_rs] x_g y_g x_s y_s
set x_cg [expr {$x_rs - [rwide bank/R0S] - $margin - [plate bank/C0G]}]
set y_cg [expr {$y_rowb - [plate bank/C0G]}]
place {bank/C0G bank/C1G} $x_cg $y_cg
set y_rg [expr {$y_rowb - 2 * [plate bank/C0G] - $margin - [rhalf bank/R0G]}]
place {bank/R0G bank/R1G} $x_cg $y_rg

single {
    paint_box metal3 -$x_gate0 [expr {$y_gate - 0.2}] $x_cg [expr {$y_gate + 0.2}]
    paint_box metal3 $x_gate1 [expr {$y_gate - 0.2}] [expr {-$x_cg}] [expr {$y_gate + 0.2}]
}
via 2 3 $x_g $y_g 0.4 0.4
vwire metal3 0.4 $x_g $y_g $y_gate
via 3 6 $x_cg $y_gate
vwire metal6 1.64 $x_cg [expr {$y_gate + 0.82}] $y_cg
via 2 3 $x_cg [expr {$y_rg + [rpad bank/R0G]}] 0.4 0.4
vwire metal3 0.4 $x_cg [expr {$y_rg + [rpad bank/R0G]}] $y_gate

# BAND0 (BAND1) into the series resistor
set y_band [expr {$y_rg - [rpad bank/R0G]}]
via 2 3 $x_cg $y_band 0.4 0.4
vwire metal3 0.4 $x_cg $y_band -$bottom
pin metal3 $x_cg [expr {-$bottom + 1}] BAND0 BAND1

# VSS rail on Metal5 under the feeds, and the shunt and cap returns
hwire metal5 1.0 -$ring 0 $y_rail
via 1 5 -$ring $y_rail 1.0 0.8
via 2 5 $x_s $y_s 0.4 0.4
vwire metal5 0.6 $x_s $y_s $y_rail
vwire metal5 2.0 $x_cg [expr {$y_cg + [plate bank/C0G]}] $y_rail

# Row C: VCH divider RD1 (from VCORE) and RD2, and its cap CD on the axis
set y_cd [expr {$y_rowc - [plate bank/CD]}]
place bank/CD 0 $y_cd
set x_rd [expr {-([plate bank/CD] + $margin + max([rwide bank/RD1], [rwide bank/RD2]))}]
place {bank/RD1 bank/RD2} $x_rd $y_rd
set y_vchc [expr {$y_rowc + 0.9}]
via 2 4 0 $y_vch 0.5 0.4
via 2 6 0 $y_vchc
vwire metal6 1.64 0 $y_vchc $y_cd
single {
    lassign [series bank/RD1 $x_rd $y_rd] x_core y_core x_top y_top
    lassign [series bank/RD2 [expr {-$x_rd}] $y_rd] x_low y_low x_gnd y_gnd
    paint_box metal4 -0.3 $y_vch 0.3 $y_vchc
    paint_box metal2 $x_top [expr {$y_vchc - 0.2}] $x_low [expr {$y_vchc + 0.2}]
    foreach x [list $x_top $x_low] yy [list $y_top $y_low] {
        paint_box metal2 [expr {$x - 0.18}] $yy [expr {$x + 0.18}] $y_vchc
    }

    # VCORE, and the RD2 and CD returns to the bottom of the ring
    paint_box via2 [expr {$x_core - 0.2}] [expr {$y_core - 0.2}] [expr {$x_core + 0.2}] [expr {$y_core + 0.2}]
    paint_box metal3 [expr {$x_core - 0.2}] $y_core [expr {$x_core + 0.2}] -$bottom
    pin metal3 $x_core [expr {-$bottom + 1}] VCORE
    foreach level {via2 via3 via4} {
        paint_box $level [expr {$x_gnd - 0.2}] [expr {$y_gnd - 0.2}] [expr {$x_gnd + 0.2}] [expr {$y_gnd + 0.2}]
    }
    paint_box metal5 [expr {$x_gnd - 0.3}] $y_gnd [expr {$x_gnd + 0.3}] [expr {-$bottom + 1.0}]
    paint_box metal5 -1.0 [expr {$y_cd - [plate bank/CD]}] 1.0 [expr {-$bottom + 1.0}]
    foreach x [list $x_gnd 0] {
        foreach level {via1 via2 via3 via4} {
            paint_box $level [expr {$x - 0.3}] [expr {-$bottom + 0.7}] [expr {$x + 0.3}] [expr {-$bottom + 1.3}]
        }
    }
}

# ---------------------------------------------------------------- buffer

npn_row buf/Q5 $y_buf
npn_row buf/Q7 $y_cas

# Q5 collectors to the cascode emitters (MIDP, MIDN)
set y_mid [expr {$y_buf + $coll}]
for {set k 0} {$k < min([a buf/Q5], [a buf/Q7])} {incr k} {
    set x [expr {-($xq + $k * $pitch)}]
    via 1 3 $x $y_mid
    vwire metal3 1.0 $x $y_mid $y_cas
}

# emitter resistor R3 (R4) under the row, BEP (BEN) up Metal4 to its cap
set y_re [expr {$y_cp + 0.35 + 1.0 + [rhalf buf/R3]}]
set rail [expr {[a buf/R3] / 2.0 - 0.07}]
place buf/R3 $x_re $y_re
set y_emit [expr {$y_re + [rpad buf/R3]}]
for {set k 0} {$k < [a buf/Q5]} {incr k} {
    set x [expr {-($xq + $k * $pitch)}]
    if {abs($x - $x_re) <= $rail - 0.5} {
        via 2 3 $x $y_emit 0.5 0.4
        vwire metal3 1.0 $x $y_emit $y_buf
    }
}
set y_base [expr {$y_buf + $base}]
set y_bep [expr {$y_base + 0.82 + 1.64 + [top buf/C3] + 0.5}]
set x_bep [expr {$x_re - $rail + 0.3}]
via 2 4 $x_bep [expr {$y_re - [rpad buf/R3]}] 0.5 0.4
vwire metal4 0.6 $x_bep [expr {$y_re - [rpad buf/R3]}] $y_bep
via 4 6 $x_bep $y_bep
set x [outer_x buf/C3]
place buf/C3 $x $y_bep
hwire metal6 1.64 $x_bep $x $y_bep
hwire metal6 2.0 $x -$edge $y_bep
pin metal6 [expr {-$edge + 1}] $y_bep BEP BEN
hwire metal5 1.0 [expr {$x - [plate buf/C3]}] -$ring [expr {$y_bep - 3.0}]
via 1 5 -$ring [expr {$y_bep - 3.0}] 1.0 0.8

# BASEP (BASEN): input cap top onto the Q5 base bus, bias through R1 (R2)
hwire metal1 0.7 -$outer $xs $y_base
via 1 6 $xs $y_base
hwire metal6 1.64 $xs $x_c1 $y_base
vwire metal6 1.64 $x_c1 [expr {$y_base + 0.82}] $y_cp
set y_r1 [expr {$y_base - [rpad buf/R1]}]
place buf/R1 $x_r1 $y_r1
via 1 2 [expr {-$inner - 0.3}] $y_base 0.5 0.5
hwire metal2 0.5 [expr {-$inner - 0.3}] $x_r1 $y_base

# VB_BUF across the axis onto its cap C8, and up Metal4 to the top edge
set y_vbb [expr {$y_r1 - [rpad buf/R1]}]
set y_c8 [expr {$y_vbb - 2.3 - [plate buf/C8]}]
place buf/C8 0 $y_c8
hwire metal2 0.4 $x_r1 0 $y_vbb
via 2 6 -3.0 $y_vbb
vwire metal6 1.64 -3.0 $y_vbb $y_c8
single {
    paint_box metal4 -3.3 $y_vbb -2.7 $top
    pin metal4 -3.0 [expr {$top - 1}] VB_BUF
}

# VB_CAS: cascode bases from the inner end onto its cap C7 and up
hwire metal1 0.7 -$inner [expr {$xj - 0.25}] [expr {$y_cas + $base}]
via 1 2 $xj [expr {$y_cas + $base}] 0.5 0.5
set y_c7 [expr {$y_vbb + 2.3 + [plate buf/C7]}]
place buf/C7 0 $y_c7
via 2 6 $xj $y_c7
hwire metal6 1.64 $xj [expr {-[top buf/C7]}] $y_c7
single {
    paint_box metal6 -0.82 $y_c7 0.82 $top
    pin metal6 0 [expr {$top - 1}] VB_CAS
}

# LP (LN): cascode collectors onto the output cap top, which stands clear
# of C3 (C4) so that OUTP (OUTN) can leave below it
hwire metal1 0.7 -$outer $xs [expr {$y_cas + $coll}]
via 1 6 $xs [expr {$y_cas + $coll}]
set y_c5 [expr {max($y_cas + $coll, $y_bep + [plate buf/C3] + $margin + [plate buf/C5])}]
vwire metal6 1.64 $xs [expr {$y_cas + $coll}] [expr {$y_c5 + 0.82}]
set x [outer_x buf/C5]
place buf/C5 $x $y_c5
hwire metal6 1.64 $xs $x $y_c5
hwire metal6 2.0 $x -$edge $y_c5
pin metal6 [expr {-$edge + 1}] $y_c5 BLP BLN
set y_out [expr {$y_c5 - [plate buf/C5] - 1.0}]
vwire metal5 1.0 $x $y_c5 $y_out
hwire metal5 1.0 $x -$edge $y_out
pin metal5 [expr {-$edge + 1}] $y_out OUTP OUTN

# VSS spine on the axis: C7 and C8 down to the rail
single {
    paint_box metal5 -0.5 $y_rail 0.5 [expr {$y_c7 - [plate buf/C7]}]
}

# ---------------------------------------------------------------- pair

npn_row pair/Q3 $y_pair

# collectors (PCP, PCN) down Metal4 to the coupling cap top; its bottom
# leaves on Metal5 to the tank line tap (TP, TN)
set y_pcp [expr {$y_pair + $coll}]
set x_pcp [expr {-($outer + 0.6)}]
hwire metal1 0.7 -$outer [expr {$x_pcp - 0.3}] $y_pcp
via 1 4 $x_pcp $y_pcp
set y_pcc [expr {$y_ccp + [top pair/CCP] - 0.82}]
vwire metal4 0.6 $x_pcp $y_pcp $y_pcc
via 4 6 $x_pcp $y_pcc
set x_ccp [outer_x pair/CCP]
place pair/CCP $x_ccp $y_ccp
hwire metal6 1.64 $x_pcp $x_ccp $y_pcc
hwire metal6 2.0 $x_ccp -$edge $y_ccp
pin metal6 [expr {-$edge + 1}] $y_ccp PCP PCN
set y_tp [expr {$y_ccp - 3.0}]
hwire metal5 2.0 [expr {$x_ccp - [plate pair/CCP]}] -$edge $y_tp
pin metal5 [expr {-$edge + 1}] $y_tp TP TN

# emitters (TAIL) down to the collectors of the tail sources Q9A and Q9B
npn_row pair/Q9A $y_q9
for {set k 0} {$k < min([a pair/Q3], [a pair/Q9A])} {incr k} {
    set x [expr {-($xq + $k * $pitch)}]
    via 1 3 $x [expr {$y_q9 + $coll}]
    vwire metal3 1.0 $x [expr {$y_q9 + $coll}] $y_pair
}

# TAIL joined across the axis on TopMetal2 at the tail collector bus
set y_tail [expr {$y_q9 + $coll}]
via 1 7 -$xq $y_tail 2.0 2.0
hwire metal7 2.0 -$xq 0 $y_tail

# tail source collectors from the outer end onto the tail cap, drawn as
# two halves; bases (VB_PAIR) at the inner end, emitters to the ring
hwire metal1 0.7 -$outer [expr {$xe - 0.25}] $y_tail
via 1 6 $xe $y_tail
hwire metal1 0.7 -$inner [expr {$xj - 0.25}] [expr {$y_q9 + $base}]
hwire metal3 1.0 [expr {-[last pair/Q9A] - 0.5}] -$ring $y_q9
via 1 3 -$ring $y_q9
vwire metal6 1.64 $xe [expr {$y_q9 + $coll + 0.82}] [expr {$y_ct - 0.82}]
set x_ct [outer_x pair/CT/2]
place pair/CT/2 $x_ct $y_ct
hwire metal6 1.64 $xe $x_ct $y_ct
hwire metal5 1.5 [expr {$x_ct - [plate pair/CT/2]}] -$ring $y_ct
via 1 5 -$ring $y_ct 1.0 0.8

# Input caps C3 (C4) from INP (INN) onto the bases. Each cap is centred
# between the VB_PAIR drop and the riser from the tail collectors, clear of
# its TopMetal1, and its own riser stands outside the TAIL straps.
set y_b3 [expr {$y_pair + $base}]
set x_c3 [expr {($xj + $xe) / 2.0}]
set x_b3 [expr {-([last pair/Q3] + 1.5)}]
place pair/C3 $x_c3 $y_c3
vwire metal5 1.0 $x_b3 [expr {$y_c3 + [plate pair/C3]}] $y_b3
via 1 5 $x_b3 $y_b3
vwire metal6 2.0 $x_c3 $y_c3 -$bottom
pin metal6 $x_c3 [expr {-$bottom + 1}] INP INN

# base feed R3 (R4) from VB_OSC in the row's free column
place pair/R3 $x_vbo $y_pair
via 2 4 $x_vbo [expr {$y_pair + [rpad pair/R3]}] 0.4 0.4
via 1 2 $x_vbo $y_b3 0.4 0.4
vwire metal2 0.36 $x_vbo $y_b3 [expr {$y_pair - [rpad pair/R3]}]

# Neutralisation caps CNP (CNN) under the inner emitters, tops up onto the
# collector bus. Each bottom crosses the axis on Metal4 under the VSS spine,
# at its own height, and rises on Metal5 to the far base bus.
set x_cn [expr {max($xq, -$x_bank + max([plate bank/C0P], [plate bank/C1P]) + 1.6 + [plate pair/CNP])}]
set x_nb [expr {$x_cn - [plate pair/CNP] - 0.8}]
set y_cn [expr {$y_feed + [rpad bank/R0P] - 1.5}]
place pair/CNP -$x_cn $y_cn
vwire metal6 1.64 -$x_cn $y_cn $y_pcp
via 1 6 -$x_cn $y_pcp
hwire metal1 0.7 -$inner [expr {-$x_nb + 0.3}] $y_b3
via 1 5 -$x_nb $y_b3
single {
    foreach side {-1 1} y [list [expr {$y_cn + 0.6}] [expr {$y_cn - 0.6}]] {
        set x_drop [expr {$side * ($x_cn - 1.3)}]
        set x_rise [expr {-$side * $x_nb}]
        paint_box via4 [expr {$x_drop - 0.2}] [expr {$y - 0.2}] [expr {$x_drop + 0.2}] [expr {$y + 0.2}]
        paint_box metal4 $x_drop [expr {$y - 0.3}] $x_rise [expr {$y + 0.3}]
        paint_box via4 [expr {$x_rise - 0.3}] [expr {$y - 0.3}] [expr {$x_rise + 0.3}] [expr {$y + 0.3}]
        paint_box metal5 [expr {$x_rise - 0.3}] $y [expr {$x_rise + 0.3}] $y_b3
    }
}

# VB_PAIR from the tail bases down Metal4 to its cap C5 and the bottom edge
set y_c5p [expr {$y_rowb - [plate pair/C5]}]
place pair/C5 0 $y_c5p
vwire metal5 2.0 [expr {-[plate pair/C5] / 2}] $y_rowb $y_rail
via 1 4 $xj [expr {$y_q9 + $base}] 0.5 0.5
vwire metal4 0.6 $xj [expr {$y_q9 + $base}] -$bottom
set x_vbp [expr {-[plate pair/C5] - 0.9}]
hwire metal4 0.6 $xj $x_vbp $y_c5p
via 4 6 $x_vbp $y_c5p
hwire metal6 1.64 $x_vbp [expr {-[top pair/C5]}] $y_c5p
pin metal4 $xj [expr {-$bottom + 1}] VB_PAIR

# ---------------------------------------------------------------- substrate ring

single {
    foreach {layer inset} {psubdiff 0 psc 0.5 metal1 0 via1 0.4 metal2 0} {
        set x1 [expr {-$edge + $inset}]
        set x2 [expr {-$edge + 2.0 - $inset}]
        set y1 [expr {-$bottom + $inset}]
        set y2 [expr {$top - $inset}]
        paint_box $layer $x1 $y1 $x2 $y2
        paint_box $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
        paint_box $layer $x1 $y1 [expr {-$x1}] [expr {-$bottom + 2.0 - $inset}]
        paint_box $layer $x1 [expr {$top - 2.0 + $inset}] [expr {-$x1}] $y2
    }
    pin metal1 -$ring $y_osc VSS
}

select top cell
gds write build/layout/ilft_core.gds
