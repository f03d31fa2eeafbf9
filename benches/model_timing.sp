model detector reset pulse and divider latency
.include ../circuits/bias.sp
.include ../circuits/vmid.sp
.include ../circuits/ring_reg.sp
.include ../circuits/vco.sp
.include ../circuits/div2.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc_div.sp
.include ../circuits/pfd.sp
.include ../circuits/cp_prop.sp
.include ../circuits/cp_int.sp
.include ../circuits/loop_filter.sp
.include ../circuits/outbuf.sp
.param band=8 sel1=1 sel0=0 code=32

* stop just past fb's third rise, which the model bench places from the band's period and N
* (34 ns suits band 8 at N = 16)
.param tstop=34n

* supplies, bias and mid level
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}
ven en 0 {vdd}
vfast fast 0 0
xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias
xvmid nbias en fast vmid vpre_lo vpre_hi iref vdd_ring vdd 0 vmid
xreg en fast nbias vdd_ring vdd 0 ring_reg
cw_nbias nbias 0 60f
cw_nbias_vco nbias_vco 0 12f
cw_nbias_band nbias_band 0 12f
cw_vdd_ring vdd_ring 0 20f
cw_vmid vmid 0 30f
cw_vpre_lo vpre_lo 0 16f
cw_vpre_hi vpre_hi 0 16f
cw_iref iref 0 12f

* ring at vi = vp = vmid in the given band, loaded by the output buffer and the divider
vb3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb0 band0 0 {vdd*(floor(band)-2*floor(band/2))}
vvi vi vmid 0
vvp ring_vp vmid 0
xvco vi ring_vp band3 band2 band1 band0 nbias_vco nbias_band ck_p ck_n dv_p dv_n vdd_ring 0 vco
xoutbuf ck_p ck_n clk_p clk_n nbias vdd 0 outbuf
cload_p clk_p 0 150f
cload_n clk_n 0 150f
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f
cw_dv_p dv_p 0 10f
cw_dv_n dv_n 0 10f

* divider chain to the detector's fb input
vsel1 sel1 0 {vdd*sel1}
vsel0 sel0 0 {vdd*sel0}
xdiv2 dv_p dv_n q_p q_n nbias vdd 0 div2
xconvert q_p q_n d nbias vdd_ring vdd 0 cml2cmos
xcounter d sel1 sel0 fb vdd_ring 0 tspc_div
cw_q_p q_p 0 4f
cw_q_n q_n 0 4f
cw_d d 0 4f
cw_fb fb 0 20f

* detector from equal reference and feedback edges through kit clock buffers
vref_in ref_in 0 pulse(0 {vdd} 4n 100p 100p 7.9n 16n)
vfbt_in fbt_in 0 pulse(0 {vdd} 4n 100p 100p 7.9n 16n)
xref_buffer ref_in 0 0 vdrive vdrive ref sky130_fd_sc_hd__clkbuf_2
xfbt_buffer fbt_in 0 0 vdrive vdrive fbt sky130_fd_sc_hd__clkbuf_2
vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
xpfd ref fbt hold up upb dn dnb lock_win vdd 0 pfd
xlock_load lock_win 0 0 vdrive vdrive lock_win_b sky130_fd_sc_hd__inv_1
cw_ref ref 0 30f
cw_fbt fbt 0 20f
cw_lock_win lock_win 0 20f

* the detector's real loads, both pumps into the filter
vt5 trim5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 trim0 0 {vdd*(floor(code)-2*floor(code/2))}
vpreset preset 0 0
vpreset_sel1 preset_sel1 0 0
vpreset_sel0 preset_sel0 0 0
xprop up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref vp vdd 0 cp_prop
xint up upb dn dnb trim5 trim4 trim3 trim2 trim1 trim0 iref preset preset_sel1 preset_sel0
+ vmid vpre_lo vpre_hi pump_vi vdd 0 cp_int
xfilter vp pump_vi vmid 0 loop_filter
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_vp vp 0 20f
cw_pump_vi pump_vi 0 20f

* ring kicked off balance, counter out of its lock-up state
* From this state the first fb rise at N = 16 is a two-cycle pulse, and at N = 12 and 14 it
* comes before the divider chain has settled, so every N is measured from rise 2 to rise 3.
.ic v(ck_p)={vdd} v(ck_n)={vdd-0.4}
.ic v(xcounter.xflop1.qb)={vdd} v(xcounter.xflop2.qb)=0 v(xcounter.xflop3.qb)={vdd} v(xcounter.xflop4.qb)=0

.options method=trap
.tran 20p {tstop}

.control
set num_threads=1
run
let half = v(vdd)[0] / 2

* reset pulse, from the first pair of equal edges after hold
meas tran up_rise when v(up)=half rise=1 td=2n
meas tran up_fall when v(up)=half fall=1 td=2n
meas tran dn_rise when v(dn)=half rise=1 td=2n
meas tran dn_fall when v(dn)=half fall=1 td=2n
let reset_ps = 1e12 * ((up_fall - up_rise) + (dn_fall - dn_rise)) / 2
echo "reset_pulse_ps = $&reset_ps"

* latency from the ring edge that clocks the counter's output edge
meas tran fb_rise when v(fb)=half rise=2
meas tran fb_fall when v(fb)=half fall=1 td=fb_rise
meas tran fb_next when v(fb)=half rise=3
let cut = fb_rise - 2n
meas tran clock_rise when v(d)=half rise=1 td=cut
let cut = clock_rise - 2n
meas tran half_cross when v(q_p)=v(q_n) rise=1 td=cut
let cut = half_cross - 1n
meas tran ring_cross when v(dv_p)=v(dv_n) fall=1 td=cut
let latency_ps = 1e12 * (fb_rise - ring_cross)
let duty = (fb_fall - fb_rise) / (fb_next - fb_rise)
let fb_period_ps = 1e12 * (fb_next - fb_rise)
echo "divider_delay_ps = $&latency_ps"
echo "fb_duty = $&duty"
echo "fb_period_ps = $&fb_period_ps"
.endc
.end
