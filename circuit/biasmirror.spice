* ==============================================================================
* biasmirror.spice: M1 bias from the reference, enable-gated
* ==============================================================================
* The input diode never turns off: IIN is also the timer's steering dump, and
* a cut diode would let 1 uA charge that node towards junction breakdown. EN
* gates only the output stage, and EN low holds VB, so M1, at VSS.
* P0 is 12 um wide because the kit's pfet_01v8 bins for 5 to 7 um of total
* width fail their own parameter check (negative vsat) at L = 1 and 1.5 um.
* Matching: at a fixed current a saturated pair's current spread falls as
* 1/L, so both ratios are long. What remains is the replica's: its 1.5 um2
* (sigma Vth 4 mV) at M1's gm/Id of 7 to 8/V is about 3% of M1's current,
* and a larger replica costs M1's current density in supply (115 uA a
* finger).
* Drawn (layout/biasmirror.tcl), every finger of N0, N1, P0 and P1 has a
* diffusion of its own, so that each sees the same diffusion length; no
* junction is shared, which the ad, as, pd and ps below follow.
.subckt biasmirror IIN VB EN VDD VSS

* ---- input diode and first ratio ---------------------------------------------
* Strong inversion at 1 uA: 1 by 8 um spreads 1% against 4.9% for 2 by 1 um.
XN0   IIN  IIN  VSS  VSS  sky130_fd_pr__nfet_01v8  l=8     w=1    nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ 1 uA diode, 0.82 V
XN1   PG   IIN  VSS  VSS  sky130_fd_pr__nfet_01v8  l=8     w=11   nf=11
+     ad=3.19   as=3.19   pd=28.38  ps=28.38                  $ 11 of N0's finger, 11 uA, drawn 5 and 6 beside N0

* ---- second ratio ------------------------------------------------------------
* L = 2 um: 1.1% of spread, and N1 keeps 0.39 V of drain at ss_cold.
* Fingers of 4 um, 3 and 64 (the 64:3 ratio of 6:128 in the fewest fingers):
* extracted, each finger is a device of its own, and 4 um at L = 2 um is a
* bin (pshort_model.20) whose parameters pass their check at tt, ss and ff
* from -40 to 85 C.
XP0   PG   PG   VDD  VDD  sky130_fd_pr__pfet_01v8  l=2     w=12   nf=3
+     ad=3.48   as=3.48   pd=25.74  ps=25.74                  $ 3 fingers among P1's
XP1   PS   PG   VDD  VDD  sky130_fd_pr__pfet_01v8  l=2     w=256  nf=64
+     ad=74.24  as=74.24  pd=549.12 ps=549.12                 $ 64 fingers, 235 uA
XPEN  VB   ENB  PS   VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=4    nf=2
+     ad=0.58   as=1.16   pd=4.58   ps=9.16                   $ output switch

* ---- replica of M1 -----------------------------------------------------------
* M1 carries 25.5 times the replica's current, not 30 times, because its
* drain sits 0.12 V lower (drain-induced barrier lowering). The second ratio
* is sized for that.
XNR   VB   VB   VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=10   nf=2
+     ad=1.45   as=2.9    pd=10.58  ps=21.16                  $ 2 of M1's 60 fingers

* ---- enable ------------------------------------------------------------------
XNPD  VB   ENB  VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=1    nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58                   $ holds M1 off
XPI   ENB  EN   VDD  VDD  sky130_fd_pr__pfet_01v8  l=0.15  w=1    nf=1
+     ad=0.29   as=0.29   pd=2.58   ps=2.58
XNI   ENB  EN   VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=0.5  nf=1
+     ad=0.145  as=0.145  pd=1.58   ps=1.58

.ends biasmirror
