* calib_logic d_cosim test deck
* ==============================================================================
* cosim_calibration.spice: calib_logic over one calibration, ramp stand-in
* ==============================================================================
* Test deck. @PDK_ROOT@, @PROJECT@, @CMIM@ and @CMOS@ are filled in by
* tests/test_cosim.py. The ramps and the comparator are ideal stand-ins,
* used in this test only.

.param vdd=1.8
.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "@PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "@PROJECT@/benches/calib_logic.spice"

* ---- supply, clock and controls ----------------------------------------------
Vdd    vdd   0  {vdd}
* the logic's clock in the event domain, as the trim bench's: 50 MHz, first
* rising edge at 10.1 ns, through 10 ps of buffer
Aosc   0       clk_osc  clock_osc
Aclk   clk_osc clk      clock_delay
.model clock_osc d_osc (cntl_array=[-1 1] freq_array=[50meg 50meg] duty_cycle=0.5
+                       init_phase=-1.8)
.model clock_delay d_buffer (rise_delay=10p fall_delay=10p)
Vrstn  rstn  0  pwl(0 0 203n 0 203.2n {vdd})
Vcal   cal   0  {vdd}

Xlogic clk rstn cal cmp code0 code1 code2 code3 code4 amp_en stm sts rst sels refh
+      cmpen done err vdd 0 calib_logic

* ---- ramp stand-in --------------------------------------------------------------
* 1 uA into each cap while it is steered, reset through 1 kohm
Cmim    tmim  0  @CMIM@
Cmos    tmos  0  @CMOS@
Rmim    tmim  0  1t
Rmos    tmos  0  1t
Bmim    0     tmim  i = 0.5u * (1 + tanh((v(stm) - {vdd/2}) / 0.05))
Bmos    0     tmos  i = 0.5u * (1 + tanh((v(sts) - {vdd/2}) / 0.05))
Bmim_reset tmim 0   i = v(tmim) / 1k * 0.5 * (1 + tanh((v(rst) - {vdd/2}) / 0.05))
Bmos_reset tmos 0   i = v(tmos) / 1k * 0.5 * (1 + tanh((v(rst) - {vdd/2}) / 0.05))

* RAMP select, VREF select and comparator
Bramp   ramp  0  v = v(tmim) + (v(tmos) - v(tmim)) * 0.5 * (1 + tanh((v(sels) - {vdd/2}) / 0.05))
Bvref   vref  0  v = 0.9 + 0.4 * 0.5 * (1 + tanh((v(refh) - {vdd/2}) / 0.05))
Bcmp    cmp   0  v = {vdd} * 0.5 * (1 + tanh((v(ramp) - v(vref)) / 2m))
+                      * 0.5 * (1 + tanh((v(cmpen) - {vdd/2}) / 0.05))

.control
set num_threads=1
save code0 code1 code2 code3 code4 done err amp_en ramp cmp
tran 0.2n 30u 0 2n
meas tran code0_v  find v(code0)  at=29.9u
meas tran code1_v  find v(code1)  at=29.9u
meas tran code2_v  find v(code2)  at=29.9u
meas tran code3_v  find v(code3)  at=29.9u
meas tran code4_v  find v(code4)  at=29.9u
meas tran done_v   find v(done)   at=29.9u
meas tran err_v    find v(err)    at=29.9u
meas tran amp_en_v find v(amp_en) at=29.9u
meas tran done_time when v(done)=0.9 rise=1
meas tran mim_start when v(cmp)=0.9 rise=1
meas tran mim_stop  when v(cmp)=0.9 rise=2
meas tran mos_start when v(cmp)=0.9 rise=3
meas tran mos_stop  when v(cmp)=0.9 rise=4
echo "cosim_done = $&done_v"
echo "cosim_err = $&err_v"
echo "cosim_amp_en = $&amp_en_v"
echo "cosim_code0 = $&code0_v"
echo "cosim_code1 = $&code1_v"
echo "cosim_code2 = $&code2_v"
echo "cosim_code3 = $&code3_v"
echo "cosim_code4 = $&code4_v"
echo "cosim_done_time = $&done_time"
echo "cosim_mim_start = $&mim_start"
echo "cosim_mim_stop = $&mim_stop"
echo "cosim_mos_start = $&mos_start"
echo "cosim_mos_stop = $&mos_stop"
quit
.endc
.end
