* ==============================================================================
* rf.sp: RF chain on the schematic blocks, code 16
* ==============================================================================
.include benches/parts.spice
.include benches/mixer_load.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include circuit/bank.spice
.include circuit/biasmirror.spice
.include circuit/wires.spice

* A block bench on the schematic lna and bank, for what the extracted core
* cannot show by device name: the junctions on OUT, M1's and the mixer pair's
* currents. The core's own OUT wiring is not in it.
.param code    = 16
.param lgate   = 3.7n
.param lsource = 0.34n

* ---- supplies ----------------------------------------------------------------
* The logic buffers and the mixer load have supplies of their own, so that VDD
* carries the LNA, the bank and the bias mirror alone.
Vdd    vsrc    0       {vdd}
Xsup   vsrc    vdd     0       bench_supply
Vlog   lsrc    0       {vdd}
Xlsup  lsrc    vlog    0       bench_supply
Vmix   vmix    0       {vdd}

* ---- 50 ohm source at 290 K --------------------------------------------------
Vemf   emf     0       dc 0  ac 1
Xsrc   emf     rfin    0     bench_rfsource

* ---- coils -------------------------------------------------------------------
Xlg    rfin    gx      coils  l={lgate}
Xls    s       0       coils  l={lsource}
Xld    vdd     out     coils  l=2n

* ---- bank code through buffers -----------------------------------------------
Vb0    b0_in   0       {vdd * (floor(code / 1)  - 2 * floor(code / 2))}
Vb1    b1_in   0       {vdd * (floor(code / 2)  - 2 * floor(code / 4))}
Vb2    b2_in   0       {vdd * (floor(code / 4)  - 2 * floor(code / 8))}
Vb3    b3_in   0       {vdd * (floor(code / 8)  - 2 * floor(code / 16))}
Vb4    b4_in   0       {vdd * (floor(code / 16) - 2 * floor(code / 32))}
Xbuf0  b0_in   0       0       vlog    vlog    b0      sky130_fd_sc_hd__buf_2
Xbuf1  b1_in   0       0       vlog    vlog    b1      sky130_fd_sc_hd__buf_2
Xbuf2  b2_in   0       0       vlog    vlog    b2      sky130_fd_sc_hd__buf_2
Xbuf3  b3_in   0       0       vlog    vlog    b3      sky130_fd_sc_hd__buf_2
Xbuf4  b4_in   0       0       vlog    vlog    b4      sky130_fd_sc_hd__buf_2

* ---- bias in amplify mode ----------------------------------------------------
Ven    en_in   0       {vdd}
Xbufen en_in   0       0       vlog    vlog    amp_en  sky130_fd_sc_hd__buf_2
Xiref  dump    0       bench_iref

* ---- RF chain ----------------------------------------------------------------
Xlna   gx      s       out     vb      vdd     0       lna
Xbank  out     b0      b1      b2      b3      b4      vdd     0       bank
Xbias  dump    vb      amp_en  vdd     0       biasmirror
Xwire  rfin    gx      s       out     dump    0       0       0       0       0       wires
Xmix   out     gate    vmix    0       mixer_load

* ---- probes ------------------------------------------------------------------
* Iprobe reads the admittance at OUT and the lone unit cell (the bank's) its
* own capacitance. Both stay silent until the tank run turns them on.
Iprobe 0       out     dc 0  ac 0
Vunit  unit    0       dc 0  ac 0
Xunit  unit    0       sky130_fd_pr__cap_mim_m3_1  w=2.65  l=2.65

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* ---- operating point ---------------------------------------------------------
op
let id_m1_ua       = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let idd_ma         = -i(Vdd) * 1e3
let i_pair_ua      = @m.xmix.xmp.msky130_fd_pr__nfet_01v8[id] * 1e6
let tail_margin_mv = (v(xmix.tail) - @m.xmix.xmt.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
echo "id_m1_ua = $&id_m1_ua"
echo "idd_ma = $&idd_ma"
echo "i_pair_ua = $&i_pair_ua"
echo "tail_margin_mv = $&tail_margin_mv"

* ---- gain, match and band at the code ----------------------------------------
ac lin 1101 1.5e9 7e9
wrdata ac.txt v(gate) v(rfin) v(emf)

* ---- noise at 4 GHz ----------------------------------------------------------
* The default solver: KLU breaks .noise.
noise v(gate) Vemf lin 3 3.99e9 4.01e9
setplot noise1
wrdata noise.txt inoise_spectrum

* ---- tank at code 16 ----------------------------------------------------------
* With the EMF off, 1 A into OUT gives the node's admittance. At code 16 bit 0
* is off, so its one slice stands for every off slice: D carries its switch's
* and its pull-up's drains. The junctions and the fixed MIM are read from the
* operating point of that run. The code sweep is the trim bench's and the
* core step bench's, on the extracted core.
alter @Vemf[acmag]   = 0
alter @Iprobe[acmag] = 1
alter @Vunit[acmag]  = 1
ac lin 1 4e9 4e9
let vslice   = v(xbank.x0_0.d)
let cj_out   = @m.xlna.xm2.msky130_fd_pr__nfet_01v8[capbd]
let cj_slice = @m.xbank.x0_0.xs.msky130_fd_pr__nfet_01v8[capbd]
let cj_pull  = @m.xbank.x0_0.xp.msky130_fd_pr__pfet_01v8[capbd]
let c_fixed  = @c.xbank.xfixed.c1[capacitance]
let n_on     = 16
let n_off    = 15
wrdata tank.txt v(out) vslice i(Vunit) cj_out cj_slice cj_pull n_on n_off c_fixed
.endc
.end
