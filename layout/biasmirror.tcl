# ==============================================================================
# biasmirror.tcl: bias mirror, two common-centroid ratio rows and M1's replica
# ==============================================================================
# Units are um. Every cell origin is its device centre, except where a side's
# gate contacts are left out (topc 0 or botc 0): the diffusion then sits
# 0.155 um (nfet) or 0.18 um (pfet) towards that side, which place_d undoes.
#
#   VDD rail, n-taps ................................................ y = yp + 2.5
#   P row:  D | P1 x32 | P0 x3 | P1 x32 | D    PEN  PI              y = yp
#   PG band (P row's gate contacts, N1's drains)
#   N row:  D | N1 x5  | N0    | N1 x6  | D         NI   NR  NPD    y = 0
#   IIN band (N row's gate contacts)
#   VSS rail, p-taps
#
# Sources of the P row rise to the VDD rail and those of the N row reach the
# VSS band on metal 2; P1's drains (PS) run on metal 2 to PEN. The gates of
# each row are one metal-1 band on its contact side, which the diodes' drains
# (P0, N0) join. Dummies (gate, source and drain on the rail) close both ends
# of both rows with the same finger as their row.

# ---- sizes -------------------------------------------------------------------
set n_w   1.0     ;# N0 and N1, per finger: 1 by 8 um, strong inversion at 1 uA
set n_l   8.0
set n1a   5       ;# N1's fingers left and right of N0 (11 in all)
set n1b   6
set p_w   4.0     ;# P0 and P1, per finger: 4 um, the pfet bin at L 2 um whose
set p_l   2.0     ;#   parameters pass their check, and half the fingers of 2 um
set p0_nf 3       ;# P0: 12 um in 3 fingers
set p1_nf 32      ;# P1: 256 um in two halves of 32 fingers
set nr_w  5.0     ;# NR: M1's finger (core.tcl), same generator and orientation
set nr_l  0.15
set gap   0.5     ;# diffusion to diffusion between the cells of a row

set yp    3.5     ;# P row's diffusion centre; the N row's is 0

# ---- drawing helpers -----------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
# place a cell by its diffusion centre; s is the offset of a one-sided cell
proc place_d {cell x y s} { place $cell $x [expr {$y - $s}] }
# x of contact k of a row cell of nf fingers centred at x0
proc cx {x0 nf p k} { return [expr {$x0 + ($k - $nf / 2.0) * $p}] }

# ---- cells -------------------------------------------------------------------
cellname rename (UNNAMED) biasmirror
set ncell(a) [gen sky130_fd_pr__nfet_01v8 w $n_w l $n_l nf $n1a guard 0 topc 0]
set ncell(0) [gen sky130_fd_pr__nfet_01v8 w $n_w l $n_l nf 1    guard 0 topc 0]
set ncell(b) [gen sky130_fd_pr__nfet_01v8 w $n_w l $n_l nf $n1b guard 0 topc 0]
set pcell(1) [gen sky130_fd_pr__pfet_01v8 w $p_w l $p_l nf $p1_nf guard 0 topc 0]
set pcell(0) [gen sky130_fd_pr__pfet_01v8 w $p_w l $p_l nf $p0_nf guard 0 topc 0]
set pcell(d) [gen sky130_fd_pr__pfet_01v8 w $p_w l $p_l nf 1 guard 0 topc 0]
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
# P row: dummy, P1 half, P0, P1 half, dummy (P0 at the centre of P1)
# ==============================================================================
# Contact roles: s rises to VDD, d takes a via to PS, g falls to the gate band.
set w1 [half $p1_nf $pp]; set w0 [half $p0_nf $pp]; set wd [half 1 $pp]
set x_p0  0.0
set x_p1a [expr {-$w0 - $gap - $w1}]
set x_p1b [expr {$w0 + $gap + $w1}]
set x_pda [expr {$x_p1a - $w1 - $gap - $wd}]
set x_pdb [expr {$x_p1b + $w1 + $gap + $wd}]
proc prow {cell x nf roles} {
    global pp yp hp y_pg1 y_vdd1 y_ps
    place_d $cell $x $yp 0.18
    for {set k 0} {$k <= $nf} {incr k} {
        set c [cx $x $nf $pp $k]
        switch [lindex $roles [expr {$k % [llength $roles]}]] {
            s { r m1 [expr {$c - 0.115}] [expr {$yp + $hp - 0.1}] [expr {$c + 0.115}] [expr {$y_vdd1 + 0.1}] }
            d { via via1 $c $y_ps }
            g { r m1 [expr {$c - 0.115}] $y_pg1 [expr {$c + 0.115}] [expr {$yp - $hp + 0.1}] }
        }
    }
}
prow $pcell(1) $x_p1a $p1_nf {s d}
prow $pcell(0) $x_p0  $p0_nf {s g}
prow $pcell(1) $x_p1b $p1_nf {s d}
# dummies: the whole finger under metal 1, up to the rail
foreach x [list $x_pda $x_pdb] {
    place_d $pcell(d) $x $yp 0.18
    r m1 [expr {$x - $wd + 0.03}] $y_pg1 [expr {$x + $wd - 0.03}] $y_vdd2
}
# PG: the gate contacts of all 67 fingers
r m1 [expr {$x_p1a - $w1}] $y_pg1 [expr {$x_p1b + $w1}] $y_pg2

# ==============================================================================
# N row: dummy, N1 (5), N0, N1 (6), dummy (N0 among N1's fingers)
# ==============================================================================
# Roles: v takes a via to the VSS band, d rises to PG, i falls to the gate band.
set wa [half $n1a $np]; set w0n [half 1 $np]; set wb [half $n1b $np]; set wdn $w0n
set x_n0  0.0
set x_n1a [expr {-$w0n - $gap - $wa}]
set x_n1b [expr {$w0n + $gap + $wb}]
set x_nda [expr {$x_n1a - $wa - $gap - $wdn}]
set x_ndb [expr {$x_n1b + $wb + $gap + $wdn}]
proc nrow {cell x nf roles} {
    global np hn y_iin1 y_pg2
    place_d $cell $x 0 0.155
    for {set k 0} {$k <= $nf} {incr k} {
        set c [cx $x $nf $np $k]
        switch [lindex $roles [expr {$k % [llength $roles]}]] {
            v { via via1 $c 0 }
            d { r m1 [expr {$c - 0.115}] [expr {$hn - 0.1}] [expr {$c + 0.115}] $y_pg2 }
            i { r m1 [expr {$c - 0.115}] $y_iin1 [expr {$c + 0.115}] [expr {-$hn + 0.1}] }
        }
    }
}
nrow $ncell(a) $x_n1a $n1a {v d}
nrow $ncell(0) $x_n0  1    {i v}
nrow $ncell(b) $x_n1b $n1b {v d}
foreach x [list $x_nda $x_ndb] {
    place_d $ncell(0) $x 0 0.155
    r m1 [expr {$x - $wdn + 0.03}] $y_vss2 [expr {$x + $wdn - 0.03}] $hn
    via via1 $x 0
}
# IIN: the gate contacts of all 12 fingers; VSS band over the row on metal 2
r m1 [expr {$x_n1a - $wa}] $y_iin1 [expr {$x_n1b + $wb}] $y_iin2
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
r m2 [expr {$x_p1a - $w1}] [expr {$y_ps - 0.17}] [expr {$x_pen + 0.62}] [expr {$y_ps + 0.17}]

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
pin IIN m1 [expr {$x_n1a - $wa}] $y_iin1 [expr {$x_n1a - $wa + 1.0}] $y_iin2
pin VB  m3 [expr {$x_npd - 0.2}] [expr {$y_vb - 0.2}] [expr {$x_npd + 0.42}] [expr {$y_vb + 0.2}]
pin EN  m1 [expr {$x_inv - 0.145}] 1.0 [expr {$x_inv + 0.145}] 1.6
pin VDD m1 $x_l $y_vdd1 [expr {$x_l + 1.0}] $y_vdd2
pin VSS m1 $x_l $y_vss1 [expr {$x_l + 1.0}] $y_vss2

# ---- write -------------------------------------------------------------------
select top cell
writeall force
gds write biasmirror.gds
quit -noprompt
