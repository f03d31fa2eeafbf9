* ring supply regulator: rejection, noise, load step and start
.include ../circuits/bias.sp
.include ../circuits/ring_reg.sp

* The ring and the divider chain draw a nearly fixed current from the rail, so the load is a
* current sink from 3.3 mA (ring 1.7 mA) to 5.7 mA (ring 4.1 mA), each with the divider's 1.6 mA.
.param load_low=3.3m
.param load_high=5.7m
.param load=5.7m
.param start=0

* supply, rippled in .ac, ramped from zero in the start run
vdd vdd 0 dc {(1-start)*vdd} ac 1 pwl(0 {(1-start)*vdd} 200n {vdd})

* bias and regulator on the same supply, en and fast through kit buffers
ven_src en_src 0 pwl(0 {(1-start)*vdd} 400n {(1-start)*vdd} 450n {vdd})
vfast_src fast_src 0 pwl(0 0 300n 0 350n {start*vdd} 1.0u {start*vdd} 1.05u 0)
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_4
xfast_buf fast_src 0 0 vdd vdd fast sky130_fd_sc_hd__clkbuf_4
xbias en fast nbias_vco nbias pbias vdd 0 bias
xreg en fast nbias vdd_ring vdd 0 ring_reg

* load, one volt of load_set for each ampere, stepped across the whole range after the start
* The sink eases off below 0.5 V, as the ring's tails do, so a cold rail is not driven negative.
vload_set load_set 0 dc {load} pwl(0 0 400n 0 450n {load_low} 1.2u {load_low} 1.201u {load_high} 1.6u {load_high} 1.601u {load_low})
bload vdd_ring 0 i=v(load_set)*min(1, max(v(vdd_ring), 0)/0.5)

* routes
cw_nbias nbias 0 60f
cw_vdd_ring vdd_ring 0 20f

.control
set num_threads=1

* pass device headroom and rail at the highest load
alterparam load=5.7m
reset
op
let rail_v = v(vdd_ring)
let pass_vds = v(vdd) - v(vdd_ring)
let pass_vdsat = @m.xreg.xpass.msky130_fd_pr__pfet_01v8[vdsat]
let pass_margin_mv = (pass_vds - abs(pass_vdsat))*1e3
echo "rail_v = $&rail_v"
echo "pass_margin_mv = $&pass_margin_mv"

* rejection and noise at the highest load
ac dec 20 100k 100meg
meas ac gain_high_1m find vdb(vdd_ring) at=1e6
set gain_high = "$&gain_high_1m"
noise v(vdd_ring) vdd dec 20 1meg 31meg
setplot noise1
let noise_high = vecmax(onoise_spectrum)
set noise_high = "$&noise_high"

* rejection and noise at the lowest load
alterparam load=3.3m
reset
ac dec 20 100k 100meg
meas ac gain_low_1m find vdb(vdd_ring) at=1e6
set gain_low = "$&gain_low_1m"
noise v(vdd_ring) vdd dec 20 1meg 31meg
setplot noise3
let noise_low = vecmax(onoise_spectrum)
set noise_low = "$&noise_low"

* start from a cold supply, then step the load
alterparam start=1
alterparam load=0
reset
tran 0.2n 2u
meas tran t_en when v(en)=0.9 rise=1
meas tran rail_started find v(vdd_ring) at=1.15u
meas tran supply_started find v(vdd) at=1.15u
meas tran rail_low find v(vdd_ring) at=1.19u
meas tran rail_high find v(vdd_ring) at=1.59u
meas tran droop_min min v(vdd_ring) from=1.2u to=1.4u
meas tran droop_max max v(vdd_ring) from=1.2u to=1.4u
meas tran rise_max max v(vdd_ring) from=1.6u to=1.8u
meas tran rise_min min v(vdd_ring) from=1.6u to=1.8u

* find the last time the rail sits outside 1 % of its level after the start
let start_window = (time lt 1.15u)
let out_start = (abs(v(vdd_ring) - rail_started) gt 0.01*rail_started) * start_window
let start_ns = (vecmax(time*out_start) - t_en)*1e9

* find the last time the rail sits 5 mV away from its level after each step
let up_window = (time gt 1.2u) * (time lt 1.59u)
let down_window = (time gt 1.6u) * (time lt 1.99u)
let out_up = (abs(v(vdd_ring) - rail_high) gt 5m) * up_window
let out_down = (abs(v(vdd_ring) - rail_low) gt 5m) * down_window
let settle_up_ns = (vecmax(time*out_up) - 1.2u)*1e9
let settle_down_ns = (vecmax(time*out_down) - 1.6u)*1e9

* overshoot in percent of each step's first excursion
let overshoot_up = (droop_max - rail_high)/(rail_high - droop_min)*100
let overshoot_down = (rail_low - rise_min)/(rise_max - rail_low)*100

* report the figures
let rejection_db = -max($gain_high, $gain_low)
let noise_nv = max($noise_high, $noise_low)*1e9
let settle_ns = max(max(settle_up_ns, settle_down_ns), 0)
let settles = settle_ns lt 128
let starts = (start_ns lt 512) * (rail_started gt 0.8*supply_started)
let overshoot_pct = max(max(overshoot_up, overshoot_down), 0)
let load_step_mv = (rail_high - rail_low)*1e3
echo "rejection_1mhz_db = $&rejection_db"
echo "noise_nv_rthz = $&noise_nv"
echo "start_ns = $&start_ns"
echo "started_in_32_cycles = $&starts"
echo "settle_ns = $&settle_ns"
echo "settles_in_8_cycles = $&settles"
echo "overshoot_pct = $&overshoot_pct"
echo "load_regulation_mv = $&load_step_mv"
.endc
.end
