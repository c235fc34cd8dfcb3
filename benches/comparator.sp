* ==============================================================================
* comparator.sp: comparator offset, delay and current at both levels
* ==============================================================================
.include benches/parts.spice
.include circuit/comparator.spice

* ---- supplies ----------------------------------------------------------------
* The logic cells have a supply of their own, so that VDD carries the
* comparator's current alone.
Vdd    vsrc    0       {vdd}
Xsup   vsrc    vdd     0       bench_supply
Vlog   lsrc    0       {vdd}
Xlsup  lsrc    vlog    0       bench_supply

* ---- enable through a buffer -------------------------------------------------
* On for the DC sweeps, off and on again with INP below INN, off at the end.
Ven    en_in   0       pwl(0 {vdd} 0.3u {vdd} 0.3002u 0 0.6u 0 0.6002u {vdd} 7.5u {vdd} 7.5002u 0)
Xben   en_in   0       0       vlog    vlog    en      sky130_fd_sc_hd__buf_2

* ---- reference: 0.9 V, then 1.3 V, through 1 kohm ---------------------------
* Vshift moves INN by 0.4 V for the second DC sweep only.
Vinn   inn_src 0       pwl(0 0.9 3u 0.9 3.0002u 1.3)
Vshift inn_up  inn_src dc 0
Rinn   inn_up  inn     1k

* ---- ramp at 0.1 V/us through a switch-like 10 kohm --------------------------
Vinp   inp_src 0       pwl(0 0.8 1u 0.8 7u 1.4)
Rinp   inp_src inp     10k

* ---- comparator and its load -------------------------------------------------
Xdut   inp     inn     out     en      vdd     0       comparator
Xload  out     0       0       vlog    vlog    sync    sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(inp) v(inn) v(out) v(vdd) i(Vdd)

* static offset at each level
dc Vinp 0.87 0.93 10u
meas dc vdd_dc find v(vdd) at=0.9
let half = vdd_dc / 2
set half = "$&half"
meas dc trip_vl when v(out)=$half rise=1
set trip_vl = "$&trip_vl"
alter Vshift dc=0.4
dc Vinp 1.27 1.33 10u
meas dc trip_vh when v(out)=$half rise=1
set trip_vh = "$&trip_vh"
alter Vshift dc=0

* delay on the ramp, current on and off
* Each crossing is looked for after its own start time, because the kickback
* when the comparator switches makes INP and INN touch again right after.
tran 1n 9u
meas tran vdd_on avg v(vdd) from=1.2u to=1.6u
let half = vdd_on / 2
meas tran cross_vl when v(inp)=v(inn) rise=1 td=1.5u
meas tran out_vl   when v(out)=$&half rise=1 td=1.5u
meas tran cross_vh when v(inp)=v(inn) rise=1 td=5.5u
meas tran out_vh   when v(out)=$&half rise=1 td=5.5u
meas tran idd_on   avg i(Vdd) from=1.2u to=1.6u
meas tran out_enable_v max v(out) from=0.6u to=1.6u
meas tran out_off_v    max v(out) from=8.5u to=9u
meas tran idd_off  avg i(Vdd) from=8.5u to=9u

let offset_vl_mv = ($trip_vl - 0.9) * 1e3
let offset_vh_mv = ($trip_vh - 1.3) * 1e3
let offset_diff_mv = abs(offset_vh_mv - offset_vl_mv)
let delay_vl_ns = (out_vl - cross_vl) * 1e9
let delay_vh_ns = (out_vh - cross_vh) * 1e9
let delay_diff_ns = abs(delay_vh_ns - delay_vl_ns)
let icmp_ua = -idd_on * 1e6
let ioff_na = -idd_off * 1e9
print offset_vl_mv offset_vh_mv offset_diff_mv
print delay_vl_ns delay_vh_ns delay_diff_ns
print icmp_ua ioff_na out_enable_v out_off_v
.endc
.end
