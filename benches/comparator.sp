* ==============================================================================
* comparator.sp: comparator offset, delay, trip margin and current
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
save v(inp) v(inn) v(out) v(vdd) i(Vdd) v(xdut.y) v(xdut.x)

* static offset and trip margin at each level
* The margin is how far the OTA output Y rests from the inverter's trip,
* 20 mV (200 ns of ramp) before and after the crossing.
dc Vinp 0.85 0.95 20u
meas dc vdd_dc find v(vdd) at=0.9
let half = vdd_dc / 2
set half = "$&half"
meas dc trip_vl    when v(out)=$half rise=1
meas dc ytrip_vl   find v(xdut.y) when v(out)=$half rise=1
meas dc ybal_vl    find v(xdut.x) at=0.9
meas dc ywait_vl   find v(xdut.y) at=0.88
meas dc ydone_vl   find v(xdut.y) at=0.92
set trip_vl  = "$&trip_vl"
set ytrip_vl = "$&ytrip_vl"
set ybal_vl  = "$&ybal_vl"
set ywait_vl = "$&ywait_vl"
set ydone_vl = "$&ydone_vl"

alter Vshift dc=0.4
dc Vinp 1.25 1.35 20u
meas dc trip_vh    when v(out)=$half rise=1
meas dc ytrip_vh   find v(xdut.y) when v(out)=$half rise=1
meas dc ybal_vh    find v(xdut.x) at=1.3
meas dc ywait_vh   find v(xdut.y) at=1.28
meas dc ydone_vh   find v(xdut.y) at=1.32
set trip_vh  = "$&trip_vh"
set ytrip_vh = "$&ytrip_vh"
set ybal_vh  = "$&ybal_vh"
set ywait_vh = "$&ywait_vh"
set ydone_vh = "$&ydone_vh"
alter Vshift dc=0

* delay on the ramp, enable, current on and off
* Each crossing is looked for after its own start time, because the kickback
* when the comparator switches makes INP and INN touch again right after.
tran 1n 9u
meas tran vdd_on avg v(vdd) from=1.2u to=1.6u
let halft = vdd_on / 2
meas tran cross_vl when v(inp)=v(inn) rise=1 td=1.5u
meas tran out_vl   when v(out)=$&halft rise=1 td=1.5u
meas tran cross_vh when v(inp)=v(inn) rise=1 td=5.5u
meas tran out_vh   when v(out)=$&halft rise=1 td=5.5u
let tenth  = vdd_on / 10
let ninth  = vdd_on * 9 / 10
meas tran out_10   when v(out)=$&tenth rise=1 td=5.5u
meas tran out_90   when v(out)=$&ninth rise=1 td=5.5u
meas tran idd_wait avg i(Vdd) from=1.2u to=1.6u
meas tran idd_done avg i(Vdd) from=6.3u to=6.5u
meas tran out_enable_v max v(out) from=0.6u to=1.6u
meas tran out_ready_v  find v(out) at=0.92u
meas tran out_off_v    max v(out) from=8.5u to=9u
meas tran idd_off  avg i(Vdd) from=8.5u to=9u

* figures
let offset_vl_mv   = ($trip_vl - 0.9) * 1e3
let offset_vh_mv   = ($trip_vh - 1.3) * 1e3
let offset_diff_mv = abs(offset_vh_mv - offset_vl_mv)
let delay_vl_ns    = (out_vl - cross_vl) * 1e9
let delay_vh_ns    = (out_vh - cross_vh) * 1e9
let delay_diff_ns  = abs(delay_vh_ns - delay_vl_ns)
let delay_ns       = (delay_vl_ns + delay_vh_ns + delay_diff_ns) / 2
let out_rise_ns     = (out_90 - out_10) * 1e9
let icmp_ua        = -1e6 * (idd_wait + idd_done - abs(idd_wait - idd_done)) / 2
let ioff_na        = -idd_off * 1e9
let ytrip_v        = $ytrip_vl
let ybal_vl_v      = $ybal_vl
let ybal_vh_v      = $ybal_vh
let margin_wait_vl_mv = ($ywait_vl - $ytrip_vl) * 1e3
let margin_done_vl_mv = ($ytrip_vl - $ydone_vl) * 1e3
let margin_wait_vh_mv = ($ywait_vh - $ytrip_vh) * 1e3
let margin_done_vh_mv = ($ytrip_vh - $ydone_vh) * 1e3
let trip_margin_mv = margin_wait_vl_mv
let trip_margin_mv = margin_done_vl_mv < trip_margin_mv ? margin_done_vl_mv : trip_margin_mv
let trip_margin_mv = margin_wait_vh_mv < trip_margin_mv ? margin_wait_vh_mv : trip_margin_mv
let trip_margin_mv = margin_done_vh_mv < trip_margin_mv ? margin_done_vh_mv : trip_margin_mv

print offset_vl_mv offset_vh_mv offset_diff_mv
print delay_vl_ns delay_vh_ns delay_ns delay_diff_ns out_rise_ns
print ytrip_v ybal_vl_v ybal_vh_v
print margin_wait_vl_mv margin_done_vl_mv margin_wait_vh_mv margin_done_vh_mv trip_margin_mv
print icmp_ua ioff_na out_enable_v out_ready_v out_off_v
.endc
.end
