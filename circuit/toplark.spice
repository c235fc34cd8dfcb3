* ==============================================================================
* toplark.spice: self-tuning LNA, top level
* ==============================================================================
* The calibration logic and its output buffers sit outside: B0..B4, AMP_EN,
* STM, STS, RST, SELS, REFH and CMPEN arrive as logic levels, CMP leaves as one.
.subckt toplark RFIN OUT IREF VL VH CMP B0 B1 B2 B3 B4 AMP_EN STM STS RST SELS
+ REFH CMPEN VDD VSS

* ---- coils -------------------------------------------------------------------
XLg     RFIN  GX    coils  l=3.7n                $ resonates Cgs for the 50 ohm match
XLs     S     VSS   coils  l=0.34n               $ real part of Zin, gm Ls / Cgs
XLd     VDD   OUT   coils  l=2n                  $ tank, 0.79 pF at 4.0 GHz

* ---- amplifier and tank -----------------------------------------------------------
Xcore   GX S OUT VB TMIM TMOS B0 B1 B2 B3 B4 VDD VSS core
Xbias   DUMP VB AMP_EN VDD VSS                     biasmirror

* ---- calibration ------------------------------------------------------------------
* AMP_EN, the bias mirror's enable, also holds the timer on its dump and resets
Xtimer  IREF TMIM TMOS RAMP VL VH VREF DUMP STM STS RST SELS REFH AMP_EN VDD VSS timer
Xcmp    RAMP VREF CMP CMPEN VDD VSS                comparator

* ---- wire loads -----------------------------------------------------------------
Xwires  RFIN GX S OUT IREF TMIM TMOS RAMP VREF VSS wires

.ends toplark
