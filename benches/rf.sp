* ==============================================================================
* rf.sp: RF chain gain, match, noise, band and bank range
* ==============================================================================
.include benches/parts.spice
.include benches/mixer_load.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include circuit/bank.spice
.include circuit/biasmirror.spice
.include circuit/wires.spice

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
* Iprobe reads the admittance at OUT and the lone unit cell its own
* capacitance. Both stay silent until the tank run turns them on.
Iprobe 0       out     dc 0  ac 0
Vunit  unit    0       dc 0  ac 0
Xunit  unit    0       sky130_fd_pr__cap_mim_m3_1  w=2.53  l=2.53

.control
set num_threads=1
save v(rfin) v(gate) v(out) i(Vdd) i(Vunit) inoise_spectrum onoise_spectrum inoise_total onoise_total

* ---- operating point ---------------------------------------------------------
* Junctions on OUT at code 16: M2's drain and the drains of the four off
* switches, each counted in full. In series with its MIM an off drain counts
* a little less, so the share printed is an upper bound.
op
let id_m1_ua = @m.xlna.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let idd_ma   = -i(Vdd) * 1e3
let cj_ff    = ( @m.xlna.xm2.msky130_fd_pr__nfet_01v8[capbd] + @m.xbank.xs0.msky130_fd_pr__nfet_01v8[capbd] + @m.xbank.xs1.msky130_fd_pr__nfet_01v8[capbd] + @m.xbank.xs2.msky130_fd_pr__nfet_01v8[capbd] + @m.xbank.xs3.msky130_fd_pr__nfet_01v8[capbd] ) * 1e15
echo "id_m1_ua = $&id_m1_ua"
echo "idd_ma = $&idd_ma"
set cj_ff = "$&cj_ff"

* ---- gain, match and band at the code ----------------------------------------
* Gain is the mixer gate over half the EMF, and the peak is where its slope
* crosses zero.
ac lin 2201 1.5e9 7e9
let gdb   = db(2 * v(gate))
let slope = deriv(gdb)
meas ac gpk    max  gdb
meas ac fpk    when slope=0 fall=1
meas ac flo    when gdb=gpk-3 rise=1
meas ac fhi    when gdb=gpk-3 fall=1
meas ac g4     find gdb at=4e9
let s11db = db(2 * v(rfin) - 1)
meas ac s11    find s11db at=4e9
let f_peak_ghz = fpk / 1e9
let bw_3db_mhz = (fhi - flo) / 1e6
echo "f_peak_ghz = $&f_peak_ghz"
echo "gain_4g_db = $&g4"
echo "bw_3db_mhz = $&bw_3db_mhz"
echo "s11_4g_db = $&s11"

* ---- noise figure at 4 GHz ---------------------------------------------------
* Input-referred PSD at the EMF over 4kT0Rs, on the default solver.
noise v(gate) Vemf lin 3 3.99e9 4.01e9
setplot noise1
let nf_4g_db = 10 * log10(inoise_spectrum[1]^2 / (4 * 1.380649e-23 * 290 * 50))
echo "nf_4g_db = $&nf_4g_db"

* ---- tank capacitance and the unit cell --------------------------------------
* With the EMF off, 1 A into OUT gives the node's admittance. Taking out Ld's
* own branch (2 nH with Q 10) leaves the tank's capacitance.
alter @Vemf[acmag]   = 0
alter @Iprobe[acmag] = 1
alter @Vunit[acmag]  = 1
ac lin 1 4e9 4e9
let wld          = 2 * pi * 4e9 * 2e-9
let yout         = 1 / v(out) - 1 / (wld / 10 + j(wld))
let ctank_ff     = imag(yout) / (2 * pi * 4e9) * 1e15
let cunit_ff     = abs(imag(i(Vunit))) / (2 * pi * 4e9) * 1e15
let cj_share_pct = 100 * $cj_ff / ctank_ff
echo "ctank_ff = $&ctank_ff"
echo "cunit_ff = $&cunit_ff"
echo "cj_share_pct = $&cj_share_pct"

* ---- step at code 16 ---------------------------------------------------------
* Both peaks come from the same frequency grid.
alter @Vemf[acmag]   = 1
alter @Iprobe[acmag] = 0
alter @Vunit[acmag]  = 0
ac lin 1101 3e9 5.2e9
let slope = deriv(db(v(gate)))
meas ac fpk16  when slope=0 fall=1
set fpk16 = "$&fpk16"
alterparam code = 17
reset
ac lin 1101 3e9 5.2e9
let slope = deriv(db(v(gate)))
meas ac fpk17  when slope=0 fall=1
let step_pct = ($fpk16 - fpk17) / 4e9 * 100
echo "step_pct = $&step_pct"

* ---- range at codes 0 and 31 -------------------------------------------------
alterparam code = 0
reset
ac lin 1101 3e9 6.3e9
let slope = deriv(db(v(gate)))
meas ac fpk0   when slope=0 fall=1
let f_peak_c0_ghz = fpk0 / 1e9
echo "f_peak_c0_ghz = $&f_peak_c0_ghz"

alterparam code = 31
reset
ac lin 1101 2.5e9 5e9
let slope = deriv(db(v(gate)))
meas ac fpk31  when slope=0 fall=1
let f_peak_c31_ghz = fpk31 / 1e9
echo "f_peak_c31_ghz = $&f_peak_c31_ghz"
.endc
.end
