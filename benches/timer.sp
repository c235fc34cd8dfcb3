* ==============================================================================
* timer.sp: both reference ramps through the timer and comparator
* ==============================================================================
.include benches/parts.spice
.include circuit/wires.spice
.include circuit/refpair.spice
.include circuit/timer.spice
.include circuit/comparator.spice
.include circuit/biasmirror.spice

* ---- supply, reference current and levels ------------------------------------
Vdd    vsrc    0       {vdd}
Xsup   vsrc    vdd     0       bench_supply
Xiref  iref    0       bench_iref
Xlev   vl      vh_lev  0       bench_levels

* VH steps up by 0.15 V at the end, to show that the VREF switch passes 1.35 V.
Vvhx   vh      vh_lev  pwl(0 0 62u 0 63u 0.15)

* ---- dump: the bias mirror's input diode ------------------------------------
* Vdump carries the dump current. VB is M1's bias; in amplify mode it must not
* move when the logic drives STM and STS.
Vdump  dump    dump_in dc 0
Xbias  dump_in vb      amp_en  vdd     0       biasmirror

* ---- blocks under test -------------------------------------------------------
Xwire  0 0 0 0 iref tmim tmos ramp vref 0 wires
Xref   tmim    tmos    0       refpair
Xtim   iref tmim tmos ramp vl vh vref dump stm sts rst sels refh amp_en vdd 0 timer
Xcmp   ramp    vref    cmp     cmpen   vdd     0       comparator

* ---- sequence ----------------------------------------------------------------
* MIM ramp from 3 us, held from its stop to 32 us; MOS ramp from 35 us, held
* to 62 us. Hold windows 21 to 31 us and 51 to 61 us give the leakage.
* Amplify mode from 64 us: AMP_EN high, and from 68 us STM and STS driven
* high with RST low, the wrong way.
Vrst   rst_in  0       pwl(0 {vdd} 3u {vdd} 3.0002u 0 32u 0 32.0002u {vdd} 35u {vdd} 35.0002u 0)
Vsels  sels_in 0       pwl(0 0 33u 0 33.0002u {vdd})
Ven    en_in   0       pwl(0 0 2u 0 2.0002u {vdd} 64u {vdd} 64.0002u 0)
Vamp   amp_in  0       pwl(0 0 64u 0 64.0002u {vdd})
Vstmn  stm_n   0       pwl(0 {vdd} 3.05u {vdd} 3.0502u 0 31u 0 31.0002u {vdd} 68u {vdd} 68.0002u 0)
Vstsn  sts_n   0       pwl(0 {vdd} 35.05u {vdd} 35.0502u 0 61u 0 61.0002u {vdd} 68u {vdd} 68.0002u 0)
Vclr   clr     0       pwl(0 0 2.5u 0 2.5002u {vdd} 32u {vdd} 32.0002u 0 34u 0 34.0002u {vdd} 64u {vdd} 64.0002u 0 65u 0 65.0002u {vdd})

* The first buffered CMP rise sets REFH and the second stops the ramp,
* 1.4 us late, so that each cap passes 1.35 V. This sequencer stands in for the
* logic and is event-driven: a transistor flip-flop here lost its state on a
* long time step when the comparator switched.
Xsync  cmp     0       0       vdd     vdd     cmps    sky130_fd_sc_hd__buf_2
Aadc   [cmps clr stm_n sts_n] [cmpd clrd stmnd stsnd] to_logic
Ahigh  high    tie_high
Aclr   clrd    clearing inverter
Arefh  high    cmpd    NULL    clearing refhd   refhnd  flop
Astop  refhd   cmpd    NULL    clearing stopd   stopnd  flop
Adly   stopd   stoplate   late
Agm    [stmnd stoplate] stmd  nor
Ags    [stsnd stoplate] stsd  nor
Adac   [stmd stsd refhd] [stm_in sts_in refh_q] to_analog

.model to_logic  adc_bridge(in_low=0.85 in_high=0.85 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model tie_high  d_pullup
.model inverter  d_inverter(rise_delay=10p fall_delay=10p)
.model nor       d_nor(rise_delay=10p fall_delay=10p)
.model flop      d_dff(clk_delay=100p reset_delay=100p rise_delay=10p fall_delay=10p)
.model late      d_buffer(rise_delay=1.4u fall_delay=10p)

* controls through the logic's output buffers
Xbstm  stm_in  0       0       vdd     vdd     stm     sky130_fd_sc_hd__buf_2
Xbsts  sts_in  0       0       vdd     vdd     sts     sky130_fd_sc_hd__buf_2
Xbrst  rst_in  0       0       vdd     vdd     rst     sky130_fd_sc_hd__buf_2
Xbsel  sels_in 0       0       vdd     vdd     sels    sky130_fd_sc_hd__buf_2
Xbrefh refh_q  0       0       vdd     vdd     refh    sky130_fd_sc_hd__buf_2
Xben   en_in   0       0       vdd     vdd     cmpen   sky130_fd_sc_hd__buf_2
Xbamp  amp_in  0       0       vdd     vdd     amp_en  sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(tmim) v(tmos) v(ramp) v(vref) v(iref) v(cmp) v(vdd) v(vb) v(stm) v(sts) i(Vdump)
tran 2n 72u 0 10n

* switch headroom and the IREF node
meas tran tmim_max_v max v(tmim) from=3u  to=32u
meas tran tmos_max_v max v(tmos) from=35u to=62u
meas tran ramp_max_v max v(ramp) from=0 to=64u
meas tran vref_max_v max v(vref) from=0 to=64u
meas tran iref_max_v max v(iref)

* ramp times, 0.9 V to 1.3 V
* Each ramp is searched from its own start: the kickback when REFH switches
* lifts RAMP, which can cross 0.9 V again on its way back.
meas tran mim_vl when v(ramp)=0.9 rise=1 td=3u
meas tran mim_vh when v(ramp)=1.3 rise=1 td=3u
meas tran mos_vl when v(ramp)=0.9 rise=1 td=35u
meas tran mos_vh when v(ramp)=1.3 rise=1 td=35u

* held caps
* The simulator's gmin sets a floor of about 5 pA on the leakage, the same at
* -40 C as at 85 C.
meas tran mim_hold1 find v(tmim) at=21u
meas tran mim_hold2 find v(tmim) at=31u
meas tran mos_hold1 find v(tmos) at=51u
meas tran mos_hold2 find v(tmos) at=61u

* comparator crossings on the ramp
* The ramp's own crossings of 0.9 V and 1.3 V start each delay: the kickback
* when the comparator switches makes RAMP and VREF touch again right after.
meas tran vdd_run avg v(vdd) from=2u to=3u
let half = vdd_run / 2
meas tran out_mim_vl when v(cmp)=$&half rise=1 td=3u
meas tran out_mim_vh when v(cmp)=$&half rise=2 td=3u
meas tran out_mos_vl when v(cmp)=$&half rise=1 td=35u
meas tran out_mos_vh when v(cmp)=$&half rise=2 td=35u

* amplify mode, STM and STS low then driven high
* The references were left near 1.44 V, and the hold resets them from 64 us.
meas tran stm_high_v   min v(stm) from=69u to=72u
meas tran sts_high_v   min v(sts) from=69u to=72u
meas tran hold_tmim_v  max v(tmim) from=68u to=72u
meas tran hold_tmos_v  max v(tmos) from=68u to=72u
meas tran vb_low_v     avg v(vb) from=66u to=68u
meas tran vb_high_v    avg v(vb) from=69u to=72u
meas tran idump_high   avg i(Vdump) from=69u to=72u

let t_mim_us = (mim_vh - mim_vl) * 1e6
let t_mos_us = (mos_vh - mos_vl) * 1e6
let cref_mim_pf = 1e-6 * (mim_vh - mim_vl) / 0.4 * 1e12
let cref_mos_pf = 1e-6 * (mos_vh - mos_vl) / 0.4 * 1e12
let n_mim = (mim_vh - mim_vl) * 100e6
let n_mos = (mos_vh - mos_vl) * 100e6
let leak_tmim_na = abs(mim_hold2 - mim_hold1) / 10e-6 * cref_mim_pf * 1e-12 * 1e9
let leak_tmos_na = abs(mos_hold2 - mos_hold1) / 10e-6 * cref_mos_pf * 1e-12 * 1e9
let cmp_delay_mim_vl_ns = (out_mim_vl - mim_vl) * 1e9
let cmp_delay_mim_vh_ns = (out_mim_vh - mim_vh) * 1e9
let cmp_delay_mos_vl_ns = (out_mos_vl - mos_vl) * 1e9
let cmp_delay_mos_vh_ns = (out_mos_vh - mos_vh) * 1e9

let hold_tmim_mv = hold_tmim_v * 1e3
let hold_tmos_mv = hold_tmos_v * 1e3
let vb_shift_mv  = abs(vb_high_v - vb_low_v) * 1e3
let idump_ua     = idump_high * 1e6

print tmim_max_v tmos_max_v ramp_max_v vref_max_v iref_max_v
print t_mim_us t_mos_us cref_mim_pf cref_mos_pf n_mim n_mos
print leak_tmim_na leak_tmos_na
print cmp_delay_mim_vl_ns cmp_delay_mim_vh_ns cmp_delay_mos_vl_ns cmp_delay_mos_vh_ns
print stm_high_v sts_high_v hold_tmim_mv hold_tmos_mv idump_ua vb_high_v vb_shift_mv
.endc
.end
