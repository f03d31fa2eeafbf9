behavioural agaris loop
* bench aid only: ideal phase-domain blocks with their delays set explicitly
.param vdd=1.8 fref=62.5e6 ndiv=16 kv=600e6 ip=100e-6 ii=20e-6
.param rz=5e3 cr=2.1e-12 ci=10.6e-12 vmid=0.9 phase_error=2e-9 reset_delay=150e-12
.param vi_start=0.9 start=10e-9 tstop=2.5e-6

* reference, and the ring's phase deviation in cycles
bref ref 0 v = {vdd}*0.5*(1+tanh(40*sin(2*pi*fref*(time-{start}))))
bdeviation 0 dphi i = {kv}*(v(vi)-v(vp))
cdeviation dphi 0 1

* feedback lags the reference by phase_error at the start
bfb fb 0 v = {vdd}*0.5*(1+tanh(40*sin(2*pi*(fref*(time-{start}-{phase_error}) + v(dphi)/{ndiv}))))

* three-state detector with delayed reset
aslice [ref fb] [ref_d fb_d] slicer
.model slicer adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1e-12 fall_delay=1e-12)
aup one ref_d zero reset_d up up_n flop
adn one fb_d zero reset_d dn dn_n flop
.model flop d_dff(ic=0 clk_delay=20e-12 set_delay=20e-12 reset_delay=20e-12 rise_delay=10e-12 fall_delay=10e-12)
aone one high
.model high d_pullup(load=0)
azero zero low
.model low d_pulldown(load=0)
aand [up dn] reset andgate
.model andgate d_and(rise_delay={reset_delay} fall_delay=20e-12)
areset reset reset_d buffer
.model buffer d_buffer(rise_delay=1e-12 fall_delay=1e-12)
adrive [up dn] [up_a dn_a] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=20e-12 t_fall=20e-12)

* proportional pump sinks on up, integral pump sources on up
bprop vp 0 i = {ip}*(v(up_a)-v(dn_a))/{vdd}
bint 0 vi i = {ii}*(v(up_a)-v(dn_a))/{vdd}

* filter
rzero vp mid {rz}
vmid mid 0 {vmid}
cripple vp 0 {cr}
cintegral vi 0 {ci}
.ic v(vi)={vi_start} v(vp)={vmid} v(dphi)=0

.options method=trap
.tran 20p {tstop} uic
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata behavioural_loop.txt v(ref) v(fb) v(vi) v(vp)
.endc
.end
