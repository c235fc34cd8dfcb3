* ==============================================================================
* lna.spice: cascode LNA with inductive degeneration
* ==============================================================================
* Lg (RFIN to GX), Ls (S to VSS) and Ld (VDD to OUT) are outside, in coils.
* Fingers share their drains, so with an even finger count every drain
* diffusion is inside and both outer ones are source (0.29 um diffusions).
* M2 is a sixth of M1, not half: at half width its drain junction alone was
* 4% of the tank, against 2.5% for every junction on OUT.
.subckt lna GX S OUT VB VDD VSS

* ---- input stage -------------------------------------------------------------
Xdc   GX   G    sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53  mult=209  m=209  $ 3.0 pF DC block, 209 units
Xrb   VB   G    VSS  sky130_fd_pr__res_high_po_0p35  l=20.5                $ 20 kohm, under 0.1 dB of NF
XM1   D1   G    S    VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=300  nf=60
+     ad=43.5   as=44.95  pd=317.4  ps=328.0                               $ 60 x 5 um, 5.5 mA, fT near 40 GHz

* ---- cascode -----------------------------------------------------------------
XM2   OUT  VDD  D1   VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=50   nf=10
+     ad=7.25   as=8.7    pd=52.9   ps=63.48                               $ 10 x 5 um, 11 fF of drain on OUT

* ---- load --------------------------------------------------------------------
Xdeq  VDD  OUT  VSS  sky130_fd_pr__res_high_po_1p41  l=2.2                 $ 785 ohm sets a 950 MHz band

.ends lna
