# ==============================================================================
# core.tcl: drawn core, LNA devices, bank and reference pair
# ==============================================================================
# Units are um. Every cell origin is its device centre. Rows count upwards.

# ---- sizes -------------------------------------------------------------------
set unit        2.65     ;# MIM unit cell, w = l
set cdc_units   191      ;# DC block, GX to G
set cdc_rows    18
set ref_units   638      ;# MIM reference, TMIM to VSS
set ref_rows    26
set fix_units   25       ;# fixed units, OUT to VSS
set bits        5
set bank_cols   16       ;# two slice rows of 16

set m1_w        5.0      ;# per finger
set m1_l        0.15
set m1_nf       60
set m2_w        5.0      ;# per finger
set m2_l        0.25
set m2_nf       10
set sw_w        1.25     ;# bank switch, per finger, 2 fingers
set sw_l        0.15
set pu_w        0.42     ;# bank pull-up
set pu_l        1.0
set dc_w        2.0      ;# bit-line decoupling, per finger, 2^k fingers
set dc_l        3.0
set rb_l        20.5     ;# res_high_po_0p35
set rd_l        2.2      ;# res_high_po_1p41
set mg_w        10       ;# MOS reference gates
set mg_l        10
set mg_n        13

# ---- drawing helpers -----------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
proc width {cell} {
    load $cell; select top cell
    set b [box values]; set w [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    load core; return $w }

# ---- cells -------------------------------------------------------------------
# The start-up cell becomes the top cell, so writeall finds no unnamed cell.
cellname rename (UNNAMED) core
set cap  [gen sky130_fd_pr__cap_mim_m3_1 w $unit l $unit]
set nm1  [gen sky130_fd_pr__nfet_01v8 w $m1_w l $m1_l nf $m1_nf guard 0]
# M2's drain metal covers the top 40% of each finger and its source metal the
# bottom 55%, so OUT's strips never run beside D1's (8 fF less on OUT).
set nm2  [gen sky130_fd_pr__nfet_01v8 w $m2_w l $m2_l nf $m2_nf guard 0 viadrn +55 viasrc -40]
set nsw  [gen sky130_fd_pr__nfet_01v8 w $sw_w l $sw_l nf 2 guard 0]
set pup  [gen sky130_fd_pr__pfet_01v8 w $pu_w l $pu_l nf 1 guard 0 botc 0]
for {set k 0} {$k < $bits} {incr k} {
    set dcap($k) [gen sky130_fd_pr__pfet_01v8 w $dc_w l $dc_l nf [expr {1 << $k}] guard 0]
}
set nmg  [gen sky130_fd_pr__nfet_01v8 w $mg_w l $mg_l nf $mg_n guard 0]
set rb   [gen sky130_fd_pr__res_high_po_0p35 l $rb_l guard 0]
set rd   [gen sky130_fd_pr__res_high_po_1p41 l $rd_l guard 0]
load core

# Finger pitch from the generated width: nf pitches plus one 0.29 um contact.
set m1_p [expr {([width $nm1] - 0.29) / $m1_nf}]
set m2_p [expr {([width $nm2] - 0.29) / $m2_nf}]
set mg_p [expr {([width $nmg] - 0.29) / $mg_n}]

# ---- unit cell geometry --------------------------------------------------------
# Plate (m3) half sizes, capm right edge and top plate (m4) about the centre.
set hx   [expr {($unit + 1.86) / 2}]
set hy   [expr {$unit / 2 + 0.2}]
set cr   [expr {$unit / 2 - 0.73}]
set tx1  [expr {-$hx + 0.395}]
set tx2  [expr {$cr - 0.195}]
set ty   [expr {$unit / 2 - 0.195}]
set tc   [expr {($tx1 + $tx2) / 2}]

# Shared plates abut in x, and m3 fills the 0.47 um between rows.
set px_s [expr {2 * $hx}]
set py_s [expr {$unit + 0.87}]

# Separate plates: a 0.3 um VSS shield in the gap keeps 1.34 um from the
# capm on either side (Magic capm.11); the slice's well reaches into the gap.
set px_b [expr {2 * $hx + 2.61}]

# ---- array helpers -------------------------------------------------------------
proc unit_at {x y} { global cap; place $cap $x $y }
proc tie_top {x y} {
    global tx2 hx; r m4 [expr {$x + $tx2 - 0.05}] [expr {$y - 0.5}] \
                      [expr {$x + $hx - 0.45}] [expr {$y + 0.5}] }
proc column {x y1 y2} {
    global tx1 tx2 ty; r m4 [expr {$x + $tx1}] [expr {$y1 - $ty}] \
                          [expr {$x + $tx2}] [expr {$y2 + $ty}] }
proc strap_via {x y} { global tc; via via4 [expr {$x + $tc}] $y }
proc strap {x1 x2 y} { r m5 $x1 [expr {$y - 0.8}] $x2 [expr {$y + 0.8}] }

# Shared-plate block: cols x rows of units, the first n live from the top row
# down, the rest tied. Every live column crosses the strap row.
proc shared_block {x0 y0 cols rows n ring strap_r} {
    global px_s py_s hx hy
    set live {}
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$x0 + $c * $px_s}]
        set lo ""; set hi ""
        for {set k 0} {$k < $rows} {incr k} {
            set y [expr {$y0 + $k * $py_s}]
            unit_at $x $y
            set inner [expr {$c >= $ring && $c < $cols - $ring && $k >= $ring && $k < $rows - $ring}]
            set idx [expr {($rows - $ring - 1 - $k) * ($cols - 2 * $ring) + $c - $ring}]
            if {$inner && $idx < $n} {
                if {$lo eq ""} {set lo $y}; set hi $y
            } else { tie_top $x $y }
        }
        if {$lo ne ""} {
            column $x $lo $hi
            strap_via $x [expr {$y0 + ($strap_r + 0.5) * $py_s}]
            lappend live $x
        }
    }
    for {set k 0} {$k < $rows - 1} {incr k} {
        set y [expr {$y0 + $k * $py_s + $hy}]
        r m3 [expr {$x0 - $hx}] $y [expr {$x0 + ($cols - 1) * $px_s + $hx}] [expr {$y + $py_s - 2 * $hy}]
    }
    return $live
}

# ==============================================================================
# Bank: slices, fixed units, dummies
# ==============================================================================
# Two slice rows, B and A above it, B drawn upside down so that the two face
# each other across the OUT strap. Every plate of a slice has VSS on all four
# sides, a shield or a fixed unit's plate at the same distance, and an OUT
# strip beside it, so that all 31 slices hold the same capacitance: bit 4
# weighs 16 slices against 15, and a slice 0.1 fF off moves that step by 10%.
# Fixed units close both rows' ends and fill the rows above A; dummies ring
# the whole.
set row_a {4 4 4 4 4 4 4 4 3 3 3 3 2 2 1 0}
set row_b {4 4 4 4 4 4 4 4 3 3 3 3 2 2 1 f}
set rows [list [lmap t $row_b {expr {$t eq "f" ? "f" : "s$t"}}] [lmap t $row_a {string cat s $t}]]
set fixed [expr {[llength [lsearch -all [join $rows] f]] + 4}]
while {$fixed < $fix_units} {
    set row {}
    for {set c 0} {$c < $bank_cols} {incr c} {
        if {$fixed < $fix_units} { lappend row f; incr fixed } else { lappend row d }
    }
    lappend rows $row
}
set bank_rows [llength $rows]
proc kind {c r} {
    global rows bank_cols bank_rows
    if {($c == -1 || $c == $bank_cols) && ($r == 0 || $r == 1)} { return f }
    if {$c < 0 || $r < 0 || $c >= $bank_cols || $r >= $bank_rows} { return d }
    return [lindex $rows $r $c] }

# ---- slice geometry about the unit centre, row A's way up ----------------------
# D is the switch's middle drain, the pull-up's drain straight above it and
# one via2 to the plate between them, all under the plate's contact end. VSS
# leaves towards the other slice row, the bits and VDD away from it, and no
# track runs under a slice's plate.
set hw    [expr {$sw_w / 2}]
set pc    [expr {$pu_l / 2 + 0.145}]       ;# pull-up contact offset
set xn    [expr {$cr + 0.665}]             ;# switch centre
set xp    [expr {$xn + $pc}]               ;# pull-up centre, drain over D
set x_vd  [expr {$xp + $pu_l / 2 + 0.5}]   ;# VDD riser and well tap
set ys    [expr {$hy + 0.15 - $hw - 1.865}]   ;# switch centre, first bit track clear of the plate
set yq    [expr {$ys + $hw + 1.0}]         ;# pull-up diffusion, poly 0.22 um over the pad
set y_vs  [expr {$ys - $hw - 0.7}]         ;# VSS track, clear of the lower gate pad
for {set j 0} {$j < $bits} {incr j} {
    set y_bit($j) [expr {$yq + 0.865 + 0.5 * $j}]   ;# track j carries bit (bits - 1 - j)
}
set y_vt  [expr {$y_bit([expr {$bits - 1}]) + 0.5}]  ;# VDD track
set x_v2  [expr {$cr + 1.0}]

# Row pitches: the plates' least, and B to A with room for the shield.
set py_f  [expr {$unit + 1.57}]
set py_ab [expr {2 * $hy + 2.63}]
proc row_y {k} {
    global py_f py_ab bank_rows
    if {$k <= 0} { return [expr {$k * $py_f}] }
    return [expr {$py_ab + ($k - 1) * $py_f}]
}

# Every offset below is drawn at y + m * dy: m = 1 in row A, -1 in row B.
proc rr {layer m y x1 dy1 x2 dy2} {
    set a [expr {$y + $m * $dy1}]; set b [expr {$y + $m * $dy2}]
    r $layer $x1 [expr {min($a, $b)}] $x2 [expr {max($a, $b)}] }

proc slice {x y m bit} {
    global nsw pup hw pc pu_l xn xp x_vd ys yq y_bit y_vt y_vs bits
    set o [expr {$m > 0 ? 0 : "v"}]
    set n [expr {$x + $xn}]; set p [expr {$x + $xp}]
    set j [expr {$bits - 1 - $bit}]
    place $nsw $n [expr {$y + $m * $ys}] $o
    place $pup $p [expr {$y + $m * ($yq + 0.18)}] $o   ;# botc 0 puts the diffusion 0.18 um low

    # gate: poly bridge from the left finger to the upper pad, riser past the
    # pull-up's pad to the bit's track
    rr poly $m $y [expr {$n - 0.315}] [expr {$ys + $hw + 0.11}] [expr {$n + 0.075}] [expr {$ys + $hw + 0.28}]
    rr m1 $m $y [expr {$n + 0.095}] [expr {$ys + $hw + 0.16}] [expr {$n + 1.03}] [expr {$ys + $hw + 0.39}]
    rr m1 $m $y [expr {$n + 0.8}] [expr {$ys + $hw + 0.16}] [expr {$n + 1.03}] $y_bit($j)
    if {$j == 0} {
        rr m1 $m $y [expr {$p - $pu_l / 2 + 0.02}] [expr {$yq + 0.415}] [expr {$p + $pu_l / 2 - 0.02}] [expr {$y_bit(0) + 0.2}]
    }
    via via1 [expr {$n + 0.915}] [expr {$y + $m * $y_bit($j)}]
    # the lower pad, on its own, widened to the least m1 area
    rr m1 $m $y [expr {$n - 0.46}] [expr {$ys - $hw - 0.39}] [expr {$n + 0.225}] [expr {$ys - $hw - 0.16}]

    # sources to VSS, the left one round the lower pad
    rr m1 $m $y [expr {$n + 0.365}] $y_vs [expr {$n + 0.595}] $ys
    rr m1 $m $y [expr {$n - 0.83}] [expr {$ys - $hw}] [expr {$n - 0.365}] [expr {$ys - $hw + 0.23}]
    rr m1 $m $y [expr {$n - 0.83}] $y_vs [expr {$n - 0.6}] [expr {$ys - $hw + 0.23}]
    ptap [expr {$n - 0.3}] [expr {$y + $m * $y_vs}] [expr {$n + 0.3}]

    # D: switch drain, pull-up drain and the plate
    via via1 $n [expr {$y + $m * ($ys + $hw - 0.25)}]
    via via1 $n [expr {$y + $m * $yq}]
    rr m2 $m $y [expr {$n - 0.14}] [expr {$ys + $hw - 0.4}] [expr {$n + 0.14}] [expr {$yq + 0.16}]
    via via2 $n [expr {$y + $m * ($ys + $hw - 0.25 + $yq) / 2}]

    # pull-up source to VDD, well tap on the track
    rr m1 $m $y [expr {$p + $pc - 0.115}] [expr {$yq - 0.21}] [expr {$x + $x_vd + 0.115}] [expr {$yq + 0.21}]
    rr m1 $m $y [expr {$x + $x_vd - 0.115}] [expr {$yq - 0.21}] [expr {$x + $x_vd + 0.115}] $y_vt
    ntap [expr {$x + $x_vd}] [expr {$y + $m * $y_vt}]
    rr nwell $m $y [expr {$p - $pu_l / 2 - 0.47}] [expr {$yq - 0.52}] [expr {$x + $x_vd + 0.3}] [expr {$y_vt + 0.5}]
}

# ---- bank placement ------------------------------------------------------------
# Column 0 of row B is the origin.
for {set k -1} {$k <= $bank_rows} {incr k} {
    for {set c -1} {$c <= $bank_cols} {incr c} {
        set x [expr {$c * $px_b}]; set y [row_y $k]
        set t [kind $c $k]
        unit_at $x $y
        if {$t eq "d"} { tie_top $x $y }
        if {[string index $t 0] eq "s"} { slice $x $y [expr {$k == 0 ? -1 : 1}] [string index $t 1] }

        # one plate for every VSS unit beside or above another
        set vss [expr {$t ne "d" && $t ne "f" ? 0 : 1}]
        if {$vss && [lsearch {d f} [kind [expr {$c + 1}] $k]] >= 0 && $c < $bank_cols} {
            r m3 [expr {$x + $hx}] [expr {$y - $hy}] [expr {$x + $px_b - $hx}] [expr {$y + $hy}]
        }
        if {$vss && [lsearch {d f} [kind $c [expr {$k + 1}]]] >= 0 && $k < $bank_rows} {
            r m3 [expr {$x - $hx}] [expr {$y + $hy}] [expr {$x + $hx}] [expr {[row_y [expr {$k + 1}]] - $hy}]
        }
    }
}

# OUT: a column strip on every column, reaching below row B to 0.3 um from
# the dummies' top plates; one m5 strap between the slice rows
set y_out [expr {$py_ab / 2}]
for {set c -1} {$c <= $bank_cols} {incr c} {
    set top 0
    for {set k 0} {$k < $bank_rows} {incr k} {
        if {[kind $c $k] ne "d"} { set top $k }
    }
    column [expr {$c * $px_b}] [expr {-$py_f + 2 * $ty + 0.3}] [row_y $top]
}
for {set c -1} {$c <= $bank_cols} {incr c} {
    strap_via [expr {$c * $px_b}] $y_out
}

# VSS shields on m3 between the slices' plates, joined to the end columns'
# plates. Without them a slice's plate coupled 0.2 fF to each neighbour, which
# counts only while the two differ: the carry steps moved by up to 5%.
set g_sh [expr {($px_b - 2 * $hx - 0.3) / 2}]
r m3 [expr {-$px_b + $hx - 0.1}] [expr {$y_out - 0.15}] [expr {$bank_cols * $px_b - $hx + 0.1}] [expr {$y_out + 0.15}]
for {set c -1} {$c < $bank_cols} {incr c} {
    set x [expr {$c * $px_b + $hx + $g_sh}]
    r m3 $x [expr {-$hy}] [expr {$x + 0.3}] [expr {$py_ab + $hy}]
}

# ---- bank tracks -------------------------------------------------------------
# Each slice row has its bits on m2 and VDD on m1 on its far side and VSS on
# m1 towards the other row, all the whole row long; VSS meets the left end
# column's plates. The bit lines rise on m3 left of the bank.
set trunk_vdd [expr {-$px_b - $hx - 1.8}]    ;# left edge, 1 um wide
for {set k 0} {$k < $bits} {incr k} {
    set x_bit($k) [expr {$trunk_vdd - 0.6 - ($bits - 1 - $k) * 0.7}]
}
set bit_end [expr {$x_bit(0) - 0.5}]
set xe [expr {($bank_cols - 1) * $px_b}]
foreach k {0 1} m {-1 1} {
    set y [row_y $k]
    r m1 [expr {-$px_b - 0.2}] [expr {$y + $m * $y_vs - 0.15}] [expr {$xe + $xn + 0.6}] [expr {$y + $m * $y_vs + 0.15}]
    via via1 [expr {-$px_b + 0.6}] [expr {$y + $m * $y_vs}]
    via via2 [expr {-$px_b}] [expr {$y + $m * $y_vs}]
    r m2 [expr {-$px_b - 0.14}] [expr {$y + $m * $y_vs - 0.14}] [expr {-$px_b + 0.6}] [expr {$y + $m * $y_vs + 0.14}]
    for {set b 0} {$b < $bits} {incr b} {
        set yb [expr {$y + $m * $y_bit([expr {$bits - 1 - $b}])}]
        r m2 [expr {$x_bit($b) - 0.1}] [expr {$yb - 0.1}] [expr {$xe + $xn + 1.1}] [expr {$yb + 0.1}]
        via via2 $x_bit($b) $yb
        lappend bit_ys($b) $yb
    }
    r m1 $trunk_vdd [expr {$y + $m * $y_vt - 0.15}] [expr {$xe + $x_vd + 0.2}] [expr {$y + $m * $y_vt + 0.15}]
    via via1 [expr {$trunk_vdd + 0.5}] [expr {$y + $m * $y_vt}] 0.8
}

# ---- bit-line decoupling -------------------------------------------------------
# Above the bank, one row a bit. Source, drain and well at VDD.
set dc_p  [expr {$dc_l + 0.29}]
set x_dl  [expr {$trunk_vdd + 2.0}]            ;# left contact of every row
set y_dc0 [expr {[row_y $bank_rows] + $hy + 2.6}]
for {set k [expr {$bits - 1}]} {$k >= 0} {incr k -1} {
    set nf  [expr {1 << $k}]
    set y   [expr {$y_dc0 + ($bits - 1 - $k) * 3.6}]
    set x_r [expr {$x_dl + $nf * $dc_p}]
    place $dcap($k) [expr {($x_dl + $x_r) / 2}] $y
    for {set i 0} {$i <= $nf} {incr i} { via via1 [expr {$x_dl + $i * $dc_p}] $y }
    r m2 [expr {$trunk_vdd + 0.2}] [expr {$y - 0.16}] [expr {$x_r + 0.65}] [expr {$y + 0.16}]
    via via1 [expr {$trunk_vdd + 0.5}] $y 0.6
    ntap [expr {$x_r + 0.5}] $y
    via via1 [expr {$x_r + 0.5}] $y
    set y_g [expr {$y + $dc_w / 2 + 0.32}]
    r m1 [expr {$x_dl - 0.75}] [expr {$y + $dc_w / 2 + 0.205}] [expr {$x_r - 0.02}] [expr {$y + $dc_w / 2 + 0.435}]
    via via1 [expr {$x_dl - 0.5}] $y_g
    r m2 [expr {$x_bit($k) - 0.1}] [expr {$y_g - 0.1}] [expr {$x_dl - 0.35}] [expr {$y_g + 0.1}]
    via via2 $x_bit($k) $y_g
    set y_lo [lindex [lsort -real $bit_ys($k)] 0]
    r m3 [expr {$x_bit($k) - 0.2}] [expr {$y_lo - 0.2}] [expr {$x_bit($k) + 0.2}] [expr {$y_g + 0.2}]
    set bit_lo($k) $y_lo
    set y_dtop $y
}
set nf_max [expr {1 << ($bits - 1)}]
r nwell [expr {$x_dl - 0.9}] [expr {$y_dc0 - $dc_w / 2 - 0.5}] \
        [expr {$x_dl + $nf_max * $dc_p + 0.9}] [expr {$y_dtop + $dc_w / 2 + 0.5}]

# ==============================================================================
# LNA: M1, M2, Rdeq, Cdc, Rb
# ==============================================================================
set y_l   [expr {$y_out - 1.3}]           ;# M1 and M2 centre line
set hm1   [expr {$m1_w / 2}]
set hm2   [expr {$m2_w / 2}]

# ---- M2: drains (OUT) on the upper band, sources (D1) on the lower -----------
set x_os  [expr {$bit_end - 2.6}]          ;# OUT via stack
set m2_x  [expr {$x_os - 1.6 - $m2_nf * $m2_p / 2}]
set m1_x  [expr {$m2_x - $m2_nf * $m2_p / 2 - 1.5 - $m1_nf * $m1_p / 2}]

proc fingers {x0 nf pitch y parity ys} {
    for {set k $parity} {$k <= $nf} {incr k 2} {
        foreach dy $ys { via via1 [expr {$x0 + ($k - $nf / 2.0) * $pitch}] [expr {$y + $dy}] }
    }
}
proc gate_ring {x nf pitch y hm} {
    set xl [expr {$x - $nf * $pitch / 2 - 0.6}]; set xr [expr {$x + $nf * $pitch / 2 + 0.6}]
    r m1 $xl [expr {$y + $hm + 0.16}] $xr [expr {$y + $hm + 0.39}]
    r m1 $xl [expr {$y - $hm - 0.39}] $xr [expr {$y - $hm - 0.16}]
    r m1 $xl [expr {$y - $hm - 0.39}] [expr {$xl + 0.23}] [expr {$y + $hm + 0.39}]
    r m1 [expr {$xr - 0.23}] [expr {$y - $hm - 0.39}] $xr [expr {$y + $hm + 0.39}]
    return [list $xl $xr]
}
# Bands of m2 over the fingers, 0.12 to 0.92 of the half width off centre.
proc band {x1 x2 y hm side} {
    r m2 $x1 [expr {$y + $side * 0.12 * $hm}] $x2 [expr {$y + $side * 0.92 * $hm}] }
proc band_vias {hm side} {
    return [list [expr {$side * 0.28 * $hm}] [expr {$side * 0.52 * $hm}] [expr {$side * 0.76 * $hm}]] }

# one device in fingers: its gate ring, and vias under both bands
proc transistor {cell x nf pitch y hm} {
    place $cell $x $y
    set ring [gate_ring $x $nf $pitch $y $hm]
    fingers $x $nf $pitch $y 1 [band_vias $hm 1]
    fingers $x $nf $pitch $y 0 [band_vias $hm -1]
    return [list $ring [expr {$x - $nf * $pitch / 2}] [expr {$x + $nf * $pitch / 2}]]
}

lassign [transistor $nm2 $m2_x $m2_nf $m2_p $y_l $hm2] m2_ring m2_l0 m2_r0
band [expr {$m2_l0 + $m2_p - 0.18}] [expr {$x_os + 0.8}] $y_l $hm2 1
lassign [transistor $nm1 $m1_x $m1_nf $m1_p $y_l $hm1] m1_ring m1_l0 m1_r0

# D1: M1's upper band, a jog in the gap, M2's lower band
set xj [expr {$m1_r0 + 0.32}]
band [expr {$m1_l0 + $m1_p - 0.18}] [expr {$xj + 0.4}] $y_l $hm1 1
r m2 $xj [expr {$y_l - 0.92 * $hm2}] [expr {$xj + 0.4}] [expr {$y_l + 0.92 * $hm1}]
band $xj [expr {$m2_r0 + 0.18}] $y_l $hm2 -1
# S: M1's lower band
band [expr {$m1_l0 - 0.18}] [expr {$m1_r0 + 0.18}] $y_l $hm1 -1

# ---- OUT stack, Rdeq, M2 gate to VDD -----------------------------------------
via via2 $x_os $y_out 1.0 1.0
r m3 [expr {$x_os - 0.7}] [expr {$y_out - 0.7}] [expr {$x_os + 0.7}] [expr {$y_out + 0.7}]
via via3 $x_os $y_out 1.0 1.0
r m4 [expr {$x_os - 0.8}] [expr {$y_out - 0.8}] [expr {$x_os + 0.8}] [expr {$y_out + 0.8}]
via via4 $x_os $y_out
set x_rd [expr {$x_os + 1.5}]
set y_rd [expr {$y_out + 2.1}]
place $rd $x_rd $y_rd
r m2 $x_os [expr {$y_out - 0.5}] [expr {$x_rd + 0.3}] [expr {$y_out + 0.5}]
via via1 $x_rd $y_out 0.6 0.8
set y_vdd [expr {$y_rd + 2.6}]
r m1 [expr {[lindex $m2_ring 1] - 0.23}] [expr {$y_l + $hm2}] [lindex $m2_ring 1] [expr {$y_vdd + 0.25}]
r m1 [expr {[lindex $m2_ring 1] - 0.23}] [expr {$y_vdd - 0.25}] [expr {$trunk_vdd + 1.0}] [expr {$y_vdd + 0.25}]

# ---- OUT strap -------------------------------------------------------------
strap [expr {$x_os - 0.8}] [expr {$bank_cols * $px_b + $tc + 0.8}] $y_out

# ---- VDD trunk, VSS rail and M1/M2 taps ------------------------------------
# The rail meets the bank's VSS plates through a tab under the left ring.
r m1 $trunk_vdd [expr {min(-$y_vt - 0.15, $y_vdd - 0.25)}] [expr {$trunk_vdd + 1.0}] [expr {$y_dtop + 0.3}]
set y_rail [expr {-$py_f - $hy - 1.5}]
r m1 [expr {$m1_l0 - 0.5}] [expr {$y_rail - 1.0}] [expr {-$px_b + 0.9}] $y_rail
r m3 [expr {-$px_b - 0.5}] [expr {$y_rail - 0.8}] [expr {-$px_b + 0.5}] [expr {-$py_f - $hy}]
via via2 [expr {-$px_b}] [expr {$y_rail - 0.5}]
r m2 [expr {-$px_b - 0.14}] [expr {$y_rail - 0.64}] [expr {-$px_b + 0.6}] [expr {$y_rail - 0.36}]
via via1 [expr {-$px_b + 0.6}] [expr {$y_rail - 0.5}]
set y_lt [expr {$y_l - max($hm1, $hm2) - 0.75}]
ptap [expr {$m1_l0}] $y_lt [expr {$m1_r0}]
ptap [expr {$m2_l0}] $y_lt [expr {$m2_r0}]
r m1 [expr {$m1_l0 - 0.5}] [expr {$y_lt - 0.15}] [expr {$m2_r0 + 0.5}] [expr {$y_lt + 0.15}]
foreach x [list [expr {$m1_l0 - 0.5}] $m1_x $m2_x] {
    r m1 $x [expr {$y_rail - 0.5}] [expr {$x + 0.5}] $y_lt
}

# ---- Cdc, G and Rb ---------------------------------------------------------
set cdc_cols [expr {($cdc_units + $cdc_rows - 1) / $cdc_rows}]
set g_bar  [lindex $m1_ring 0]
set x_rb   [expr {$g_bar - 0.9}]
set cdc_x0 [expr {$x_rb - 1.0 - $hx - ($cdc_cols - 1) * $px_s}]
set cdc_y0 [expr {$y_l - ($cdc_rows - 1) / 2.0 * $py_s}]
set cdc_mid [expr {($cdc_rows - 1) / 2}]
set gx_cols [shared_block $cdc_x0 $cdc_y0 $cdc_cols $cdc_rows $cdc_units 0 $cdc_mid]
set y_gx [expr {$cdc_y0 + ($cdc_mid + 0.5) * $py_s}]
strap [expr {$cdc_x0 - $hx}] [expr {[lindex $gx_cols end] + $tc + 0.8}] $y_gx

# G: Cdc's plate to M1's gate ring on m2
set x_cdr [expr {$cdc_x0 + ($cdc_cols - 1) * $px_s}]
set y_g [expr {$cdc_y0 + ($cdc_mid) * $py_s + $hy + 0.2}]
via via2 [expr {$x_cdr + $x_v2}] $y_g
r m2 [expr {$x_cdr + $x_v2 - 0.14}] [expr {$y_g - 0.18}] [expr {$g_bar + 0.23}] [expr {$y_g + 0.18}]
via via1 [expr {$g_bar + 0.05}] $y_g

set rb_t [expr {$rb_l / 2 + 2.05}]          ;# far end of a terminal
set y_rb [expr {$y_l - 1.0 - $rb_t}]
place $rb $x_rb $y_rb
r m1 [expr {$x_rb - 0.125}] [expr {$y_rb + $rb_t - 0.8}] [expr {$g_bar + 0.23}] [expr {$y_rb + $rb_t}]

# ==============================================================================
# References: MIM array beside the bank, MOS gates below it
# ==============================================================================
set ref_cols [expr {($ref_units + $ref_rows - 1) / $ref_rows}]
set ref_x0 [expr {$bank_cols * $px_b + $hx + $hx}]
set bank_mid [expr {([row_y -1] + [row_y $bank_rows]) / 2.0}]
set ref_y0 [expr {$bank_mid - ($ref_rows + 1) / 2.0 * $py_s}]
set ref_mid [expr {($ref_rows + 1) / 2}]
set tm_cols [shared_block $ref_x0 $ref_y0 [expr {$ref_cols + 2}] [expr {$ref_rows + 2}] $ref_units 1 $ref_mid]
set ref_xr [expr {$ref_x0 + ($ref_cols + 1) * $px_s + $hx}]
set y_tm [expr {$ref_y0 + ($ref_mid + 0.5) * $py_s}]
strap [expr {[lindex $tm_cols 0] + $tc - 0.8}] [expr {$ref_xr + 2.0}] $y_tm

# ---- MOS reference -------------------------------------------------------------
set hg     [expr {$mg_w / 2}]
set mg_x   [expr {($ref_x0 - $hx + $ref_xr) / 2}]
set mg_y   [expr {$ref_y0 - $hy - 2.0 - $hg - 0.9}]
set mg_l0  [expr {$mg_x - $mg_n * $mg_p / 2}]
set mg_r0  [expr {$mg_x + $mg_n * $mg_p / 2}]
place $nmg $mg_x $mg_y
r m1 [expr {$mg_l0 - 0.2}] [expr {$mg_y + $hg + 0.16}] [expr {$mg_r0 + 0.8}] [expr {$mg_y + $hg + 0.39}]
r m1 [expr {$mg_l0 - 0.2}] [expr {$mg_y - $hg - 0.39}] [expr {$mg_r0 + 0.8}] [expr {$mg_y - $hg - 0.16}]
r m1 [expr {$mg_r0 + 0.5}] [expr {$mg_y - $hg - 0.39}] [expr {$mg_r0 + 0.8}] [expr {$mg_y + $hg + 0.39}]
fingers $mg_x $mg_n $mg_p $mg_y 0 {-3 0 3}
fingers $mg_x $mg_n $mg_p $mg_y 1 {-3 0 3}
foreach dy {-3 0 3} {
    r m2 [expr {$mg_l0 - 0.18}] [expr {$mg_y + $dy - 0.18}] [expr {$mg_r0 + 0.18}] [expr {$mg_y + $dy + 0.18}]
}
# S, D and taps to the reference's plate, extended down over them
r m3 [expr {min($ref_x0 - $hx, $mg_l0 - 0.5)}] [expr {$ref_y0 - $hy - 1.0}] \
     [expr {max($ref_xr, $mg_r0 + 0.5)}] [expr {$ref_y0 - $hy}]
set y_mt [expr {$mg_y - $hg - 1.0}]
ptap $mg_l0 $y_mt $mg_r0
r m1 [expr {$mg_l0 - 0.2}] [expr {$y_mt - 0.15}] [expr {$mg_r0 + 0.2}] [expr {$y_mt + 0.15}]
for {set k 0} {$k <= $mg_n} {incr k 2} {
    set x [expr {$mg_l0 + $k * $mg_p}]
    r m2 [expr {$x - 0.2}] [expr {$y_mt - 0.18}] [expr {$x + 0.2}] [expr {$ref_y0 - $hy - 0.3}]
    via via1 $x $y_mt
    via via2 $x [expr {$ref_y0 - $hy - 0.5}]
}

# ==============================================================================
# Ports, in the schematic's order
# ==============================================================================
pin GX   m5 [expr {$cdc_x0 - $hx}] [expr {$y_gx - 0.8}] [expr {$cdc_x0 - $hx + 1.6}] [expr {$y_gx + 0.8}]
pin S    m2 $m1_l0 [expr {$y_l - 0.92 * $hm1}] [expr {$m1_l0 + 1.0}] [expr {$y_l - 0.12 * $hm1}]
pin OUT  m5 [expr {$x_os - 0.8}] [expr {$y_out - 0.8}] [expr {$x_os + 0.8}] [expr {$y_out + 0.8}]
pin VB   m1 [expr {$x_rb - 0.125}] [expr {$y_rb - $rb_t}] [expr {$x_rb + 0.125}] [expr {$y_rb - $rb_t + 0.8}]
pin TMIM m5 [expr {$ref_xr}] [expr {$y_tm - 0.8}] [expr {$ref_xr + 2.0}] [expr {$y_tm + 0.8}]
pin TMOS m1 [expr {$mg_r0 + 0.5}] [expr {$mg_y - 0.5}] [expr {$mg_r0 + 0.8}] [expr {$mg_y + 0.5}]
for {set k 0} {$k < $bits} {incr k} {
    pin B$k m3 [expr {$x_bit($k) - 0.2}] [expr {$bit_lo($k) - 0.2}] [expr {$x_bit($k) + 0.2}] [expr {$bit_lo($k) + 0.2}]
}
pin VDD  m1 $trunk_vdd [expr {$y_dtop - 0.7}] [expr {$trunk_vdd + 1.0}] [expr {$y_dtop + 0.3}]
pin VSS  m1 [expr {-$px_b - 0.1}] [expr {$y_rail - 1.0}] [expr {-$px_b + 0.9}] $y_rail

# ---- write -------------------------------------------------------------------
select top cell
writeall force
gds write core.gds
quit -noprompt
