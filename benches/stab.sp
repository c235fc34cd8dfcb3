* ==============================================================================
* stab.sp: LNA two-port stability factor, 0.1 to 20 GHz
* ==============================================================================
.include benches/parts.spice
.include benches/mixer_load.spice
.include circuit/coils.spice
.include circuit/lna.spice
.include circuit/bank.spice
.include circuit/biasmirror.spice
.include circuit/wires.spice

.param lgate   = 3.7n
.param lsource = 0.34n

* ---- supplies ----------------------------------------------------------------
Vdd    vsrc    0       {vdd}
Xsup   vsrc    vdd     0       bench_supply
Vlog   lsrc    0       {vdd}
Xlsup  lsrc    vlog    0       bench_supply
Vmix   vmix    0       {vdd}

* ---- ports -------------------------------------------------------------------
* Port 2 sits on the mixer gate and carries that gate's 0.8 V bias, so that the
* pair stays on behind the port's 50 ohm.
V1     rfin    0       dc 0    ac 1  portnum 1  z0 50
V2     gate    0       dc 0.8  ac 0  portnum 2  z0 50

* ---- coils -------------------------------------------------------------------
Xlg    rfin    gx      coils  l={lgate}
Xls    s       0       coils  l={lsource}
Xld    vdd     out     coils  l=2n

* ---- code 16 through buffers -------------------------------------------------
Xbuf0  0       0       0       vlog    vlog    b0      sky130_fd_sc_hd__buf_2
Xbuf1  0       0       0       vlog    vlog    b1      sky130_fd_sc_hd__buf_2
Xbuf2  0       0       0       vlog    vlog    b2      sky130_fd_sc_hd__buf_2
Xbuf3  0       0       0       vlog    vlog    b3      sky130_fd_sc_hd__buf_2
Xbuf4  vlog    0       0       vlog    vlog    b4      sky130_fd_sc_hd__buf_2

* ---- bias in amplify mode ----------------------------------------------------
Xbufen vlog    0       0       vlog    vlog    amp_en  sky130_fd_sc_hd__buf_2
Xiref  dump    0       bench_iref

* ---- RF chain ----------------------------------------------------------------
Xlna   gx      s       out     vb      vdd     0       lna
Xbank  out     b0      b1      b2      b3      b4      vdd     0       bank
Xbias  dump    vb      amp_en  vdd     0       biasmirror
Xwire  rfin    gx      s       out     dump    0       0       0       0       0       wires
Xmix   out     gate    vmix    0       mixer_load

.control
set num_threads=1

* ---- Edwards-Sinsky mu, least over the sweep ---------------------------------
sp lin 400 0.1e9 20e9
let det  = s_1_1 * s_2_2 - s_1_2 * s_2_1
let mu   = (1 - mag(s_1_1)^2) / (mag(s_2_2 - conj(s_1_1) * det) + mag(s_1_2 * s_2_1))
let mu_min = vecmin(real(mu))
echo "mu_min = $&mu_min"
.endc
.end
