* vmid levels, pump reference and ripple
.include ../circuits/bias.sp
.include ../circuits/vmid.sp
.include ../circuits/loop_filter.sp

vdd vdd 0 {vdd}
vmeas_vmid vdd vdd_vmid 0

* start the bias with fast low
ven_src en_src 0 {vdd}
vfast_src fast_src 0 0
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_4
xfast_buf fast_src 0 0 vdd vdd fast sky130_fd_sc_hd__clkbuf_4
xbias en fast nbias_vco nbias pbias vdd 0 bias
xtail_load tail_load nbias_vco 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=50 m=50 ad=1.16 as=1.16 pd=8.58 ps=8.58
vtail_load tail_load 0 0.4

xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd_vmid 0 vmid

* load vmid with the loop filter, vi held at its lock point
xfilter vp vi vmid 0 loop_filter
vvi vi 0 0.9

* load iref with eight pump units
xunit1 unit iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2 unit iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit3 unit iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit4 unit iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit5 unit iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit6 unit iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit7 unit iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit8 unit iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit unit 0 0.9

* pulse the pump current, 1 ns in every 16 ns, sinking from 1 to 2 us and sourcing from 2 to 3 us
vpulse_src pulse_src 0 pulse(0 {vdd} 1.0005u 50p 50p 0.95n 16n)
vpulseb_src pulseb_src 0 pulse({vdd} 0 1.0005u 50p 50p 0.95n 16n)
xpulse_buf pulse_src 0 0 vdd vdd pulse sky130_fd_sc_hd__clkbuf_4
xpulseb_buf pulseb_src 0 0 vdd vdd pulseb sky130_fd_sc_hd__clkbuf_4
isink_ref vdd sink_gate pwl(0 0 0.98u 0 0.99u 100u 1.98u 100u 1.99u 0)
xsink_d sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink sink_d sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 mult=2 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_sw vp pulse sink_d 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
isource_ref source_gate 0 pwl(0 0 1.98u 0 1.99u 100u 2.98u 100u 2.99u 0)
xsource_d source_gate source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource source_d source_gate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 mult=6 m=6 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_sw vp pulseb source_d vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch a copy of Ci, precharged to 1.3 V, to vpre_lo and then to vpre_hi
vpre_src pre_src 0 1.3
vcharge_src charge_src 0 pwl(0 {vdd} 3.3u {vdd} 3.31u 0)
vlo_src lo_src 0 pwl(0 0 3.5u 0 3.51u {vdd} 4.0u {vdd} 4.01u 0)
vhi_src hi_src 0 pwl(0 0 4.02u 0 4.03u {vdd})
vlob_src lob_src 0 pwl(0 {vdd} 3.5u {vdd} 3.51u 0 4.0u 0 4.01u {vdd})
vhib_src hib_src 0 pwl(0 {vdd} 4.02u {vdd} 4.03u 0)
xcharge_buf charge_src 0 0 vdd vdd charge sky130_fd_sc_hd__clkbuf_4
xlo_buf lo_src 0 0 vdd vdd sel_lo sky130_fd_sc_hd__clkbuf_4
xhi_buf hi_src 0 0 vdd vdd sel_hi sky130_fd_sc_hd__clkbuf_4
xlob_buf lob_src 0 0 vdd vdd sel_lo_b sky130_fd_sc_hd__clkbuf_4
xhib_buf hib_src 0 0 vdd vdd sel_hi_b sky130_fd_sc_hd__clkbuf_4
xcharge_sw ci_copy charge pre_src 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo_sw ci_copy sel_lo vpre_lo 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhi_sw ci_copy sel_hi vpre_hi 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlo_swp ci_copy sel_lo_b vpre_lo vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhi_swp ci_copy sel_hi_b vpre_hi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xci_copy ci_copy 0 sky130_fd_pr__cap_mim_m3_1 w=29.57 l=29.57 mult=6 m=6

* probe the output impedance
iprobe 0 vmid dc 0 ac 1

* add routes between blocks
cw_vmid vmid 0 30f
cw_vpre_lo vpre_lo 0 16f
cw_vpre_hi vpre_hi 0 16f
cw_iref iref 0 12f
cw_nbias nbias 0 60f

.options method=trap
.tran 10p 4.6u 0 50p

.control
set num_threads=1
run

* measure the levels before the pulses
meas tran vmid_v find v(vmid) at=0.95u
meas tran vpre_lo_v find v(vpre_lo) at=0.95u
meas tran vpre_hi_v find v(vpre_hi) at=0.95u
meas tran iref_v find v(iref) at=0.95u
meas tran unit_a find i(vunit) at=0.95u
meas tran vmid_supply find i(vmeas_vmid) at=0.95u
let iu_ua = unit_a/8*1e6
let iref_ua = unit_a*1e6
let iref_ideal_ua = vmid_v/(4*4.88e3)*1e6
let lo_offset_mv = (vmid_v - vpre_lo_v)*1e3
let hi_offset_mv = (vpre_hi_v - vmid_v)*1e3
let vmid_supply_ua = vmid_supply*1e6
echo "vmid_v = $&vmid_v"
echo "vpre_lo_v = $&vpre_lo_v"
echo "vpre_hi_v = $&vpre_hi_v"
echo "vmid_minus_vpre_lo_mv = $&lo_offset_mv"
echo "vpre_hi_minus_vmid_mv = $&hi_offset_mv"
echo "iref_gate_v = $&iref_v"
echo "iref_ua = $&iref_ua"
echo "iu_ua = $&iu_ua"
echo "vmid_over_4r_ua = $&iref_ideal_ua"
echo "vmid_supply_ua = $&vmid_supply_ua"

* measure the ripple over the last ten cycles of each pulse phase
meas tran sink_pp pp v(vmid) from=1.84u to=2.0u
meas tran sink_mean avg v(vmid) from=1.84u to=2.0u
meas tran source_pp pp v(vmid) from=2.84u to=3.0u
meas tran source_mean avg v(vmid) from=2.84u to=3.0u
meas tran vp_sink_pp pp v(vp) from=1.84u to=2.0u
let sink_ripple_mv = sink_pp*1e3
let source_ripple_mv = source_pp*1e3
let sink_shift_mv = (sink_mean - vmid_v)*1e3
let source_shift_mv = (source_mean - vmid_v)*1e3
let vp_ripple_mv = vp_sink_pp*1e3
echo "vmid_ripple_sink_mv = $&sink_ripple_mv"
echo "vmid_shift_sink_mv = $&sink_shift_mv"
echo "vmid_ripple_source_mv = $&source_ripple_mv"
echo "vmid_shift_source_mv = $&source_shift_mv"
echo "vp_ripple_sink_mv = $&vp_ripple_mv"

* time the preset settling into the Ci copy, to 1 % of each step
meas tran lo_final find v(ci_copy) at=3.99u
meas tran hi_final find v(ci_copy) at=4.59u
meas tran t_lo when v(sel_lo)=0.9 rise=1
meas tran t_hi when v(sel_hi)=0.9 rise=1
let lo_out = (abs(v(ci_copy) - lo_final) gt 0.01*abs(1.3 - lo_final)) * (time gt t_lo) * (time lt 3.99u)
let hi_out = (abs(v(ci_copy) - hi_final) gt 0.01*abs(hi_final - lo_final)) * (time gt t_hi) * (time lt 4.59u)
let preset_lo_settle_ns = (vecmax(time*lo_out) - t_lo)*1e9
let preset_hi_settle_ns = (vecmax(time*hi_out) - t_hi)*1e9
let lo_error_mv = (lo_final - vpre_lo_v)*1e3
let hi_error_mv = (hi_final - vpre_hi_v)*1e3
echo "preset_lo_settle_ns = $&preset_lo_settle_ns"
echo "preset_hi_settle_ns = $&preset_hi_settle_ns"
echo "preset_lo_error_mv = $&lo_error_mv"
echo "preset_hi_error_mv = $&hi_error_mv"

* measure the output impedance seen by R
ac dec 10 100k 100meg
let zmid = mag(v(vmid))
meas ac z_300k find zmid at=300k
meas ac z_3m find zmid at=3meg
meas ac z_30m find zmid at=30meg
echo "vmid_zout_300k_ohm = $&z_300k"
echo "vmid_zout_3m_ohm = $&z_3m"
echo "vmid_zout_30m_ohm = $&z_30m"
.endc
.end
