* ==============================================================================
* calib_logic.spice: calibration logic in d_cosim, cell buffers at its pins
* ==============================================================================
* The deck must also read sky130_fd_sc_hd.spice, and its run folder must hold
* a link named calib.vvp to build/rtl/calib.vvp (make logic). ngspice lowers
* the case of the path in sim_args, so the link keeps it short and lower case.
* CLK is an event-domain node: the deck drives it from a digital source (or
* from its own adc_bridge). No analog block reads the clock.
*
* output_delay: d_cosim runs Icarus once the analog step that holds a clock
* edge is accepted. An output due less than the delay after that edge makes it
* cut the step back to the edge, and when the solver then rejects the shorter
* step, Icarus is asked to go back in time ("time reversal", a void run). A
* delay longer than the deck's maximum step (4 ns) cuts no step. An adc_bridge
* clock puts each edge just after a time point, where 10p suffices.

.subckt calib_logic CLK RSTN CAL CMP CODE0 CODE1 CODE2 CODE3 CODE4 AMP_EN STM STS
+ RST SELS REFH CMPEN DONE ERR VDD VSS output_delay=4.01n

* ---- CMP input load --------------------------------------------------------
Xcmp_buffer  CMP VSS VSS VDD VDD cmp_buffered  sky130_fd_sc_hd__buf_2  $ the synchronizer's input cell

* ---- inputs to the event domain --------------------------------------------
* One threshold: with in_low below in_high a slow edge passes X, which Icarus
* takes as a second clock edge.
.model calib_adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                            rise_delay=10p fall_delay=10p)
Ainputs [RSTN CAL cmp_buffered] [rstn_d cal_d cmp_d] calib_adc

* ---- logic ---------------------------------------------------------------------
* Each connection list maps to one vector port of calib_cosim, first node MSB.
.model calib_rtl d_cosim (simulation="ivlng" lib_args=["libvvp"]
+                         sim_args=["./calib.vvp"] delay={output_delay})
Alogic [CLK rstn_d cal_d cmp_d]
+      [code0_d code1_d code2_d code3_d code4_d amp_en_d stm_d sts_d rst_d sels_d
+       refh_d cmpen_d done_d err_d] calib_rtl

* ---- outputs back to voltages --------------------------------------------------
* Bridges default to 1 ns edges: set short ones.
.model calib_dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                            input_load=1f t_rise=100p t_fall=100p)
Aoutputs [code0_d code1_d code2_d code3_d code4_d amp_en_d stm_d sts_d rst_d sels_d
+         refh_d cmpen_d done_d err_d]
+        [code0_a code1_a code2_a code3_a code4_a amp_en_a stm_a sts_a rst_a sels_a
+         refh_a cmpen_a done_a err_a] calib_dac

* ---- output cells ------------------------------------------------------------
Xcode0_buffer   code0_a  VSS VSS VDD VDD CODE0   sky130_fd_sc_hd__buf_2
Xcode1_buffer   code1_a  VSS VSS VDD VDD CODE1   sky130_fd_sc_hd__buf_2
Xcode2_buffer   code2_a  VSS VSS VDD VDD CODE2   sky130_fd_sc_hd__buf_2
Xcode3_buffer   code3_a  VSS VSS VDD VDD CODE3   sky130_fd_sc_hd__buf_2
Xcode4_buffer   code4_a  VSS VSS VDD VDD CODE4   sky130_fd_sc_hd__buf_2
Xamp_en_buffer  amp_en_a VSS VSS VDD VDD AMP_EN  sky130_fd_sc_hd__buf_2
Xstm_buffer     stm_a    VSS VSS VDD VDD STM     sky130_fd_sc_hd__buf_2
Xsts_buffer     sts_a    VSS VSS VDD VDD STS     sky130_fd_sc_hd__buf_2
Xrst_buffer     rst_a    VSS VSS VDD VDD RST     sky130_fd_sc_hd__buf_2
Xsels_buffer    sels_a   VSS VSS VDD VDD SELS    sky130_fd_sc_hd__buf_2
Xrefh_buffer    refh_a   VSS VSS VDD VDD REFH    sky130_fd_sc_hd__buf_2
Xcmpen_buffer   cmpen_a  VSS VSS VDD VDD CMPEN   sky130_fd_sc_hd__buf_2
Xdone_buffer    done_a   VSS VSS VDD VDD DONE    sky130_fd_sc_hd__buf_2
Xerr_buffer     err_a    VSS VSS VDD VDD ERR     sky130_fd_sc_hd__buf_2

.ends calib_logic
