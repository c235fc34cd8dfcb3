* ==============================================================================
* timer.spice: ramp timer steering, select and reset switches
* ==============================================================================
* Every switch that passes 0.9 V to 1.35 V is a transmission gate, because an
* nfet alone stops near 0.84 V at ss_cold. The gates' pfets are low-threshold:
* with pfet_01v8 a gate of this size is 256 kohm at 0.9 V and 4 Mohm at 1.0 V
* at ss_cold, and the comparator's input charge then offsets RAMP and VREF by
* a millivolt at the 0.9 V crossing. Devices on TMIM and TMOS have L = 0.5 um
* or more to keep their leakage off the held caps.
.subckt timer IREF TMIM TMOS RAMP VL VH VREF DUMP STM STS RST SELS REFH HOLD VDD VSS

* ---- hold in amplify mode ------------------------------------------------------
* HOLD high forces the internal STMI and STSI low and RSTI high, so IREF stays
* on the dump and both references stay at VSS whatever the logic drives.
XIhn   HOLDB HOLD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIhp   HOLDB HOLD  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* STMI = STM and not HOLD
XAmn1  STMN  STM   AMS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAmn2  AMS   HOLDB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAmp1  STMN  STM   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAmp2  STMN  HOLDB VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAmin  STMI  STMN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAmip  STMI  STMN  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* STSI = STS and not HOLD
XAsn1  STSN  STS   ASS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAsn2  ASS   HOLDB VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAsp1  STSN  STS   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAsp2  STSN  HOLDB VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XAsin  STSI  STSN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XAsip  STSI  STSN  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* RSTI = RST or HOLD
XOrn1  RSTN  RST   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOrn2  RSTN  HOLD  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOrp1  ORS   RST   VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XOrp2  RSTN  HOLD  ORS  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XOrin  RSTI  RSTN  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XOrip  RSTI  RSTN  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- local phases -------------------------------------------------------------
* The steering inverters have long gates, so the pfet half of a steering gate
* lets go after the dump gate has closed: IREF never floats.
XIsmn  STMB  STMI  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XIsmp  STMB  STMI  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XIssn  STSB  STSI  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42
XIssp  STSB  STSI  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.5  ad=0.244 as=0.244 pd=2.26 ps=2.26
XIsln  SELSB SELS  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIslp  SELSB SELS  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIrhn  REFHB REFH  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIrhp  REFHB REFH  VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* dump phase: high when neither STMI nor STSI
XNdn1  DMP   STMI  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdn2  DMP   STSI  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNdp1  NDMP  STMI  VDD  VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XNdp2  DMP   STSI  NDMP VDD  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XIdmn  DMPB  DMP   VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIdmp  DMPB  DMP   VDD  VDD  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* ---- steering: IREF to DUMP, TMIM or TMOS -------------------------------------
* 1 uA needs no width: these gates stay under 35 kohm from 0.8 V to 1.45 V at
* ss_cold.
XSdn   IREF  DMP   DUMP VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58  $ long, its leakage takes from the ramp
XSdp   IREF  DMPB  DUMP VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XSmn   IREF  STMI  TMIM VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XSmp   IREF  STMB  TMIM VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58
XSsn   IREF  STSI  TMOS VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XSsp   IREF  STSB  TMOS VDD  sky130_fd_pr__pfet_01v8_lvt w=2    l=0.5  ad=0.58  as=0.58  pd=4.58 ps=4.58

* ---- RAMP select: TMIM when SELS low -------------------------------------------
XRmn   TMIM  SELSB RAMP VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XRmp   TMIM  SELS  RAMP VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 17 kohm at 0.9 V, ss_cold
XRsn   TMOS  SELS  RAMP VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XRsp   TMOS  SELSB RAMP VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58

* ---- VREF select: VL when REFH low --------------------------------------------
XVln   VL    REFHB VREF VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XVlp   VL    REFH  VREF VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58
XVhn   VH    REFH  VREF VSS  sky130_fd_pr__nfet_01v8     w=1    l=0.5  ad=0.29  as=0.29  pd=2.58 ps=2.58
XVhp   VH    REFHB VREF VDD  sky130_fd_pr__pfet_01v8_lvt w=4    l=0.5  ad=1.16  as=1.16  pd=8.58 ps=8.58

* ---- resets to VSS ------------------------------------------------------------
XZm    TMIM  RSTI  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long and narrow for low leakage, 0.8 us to 10 mV
XZs    TMOS  RSTI  VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=1    ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends timer
