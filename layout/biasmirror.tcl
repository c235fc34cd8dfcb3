# ==============================================================================
# biasmirror.tcl: bias mirror, the two ratio rows and M1's replica
# ==============================================================================
# Units are um. Every cell origin is its device centre, except where a side's
# gate contacts are left out (topc 0 or botc 0): the diffusion then sits
# 0.155 um (nfet) or 0.18 um (pfet) towards that side, which place_d undoes.
#
#   VDD rail, n-taps ........................................... y = yp + 2.5
#   P row:  D P1x16 P0 P1x16 P0 P1x16 P0 P1x16 D    PEN  PI        y = yp
#   PG band (P row's gate contacts, N1's drains)
#   N row:  D N1x5 N0 N1x6 D                        NI   NR  NPD   y = 0
#   IIN band (N row's gate contacts)
#   VSS rail, p-taps
#
# Every row finger is one cell with a diffusion of its own. Sources of the P
# row rise to the VDD rail and those of the N row reach the VSS band on
# metal 2; P1's drains (PS) run on metal 2 to PEN. The gates of each row are
# one metal-1 band on its contact side, which the diodes' drains (P0, N0)
# join. Dummies (gate, source and drain on the rail) close both ends of both
# rows with the row's own finger.

# ---- sizes -------------------------------------------------------------------
set n_w   1.0     ;# N0 and N1, per finger: 1 by 8 um, strong inversion at 1 uA
set n_l   8.0
set n1a   5       ;# N1's fingers left and right of N0 (11 in all)
set n1b   6
set p_w   4.0     ;# P0 and P1, per finger: 4 um, the pfet bin at L 2 um whose
set p_l   2.0     ;#   parameters pass their check, and half the fingers of 2 um
set p0_nf 3       ;# P0: 12 um in 3 fingers
set p1_nf 64      ;# P1: 256 um in 64 fingers
set nr_w  5.0     ;# NR: M1's finger (core.tcl), same generator and orientation
set nr_l  0.15
set gap   0.3     ;# diffusion to diffusion between a row's fingers

set yp    3.5     ;# P row's diffusion centre; the N row's is 0

# ---- drawing helpers -----------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
# place a cell by its diffusion centre; s is the offset of a one-sided cell
proc place_d {cell x y s} { place $cell $x [expr {$y - $s}] }

# ---- cells -------------------------------------------------------------------
cellname rename (UNNAMED) biasmirror
# one finger each: the rows' fingers and dummies are all the same cell
set nfin [gen sky130_fd_pr__nfet_01v8 w $n_w l $n_l nf 1 guard 0 topc 0]
set pfin [gen sky130_fd_pr__pfet_01v8 w $p_w l $p_l nf 1 guard 0 topc 0]
# NR with a dummy finger each side in the same diffusion, so that its two
# fingers have inner neighbours as M1's have
set nr   [gen sky130_fd_pr__nfet_01v8 w $nr_w l $nr_l nf 4 guard 0]
set pen  [gen sky130_fd_pr__pfet_01v8 w 2 l 0.15 nf 2 guard 0]
set pi   [gen sky130_fd_pr__pfet_01v8 w 1 l 0.15 nf 1 guard 0 topc 0]
set ni   [gen sky130_fd_pr__nfet_01v8 w 0.5 l 0.15 nf 1 guard 0 botc 0]
set npd  [gen sky130_fd_pr__nfet_01v8 w 1 l 0.15 nf 1 guard 0 botc 0]
load biasmirror

set np [expr {$n_l + 0.29}]     ;# contact pitch of a row
set pp [expr {$p_l + 0.29}]
proc half {nf p} { return [expr {$nf * $p / 2.0 + 0.145}] }   ;# diffusion half width

# ---- rails and bands (y) -------------------------------------------------------
set hn [expr {$n_w / 2}]
set hp [expr {$p_w / 2}]
set y_iin1 [expr {-$hn - 0.39}]; set y_iin2 [expr {-$hn - 0.16}]     ;# N gate contacts
set y_pg1  [expr {$yp - $hp - 0.435}]; set y_pg2 [expr {$yp - $hp - 0.205}] ;# P gate contacts
set y_vss1 -1.7; set y_vss2 -1.2
set y_vdd1 [expr {$yp + $hp + 0.5}]; set y_vdd2 [expr {$y_vdd1 + 0.6}]
set y_ps   [expr {$yp + 0.5}]       ;# PS on metal 2, over the P row
set y_vb   [expr {$yp - 0.5}]       ;# VB on metal 3

# ==============================================================================
# P row: 67 fingers and a dummy at each end, P0's three among P1's 64
# ==============================================================================
# Every finger has its own diffusion, so that each sees the same diffusion
# length (stress) and each ratio is its finger count. P0's fingers stand at
# 16, 33 and 50 of the 67, the middle one at the row's centre: P0's centroid
# is P1's, and P0 samples the row's length as P1 does. Sources rise to VDD;
# P1's drains take a via to PS, P0's fall to the gate band (the diode). Each
# half is the other's mirror image.
set q     [expr {$p1_nf / 4}]
set kinds [concat d [lrepeat $q 1] 0 [lrepeat $q 1] 0 [lrepeat $q 1] 0 [lrepeat $q 1] d]
set wd    [half 1 $pp]                  ;# a finger's diffusion half width
set ppx   [expr {2 * $wd + $gap}]       ;# finger to finger
set mid   [expr {([llength $kinds] - 1) / 2}]
set i 0
foreach t $kinds {
    set x [expr {($i - $mid) * $ppx}]
    place_d $pfin $x $yp 0.18
    if {$t eq "d"} {
        # dummy: gate, source and drain under metal 1, up to the rail
        r m1 [expr {$x - $wd + 0.03}] $y_pg1 [expr {$x + $wd - 0.03}] $y_vdd2
    } else {
        set side [expr {$i < $mid ? 1 : -1}]       ;# source on the outer side
        set cs [expr {$x - $side * $pp / 2}]; set cd [expr {$x + $side * $pp / 2}]
        r m1 [expr {$cs - 0.115}] [expr {$yp + $hp - 0.1}] [expr {$cs + 0.115}] [expr {$y_vdd1 + 0.1}]
        if {$t eq "1"} { via via1 $cd $y_ps } else {
            r m1 [expr {$cd - 0.115}] $y_pg1 [expr {$cd + 0.115}] [expr {$yp - $hp + 0.1}] }
    }
    incr i
}
set x_pda [expr {-$mid * $ppx}]; set x_pdb [expr {$mid * $ppx}]
set x_p1l [expr {$x_pda + $ppx - $wd}]; set x_p1r [expr {$x_pdb - $ppx + $wd}]
# PG: the gate contacts of all 67 fingers
r m1 $x_p1l $y_pg1 $x_p1r $y_pg2

# ==============================================================================
# N row: 12 fingers and a dummy at each end, N0 among N1's 11
# ==============================================================================
# One diffusion a finger, as in the P row. N0 stands 6th of the 12: 11 fingers
# cannot pair round one, so N1's centroid is 0.55 of a finger pitch (4.8 um)
# to N0's right. Sources take a via to the VSS band; N1's drains rise to PG,
# N0's falls to the gate band (the diode).
set nkinds [concat d [lrepeat $n1a 1] 0 [lrepeat $n1b 1] d]
set wdn   [half 1 $np]
set npx   [expr {2 * $wdn + $gap}]
set n0i   [expr {$n1a + 1}]
set i 0
foreach t $nkinds {
    set x [expr {($i - $n0i) * $npx}]
    place_d $nfin $x 0 0.155
    if {$t eq "d"} {
        r m1 [expr {$x - $wdn + 0.03}] $y_vss2 [expr {$x + $wdn - 0.03}] $hn
        via via1 $x 0
    } else {
        set side [expr {$i <= $n0i ? 1 : -1}]
        set cs [expr {$x - $side * $np / 2}]; set cd [expr {$x + $side * $np / 2}]
        via via1 $cs 0
        if {$t eq "1"} {
            r m1 [expr {$cd - 0.115}] [expr {$hn - 0.1}] [expr {$cd + 0.115}] $y_pg2
        } else {
            r m1 [expr {$cd - 0.115}] $y_iin1 [expr {$cd + 0.115}] [expr {-$hn + 0.1}] }
    }
    incr i
}
set x_nda [expr {-$n0i * $npx}]; set x_ndb [expr {($n1b + 1) * $npx}]
set x_n1l [expr {$x_nda + $npx - $wdn}]; set x_n1r [expr {$x_ndb - $npx + $wdn}]
# IIN: the gate contacts of all 12 fingers; VSS band over the row on metal 2
r m1 $x_n1l $y_iin1 $x_n1r $y_iin2
r m2 [expr {$x_nda - 0.3}] -0.17 [expr {$x_ndb + 0.3}] 0.17

# ==============================================================================
# Output: PEN, inverter, replica NR, pull-down NPD
# ==============================================================================
set x_pen [expr {$x_pdb + $wd + 2.0}]
set x_inv [expr {$x_pen + 2.5}]
set x_nw  [expr {$x_inv + 0.8}]                 ;# n-well's right edge
set x_nr  [expr {$x_nw + 0.34 + 1.105 + 0.3}]
set x_npd [expr {$x_nr + 2.0}]
set y_nr  2.0

# ---- PEN: sources (outer) on PS, drain (middle) to VB, gate ring on the right
place $pen $x_pen $yp
via via1 [expr {$x_pen - 0.48}] $y_ps
via via1 [expr {$x_pen + 0.48}] $y_ps
via via1 $x_pen $y_vb
via via2 $x_pen $y_vb
r m1 [expr {$x_pen + 0.095}] [expr {$yp + 1.205}] [expr {$x_pen + 1.13}] [expr {$yp + 1.435}]
r m1 [expr {$x_pen - 0.385}] [expr {$yp - 1.435}] [expr {$x_pen + 1.13}] [expr {$yp - 1.205}]
r m1 [expr {$x_pen + 0.9}] [expr {$yp - 1.435}] [expr {$x_pen + 1.13}] [expr {$yp + 1.435}]
via via1 [expr {$x_pen + 1.015}] $yp
# PS: P1's drains to PEN's sources
r m2 $x_p1l [expr {$y_ps - 0.17}] [expr {$x_pen + 0.62}] [expr {$y_ps + 0.17}]

# ---- inverter: PI over NI, EN between their gate contacts, ENB on metal 2
place_d $pi $x_inv $yp 0.18
place_d $ni $x_inv 0 -0.155
r m1 [expr {$x_inv - 0.335}] [expr {$yp + 0.4}] [expr {$x_inv - 0.105}] [expr {$y_vdd1 + 0.1}]
r m1 [expr {$x_inv - 0.335}] $y_vss2 [expr {$x_inv - 0.105}] -0.15
r m1 [expr {$x_inv - 0.145}] 0.41 [expr {$x_inv + 0.145}] [expr {$yp - 0.705}]
via via1 [expr {$x_inv + 0.22}] $yp
via via1 [expr {$x_inv + 0.22}] 0
r m2 [expr {$x_inv + 0.07}] -0.15 [expr {$x_inv + 0.37}] [expr {$y_vdd2 + 0.6}]
r m2 [expr {$x_pen + 0.87}] [expr {$yp - 0.15}] [expr {$x_inv + 0.37}] [expr {$yp + 0.15}]

# ---- NR: fingers 1 and 2 live, drain in the middle; fingers 0 and 3 dummies
place $nr $x_nr $y_nr
set hr [expr {$nr_w / 2}]
r m1 [expr {$x_nr - 0.115}] [expr {$y_nr - $hr - 0.39}] [expr {$x_nr + 0.115}] [expr {$y_nr + $hr + 0.39}]
r m1 [expr {$x_nr - 1.075}] $y_vss2 [expr {$x_nr - 0.365}] [expr {$y_nr - $hr}]
r m1 [expr {$x_nr + 0.365}] [expr {$y_nr + $hr}] [expr {$x_nr + 1.075}] [expr {$y_nr + $hr + 0.39}]
r m1 [expr {$x_nr + 0.845}] $y_vss2 [expr {$x_nr + 1.075}] [expr {$y_nr + $hr}]
via via1 $x_nr $y_vb
via via2 $x_nr $y_vb

# ---- NPD: source down to VSS, drain to VB, gate from ENB
set y_pd $y_vb
place_d $npd $x_npd $y_pd -0.155
r m1 [expr {$x_npd - 0.335}] $y_vss2 [expr {$x_npd - 0.105}] [expr {$y_pd - 0.4}]
via via1 [expr {$x_npd + 0.22}] $y_pd
via via2 [expr {$x_npd + 0.22}] $y_pd
r m1 [expr {$x_npd - 0.2}] [expr {$y_pd + 0.66}] [expr {$x_npd + 0.2}] [expr {$y_pd + 1.4}]
via via1 $x_npd [expr {$y_pd + 1.2}]
set y_en2 [expr {$y_vdd2 + 0.45}]
r m2 [expr {$x_inv + 0.07}] [expr {$y_en2 - 0.15}] [expr {$x_npd + 0.15}] [expr {$y_en2 + 0.15}]
r m2 [expr {$x_npd - 0.15}] [expr {$y_pd + 1.05}] [expr {$x_npd + 0.15}] [expr {$y_en2 + 0.15}]
# VB on metal 3: PEN's drain, NR's drain and gate, NPD's drain
r m3 [expr {$x_pen - 0.2}] [expr {$y_vb - 0.2}] [expr {$x_npd + 0.42}] [expr {$y_vb + 0.2}]

# ==============================================================================
# Rails, taps and well
# ==============================================================================
set x_l [expr {$x_pda - $wd - 1.0}]
r m1 $x_l $y_vdd1 $x_nw $y_vdd2
r m1 $x_l $y_vss1 [expr {$x_npd + 0.8}] $y_vss2
for {set x [expr {$x_l + 1.0}]} {$x < $x_nw - 0.5} {set x [expr {$x + 6.0}]} {
    ntap $x [expr {($y_vdd1 + $y_vdd2) / 2}]
}
ptap [expr {$x_l + 0.5}] [expr {($y_vss1 + $y_vss2) / 2}] [expr {$x_npd + 0.3}]
r nwell [expr {$x_l - 0.2}] [expr {$yp - $hp - 0.5}] $x_nw [expr {$y_vdd2 + 0.4}]

# ==============================================================================
# Ports, in the schematic's order
# ==============================================================================
pin IIN m1 $x_n1l $y_iin1 [expr {$x_n1l + 1.0}] $y_iin2
pin VB  m3 [expr {$x_npd - 0.2}] [expr {$y_vb - 0.2}] [expr {$x_npd + 0.42}] [expr {$y_vb + 0.2}]
pin EN  m1 [expr {$x_inv - 0.145}] 1.0 [expr {$x_inv + 0.145}] 1.6
pin VDD m1 $x_l $y_vdd1 [expr {$x_l + 1.0}] $y_vdd2
pin VSS m1 $x_l $y_vss1 [expr {$x_l + 1.0}] $y_vss2

# ---- write -------------------------------------------------------------------
select top cell
writeall force
gds write biasmirror.gds
quit -noprompt
