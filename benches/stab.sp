* ==============================================================================
* stab.sp: LNA two-port stability at three codes, and a kick
* ==============================================================================
.include benches/parts.spice
.include benches/mixer_load.spice
.include circuit/coils.spice
.include circuit/core.spice
.include circuit/biasmirror.spice
.include circuit/wires.spice

.param code    = 0
.param lgate   = 3.7n
.param lsource = 0.34n

* ---- supplies ----------------------------------------------------------------
Vdd    vsrc    0       {vdd}
Xsup   vsrc    vdd     0       bench_supply
Vlog   lsrc    0       {vdd}
Xlsup  lsrc    vlog    0       bench_supply
Vmix   vmix    0       {vdd}

* ---- ports -------------------------------------------------------------------
* Port 2 sits on the mixer gate and carries that gate's 1.2 V bias, so that
* the pair stays on behind the port's 50 ohm.
V1     rfin    0       dc 0    ac 1  portnum 1  z0 50
V2     gate    0       dc 1.2  ac 0  portnum 2  z0 50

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
* Both references sit at VSS in amplify mode, where the timer holds them reset.
Xbufen vlog    0       0       vlog    vlog    amp_en  sky130_fd_sc_hd__buf_2
Xiref  dump    0       bench_iref

* ---- RF chain ----------------------------------------------------------------
Xcore  gx      s       out     vb      0       0       b0      b1      b2      b3      b4
+      vdd     0       core
Xbias  dump    vb      amp_en  vdd     0       biasmirror
Xwire  rfin    gx      s       out     dump    0       0       0       0       0       wires
Xmix   out     gate    vmix    0       mixer_load

* ---- kick --------------------------------------------------------------------
* 60 fC into OUT in 60 ps, about 75 mV on the tank; silent in the two-port runs.
Ikick  0       out     dc 0  pulse(0 1m 2n 20p 20p 40p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* ---- two-port at codes 0, 16 and 31 ------------------------------------------
sp lin 800 0.1e9 20e9
wrdata sp00.txt s_1_1 s_1_2 s_2_1 s_2_2
alterparam code = 16
reset
sp lin 800 0.1e9 20e9
wrdata sp16.txt s_1_1 s_1_2 s_2_1 s_2_2
alterparam code = 31
reset
sp lin 800 0.1e9 20e9
wrdata sp31.txt s_1_1 s_1_2 s_2_1 s_2_2

* ---- kick at code 16 with the gate port lifted -------------------------------
* A port stays a source behind z0 in a transient; 1 Tohm takes port 2 off the
* gate, which then keeps its bias through the mixer's own 20 kohm.
alterparam code = 16
reset
alter @V2[z0] = 1e12
tran 2p 14n 0 2p
wrdata kick.txt v(out)
.endc
.end
