* ==============================================================================
* timer_block.sp: leakage onto the held references, the timer alone
* ==============================================================================
* Each reference is reset, charged from 0 V by the 1 uA reference to about
* 1.44 V (the ramp's stop, 1.4 us past VH), then held for 20 us with RAMP on
* it and VREF on VH, as in calibration. Its droop over the hold gives the
* current that leaks onto it.
.include benches/parts.spice
.include circuit/timer.spice

* ---- supply, reference current and levels ------------------------------------
Vdd    vsrc    0       {vdd}
Xsup   vsrc    vdd     0       bench_supply
Xiref  iref    0       bench_iref
Xlev   vl      vh      0       bench_levels

* ---- loads ---------------------------------------------------------------------
* The references: 10 pF each. RAMP and VREF: the comparator's input devices,
* 8 by 1 um nfet gates, with drain, source and body at VSS.
Ctmim  tmim    0       10p
Ctmos  tmos    0       10p
XLr    0       ramp    0       0       sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XLv    0       vref    0       0       sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* DUMP: the bias mirror's input diode N0, 1 by 8 um, diode-connected; Vdump
* carries its current.
Vdump  dump    dump_in dc 0
XLd    dump_in dump_in 0       0       sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- block under test ----------------------------------------------------------
Xtim   iref tmim tmos ramp vl vh vref dump stm sts rst sels refh hold vdd 0 timer

* ---- sequence ------------------------------------------------------------------
* MIM ramp from 3.05 us, stopped at 17.45 us, held to 40 us; MOS ramp from
* 43.05 us, stopped at 57.45 us, held to 80 us. REFH rises where each ramp
* passes 0.9 V. Hold windows 19 to 39 us and 59 to 79 us.
Vrst   rst_in  0       pwl(0 {vdd} 3u {vdd} 3.0002u 0 40u 0 40.0002u {vdd} 43u {vdd} 43.0002u 0)
Vstm   stm_in  0       pwl(0 0 3.05u 0 3.0502u {vdd} 17.45u {vdd} 17.4502u 0)
Vsts   sts_in  0       pwl(0 0 43.05u 0 43.0502u {vdd} 57.45u {vdd} 57.4502u 0)
Vsels  sels_in 0       pwl(0 0 41u 0 41.0002u {vdd})
Vrefh  refh_in 0       pwl(0 0 12u 0 12.0002u {vdd} 40u {vdd} 40.0002u 0 52u 0 52.0002u {vdd})
Vhold  hold_in 0       dc 0

* controls through the logic's output buffers
Xbstm  stm_in  0       0       vdd     vdd     stm     sky130_fd_sc_hd__buf_2
Xbsts  sts_in  0       0       vdd     vdd     sts     sky130_fd_sc_hd__buf_2
Xbrst  rst_in  0       0       vdd     vdd     rst     sky130_fd_sc_hd__buf_2
Xbsel  sels_in 0       0       vdd     vdd     sels    sky130_fd_sc_hd__buf_2
Xbrefh refh_in 0       0       vdd     vdd     refh    sky130_fd_sc_hd__buf_2
Xbhold hold_in 0       0       vdd     vdd     hold    sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(tmim) v(tmos) v(ramp) i(Vdump)
tran 10n 80u 0 50n

meas tran tmim_max_v max v(tmim) from=3u  to=40u
meas tran tmos_max_v max v(tmos) from=43u to=80u
meas tran mim_hold1 find v(tmim) at=19u
meas tran mim_hold2 find v(tmim) at=39u
meas tran mos_hold1 find v(tmos) at=59u
meas tran mos_hold2 find v(tmos) at=79u
meas tran idump_ua_avg avg i(Vdump) from=1u to=3u

* 10 pF over a 20 us hold: 1 nA is a droop of 2 mV
let leak_tmim_na = abs(mim_hold2 - mim_hold1) / 20e-6 * 10e-12 * 1e9
let leak_tmos_na = abs(mos_hold2 - mos_hold1) / 20e-6 * 10e-12 * 1e9
let leak_na = max(leak_tmim_na, leak_tmos_na)
let idump_ua = idump_ua_avg * 1e6
print tmim_max_v tmos_max_v leak_tmim_na leak_tmos_na leak_na idump_ua
.endc
.end
