* ==============================================================================
* core.spice: drawn core, LNA devices, bank and reference pair
* ==============================================================================
.include lna.spice
.include bank.spice
.include refpair.spice

.subckt core GX S OUT VB TMIM TMOS B0 B1 B2 B3 B4 VDD VSS
Xlna    GX S OUT VB VDD VSS                  lna
Xbank   OUT B0 B1 B2 B3 B4 VDD VSS           bank
Xref    TMIM TMOS VSS                        refpair
.ends core
