* ==============================================================================
* step.sp: extracted core, gain peak at every bank code
* ==============================================================================
.include benches/parts.spice
.include benches/mixer_load.spice
.include circuit/coils.spice
.include circuit/biasmirror.spice

.param code = 0

* ---- supplies ----------------------------------------------------------------
* The logic buffers and the mixer load have supplies of their own, so that VDD
* carries the core and the bias mirror alone.
Vdd    vsrc    0       {vdd}
Xsup   vsrc    vdd     0       bench_supply
Vlog   lsrc    0       {vdd}
Xlsup  lsrc    vlog    0       bench_supply
Vmix   vmix    0       {vdd}

* ---- 50 ohm source at 290 K --------------------------------------------------
Vemf   emf     0       dc 0  ac 1
Xsrc   emf     rfin    0     bench_rfsource

* ---- coils -------------------------------------------------------------------
XLg    rfin    gx      coils  l=3.7n
XLs    s       0       coils  l=0.34n
XLd    vdd     out     coils  l=2n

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
Xbias  dump    vb      amp_en  vdd     0       biasmirror

* ---- extracted core and its load ---------------------------------------------
* Both references sit at VSS, as the timer's reset holds them in amplify mode.
Xcore  gx  s  out  vb  0  0  b0  b1  b2  b3  b4  vdd  0   core
Xmix   out     gate    vmix    0       mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(gate)

* ---- every code --------------------------------------------------------------
* The counter lives in the const plot, where every analysis's plot can see it.
setplot const
let k = 0
while k < 32
  alterparam code = $&k
  reset
  ac lin 351 2.5e9 6e9
  set tag = $&k
  if k < 10
    wrdata code0{$tag}.txt v(gate)
  else
    wrdata code{$tag}.txt v(gate)
  end
  let const.k = const.k + 1
end
.endc
.end
