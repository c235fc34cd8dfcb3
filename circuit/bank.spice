* ==============================================================================
* bank.spice: 5-bit binary MIM bank with nfet switches
* ==============================================================================
* Every capacitor on OUT is the project's MIM unit (w = l = 2.53 um), and each
* bank unit is its own instance so that the branches mismatch as drawn. An off
* switch has its drain pulled to VDD, which keeps its junction reverse-biased
* and smallest. The pull-up is kept short because its poly-to-substrate
* capacitance on the drain shrinks the step, so an on branch draws 60 uA.
.subckt bank OUT B0 B1 B2 B3 B4 VDD VSS

* ---- bit 0: 1 unit -----------------------------------------------------------
Xunit0_0  OUT  D0  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
XS0       D0   B0  VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=1.8  nf=2
+         ad=0.261  as=0.522  pd=2.38  ps=4.76   $ branch Q near 7.5 at 4 GHz
XR0       VDD  D0  VSS  sky130_fd_pr__res_high_po_0p35  l=31.3          $ 30 kohm pull-up

* ---- bit 1: 2 units ----------------------------------------------------------
Xunit1_0  OUT  D1  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit1_1  OUT  D1  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
XS1       D1   B1  VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=3.6  nf=2
+         ad=0.522  as=1.044  pd=4.18  ps=8.36   $ branch Q near 7.5 at 4 GHz
XR1       VDD  D1  VSS  sky130_fd_pr__res_high_po_0p35  l=31.3          $ 30 kohm pull-up

* ---- bit 2: 4 units ----------------------------------------------------------
Xunit2_0  OUT  D2  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit2_1  OUT  D2  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit2_2  OUT  D2  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit2_3  OUT  D2  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
XS2       D2   B2  VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=7.2  nf=4
+         ad=1.044  as=1.566  pd=8.36  ps=12.54   $ branch Q near 7.5 at 4 GHz
XR2       VDD  D2  VSS  sky130_fd_pr__res_high_po_0p35  l=31.3          $ 30 kohm pull-up

* ---- bit 3: 8 units ----------------------------------------------------------
Xunit3_0  OUT  D3  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit3_1  OUT  D3  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit3_2  OUT  D3  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit3_3  OUT  D3  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit3_4  OUT  D3  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit3_5  OUT  D3  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit3_6  OUT  D3  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit3_7  OUT  D3  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
XS3       D3   B3  VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=14.4  nf=8
+         ad=2.088  as=2.61  pd=16.72  ps=20.9   $ branch Q near 7.5 at 4 GHz
XR3       VDD  D3  VSS  sky130_fd_pr__res_high_po_0p35  l=31.3          $ 30 kohm pull-up

* ---- bit 4: 16 units ---------------------------------------------------------
Xunit4_0  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_1  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_2  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_3  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_4  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_5  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_6  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_7  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_8  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_9  OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_10 OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_11 OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_12 OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_13 OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_14 OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
Xunit4_15 OUT  D4  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53
XS4       D4   B4  VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=28.8  nf=16
+         ad=4.176  as=4.698  pd=33.44  ps=37.62   $ branch Q near 7.5 at 4 GHz
XR4       VDD  D4  VSS  sky130_fd_pr__res_high_po_0p35  l=31.3          $ 30 kohm pull-up

* ---- fixed part --------------------------------------------------------------
Xfixed    OUT  VSS  sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53  mult=31  m=31  $ code 16 on 4.0 GHz

.ends bank
