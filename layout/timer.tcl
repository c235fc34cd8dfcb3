# ==============================================================================
# timer.tcl: ramp timer, steering, selects, resets and hold logic
# ==============================================================================
# Units are um. Every device is one finger (nf 1): each extracted finger is a
# device of its own in the closed-loop transient.
#
# Floorplan: one row of nfets (diffusion tops at y = 0), a routing channel of
# m3 tracks above it, a row of pfets above the channel. The ring's tracks are
# the lowest, and its pfets (and the VREF selects') sit just above them, so
# that the lanes of TMIM, IREF and RAMP stay short; the logic's own tracks lie
# above those, under the logic's pfets. Every device sits in
# an x slot of its own, or shares it with its partner in a transmission gate.
# Each terminal leaves its device on a vertical m2 lane straight into the
# channel: the strips' lanes above (nfet) or below (pfet) their strips, the
# gate's lane beside the device from the pad away from the channel. A lane
# meets its net's m3 track with one via2; lanes cross only tracks.
#
# Left to right: the control logic, then the guard ring round the devices on
# TMIM and TMOS, drawn as mirror images about the dump gate, then the two VREF
# selects, alike.

source [file join [file dirname [info script]] draw.tcl]
cellname rename (UNNAMED) timer

set devname {n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt}

# ---- slots -----------------------------------------------------------------
# A device: name type w l gate gate-side left-strip right-strip. The gate's
# lane is on the given side (-1 left, 1 right). A slot holds one device or a
# transmission gate's nfet and pfet, whose strip lanes then join through the
# channel.
# STM and STS switch in amplify mode: the gate lanes of each pair face each
# other, so each input's long lane runs beside its own gate's strips, and
# the RST gate that drives RSTI sits next to the ring, away from them.
set logic {
    {{Ihn  n  0.42 0.15 HOLD  -1 HOLDB VSS}}
    {{Ihp  p  0.84 0.15 HOLD  -1 HOLDB VDD}}
    {{Amn1 n  0.84 0.15 STM    1 STMN  AMS}}
    {{Amp1 p  0.84 0.15 STM   -1 STMN  VDD}}
    {{Amn2 n  0.84 0.15 HOLDB -1 AMS   VSS}}
    {{Amp2 p  0.84 0.15 HOLDB -1 STMN  VDD}}
    {{Amin n  0.42 0.15 STMN  -1 STMI  VSS}}
    {{Amip p  0.84 0.15 STMN  -1 STMI  VDD}}
    {{Ismn n  0.42 0.5  STMI  -1 STMB  VSS}}
    {{Ismp p  0.84 0.5  STMI  -1 STMB  VDD}}
    {{Asn1 n  0.84 0.15 STS    1 STSN  ASS}}
    {{Asp1 p  0.84 0.15 STS   -1 STSN  VDD}}
    {{Asn2 n  0.84 0.15 HOLDB -1 ASS   VSS}}
    {{Asp2 p  0.84 0.15 HOLDB -1 STSN  VDD}}
    {{Asin n  0.42 0.15 STSN  -1 STSI  VSS}}
    {{Asip p  0.84 0.15 STSN  -1 STSI  VDD}}
    {{Issn n  0.42 0.5  STSI  -1 STSB  VSS}}
    {{Issp p  0.84 0.5  STSI  -1 STSB  VDD}}
    {{Ndn1 n  0.42 0.15 STMI  -1 DMP   VSS}}
    {{Ndp1 p  1.68 0.15 STMI  -1 NDMP  VDD}}
    {{Ndn2 n  0.42 0.15 STSI  -1 DMP   VSS}}
    {{Ndp2 p  1.68 0.15 STSI  -1 DMP   NDMP}}
    {{Idmn n  0.42 0.15 DMP   -1 DMPB  VSS}}
    {{Idmp p  0.84 0.15 DMP   -1 DMPB  VDD}}
    {{Isln n  0.42 0.15 SELS  -1 SELSB VSS}}
    {{Islp p  0.84 0.15 SELS  -1 SELSB VDD}}
    {{Irhn n  0.42 0.15 REFH  -1 REFHB VSS}}
    {{Irhp p  0.84 0.15 REFH  -1 REFHB VDD}}
    {{Orn2 n  0.42 0.15 HOLD  -1 RSTN  VSS}}
    {{Orp2 p  1.68 0.15 HOLD  -1 RSTN  ORS}}
    {{Orp1 p  1.68 0.15 RST   -1 ORS   VDD}}
    {{Orn1 n  0.42 0.15 RST   -1 RSTN  VSS}}
    {{Orin n  0.42 0.15 RSTN  -1 RSTI  VSS}}
    {{Orip p  0.84 0.15 RSTN  -1 RSTI  VDD}}
}
# Inside the ring, mirror images about the dump gate: reset, RAMP select and
# steering gate of TMIM, each with its TMIM strip outwards and its gate lanes
# in the same places, reflected for TMOS. Gates: the RAMP selects 1 and 4 um
# at L 0.5, the steering 1 and 2 um, resets 0.42 by 1 um (circuit/timer.spice).
set ring {
    {{Zm   n  0.42 1    RSTI  -1 VSS   TMIM}}
    {{Rmn  n  1    0.5  SELSB -1 TMIM  RAMP}  {Rmp pl 4 0.5 SELS  1 TMIM RAMP}}
    {{Smn  n  1    0.5  STMI  -1 TMIM  IREF}  {Smp pl 2 0.5 STMB  1 TMIM IREF}}
    {{Sdn  n  1    0.5  DMP   -1 IREF  DUMP}  {Sdp pl 2 0.5 DMPB  1 IREF DUMP}}
    {{Ssn  n  1    0.5  STSI   1 IREF  TMOS}  {Ssp pl 2 0.5 STSB -1 IREF TMOS}}
    {{Rsn  n  1    0.5  SELS   1 RAMP  TMOS}  {Rsp pl 4 0.5 SELSB -1 RAMP TMOS}}
    {{Zs   n  0.42 1    RSTI   1 TMOS  VSS}}
}
# The two VREF selects drawn alike, level on the left, VREF on the right.
set vsel {
    {{Vln  n  1    0.5  REFHB -1 VL    VREF}  {Vlp pl 4 0.5 REFH  1 VL VREF}}
    {{Vhn  n  1    0.5  REFH  -1 VH    VREF}  {Vhp pl 4 0.5 REFHB 1 VH VREF}}
}

# ---- channel tracks, from the nfet row up ----------------------------------
# One net a track; nets on one line share it end to end (checked below).
# The gates of the ring's nfets have their tracks by the nfet row and those
# of its pfets by the pfet row, so that the gates' lanes run only a few um
# beside the strips' lanes of TMIM and TMOS. Mirror pairs (STMI and STSI,
# STMB and STSB, SELS and SELSB) lie on neighbouring tracks, and TMIM and
# TMOS share one track, its two halves.
set tracks_low {
    VSS RSTI STMI STSI DMP SELS SELSB REFH REFHB {TMIM TMOS} IREF DUMP RAMP VL VH VREF
    DMPB STMB STSB
}
set tracks_high {HOLD HOLDB RST {RSTN AMS ASS} {ORS NDMP} STM STMN STS STSN VDD}
set tracks [concat $tracks_low $tracks_high]
set mirror {STMI STSI STSI STMI STMB STSB STSB STMB SELS SELSB SELSB SELS}
set t_p   0.7                                 ;# track pitch: m3 0.34 wide, 0.36 apart
set t_y0  1.2                                 ;# first track, clear of the nfets' near pads
set k 0
foreach group $tracks {
    foreach net $group { set ty($net) [expr {$t_y0 + $k * $t_p}] }
    incr k
}
set t_y1   [expr {$t_y0 + ($k - 1) * $t_p}]   ;# last track
set t_yr   [expr {$t_y0 + ([llength $tracks_low] - 1) * $t_p}]   ;# the ring's last track
# pfet diffusion bottoms, and VDD rails and taps above the widest pfet's pad
# (1.68 um in the logic, 4 um in the ring and the VREF selects)
set y_pbl  [expr {$t_y1 + 1.1}]
set y_pbr  [expr {$t_yr + 1.1}]
set y_vddl [expr {$y_pbl + 1.68 + 0.435 + 0.55}]
set y_vddr [expr {$y_pbr + 4.0 + 0.435 + 0.55}]
set y_vss  -2.0                               ;# VSS rail and tap, below the widest nfet's pad

# ---- cells -------------------------------------------------------------------
foreach slot [concat $logic $ring $vsel] {
    foreach d $slot {
        lassign $d name t w l
        if {![info exists cell($t,$w,$l)]} {
            set cell($t,$w,$l) [gen [dict get $devname $t] w $w l $l nf 1 guard 0]
        }
    }
}
load timer

# ---- device and lane drawing ---------------------------------------------------
# Strip centres sit l/2 + 0.145 from the gate's centre; the gate pad away from
# the channel sits 0.16 (nfet) or 0.205 (pfet) beyond the diffusion.
proc half {l} { return [expr {$l / 2.0 + 0.145}] }
# via1 on a strip, its m1 and m2 both long in y, so that two strips 0.44 um
# apart keep 0.18 um between their pads
proc svia {x y} {
    box values [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    paint via1; box grow n 0.05um; box grow s 0.05um; paint m1; paint m2 }
proc lane {net x y} { global lanes; lappend lanes($net) [list $x $y] }
proc device {d x} {
    global cell y_pb
    lassign $d name t w l g side ln rn
    set s [half $l]
    if {$t eq "n"} {
        set yc [expr {-$w / 2.0}]; set yg [expr {$yc - $w / 2.0 - 0.275}]
    } else {
        set yc [expr {$y_pb + $w / 2.0}]; set yg [expr {$yc + $w / 2.0 + 0.32}]
    }
    place $cell($t,$w,$l) $x $yc
    svia [expr {$x - $s}] $yc; lane $ln [expr {$x - $s}] $yc
    svia [expr {$x + $s}] $yc; lane $rn [expr {$x + $s}] $yc
    # the unused pad by the channel, grown to m1's least area
    set yn [expr {$t eq "n" ? 0.275 : $y_pb - 0.32}]
    set dn [expr {$t eq "n" ? 0.06 : -0.06}]
    r m1 [expr {$x - 0.145}] [expr {min($yn, $yn + $dn) - 0.115}] [expr {$x + 0.145}] [expr {max($yn, $yn + $dn) + 0.115}]
    set xg [expr {$x + $side * ($s + 0.53)}]
    r m1 [expr {min($x, $xg) - 0.13}] [expr {$yg - 0.115}] [expr {max($x, $xg) + 0.13}] [expr {$yg + 0.115}]
    via via1 $xg $yg; lane $g $xg $yg
}
# Slots left to right from x; returns the next free x. Lanes 0.6 apart
# across a slot boundary keep two via2 pads of one net apart.
proc slots {list x} {
    global xs
    foreach slot $list {
        set le 0; set re 0
        foreach d $slot {
            lassign $d name t w l g side
            set s [half $l]
            set le [expr {max($le, $s + ($side < 0 ? 0.53 : 0))}]
            set re [expr {max($re, $s + ($side > 0 ? 0.53 : 0))}]
        }
        set xc [expr {$x + $le}]
        foreach d $slot { device $d $xc; set xs([lindex $d 0]) $xc }
        set x [expr {$xc + $re + 0.6}]
    }
    return $x
}

# ---- placement -----------------------------------------------------------------
# Supply risers at the left end, then the logic, the ring and the VREF selects.
set x_sv  -1.2                                ;# VSS riser
set x_dv  -0.6                                ;# VDD riser
set x_l0  0.0
set y_pb  $y_pbl
set x_l1  [expr {[slots $logic $x_l0] - 0.6}]
set y_pb  $y_pbr
set x_r0  [expr {$x_l1 + 1.6}]                ;# ring's left side
set x_a0  [expr {$x_r0 + 1.6}]
set x_a1  [expr {[slots $ring $x_a0] - 0.6}]
set x_r1  [expr {$x_a1 + 1.6}]                ;# ring's right side
set x_v0  [expr {$x_r1 + 1.6}]
set x_v1  [expr {[slots $vsel $x_v0] - 0.6}]
set x_end [expr {$x_v1 + 0.6}]

# ---- lanes and tracks ----------------------------------------------------------
lane VSS $x_sv $y_vss
lane VDD $x_dv $y_vddl
foreach net [array names lanes] {
    if {![info exists ty($net)]} { error "net $net has no track" }
    set y $ty($net)
    set xs_ [lsort -real [lmap p $lanes($net) {lindex $p 0}]]
    if {[lindex $xs_ end] > $x_l1 && $y > $t_yr} { error "net $net reaches the ring above its pfets" }
    foreach p $lanes($net) {
        lassign $p x y0
        # In the ring a lane of a mirror pair reaches the farther of the
        # pair's tracks, so that each of TMIM's neighbours runs as far beside
        # it as its mirror beside TMOS.
        set y1 $y
        if {$x > $x_a0 - 0.1 && $x < $x_a1 + 0.1 && [dict exists $mirror $net]} {
            set ym $ty([dict get $mirror $net])
            if {abs($ym - $y0) > abs($y - $y0)} { set y1 $ym }
        }
        r m2 [expr {$x - 0.1}] [expr {min($y0, $y1, $y) - 0.1}] [expr {$x + 0.1}] [expr {max($y0, $y1, $y) + 0.1}]
        via via2 $x $y
    }
    # at least 0.8 um long: m3's least area
    set x1 [expr {min([lindex $xs_ 0] - 0.2, ([lindex $xs_ 0] + [lindex $xs_ end]) / 2 - 0.4)}]
    set x2 [expr {max([lindex $xs_ end] + 0.2, ([lindex $xs_ 0] + [lindex $xs_ end]) / 2 + 0.4)}]
    # A track that reaches into the ring spans all of it, so that the lanes
    # of TMIM and TMOS cross the same tracks: their couplings then mirror.
    if {$net ni {TMIM TMOS} && [lindex $xs_ end] > $x_a0 && [lindex $xs_ 0] < $x_a1} {
        set x1 [expr {min($x1, $x_a0 - 0.2)}]; set x2 [expr {max($x2, $x_a1 + 0.2)}]
    }
    set span($net) [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]]
    r m3 $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
}
# nets that share a track must not meet
foreach group $tracks {
    set segs [lsort -real -index 0 [lmap n $group {list {*}$span($n) $n}]]
    for {set i 1} {$i < [llength $segs]} {incr i} {
        if {[lindex $segs $i 0] - [lindex $segs [expr {$i - 1}] 1] < 1.0} {
            error "tracks of [lindex $segs [expr {$i - 1}] 2] and [lindex $segs $i 2] meet"
        }
    }
}

# ---- supplies -----------------------------------------------------------------
# VSS: tap and m1 rail under the nfet row, the whole block long; it is also
# the ring's lower side. VDD: n taps and m1 rail over each pfet well.
ptap [expr {$x_sv - 0.3}] $y_vss [expr {$x_end}]
r m1 [expr {$x_sv - 0.3}] [expr {$y_vss - 0.15}] $x_end [expr {$y_vss + 0.15}]
via via1 $x_sv $y_vss
set x_vj [expr {$x_l1 + 0.8}]                 ;# VDD's step down to the ring's rail
r m1 [expr {$x_dv - 0.3}] [expr {$y_vddl - 0.15}] [expr {$x_vj + 0.15}] [expr {$y_vddl + 0.15}]
r m1 [expr {$x_vj - 0.15}] [expr {$y_vddr - 0.15}] [expr {$x_vj + 0.15}] [expr {$y_vddl + 0.15}]
r m1 [expr {$x_vj - 0.15}] [expr {$y_vddr - 0.15}] $x_end [expr {$y_vddr + 0.15}]
via via1 $x_dv $y_vddl
foreach {x0 x1 y_p y_v} [list $x_l0 $x_l1 $y_pbl $y_vddl $x_a0 $x_a1 $y_pbr $y_vddr $x_v0 $x_v1 $y_pbr $y_vddr] {
    r nwell [expr {$x0 - 0.4}] [expr {$y_p - 0.6}] [expr {$x1 + 0.4}] [expr {$y_v + 0.5}]
    # taps 2 um apart, centred on the well (the ring's mirror axis)
    set n [expr {int(($x1 - $x0 - 0.6) / 2.0) + 1}]
    for {set i 0} {$i < $n} {incr i} { ntap [expr {($x0 + $x1) / 2.0 + ($i - ($n - 1) / 2.0) * 2.0}] $y_v }
}

# ---- guard ring ------------------------------------------------------------------
# p tap round the devices on TMIM and TMOS, 1 um clear of the wells, joined to
# the VSS rail that closes it below.
set y_rt [expr {$y_vddr + 1.2}]
foreach x [list $x_r0 $x_r1] {
    box values [um [expr {$x - 0.085}]] [um $y_vss] [um [expr {$x + 0.085}]] [um [expr {$y_rt + 0.085}]]
    sky130::subconn_draw
}
box values [um [expr {$x_r0 - 0.085}]] [um [expr {$y_rt - 0.085}]] [um [expr {$x_r1 + 0.085}]] [um [expr {$y_rt + 0.085}]]
sky130::subconn_draw

# ==============================================================================
# Ports, in the schematic's order, on each net's track at its left end
# ==============================================================================
foreach net {IREF TMIM TMOS RAMP VL VH VREF DUMP STM STS RST SELS REFH HOLD} {
    set x [lindex $span($net) 0]
    pin $net m3 [expr {$x - 0.2}] [expr {$ty($net) - 0.17}] [expr {$x + 0.2}] [expr {$ty($net) + 0.17}]
}
pin VDD m1 [expr {$x_dv - 0.3}] [expr {$y_vddl - 0.15}] [expr {$x_dv + 0.3}] [expr {$y_vddl + 0.15}]
pin VSS m1 [expr {$x_sv - 0.3}] [expr {$y_vss - 0.15}] [expr {$x_sv + 0.3}] [expr {$y_vss + 0.15}]

# ---- write -------------------------------------------------------------------
select top cell
writeall force
gds write timer.gds
quit -noprompt
