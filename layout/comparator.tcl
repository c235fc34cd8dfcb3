# ==============================================================================
# comparator.tcl: ramp comparator, OTA, inverter, bias and enable
# ==============================================================================
# Units are um. Every cell origin is its device centre. Floorplan, bottom up:
#   stack row   Rb | diode unit | tail unit 1 | tail unit 2 | sink (half unit)
#   BIAS bus, VSS rail
#   input pair (dummy A B B A dummy)      small nfets (Mpo, M6, Menn, Moff)
#   m3 tracks Y, OUT, EN, ENB
#   load row M3 M4 M4 M3 M5, then Mpy Mpx Menp Msw, one nwell, VDD rail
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
# the same finger, so its trip follows the load's balance level.
set loadc [gen sky130_fd_pr__pfet_01v8_lvt w 2 l 0.75 nf 1 guard 0]
# Enable and park devices: gate contact on one side only, so that the other
# end of each source strip can run straight to its rail.
set nsm   [gen sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0 botc 0]
set psm   [gen sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0 topc 0]
set pen   [gen sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 0 topc 0]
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
set y_v2 17.6
r m1 15.0 [expr {$y_v2 - 0.3}] 44.6 [expr {$y_v2 + 0.3}]
ptap 15.3 $y_v2 43.9
# strap between the two VSS rails, past the row's end
r m1 44.0 [expr {$y_vs - 0.45}] 44.6 [expr {$y_v2 + 0.3}]

# Common-centroid quad: dummy, A, B, B, A, dummy (A = M1 on INP, drain Y;
# B = M2 on INN, drain X); every finger has its drain on the left and TAIL on
# the right, so the two devices match in orientation as well as centroid.
set y_p  21.1
set x_pa 16.0
set p_p  2.0
foreach k {0 1 2 3 4 5} { place $pairc [expr {$x_pa + $k * $p_p}] $y_p }
set xA1 [expr {$x_pa + 1 * $p_p}]; set xB1 [expr {$x_pa + 2 * $p_p}]
set xB2 [expr {$x_pa + 3 * $p_p}]; set xA2 [expr {$x_pa + 4 * $p_p}]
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
# bands: Y on top, X in the middle, TAIL below
foreach x [list $xA1 $xA2] { v12 [expr {$x - 0.645}] [expr {$y_p + 1.2}] }
hw m2 [expr {$xA1 - 0.845}] [expr {$xA2 - 0.445}] [expr {$y_p + 1.2}] 0.4
foreach x [list $xB1 $xB2] { v12 [expr {$x - 0.645}] $y_p }
hw m2 [expr {$xB1 - 0.845}] [expr {$xB2 - 0.445}] $y_p 0.4
foreach x [list $xA1 $xB1 $xB2 $xA2] { v12 [expr {$x + 0.645}] [expr {$y_p - 1.2}] }
hw m2 [expr {$xA1 + 0.445}] [expr {$xA2 + 0.845}] [expr {$y_p - 1.2}] 0.4
# TAIL riser from the tail units' band
vw m2 [expr {$xA1 + 0.645}] [expr {$y_tl - 0.2}] [expr {$y_p - 1.0}] 0.4

# ==============================================================================
# Load row: M3 M4 M4 M3 M5, then the park and enable pfets, one nwell
# ==============================================================================
# The load is interdigitated X Y Y X (common centroid too); M5 follows in the
# same cell and orientation. Sources left, drains right in every finger.
set y_l  27.5
set x_la 17.0
set p_l  1.8
set xl {}
for {set k 0} {$k < 9} {incr k} { lappend xl [expr {$x_la + $k * $p_l}] }
lassign $xl x3a x4a x4b x3b x5 xpy xpx xen xsw
foreach x [list $x3a $x4a $x4b $x3b $x5] { place $loadc $x $y_l }
# one-sided gate contacts: each cell centre sits 0.18 um below its strips' centre
place $psm $xpy [expr {$y_l - 0.18}]; place $psm $xpx [expr {$y_l - 0.18}]
place $pen $xen [expr {$y_l - 0.18}]; place $psw $xsw [expr {$y_l - 0.18}]

set y_vd [expr {$y_l + 2.25}]          ;# VDD rail
r m1 15.7 [expr {$y_vd - 0.35}] [expr {$xsw + 0.8}] [expr {$y_vd + 0.35}]
foreach x [list 16.6 20.0 23.4 [expr {$xsw + 0.4}]] { ntap $x $y_vd }
r nwell 15.3 [expr {$y_l - 1.6}] [expr {$xsw + 1.1}] [expr {$y_vd + 0.75}]

# X: gate bar over the load's upper pads, M3a's drain up to it (the diode)
r m1 [expr {$x3a - 0.355}] [expr {$y_l + 1.205}] [expr {$x3b + 0.355}] [expr {$y_l + 1.435}]
r m1 [expr {$x3a + 0.405}] [expr {$y_l + 0.94}] [expr {$x3a + 0.635}] [expr {$y_l + 1.3}]
# VDD band: the load's and M5's sources, riser to the rail at the left
foreach x [list $x3a $x4a $x4b $x3b $x5] { v12 [expr {$x - 0.52}] [expr {$y_l - 0.6}] }
hw m2 15.85 [expr {$x5 - 0.32}] [expr {$y_l - 0.6}] 0.4
vw m2 16.0 [expr {$y_l - 0.8}] [expr {$y_vd + 0.15}] 0.3
v12 16.0 $y_vd
# X band: M3's drains and Mpx's drain
foreach x [list $x3a $x3b] { v12 [expr {$x + 0.52}] $y_l }
v12 [expr {$xpx + 0.22}] $y_l
hw m2 [expr {$x3a + 0.32}] [expr {$xpx + 0.35}] $y_l 0.4
# Y band: M4's drains and Mpy's drain (strip raised to the band); M5's gate
foreach x [list $x4a $x4b] { v12 [expr {$x + 0.52}] [expr {$y_l + 0.6}] }
r m1 [expr {$xpy + 0.105}] $y_l [expr {$xpy + 0.335}] [expr {$y_l + 0.8}]
v12 [expr {$xpy + 0.22}] [expr {$y_l + 0.6}]
hw m2 [expr {$x4a + 0.32}] [expr {$xpy + 0.35}] [expr {$y_l + 0.6}] 0.4
v12 $x5 [expr {$y_l + 1.32}]
vw m2 $x5 [expr {$y_l + 0.6}] [expr {$y_l + 1.45}] 0.3
# the small pfets' sources straight up to the rail
foreach x [list $xpy $xpx $xen $xsw] {
    r m1 [expr {$x - 0.335}] $y_l [expr {$x - 0.105}] [expr {$y_vd - 0.2}]
}
# X and Y risers from the pair, on m3
set x_xr [expr {$xB1 + 0.355}]
set x_yr [expr {$xB2 + 0.4}]
v23 $x_xr $y_p; v23 $x_xr $y_l
vw m3 $x_xr $y_p $y_l 0.3
v23 $x_yr [expr {$y_p + 1.2}]; v23 $x_yr [expr {$y_l + 0.6}]
vw m3 $x_yr [expr {$y_p + 1.2}] [expr {$y_l + 0.6}] 0.3

# ==============================================================================
# Small nfets: Mpo, M6 (over the sink's NSK strip), Menn, Moff
# ==============================================================================
set y_n  19.0
set x6   [expr {$xt_7 - 0.645 + 0.22}]     ;# M6's source strip over NSK
set xpo  [expr {$x6 - 1.8}]
set xnn  [expr {$x6 + 1.8}]
set xof  [expr {$x6 + 3.6}]
foreach x [list $xpo $x6 $xnn $xof] { place $nsm $x [expr {$y_n + 0.155}] }
# VSS sources straight down to the upper rail
foreach x [list $xpo $xnn $xof] {
    r m1 [expr {$x - 0.335}] [expr {$y_v2}] [expr {$x - 0.105}] $y_n
}
# NSK: the sink's drain strip up to M6's source
v12 [expr {$xt_7 - 0.645}] $y_tl
# (M6's source strip runs down past its drain's via, to a via of its own)
r m1 [expr {$x6 - 0.335}] [expr {$y_n - 0.82}] [expr {$x6 - 0.105}] $y_n
vw m2 [expr {$xt_7 - 0.645}] $y_tl [expr {$y_n - 0.65}] 0.3
v12 [expr {$x6 - 0.22}] [expr {$y_n - 0.65}]
# Moff's drain down to the BIAS bus
v12 [expr {$xof + 0.22}] $y_n
vw m2 [expr {$xof + 0.22}] $y_bus $y_n 0.3
v12 [expr {$xof + 0.22}] $y_bus

# ==============================================================================
# Tracks (m3) between the pair's level and the load row
# ==============================================================================
set t_y   23.4
set t_out 24.15
set t_en  24.9
set t_enb 25.65

# gate of an nfet (upper pad, widened to the left) up to a track
proc ngate {x yn t} {
    r m1 [expr {$x - 0.6}] [expr {$yn + 0.37}] [expr {$x + 0.145}] [expr {$yn + 0.6}]
    v12 [expr {$x - 0.45}] [expr {$yn + 0.485}]
    vw m2 [expr {$x - 0.45}] [expr {$yn + 0.485}] $t 0.3
    v23 [expr {$x - 0.45}] $t
}
# drain of an nfet up to a track
proc ndrain {x yn t} {
    v12 [expr {$x + 0.22}] $yn
    vw m2 [expr {$x + 0.22}] $yn $t 0.3
    v23 [expr {$x + 0.22}] $t
}
# gate of a pfet (lower pad at dy below centre, widened to the left) down to a track
proc pgate {x yl dy t} {
    set yp [expr {$yl - $dy}]
    r m1 [expr {$x - 0.6}] [expr {$yp - 0.115}] [expr {$x + 0.145}] [expr {$yp + 0.115}]
    v12 [expr {$x - 0.45}] $yp
    vw m2 [expr {$x - 0.45}] $t $yp 0.3
    v23 [expr {$x - 0.45}] $t
}
ngate  $x6  $y_n $t_y;   ndrain $x6  $y_n $t_out
ngate  $xpo $y_n $t_enb; ndrain $xpo $y_n $t_out
ngate  $xnn $y_n $t_en;  ndrain $xnn $y_n $t_enb
ngate  $xof $y_n $t_enb
pgate  $xpy $y_l 0.53 $t_en
pgate  $xpx $y_l 0.53 $t_en
pgate  $xen $y_l 0.74  $t_en
pgate  $xsw $y_l 0.82  $t_enb
# M5's drain (OUT) down to its track, below the VDD band's end
v12 [expr {$x5 + 0.52}] [expr {$y_l - 0.6}]
vw m2 [expr {$x5 + 0.52}] $t_out [expr {$y_l - 0.6}] 0.3
v23 [expr {$x5 + 0.52}] $t_out
# Menp's drain (ENB) down to its track
v12 [expr {$xen + 0.22}] $y_l
vw m2 [expr {$xen + 0.22}] $t_enb $y_l 0.3
v23 [expr {$xen + 0.22}] $t_enb

set x_end [expr {$xof + 1.2}]
hw m3 $x_yr [expr {$x6 - 0.3}] $t_y 0.3
hw m3 [expr {$x5 + 0.37}] $x_end $t_out 0.3
hw m3 [expr {$xpy - 0.6}] $x_end $t_en 0.3
hw m3 [expr {$xen + 0.07}] [expr {$xof - 0.3}] $t_enb 0.3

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
pin EN  m3 [expr {$x_end - 0.6}] [expr {$t_en - 0.15}] $x_end [expr {$t_en + 0.15}]
pin VDD m1 15.7 [expr {$y_vd - 0.35}] 16.7 [expr {$y_vd + 0.35}]
pin VSS m1 43.6 [expr {$y_vs - 0.45}] 44.6 [expr {$y_vs + 0.45}]

# ---- write -------------------------------------------------------------------
select top cell
writeall force
gds write comparator.gds
quit -noprompt
