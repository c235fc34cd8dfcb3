* ==============================================================================
* mixer_load.spice: mixer input pair loading the LNA output
* ==============================================================================
* The down-conversion mixer's input pair as the LNA sees it. GATE is the
* driven gate, where the gain is taken. The gates sit at 1.2 V, not 0.8 V:
* at 0.8 V each device needs its whole Vgs at 0.5 mA, the tail is left 30 to
* 120 mV and falls into triode. At 1.2 V it keeps 0.1 V above its Vdsat at
* every corner.
.subckt mixer_load IN GATE VDD VSS

* ---- coupling and bias -------------------------------------------------------
Xcc     IN     GATE   sky130_fd_pr__cap_mim_m3_1  w=15.66  l=15.66     $ 0.5 pF
Vbias   bias   VSS    dc 1.2
Xrbp    bias   GATE   VSS  sky130_fd_pr__res_high_po_0p35  l=20.5      $ 20 kohm
Xrbn    bias   GATEN  VSS  sky130_fd_pr__res_high_po_0p35  l=20.5      $ 20 kohm, other side

* ---- input pair --------------------------------------------------------------
XMP     VDD  GATE   TAIL  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20   nf=4
+       ad=2.9    as=4.35   pd=21.16  ps=31.74
XMN     VDD  GATEN  TAIL  VSS  sky130_fd_pr__nfet_01v8  l=0.15  w=20   nf=4
+       ad=2.9    as=4.35   pd=21.16  ps=31.74

* ---- 1 mA tail ---------------------------------------------------------------
* Wide and long for a low Vdsat; the tail carries 10.5 times the reference
* because its drain sits near 0.35 V against the diode's 0.8 V.
Iref    VDD    TREF   dc 100u
XMR     TREF   TREF   VSS  VSS  sky130_fd_pr__nfet_01v8  l=1     w=16   nf=4
+       ad=2.32   as=3.48   pd=17.16  ps=25.74
XMT     TAIL   TREF   VSS  VSS  sky130_fd_pr__nfet_01v8  l=1     w=168  nf=42
+       ad=24.36  as=25.52  pd=180.18 ps=188.76
.ends mixer_load
