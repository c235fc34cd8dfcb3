* ==============================================================================
* biasmirror.sp: M1's current from the bias mirror alone, amplify mode
* ==============================================================================
.include benches/parts.spice
.include circuit/biasmirror.spice
.include circuit/lna.spice
.include circuit/coils.spice

* The mirror is the only drawn cell. Its load is the amplifier itself, from
* its schematic (circuit/lna.spice: Rb into M1's gate, M1 of 60 of the
* replica's fingers under its cascode, Rdeq), with Ld and Ls from the coils'
* model as in toplark.spice, and GX at VSS (Cdc blocks it at DC). M1's
* current is what the mirror is for: the replica's current times M1's finger
* ratio, with M1's own drain voltage under the cascode.

* ---- supplies ----------------------------------------------------------------
* The logic buffer has a supply of its own, so that VDD carries the mirror
* and M1 alone.
Vdd    vsrc    0       {vdd}
Xsup   vsrc    vdd     0       bench_supply
Vlog   lsrc    0       {vdd}
Xlsup  lsrc    vlog    0       bench_supply

* ---- reference current and enable ----------------------------------------------
Xiref  iin     0       bench_iref
Ven    en_in   0       {vdd}
Xbufen en_in   0       0       vlog    vlog    amp_en  sky130_fd_sc_hd__buf_2

* ---- block under test -------------------------------------------------------------
Xbias  iin     vb      amp_en  vdd     0       biasmirror

* ---- the amplifier as load --------------------------------------------------------
* Vm1 sits in M1's source lead, so it reads M1's current whatever share of it
* Rdeq carries.
Xlna   0       s_m     out     vb      vdd     0       lna
Vm1    s_m     s       dc 0
XLs    s       0       coils   l=0.34n
XLd    vdd     out     coils   l=2n

.control
set num_threads=1
option numdgt=10
op
let id_m1_ua  = i(Vm1) * 1e6
let mirror_ua = (-i(Vdd) - i(Vm1)) * 1e6
let vb_v      = v(vb)
let d1_v      = v(xlna.d1)
echo "id_m1_ua = $&id_m1_ua"
echo "mirror_ua = $&mirror_ua"
echo "vb_v = $&vb_v"
echo "d1_v = $&d1_v"
.endc
.end
