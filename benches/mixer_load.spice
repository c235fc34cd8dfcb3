* ==============================================================================
* mixer_load.spice: mixer input pair loading the LNA output
* ==============================================================================
* The down-conversion mixer's input pair as the LNA sees it. The 0.8 V gate
* bias and the tail reference are bench sources. GATE is the driven gate, where
* the gain is taken.
.subckt mixer_load IN GATE VDD VSS

* ---- coupling and bias -------------------------------------------------------
Xcc     IN     GATE   sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66     $ 0.5 pF
Vbias   bias   VSS    dc 0.8
Xrbp    bias   GATE   VSS  sky130_fd_pr__res_high_po_0p35  l=20.5      $ 20 kohm
Xrbn    bias   GATEN  VSS  sky130_fd_pr__res_high_po_0p35  l=20.5      $ 20 kohm, other side

* ---- input pair --------------------------------------------------------------
XMP     VDD  GATE   TAIL  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20  nf=4
+       ad=2.9  as=4.35  pd=21.16  ps=31.74
XMN     VDD  GATEN  TAIL  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20  nf=4
+       ad=2.9  as=4.35  pd=21.16  ps=31.74

* ---- 1 mA tail ---------------------------------------------------------------
Iref    VDD    TREF   dc 100u
XMR     TREF   TREF   VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.5  w=4   nf=2
+       ad=0.58  as=1.16  pd=4.58  ps=9.16
XMT     TAIL   TREF   VSS  VSS  sky130_fd_pr__nfet_01v8  l=0.5  w=40  nf=20
+       ad=5.8  as=6.38  pd=45.8  ps=50.38
.ends mixer_load
