# ==============================================================================
# comparator.tcl: ramp comparator, OTA, inverter, bias and enable
# ==============================================================================
# Units are um. Every cell origin is its device centre. Floorplan, bottom up:
#   stack row   Rb | diode unit | tail unit 1 | tail unit 2 | sink (half unit)
#   BIAS bus, VSS rail
#   input pair (dummy A B B A dummy), M6 above its right end; small nfets
#   (Mpo, Menn, Moff) to the right
#   load row Mpx | M3 M4 M4 M3 | M5 | Mpy Menp Msw, one nwell, VDD rail,
#   EN line above it
# Every device of one kind and size is one generated cell, so matched devices
# are the same drawing in the same orientation.

source [file join [file dirname [info script]] draw.tcl]
cellname rename (UNNAMED) comparator

# ---- cells -------------------------------------------------------------------
# Stack unit: top nfet 64/1 as two fingers of 32 um, bottom nfet 8/4 as one
# finger; the sink is half a unit, one 32 um finger over a 4/4 finger. Fingers
# this wide keep the extracted MOS count low (each finger is a device in the
# closed-loop transient); the units match by count, not by finger shape.
set top   [gen sky130_fd_pr__nfet_01v8 w 32 l 1 nf 2 guard 0]
set toph  [gen sky130_fd_pr__nfet_01v8 w 32 l 1 nf 1 guard 0]
set bot   [gen sky130_fd_pr__nfet_01v8 w 8 l 4 nf 1 guard 0 botc 0]
set both  [gen sky130_fd_pr__nfet_01v8 w 4 l 4 nf 1 guard 0 botc 0]
# Input pair: each device two 4 um fingers (w 8 total), dummies the same cell.
set pairc [gen sky130_fd_pr__nfet_01v8 w 4 l 1 nf 1 guard 0]
# Load: each device two 2 um fingers; M5 (half a load device) is one more of
# the same finger, so its trip follows the load's balance level. Gate
# contacts at the bottom only.
set loadc [gen sky130_fd_pr__pfet_01v8_lvt w 2 l 0.75 nf 1 guard 0 topc 0]
# Enable, park and M6: gate contact on one side only, so that the other end
# of a strip can run straight to its rail or net.
set nsm   [gen sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0]
set psmt  [gen sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0]
set pent  [gen sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 botc 0]
set psw   [gen sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0]
# Rb: 330 um of res_high_po_0p35 as a ten-finger snake, 33 um tall like the
# stack row; 33.3 um a finger extracts as l = 330 um (one device, two heads).
set resc  [gen sky130_fd_pr__res_high_po_0p35 l 33.3 nx 10 snake 1 guard 0]
load comparator

# ---- small helpers -------------------------------------------------------------
proc hw {layer x1 x2 y w} { r $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}] }
proc vw {layer x y1 y2 w} { r $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2 }
proc v12 {x y} { via via1 $x $y }
proc v23 {x y} { via via2 $x $y }

# ==============================================================================
# Stack row: Rb, the diode unit, two tail units and the half-unit sink
# ==============================================================================
# The diode and both tail units sit side by side, in one orientation, so the
# tail's two units see the diode's surroundings; the sink closes the row.
set yb   -12.0          ;# bottom 8 um finger, its lower end level with the top finger's
set yb7  -14.0          ;# the sink's 4 um finger, likewise
set y_bus 16.48         ;# BIAS bus, m1, over every top gate pad
set y_vs -17.15         ;# VSS rail and tap under the row
set y_tl  8.0           ;# TAIL band, m2
set x_r   0.0
set xt_d  6.85
set pitch_u 10.0
set xt_1  [expr {$xt_d + $pitch_u}]
set xt_2  [expr {$xt_d + 2 * $pitch_u}]
set xt_7  [expr {$xt_d + 3 * $pitch_u}]
set dxb   4.8            ;# top finger centre to bottom finger centre
set xb_7  [expr {$xt_7 + 4.15}]

place $resc $x_r 0 180                ;# heads at the top, beside the bus
# BIAS head (right) meets the bus; RTOP head (left) leaves on m3
via mcon [expr {$x_r + 3.735}] 15.42 0.17 1.8
via mcon [expr {$x_r - 3.735}] 15.42 0.17 1.8

proc unit {xt diode} {
    global top bot yb y_bus dxb y_vs
    set xb [expr {$xt + $dxb}]
    place $top $xt 0
    place $bot $xb [expr {$yb + 0.155}]    ;# one-sided gate contact: the cell centre sits 0.155 um above the finger's
    # stack node: top's outer strips, an m2 band over the middle, m1 jumper to
    # the bottom finger's drain
    v12 [expr {$xt - 1.29}] $yb; v12 [expr {$xt + 1.29}] $yb
    hw m2 [expr {$xt - 1.42}] [expr {$xt + 1.42}] $yb 0.4
    hw m1 [expr {$xt + 1.2}] [expr {$xb - 2.1}] $yb 0.6
    # bottom finger: gate to the bus, source down to the rail
    vw m1 $xb [expr {$yb + 4.16}] [expr {$y_bus + 0.3}] 0.6
    vw m1 [expr {$xb + 2.145}] [expr {$y_vs}] [expr {$yb - 3.9}] 0.23
    if {$diode} { r m1 [expr {$xt - 0.115}] 15.9 [expr {$xt + 0.115}] 16.3 }
}
unit $xt_d 1
unit $xt_1 0
unit $xt_2 0

# sink: one 32 um finger (NSK left, NSTK right) over the 4/4 finger
place $toph $xt_7 0
place $both $xb_7 [expr {$yb7 + 0.155}]
hw m1 [expr {$xt_7 + 0.6}] [expr {$xb_7 - 2.1}] $yb7 0.6
vw m1 $xb_7 [expr {$yb7 + 2.16}] [expr {$y_bus + 0.3}] 0.6
vw m1 [expr {$xb_7 + 2.145}] $y_vs [expr {$yb7 - 1.9}] 0.23

# Tap columns between the units: the 32 um fingers reach 16 um from the
# rails' taps, past the 15 um of Magic's LU.2.
proc vtap {x y1 y2} {
    box values [um [expr {$x - 0.085}]] [um $y1] [um [expr {$x + 0.085}]] [um $y2]
    sky130::subconn_draw; sky130::mcon_draw vert }
foreach xt [list $xt_d $xt_1 $xt_2] {
    vtap [expr {$xt + 7.83}] -16.6 15.5
    vw m1 [expr {$xt + 7.83}] $y_vs 15.6 0.3
}

# BIAS bus from Rb's head to the sink's riser
r m1 [expr {$x_r + 3.5}] 16.16 [expr {$xb_7 + 0.3}] 16.8

# TAIL: both tail units' middle strips
v12 $xt_1 $y_tl; v12 $xt_2 $y_tl
hw m2 [expr {$xt_1 - 0.2}] [expr {$xt_2 + 0.2}] $y_tl 0.4

# VSS rail and tap under the row
r m1 [expr {$xt_d - 1.6}] [expr {$y_vs - 0.45}] 44.6 [expr {$y_vs + 0.45}]
ptap [expr {$xt_d - 1.3}] $y_vs 43.9

# ==============================================================================
# Upper VSS rail, input pair
# ==============================================================================
# Y, the OTA's output, is the node that sets the delay on the ramp (about
# 1 ns per fF of wiring at tt), so the pair and the load are drawn about one
# centre line and Y takes the shortest wires: the pair's two drains by one
# band, one riser to the load's middle, one strap to M5 and the park devices.
set y_v2 17.6
r m1 15.0 [expr {$y_v2 - 0.3}] 44.6 [expr {$y_v2 + 0.3}]
ptap 15.3 $y_v2 43.9
# strap between the two VSS rails, past the row's end
r m1 44.0 [expr {$y_vs - 0.45}] 44.6 [expr {$y_v2 + 0.3}]

# Common-centroid quad: dummy, A, B, B, A, dummy (A = M1 on INP, drain Y;
# B = M2 on INN, drain X), mirror-symmetric about the centre line, drains
# inwards: B's two drains meet between them, A's across the middle.
set y_p  21.1
set x_pa 16.0
set p_p  2.0
foreach k {0 1 2 3 4 5} { place $pairc [expr {$x_pa + $k * $p_p}] $y_p }
set xA1 [expr {$x_pa + 1 * $p_p}]; set xB1 [expr {$x_pa + 2 * $p_p}]
set xB2 [expr {$x_pa + 3 * $p_p}]; set xA2 [expr {$x_pa + 4 * $p_p}]
set x_c [expr {($xB1 + $xB2) / 2}]
# INP: A's upper gate pads to a bar above the row; INN: B's lower pads below
foreach x [list $xA1 $xA2] { r m1 [expr {$x - 0.48}] [expr {$y_p + 2.3}] [expr {$x + 0.48}] [expr {$y_p + 2.99}] }
r m1 [expr {$xA1 - 0.48}] [expr {$y_p + 2.69}] [expr {$xA2 + 0.48}] [expr {$y_p + 2.99}]
foreach x [list $xB1 $xB2] { r m1 [expr {$x - 0.48}] [expr {$y_p - 2.99}] [expr {$x + 0.48}] [expr {$y_p - 2.3}] }
r m1 [expr {$xB1 - 0.48}] [expr {$y_p - 2.99}] [expr {$xB2 + 0.48}] [expr {$y_p - 2.69}]
# dummies: gate, drain and source on their lower pad, down to the VSS rail
foreach x [list $x_pa [expr {$x_pa + 5 * $p_p}]] {
    r m1 [expr {$x - 0.76}] [expr {$y_p - 2.39}] [expr {$x + 0.76}] [expr {$y_p - 1.94}]
    vw m1 $x $y_v2 [expr {$y_p - 2.3}] 0.6
}
# X: B's drains joined on m1 between the two fingers
r m1 [expr {$xB1 + 0.53}] [expr {$y_p - 0.3}] [expr {$xB2 - 0.53}] [expr {$y_p + 0.3}]
# Y: A's drains by one band above the middle
set xYa [expr {$xA1 + 0.645}]; set xYb [expr {$xA2 - 0.645}]
v12 $xYa [expr {$y_p + 1.2}]; v12 $xYb [expr {$y_p + 1.2}]
hw m2 [expr {$xYa - 0.2}] [expr {$xYb + 0.2}] [expr {$y_p + 1.2}] 0.3
# TAIL: the four sources by a band below, and the riser from the tail units
foreach x [list [expr {$xA1 - 0.645}] [expr {$xB1 - 0.645}] [expr {$xB2 + 0.645}] [expr {$xA2 + 0.645}]] {
    v12 $x [expr {$y_p - 1.2}]
}
hw m2 [expr {$xA1 - 0.845}] [expr {$xA2 + 0.845}] [expr {$y_p - 1.2}] 0.4
vw m2 [expr {$xA1 - 0.645}] [expr {$y_tl - 0.2}] [expr {$y_p - 1.0}] 0.4

# ==============================================================================
# Load row: Mpx | M3 M4 M4 M3 | M5 | Mpy Menp Msw, one nwell, VDD rail above
# ==============================================================================
# The load is interdigitated X Y Y X about the pair's centre line and
# mirror-symmetric, drains inwards; M5 follows in the same cell, orientation
# and L. Gate contacts are at the bottom only (the X bar), so every source
# runs straight up to the rail.
set y_l  27.5
set p_l  1.8
set x4a [expr {$x_c - $p_l / 2}]; set x4b [expr {$x_c + $p_l / 2}]
set x3a [expr {$x4a - $p_l}];     set x3b [expr {$x4b + $p_l}]
set xpx [expr {$x3a - $p_l}];     set x5  [expr {$x3b + $p_l}]
set xpy [expr {$x5 + $p_l}];      set xen [expr {$xpy + $p_l}]
set xsw [expr {$xen + $p_l}]
# one-sided gate contacts move each cell's centre off its strips' centre
foreach x [list $x3a $x4a $x4b $x3b $x5] { place $loadc $x [expr {$y_l - 0.18}] }
place $psmt $xpx [expr {$y_l + 0.18}]; place $psmt $xpy [expr {$y_l + 0.18}]
place $pent $xen [expr {$y_l + 0.18}]; place $psw $xsw [expr {$y_l - 0.18}]

set y_vd [expr {$y_l + 2.0}]          ;# VDD rail
set y_en [expr {$y_vd + 0.9}]         ;# EN line, m3
set y_pd [expr {$y_l - 1.32}]         ;# load's gate pads
r m1 [expr {$xpx - 0.8}] [expr {$y_vd - 0.35}] [expr {$xsw + 0.8}] [expr {$y_vd + 0.35}]
foreach x [list [expr {$xpx + 0.6}] $x_c [expr {$x5 - 0.2}] [expr {$xsw + 0.45}]] { ntap $x $y_vd }
r nwell [expr {$xpx - 1.1}] [expr {$y_l - 1.6}] [expr {$xsw + 1.1}] [expr {$y_vd + 0.6}]

# sources up to the rail
foreach x [list [expr {$x3a - 0.52}] [expr {$x4a - 0.52}] [expr {$x4b + 0.52}] [expr {$x3b + 0.52}] [expr {$x5 - 0.52}]] {
    r m1 [expr {$x - 0.115}] [expr {$y_l + 0.9}] [expr {$x + 0.115}] $y_vd
}
r m1 [expr {$xsw - 0.335}] $y_l [expr {$xsw - 0.105}] $y_vd
# (Menp's source via sits high on its strip, clear of its drain's via)
foreach x [list [expr {$xpx - 0.22}] [expr {$xpy + 0.22}] [expr {$xen + 0.22}]] y [list $y_l $y_l [expr {$y_l + 0.26}]] {
    v12 $x $y; vw m2 $x $y $y_vd 0.3; v12 $x $y_vd
}
# X: the bar over every load gate pad, M3's drains down to it (the diode),
# Mpx's drain down to its end
r m1 [expr {$xpx + 0.105}] [expr {$y_pd - 0.115}] [expr {$x3b + 0.355}] [expr {$y_pd + 0.115}]
r m1 [expr {$x3a + 0.405}] [expr {$y_pd}] [expr {$x3a + 0.635}] [expr {$y_l - 0.9}]
r m1 [expr {$x3b - 0.635}] [expr {$y_pd}] [expr {$x3b - 0.405}] [expr {$y_l - 0.9}]
r m1 [expr {$xpx + 0.105}] [expr {$y_pd}] [expr {$xpx + 0.335}] $y_l
# X from the pair's junction: up on m2, across, m3 past the Y band, onto the bar
set x_xr [expr {$xA2 - 1.0}]
v12 $x_c $y_p
r m2 [expr {$x_c - 0.15}] $y_p [expr {$x_c + 0.15}] [expr {$y_p + 0.7}]
hw m2 [expr {$x_c - 0.15}] [expr {$x_xr + 0.15}] [expr {$y_p + 0.55}] 0.3
v23 $x_xr [expr {$y_p + 0.55}]
vw m3 $x_xr [expr {$y_p + 0.55}] [expr {$y_pd - 0.6}] 0.3
v23 $x_xr [expr {$y_pd - 0.6}]
vw m2 $x_xr [expr {$y_pd - 0.6}] $y_pd 0.3
v12 $x_xr $y_pd
# Y: M4's drains joined between the two fingers; riser from the pair's band
# onto M4b's drain, strap over M3b to M5's gate pad
r m1 [expr {$x4a + 0.405}] [expr {$y_l - 0.3}] [expr {$x4b - 0.405}] [expr {$y_l + 0.3}]
set xYr [expr {$x4b - 0.52}]
vw m2 $xYr [expr {$y_p + 1.2}] [expr {$y_l - 0.6}] 0.3
v12 $xYr [expr {$y_l - 0.6}]
hw m2 $xYr $x5 [expr {$y_l - 0.6}] 0.3
vw m2 $x5 $y_pd [expr {$y_l - 0.6}] 0.3
v12 $x5 $y_pd
# Mpy's drain down to M5's gate pad
r m1 [expr {$x5 + 0.3}] [expr {$y_pd - 0.115}] [expr {$xpy - 0.105}] [expr {$y_pd + 0.115}]
r m1 [expr {$xpy - 0.335}] $y_pd [expr {$xpy - 0.105}] $y_l

# ==============================================================================
# M6 under M5: gate pad to M5's, drain to M5's drain, source (NSK) to the sink
# ==============================================================================
set y6 25.05
set x6 [expr {$x5 + 0.3}]
place $nsm $x6 [expr {$y6 + 0.155}]
r m1 [expr {$x6 - 0.145}] [expr {$y6 + 0.37}] [expr {$x5 + 0.355}] $y_pd
# OUT: M6's drain and M5's drain on one m2 line, then right on m2 and m3
set x_o [expr {$x6 + 0.22}]
v12 $x_o $y6; v12 $x_o [expr {$y_l - 0.6}]
vw m2 $x_o $y6 [expr {$y_l - 0.6}] 0.3
set t_out 26.0
set t_enb 25.25
set x_ov [expr {$xen - 0.8}]
hw m2 $x_o $x_ov $t_out 0.3
v23 $x_ov $t_out
# NSK: M6's source strip down to a via, m2 down past the rails, along the
# stack row to the sink's drain strip
set y_nk 12.0
r m1 [expr {$x6 - 0.335}] [expr {$y6 - 0.85}] [expr {$x6 - 0.105}] $y6
v12 [expr {$x6 - 0.22}] [expr {$y6 - 0.7}]
vw m2 [expr {$x6 - 0.22}] $y_nk [expr {$y6 - 0.7}] 0.3
hw m2 [expr {$x6 - 0.37}] [expr {$xt_7 - 0.495}] $y_nk 0.3
v12 [expr {$xt_7 - 0.645}] $y_nk

# ==============================================================================
# Enable: Mpo, Menn, Moff (nfets), Mpx, Mpy, Menp, Msw (pfets)
# ==============================================================================
set y_n  19.0
set xpo  [expr {$xsw + 1.5}]
set xnn  [expr {$xpo + 1.8}]
set xof  [expr {$xnn + 1.8}]
foreach x [list $xpo $xnn $xof] { place $nsm $x [expr {$y_n + 0.155}] }
foreach x [list $xpo $xnn $xof] {
    r m1 [expr {$x - 0.335}] [expr {$y_v2}] [expr {$x - 0.105}] $y_n
}
# Moff's drain down to the BIAS bus
v12 [expr {$xof + 0.22}] $y_n
vw m2 [expr {$xof + 0.22}] $y_bus $y_n 0.3
v12 [expr {$xof + 0.22}] $y_bus

# gate pad (upper, widened to one side by s = -1 or 1) to m2 running to y2
proc gate_up {x yc dy s y2} {
    set yp [expr {$yc + $dy}]
    r m1 [expr {min($x, $x + $s * 0.6)}] [expr {$yp - 0.115}] [expr {max($x, $x + $s * 0.6)}] [expr {$yp + 0.115}]
    set xv [expr {$x + $s * 0.45}]
    v12 $xv $yp
    vw m2 $xv [expr {min($yp, $y2)}] [expr {max($yp, $y2)}] 0.3
    v23 $xv $y2
}
# drain strip (at x) to m2 running to y2
proc drain_to {x yc y2} {
    v12 $x $yc
    vw m2 $x [expr {min($yc, $y2)}] [expr {max($yc, $y2)}] 0.3
    v23 $x $y2
}
gate_up $xpo $y_n 0.485 -1 $t_enb;  drain_to [expr {$xpo + 0.22}] $y_n $t_out
gate_up $xnn $y_n 0.485 -1 $y_en;   drain_to [expr {$xnn + 0.22}] $y_n $t_enb
gate_up $xof $y_n 0.485 -1 $t_enb
gate_up $xpx $y_l 0.53 1 $y_en
gate_up $xpy $y_l 0.53 -1 $y_en
gate_up $xen $y_l 0.74 -1 $y_en;    drain_to [expr {$xen - 0.22}] [expr {$y_l - 0.26}] $t_enb
gate_up $xsw $y_l -0.82 -1 $t_enb

set x_end [expr {$xof + 1.2}]
hw m3 [expr {$x_ov - 0.15}] $x_end $t_out 0.3
hw m3 [expr {$xen - 0.37}] [expr {$xof - 0.3}] $t_enb 0.3
hw m3 [expr {$xpx + 0.3}] $x_end $y_en 0.3

# RTOP: Msw's drain down on m2, along the bus on m3 to Rb's left head
set y_rt 15.8
v12 [expr {$xsw + 0.22}] $y_l
vw m2 [expr {$xsw + 0.22}] $y_rt $y_l 0.3
v23 [expr {$xsw + 0.22}] $y_rt
hw m3 [expr {$x_r - 3.9}] [expr {$xsw + 0.37}] $y_rt 0.3
v23 [expr {$x_r - 3.735}] $y_rt
v12 [expr {$x_r - 3.735}] 15.1
vw m2 [expr {$x_r - 3.735}] 15.0 $y_rt 0.3

# ==============================================================================
# Ports, in the schematic's order
# ==============================================================================
pin INP m1 [expr {$xA1 - 0.48}] [expr {$y_p + 2.69}] [expr {$xA1 + 0.48}] [expr {$y_p + 2.99}]
pin INN m1 [expr {$xB1 - 0.48}] [expr {$y_p - 2.99}] [expr {$xB1 + 0.48}] [expr {$y_p - 2.69}]
pin OUT m3 [expr {$x_end - 0.6}] [expr {$t_out - 0.15}] $x_end [expr {$t_out + 0.15}]
pin EN  m3 [expr {$x_end - 0.6}] [expr {$y_en - 0.15}] $x_end [expr {$y_en + 0.15}]
pin VDD m1 [expr {$xpx - 0.8}] [expr {$y_vd - 0.35}] [expr {$xpx + 0.2}] [expr {$y_vd + 0.35}]
pin VSS m1 43.6 [expr {$y_vs - 0.45}] 44.6 [expr {$y_vs + 0.45}]

# ---- write -------------------------------------------------------------------
select top cell
writeall force
gds write comparator.gds
quit -noprompt
