* bias start-up from a cold supply
.include ../circuits/bias.sp

* ramp the supply from zero
vdd vdd 0 pwl(0 0 200n {vdd})

* drive en and fast through kit buffers
ven_src en_src 0 pwl(0 0 400n 0 450n {vdd})
vfast_src fast_src 0 pwl(0 0 300n 0 350n {vdd} 2.4u {vdd} 2.45u 0)
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_4
xfast_buf fast_src 0 0 vdd vdd fast sky130_fd_sc_hd__clkbuf_4

xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias

* load the lines with their consumers' gates and routes
xload_n load_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 mult=440 m=440 ad=0.58 as=0.58 pd=4.58 ps=4.58
vload_n load_n 0 0.5
xload_v load_v nbias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=31 m=31 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload_v load_v 0 0.4
xload_b load_b nbias_band 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=45 m=45 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload_b load_b 0 0.4
xload_p load_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 mult=4 m=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vload_p load_p 0 1.0
cw_nbias nbias 0 60f
cw_nbias_vco nbias_vco 0 12f
cw_nbias_band nbias_band 0 12f
cw_pbias pbias 0 4f

* probe each line with one consumer unit
xprobe_n probe_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe_n probe_n 0 0.5
xprobe_p probe_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_p probe_p 0 1.0
xprobe_v probe_v nbias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_v probe_v 0 0.4
xprobe_b probe_b nbias_band 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
vprobe_b probe_b 0 0.4

.options method=trap
.tran 1n 5.4u

.control
set num_threads=1
run

* convert unit currents and the block's own supply to uA
let in = -i(vprobe_n)*1e6
let ip = i(vprobe_p)*1e6
let iv = -i(vprobe_v)*1e6
let ib = -i(vprobe_b)*1e6
let isupply = (-i(vdd) - i(vload_p) - i(vprobe_p))*1e6

* find the en edge and the end of the fast phase
meas tran t_en when v(en)=0.9 rise=1
meas tran t_fast_off when v(fast)=0.9 fall=1
let t_final = t_fast_off - 20n
meas tran in_final find in at=t_final
meas tran ip_final find ip at=t_final
meas tran iv_final find iv at=t_final
meas tran ib_final find ib at=t_final
meas tran isupply_fast_ua find isupply at=t_final
meas tran isupply_ua find isupply at=5.39u
meas tran vco_before find v(nbias_vco) at=t_final
meas tran ref_before find v(xbias.vco_ref) at=t_final
meas tran vco_after find v(nbias_vco) at=5.39u
meas tran ref_after find v(xbias.vco_ref) at=5.39u
meas tran iv_after find iv at=5.39u
meas tran band_before find v(nbias_band) at=t_final
meas tran band_after find v(nbias_band) at=5.39u
meas tran ib_after find ib at=5.39u

* check the off state just before en
meas tran isupply_off find isupply at=390n
meas tran nbias_off find v(nbias) at=390n
meas tran pbias_off find v(pbias) at=390n
meas tran vdd_off find v(vdd) at=390n
meas tran nbias_vco_off find v(nbias_vco) at=390n
meas tran nbias_band_off find v(nbias_band) at=390n
let isupply_off_na = isupply_off*1e3
let pbias_off_from_vdd = vdd_off - pbias_off

* find the last time each current sits outside 1 % of its final value
let window = (time lt t_final)
let out_n = (abs(in - in_final) gt 0.01*abs(in_final)) * window
let out_p = (abs(ip - ip_final) gt 0.01*abs(ip_final)) * window
let out_v = (abs(iv - iv_final) gt 0.01*abs(iv_final)) * window
let out_b = (abs(ib - ib_final) gt 0.01*abs(ib_final)) * window
let settle_n = (vecmax(time*out_n) - t_en)*1e9
let settle_p = (vecmax(time*out_p) - t_en)*1e9
let settle_v = (vecmax(time*out_v) - t_en)*1e9
let settle_b = (vecmax(time*out_b) - t_en)*1e9

* report the figures
let started = (in_final gt 5) * (ip_final gt 5) * (iv_final gt 25) * (ib_final gt 25)
let settle_worst = max(max(settle_n, settle_p), max(settle_v, settle_b))
let settled = started * (settle_worst lt 510)
let step_mv = (vco_after - vco_before)*1e3
let ref_step_mv = (ref_after - ref_before)*1e3
let iv_step_pct = (iv_after - iv_final)/iv_final*100
let band_step_mv = (band_after - band_before)*1e3
let ib_step_pct = (ib_after - ib_final)/ib_final*100
echo "started = $&started"
echo "nbias_ua = $&in_final"
echo "pbias_ua = $&ip_final"
echo "nbias_vco_ua = $&iv_final"
echo "nbias_band_ua = $&ib_final"
echo "bias_supply_ua = $&isupply_ua"
echo "bias_supply_fast_ua = $&isupply_fast_ua"
echo "off_supply_na = $&isupply_off_na"
echo "off_nbias_v = $&nbias_off"
echo "off_pbias_below_vdd_v = $&pbias_off_from_vdd"
echo "off_nbias_vco_v = $&nbias_vco_off"
echo "off_nbias_band_v = $&nbias_band_off"
echo "settle_nbias_ns = $&settle_n"
echo "settle_pbias_ns = $&settle_p"
echo "settle_nbias_vco_ns = $&settle_v"
echo "settle_nbias_band_ns = $&settle_b"
echo "settled_in_32_cycles = $&settled"
echo "nbias_vco_step_at_fast_off_mv = $&step_mv"
echo "tail_ref_step_at_fast_off_mv = $&ref_step_mv"
echo "nbias_vco_current_step_pct = $&iv_step_pct"
echo "nbias_band_step_at_fast_off_mv = $&band_step_mv"
echo "nbias_band_current_step_pct = $&ib_step_pct"
.endc
.end
