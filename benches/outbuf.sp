outbuf at 1 GHz from a stand-in ring stage
.include ../circuits/outbuf.sp
.include ../circuits/duty_monitor.sp

* supply and bias
vdd vdd 0 {vdd}
vss vss 0 0
vdd_aux vdd_aux 0 {vdd}
ibias vdd_aux nbias 10u
xbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring stage 3 stand-in, 0.5 V swing below vdd behind the stage load
vring_p ring_p 0 sin({vdd-0.25} 0.25 1g 0 0 0)
vring_n ring_n 0 sin({vdd-0.25} 0.25 1g 0 0 180)
rring_p ring_p ck_p 500
rring_n ring_n ck_n 500

* reference through a kit clock buffer
vref ref_src 0 pulse(0 {vdd} 2n 100p 100p 7.9n 16n)
xrefbuf ref_src vss vss vdd_aux vdd_aux ref sky130_fd_sc_hd__clkbuf_4

* buffer and its loads
xbuf ck_p ck_n clk_p clk_n nbias vdd vss outbuf
cload_p clk_p 0 150f
cload_n clk_n 0 150f
xmonitor clk_p clk_n ref hi lo nbias vdd vss duty_monitor

.options method=trap
.tran 20p 30n

.control
set num_threads=1
run
let diff = v(clk_p) - v(clk_n)
meas tran rise1 when diff=0 rise=8
meas tran fall1 when diff=0 fall=8
meas tran rise2 when diff=0 rise=28
meas tran high_max max v(clk_p) from=10n to=30n
meas tran high_min min v(clk_p) from=10n to=30n
meas tran supply avg i(vdd) from=10n to=30n
let period = (rise2 - rise1)/20
let high = fall1 - rise1
if high < 0
  let high = high + period
end
let duty_pct = 100*high/period
let swing_mv = 1000*(high_max - high_min)
let supply_ma = -1000*supply
echo "duty_pct = $&duty_pct"
echo "swing_mv = $&swing_mv"
echo "supply_ma = $&supply_ma"
.endc
.end
