* ==============================================================================
* wires.spice: estimated wire loads of the Toplark top level
* ==============================================================================
* Plain capacitors: they stand for routing, not for devices, and are kept out of
* the leaf cells so that each leaf stays clean against its own layout.
.subckt wires RFIN GX S OUT IREF TMIM TMOS RAMP VREF VSS
* rf path
Crfin  RFIN  VSS  30f     $ pad ring to Lg
Cgx    GX    VSS  8f      $ Lg to the core edge
Cs     S     VSS  8f      $ M1 source to Ls
Cout   OUT   VSS  10f     $ core edge to Ld and the mixer tap; the core's own is extracted
* timer
Ciref  IREF  VSS  20f     $ pin to steering switches
Ctmim  TMIM  VSS  15f
Ctmos  TMOS  VSS  15f
Cramp  RAMP  VSS  10f
Cvref  VREF  VSS  10f
.ends wires
