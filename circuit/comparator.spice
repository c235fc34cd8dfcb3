* ==============================================================================
* comparator.spice: ramp comparator, OTA with gain stage and inverter
* ==============================================================================
* The gain stage copies the OTA load at half size and sinks half the load's
* current, so it trips where the OTA balances and the static offset stays well
* under a millivolt at both levels. The clamp on Y sets where Y waits before a
* crossing: without it Y sits on the tail, which follows the input level, and
* the delay at 0.9 V was 4.8 ns longer than at 1.3 V at ss_cold.
.subckt comparator INP INN OUT EN VDD VSS

* ---- enable ------------------------------------------------------------------
XMenn  ENB   EN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMenp  ENB   EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26  ps=2.26

* ---- bias --------------------------------------------------------------------
XMsw   RTOP  ENB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ cuts the resistor branch when off
XRb    RTOP  BIAS  VSS       sky130_fd_pr__res_high_po_0p35 l=330                                          $ 330 kohm, 3.4 uA at tt
XMd    BIAS  BIAS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58  $ long, for output resistance
XMoff  BIAS  ENB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42  $ holds the tail off

* ---- tail, twice the diode ---------------------------------------------------
XMt1   TAIL  BIAS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMt2   TAIL  BIAS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=4    l=2    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- input pair --------------------------------------------------------------
* Weak inversion: at ss_cold the tail keeps 0.18 V at 0.9 V, and the pair
* keeps 0.46 V across it at 1.3 V.
XM1    X     INP   TAIL VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM2    Y     INN   TAIL VSS  sky130_fd_pr__nfet_01v8     w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* ---- load --------------------------------------------------------------------
* Low-threshold pfets: the standard pfet needs about 1.3 V at 3 uA at ss_cold,
* which would push the pair into triode at 1.3 V.
XM3    X     X     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58
XM4    Y     X     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=1    ad=1.16  as=1.16  pd=8.58  ps=8.58

* ---- clamp -------------------------------------------------------------------
XMc    VDD   VDD   Y    VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=2    ad=0.244 as=0.244 pd=2.26  ps=2.26  $ Y waits at 0.71 V to 0.94 V by corner

* ---- gain stage, half the load -----------------------------------------------
XM5    Z     Y     VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=1    ad=0.58  as=0.58  pd=4.58  ps=4.58
XM6    Z     BIAS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=2    l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ half the diode

* ---- output inverter ---------------------------------------------------------
XM7    OUT   Z     VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.5  l=0.15 ad=0.145 as=0.145 pd=1.58  ps=1.58
XM8    OUT   Z     VDD  VDD  sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58

* ---- park when off, OUT low --------------------------------------------------
XMpx   X     EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMpy   Y     EN    VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMpz   Z     ENDL  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42

* Z is let go about 0.2 us after EN rises: the tail and the sink start up
* together while Y is still near VDD, and the sink alone would pull Z down,
* a false rise of OUT.
XMdn   ENDL  ENB   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XMdp1  ENDL  ENB   DLY  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42  $ weak pull-up, slow rise
XMdp2  DLY   ENB   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.42 l=8    ad=0.122 as=0.122 pd=1.42  ps=1.42
XMdc   VSS   ENDL  VSS  VSS  sky130_fd_pr__nfet_01v8     w=5    l=5    ad=1.45  as=1.45  pd=10.58 ps=10.58 $ 0.19 pF gate load

.ends comparator
