* ==============================================================================
* refpair.spice: 10 pF MIM and MOS-gate reference capacitors
* ==============================================================================
.subckt refpair TMIM TMOS VSS

* ---- MIM reference -------------------------------------------------------------
* The bank's unit cell, so that the reference moves with the bank's own step.
XCmim  TMIM VSS sky130_fd_pr__cap_mim_m3_1 w=2.65 l=2.65 mult=638 m=638  $ 638 units of 15.68 fF, 10.0 pF

* ---- MOS-gate reference --------------------------------------------------------
* 13 gates of 10 um by 10 um, 0.76 pF each in inversion, 9.9 pF in all. The long
* gate keeps small the share of overlap, which moves with the corner, and 10 um
* is still short enough for the channel to follow a ramp of 0.1 V/us. From
* 0.9 V to 1.3 V each gate stays within 4% of its 1.3 V capacitance at tt,
* ss_cold and ff_hot: the channel is inverted over the whole timed span.
XMg1   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg2   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg3   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg4   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg5   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg6   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg7   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg8   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg9   VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg10  VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg11  VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg12  VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMg13  VSS  TMOS VSS  VSS  sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends refpair
