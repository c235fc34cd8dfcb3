* ==============================================================================
* bank.spice: 5-bit binary MIM bank of identical slices
* ==============================================================================
* Every capacitor on OUT is the project's MIM unit (w = l = 2.65 um). Bit k
* switches 2^k identical slices, each its own instance so that they mismatch
* as drawn, and no part is shared between slices, so every code step is one
* slice's worth at every code.

* ---- one slice ---------------------------------------------------------------
* An off slice holds D at VDD, which keeps its switch junction reverse-biased
* and smallest, and an on slice draws no current through its pull-up. The
* pull-up is a long pfet: at L = 0.15 um its 7.5 kohm sat near the 2.5 kohm
* of D's capacitance at 4 GHz and loaded OUT with 13 kohm per off slice.
.subckt bank_slice OUT BIT VDD VSS
XC    OUT  D    sky130_fd_pr__cap_mim_m3_1  w=2.65  l=2.65                 $ 15.7 fF unit
XS    D    BIT  VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=2.5   nf=2
+     ad=0.3625 as=0.725  pd=3.08   ps=6.16                                 $ Q near 8 on, small drain off
XP    D    BIT  VDD  VDD  sky130_fd_pr__pfet_01v8  l=1     w=0.42  nf=1
+     ad=0.1218 as=0.1218 pd=1.42   ps=1.42                                 $ pull-up, on with the bit low
.ends bank_slice

.subckt bank OUT B0 B1 B2 B3 B4 VDD VSS

* ---- bit 0: 1 slice ----------------------------------------------------------
X0_0  OUT  B0  VDD  VSS  bank_slice

* ---- bit 1: 2 slices ---------------------------------------------------------
X1_0  OUT  B1  VDD  VSS  bank_slice
X1_1  OUT  B1  VDD  VSS  bank_slice

* ---- bit 2: 4 slices ---------------------------------------------------------
X2_0  OUT  B2  VDD  VSS  bank_slice
X2_1  OUT  B2  VDD  VSS  bank_slice
X2_2  OUT  B2  VDD  VSS  bank_slice
X2_3  OUT  B2  VDD  VSS  bank_slice

* ---- bit 3: 8 slices ---------------------------------------------------------
X3_0  OUT  B3  VDD  VSS  bank_slice
X3_1  OUT  B3  VDD  VSS  bank_slice
X3_2  OUT  B3  VDD  VSS  bank_slice
X3_3  OUT  B3  VDD  VSS  bank_slice
X3_4  OUT  B3  VDD  VSS  bank_slice
X3_5  OUT  B3  VDD  VSS  bank_slice
X3_6  OUT  B3  VDD  VSS  bank_slice
X3_7  OUT  B3  VDD  VSS  bank_slice

* ---- bit 4: 16 slices --------------------------------------------------------
X4_0  OUT  B4  VDD  VSS  bank_slice
X4_1  OUT  B4  VDD  VSS  bank_slice
X4_2  OUT  B4  VDD  VSS  bank_slice
X4_3  OUT  B4  VDD  VSS  bank_slice
X4_4  OUT  B4  VDD  VSS  bank_slice
X4_5  OUT  B4  VDD  VSS  bank_slice
X4_6  OUT  B4  VDD  VSS  bank_slice
X4_7  OUT  B4  VDD  VSS  bank_slice
X4_8  OUT  B4  VDD  VSS  bank_slice
X4_9  OUT  B4  VDD  VSS  bank_slice
X4_10 OUT  B4  VDD  VSS  bank_slice
X4_11 OUT  B4  VDD  VSS  bank_slice
X4_12 OUT  B4  VDD  VSS  bank_slice
X4_13 OUT  B4  VDD  VSS  bank_slice
X4_14 OUT  B4  VDD  VSS  bank_slice
X4_15 OUT  B4  VDD  VSS  bank_slice

* ---- bit-line decoupling ------------------------------------------------------
* Each off slice's drain swings with OUT and couples into its bit line through
* the switch's overlap, and the line's buffer has a few hundred ohms, so a line
* with 16 slices rose 16 times as much as bit 0's and the carry steps came out
* large. A gate capacitor to VDD on each line, 50 fF per slice, holds the lines
* alike.
XG0   VDD  B0   VDD  VDD  sky130_fd_pr__pfet_01v8  l=3  w=2   nf=1
+     ad=0.58   as=0.58   pd=4.58   ps=4.58
XG1   VDD  B1   VDD  VDD  sky130_fd_pr__pfet_01v8  l=3  w=4   nf=2
+     ad=0.58   as=1.16   pd=4.58   ps=9.16
XG2   VDD  B2   VDD  VDD  sky130_fd_pr__pfet_01v8  l=3  w=8   nf=4
+     ad=1.16   as=1.74   pd=9.16   ps=13.74
XG3   VDD  B3   VDD  VDD  sky130_fd_pr__pfet_01v8  l=3  w=16  nf=8
+     ad=2.32   as=2.9    pd=18.32  ps=22.9
XG4   VDD  B4   VDD  VDD  sky130_fd_pr__pfet_01v8  l=3  w=32  nf=16
+     ad=4.64   as=5.22   pd=36.64  ps=41.22

* ---- fixed part --------------------------------------------------------------
* With the core extracted 25 units put code 12 on 4.0 GHz at typical on the
* core's step bench (k 11.9) and code 11 in the whole circuit (trim bench,
* k 11.15), code 0 1.8% above 4.12 GHz at ff_hot and code 31 2.1% under
* 3.88 GHz at ff_cold; one unit moves both ends by about 0.7%. The steps near
* code 0 are the largest (the input loop pulls the peak hardest there), so the
* 25th unit, by lowering code 0's peak, keeps the greatest step at the
* cap-high corners under 0.994%.
Xfixed OUT  VSS  sky130_fd_pr__cap_mim_m3_1  w=2.65  l=2.65  mult=25  m=25

.ends bank
