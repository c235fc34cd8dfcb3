* ==============================================================================
* iip3.sp: two-tone IIP3 at the mixer input, best-centring code
* ==============================================================================
.include benches/parts.spice
.include benches/mixer_load.spice
.include circuit/coils.spice
.include circuit/core.spice
.include circuit/biasmirror.spice
.include circuit/wires.spice

.param lgate   = 3.7n
.param lsource = 0.34n
.param code    = 16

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
Vtone1 emf1    0       dc 0  ac 1  sin(0 20m 3.99e9)
Vtone2 emf     emf1    dc 0  sin(0 20m 4.01e9)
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

* ---- best-centring code -------------------------------------------------------
* As the trim bench takes it: one AC run a code on the trim sweep's grid, the
* gain peak refined by a parabola through the three points around the
* highest, and the code whose peak lies nearest 4.0 GHz, the lower on a tie.
* The counters live in the const plot, where every analysis's plot sees them.
setplot const
let k = 0
let best = -1
let best_dist = 1e30
while k < 32
  alterparam code = $&k
  reset
  ac lin 351 2.5e9 6e9
  let g = db(v(gate))
  let f = real(frequency)
  let n = length(g)
  let idx = vector(n)
  let top = floor(mean((g ge vecmax(g)) * idx) * n + 0.5)
  if top > 0 and top < n - 1
    let y0 = g[top - 1]
    let y1 = g[top]
    let y2 = g[top + 1]
    let curve = y0 + y2 - 2 * y1
    let f_peak = f[top]
    if curve < 0
      let f_peak = f[top] - (f[1] - f[0]) * (y2 - y0) / (2 * curve)
    end
    if abs(f_peak - 4e9) < const.best_dist
      let const.best_dist = abs(f_peak - 4e9)
      let const.best = const.k
    end
  else
    echo "iip3.sp: no gain peak inside the sweep at code $&const.k"
  end
  let const.k = const.k + 1
end
* A code with no peak, or no code at all, leaves iip3_dbm unprinted.
if const.best < 0
  quit 1
end
let code_used = const.best
echo "code_used = $&code_used"
alterparam code = $&code_used
reset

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
