* ==============================================================================
* comparator.spice: ramp comparator, OTA and inverter
* ==============================================================================
* The tail, its reference diode and the inverter's sink are one stacked unit
* each: a long bottom device under a wide top device on the same gate. A single
* nfet of L = 2 to 8 um changed its current by 2.3 to 5.5% between the tail
* voltages of the two levels, which moved the delay by over 1 ns; the stack
* changes it by 0.7 to 1%.
*
* The inverter's pull-down is limited to half a unit, and its pfet is half a
* load device, so it trips within 40 mV of the OTA's balance at every corner.
* A plain inverter tripped 0.2 V below the balance at ff_hot and took 80 ns.
*
* Drawn by layout/comparator.tcl. The nf and junction sizes below are the
* drawn fingers': the pair in 4 um fingers (a common-centroid quad), the load
* in 2 um fingers (interdigitated, M5 one more of the same finger), the stack
* tops in two 32 um fingers about a shared drain. The load's 2 um finger lies
* in another model bin than a 4 um one: at tt the balance level rose 17 mV
* and the inverter now trips 14 mV above it (30 mV with a 4 um load), which
* takes 0.3 mV off the offset and adds 3.3 ns to the delay at both levels.
.subckt comparator INP INN OUT EN VDD VSS

* ---- enable ------------------------------------------------------------------
XMenn  ENB   EN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMenp  ENB   EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* ---- reference diode, one unit -----------------------------------------------
XMsw   RTOP  ENB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cuts the resistor when off
XRb    RTOP  BIAS  VSS       sky130_fd_pr__res_high_po_0p35 l=330                                          $ 3.4 uA at tt
XMdt   BIAS  BIAS  DSTK VSS  sky130_fd_pr__nfet_01v8     w=64   l=1    nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16
XMdb   DSTK  BIAS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMoff  BIAS  ENB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds the tail off

* ---- tail, two units ---------------------------------------------------------
XMt1t  TAIL  BIAS  TSTK1 VSS sky130_fd_pr__nfet_01v8     w=64   l=1    nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16
XMt1b  TSTK1 BIAS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58
XMt2t  TAIL  BIAS  TSTK2 VSS sky130_fd_pr__nfet_01v8     w=64   l=1    nf=2 ad=9.28 as=18.56 pd=64.58 ps=129.16
XMt2b  TSTK2 BIAS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=8    l=4    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---- input pair --------------------------------------------------------------
* INP drives the output side, so Y falls at the crossing and waits near VDD
* before it, whatever the level. The tail sits at 0.20 V at 0.9 V (ss_cold)
* and at 0.62 V at 1.3 V (ff_hot).
XM1    Y     INP   TAIL VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
XM2    X     INN   TAIL VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ---- load --------------------------------------------------------------------
* L = 0.75 um sets the gain: at 1 um the output pole made the delays at the
* two levels differ by 1.8 ns at ss_cold, at 0.5 um OUT took 27 ns to rise at
* ff_hot.
XM3    X     X     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.75 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM4    Y     X     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.75 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* ---- inverter ----------------------------------------------------------------
XM5    OUT   Y     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.75 ad=0.58  as=0.58  pd=4.58  ps=4.58  $ half a load device
XM6    OUT   Y     NSK  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XM7t   NSK   BIAS  NSTK VSS  sky130_fd_pr__nfet_01v8     w=32   l=1    ad=9.28  as=9.28  pd=64.58 ps=64.58  $ half a unit
XM7b   NSTK  BIAS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- park when off, OUT low --------------------------------------------------
XMpx   X     EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMpy   Y     EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMpo   OUT   ENB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

.ends comparator
