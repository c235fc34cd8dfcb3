* ==============================================================================
* biasmirror.sp: M1's current from the bias mirror alone, amplify mode
* ==============================================================================
.include benches/parts.spice
.include circuit/biasmirror.spice

* The mirror is the only project cell. Its load is the amplifier's bias path
* drawn from the kit as in lna.spice: Rb into M1's gate, M1 (60 fingers of
* 5 by 0.15 um, the replica's finger) under its cascode M2 (gate at VDD), the
* coils' series losses at DC (Ld 5 ohm from VDD, Ls 0.85 ohm to VSS). M1's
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

* ---- M1's bias path -----------------------------------------------------------
Xrb    vb      g       0       sky130_fd_pr__res_high_po_0p35  l=20.5
XM1    d1      g       s       0       sky130_fd_pr__nfet_01v8  l=0.15  w=300  nf=60
+      ad=43.5   as=44.95  pd=317.4  ps=328.0
XM2    out     vdd     d1      0       sky130_fd_pr__nfet_01v8  l=0.25  w=50   nf=10
+      ad=7.25   as=8.7    pd=52.9   ps=63.48
Rls    s       0       0.85
Rld    vdd_o   out     5.03
Vm1    vdd     vdd_o   dc 0

.control
set num_threads=1
option numdgt=10
op
let id_m1_ua  = i(Vm1) * 1e6
let mirror_ua = (-i(Vdd) - i(Vm1)) * 1e6
let vb_v      = v(vb)
let d1_v      = v(d1)
echo "id_m1_ua = $&id_m1_ua"
echo "mirror_ua = $&mirror_ua"
echo "vb_v = $&vb_v"
echo "d1_v = $&d1_v"
.endc
.end
