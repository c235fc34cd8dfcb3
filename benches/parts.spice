* ==============================================================================
* parts.spice: bench parts shared by every Toplark bench
* ==============================================================================
* The sources themselves stay in each deck, so that they follow {vdd}.

* ---- supply impedance --------------------------------------------------------
* VSRC is the ideal source's node, VDD the chip's pad.
.subckt bench_supply VSRC VDD VSS
Rsup  VSRC n1   0.5
Lsup  n1   VDD  0.3n
Cdec  VDD  VSS  50p
.ends bench_supply

* ---- reference current ---------------------------------------------------------
* 1 uA into OUT, with the generator's output resistance and pin capacitance.
.subckt bench_iref OUT VSS
Iref  VSS OUT  dc 1u
Rout  OUT VSS  200meg
Cout  OUT VSS  0.1p
.ends bench_iref

* ---- comparator levels ----------------------------------------------------------
* VL and VH each through 1 kohm.
.subckt bench_levels VL VH VSS
Vvl   nl  VSS  dc 0.9
Rvl   nl  VL   1k
Vvh   nh  VSS  dc 1.3
Rvh   nh  VH   1k
.ends bench_levels

* ---- RF source -----------------------------------------------------------------------
* 50 ohm from the EMF, with the noise of 50 ohm at 290 K whatever the corner's
* temperature. ngspice takes a resistor's instance temp as an offset from the
* circuit's, so the resistor is noiseless and a 50 ohm one's open-circuit noise,
* scaled to 290 K, is added in series. Connect EMF to `Vemf emf 0 dc 0 ac 1`;
* NF = inoise^2 / (4 k 290 K 50 ohm) with inoise referred to Vemf.
.subckt bench_rfsource EMF RFIN VSS
Rsrc   EMF   mid   50  noisy=0
Rnoise hot   VSS   50
Bnoise mid   RFIN  v=v(hot)*sqrt(290/(temper+273.15))
.ends bench_rfsource
