* ==============================================================================
* wires.spice: estimated wire loads of the Toplark top level
* ==============================================================================
* Plain capacitors for the routing between the blocks, not for devices: every
* block is drawn and extracted with its own wiring, so only the wires that
* join them (and the RF pins' routes to the core) are estimated here, until
* one top cell places the blocks with their straps.
.subckt wires RFIN GX S OUT IREF TMIM TMOS RAMP VREF VSS
* rf path
Crfin  RFIN  VSS  30f     $ pad ring to Lg
Cgx    GX    VSS  8f      $ Lg to the core edge
Cs     S     VSS  8f      $ M1 source to Ls
Cout   OUT   VSS  10f     $ core edge to Ld and the mixer tap; the core's own is extracted
* calibration: the routes between the blocks, placed side by side; each
* block's own wiring is in its extracted netlist (about 12 fF on IREF, 9 fF
* on each of TMIM and TMOS, 11 fF on RAMP and 8 fF on VREF in the timer)
Ciref  IREF  VSS  8f      $ pin to the timer's edge
Ctmim  TMIM  VSS  6f      $ the core's reference to the timer, about 60 um
Ctmos  TMOS  VSS  6f      $ the same length as TMIM's, so the two stay alike
Cramp  RAMP  VSS  3f      $ the timer to the comparator beside it
Cvref  VREF  VSS  3f
.ends wires
