* ==============================================================================
* iip3.sp: two-tone IIP3 at the mixer input, code 16
* ==============================================================================
.include benches/parts.spice
.include benches/mixer_load.spice
.include circuit/coils.spice
.include circuit/core.spice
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

* ---- two tones, -30 dBm available each ---------------------------------------
* 20 mV peak EMF into 50 ohm is 1 uW available. The tones and their third-order
* products (3.97 and 4.03 GHz) are all multiples of 10 MHz, so a 100 ns window
* holds whole periods of each and the DFT bins are exact.
Vtone1 emf1    0       dc 0  sin(0 20m 3.99e9)
Vtone2 emf     emf1    dc 0  sin(0 20m 4.01e9)
Xsrc   emf     rfin    0     bench_rfsource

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
Xcore  gx      s       out     vb      0       0       b0      b1      b2      b3      b4
+      vdd     0       core
Xbias  dump    vb      amp_en  vdd     0       biasmirror
Xwire  rfin    gx      s       out     dump    0       0       0       0       0       wires
Xmix   out     gate    vmix    0       mixer_load

.control
set num_threads=1
save v(gate)

* ---- 20 ns to settle, then one 100 ns window ---------------------------------
tran 5p 120n 20n 5p
linearize v(gate)
let t = time - 20e-9
let v = v(gate)

* ---- Hann-windowed DFT at the four bins --------------------------------------
* The window keeps the slow settling of the gate bias out of the bins two steps
* away from each tone, where the products fall. Its coherent gain of 1/2 is
* taken out by the factor of 4.
let w  = 0.5 * (1 - cos(2 * pi * t / 100e-9))
let a1 = 4 * sqrt(mean(v * w * cos(2 * pi * 3.99e9 * t))^2 + mean(v * w * sin(2 * pi * 3.99e9 * t))^2)
let a2 = 4 * sqrt(mean(v * w * cos(2 * pi * 4.01e9 * t))^2 + mean(v * w * sin(2 * pi * 4.01e9 * t))^2)
let a3 = 4 * sqrt(mean(v * w * cos(2 * pi * 3.97e9 * t))^2 + mean(v * w * sin(2 * pi * 3.97e9 * t))^2)
let a4 = 4 * sqrt(mean(v * w * cos(2 * pi * 4.03e9 * t))^2 + mean(v * w * sin(2 * pi * 4.03e9 * t))^2)
let fund_db  = 10 * log10(a1 * a2)
let im3_db   = 10 * log10(a3 * a4)
let iip3_dbm = -30 + (fund_db - im3_db) / 2
echo "fund_db = $&fund_db"
echo "im3_db = $&im3_db"
echo "iip3_dbm = $&iip3_dbm"
.endc
.end
