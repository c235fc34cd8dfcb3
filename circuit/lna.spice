* ==============================================================================
* lna.spice: cascode LNA with inductive degeneration
* ==============================================================================
* Lg (RFIN to GX), Ls (S to VSS) and Ld (VDD to OUT) are outside, in coils.
* Fingers share their drains, so with an even finger count every drain
* diffusion is inside and both outer ones are source (0.29 um diffusions).
.subckt lna GX S OUT VB VDD VSS

* ---- input stage -------------------------------------------------------------
Xdc   GX   G    sky130_fd_pr__cap_mim_m3_1  w=2.65  l=2.65  mult=191  m=191  $ 3.0 pF DC block, the bank's unit
Xrb   VB   G    VSS  sky130_fd_pr__res_high_po_0p35  l=20.5                $ 20 kohm, under 0.1 dB of NF
XM1   D1   G    S    VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=300  nf=60
+     ad=43.5   as=44.95  pd=317.4  ps=328.0                               $ 60 x 5 um, 5.5 mA, fT near 40 GHz

* ---- cascode -----------------------------------------------------------------
* At L = 0.15 um the cascode's gds let OUT see D1's 200 fF through a gm ro of
* 7 to 18, which moved with the corner by 20 fF; at 0.25 um what OUT sees of
* D1 moves by about a femtofarad. The drain junction is the largest part of
* OUT that tracks neither count: 50 um instead of 60 takes 2.6 fF off the
* junctions at ss_hot for 0.7 dB of gain.
XM2   OUT  VDD  D1   VSS  sky130_fd_pr__nfet_01v8  l=0.25  w=50   nf=10
+     ad=7.25   as=8.7    pd=52.9   ps=63.48                               $ 10 x 5 um, M1's drain near 0.46 V

* ---- load --------------------------------------------------------------------
Xdeq  VDD  OUT  VSS  sky130_fd_pr__res_high_po_1p41  l=2.2                 $ 785 ohm, a band of 800 to 970 MHz

.ends lna
