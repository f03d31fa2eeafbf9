* ring supply regulator: rejection, noise, loop gain, load step and start
.include ../circuits/bias.sp
.include ../circuits/ring_reg.sp

* The rail carries the ring's 1.7 to 4.1 mA, up to 0.08 mA of cml2cmos's output stages and
* tspc_div and 0.05 mA of vmid's replica, so the load is a current sink from 1.8 to 4.3 mA.
* The loop gain is also taken at 0.1 mA, the rail while the ring's tails come up.
.param load_low=1.8m
.param load_high=4.3m
.param load=4.3m
.param start=0

* supply, rippled in .ac, ramped from zero in the start run
vdd vdd 0 dc {(1-start)*vdd} ac 1 pwl(0 {(1-start)*vdd} 200n {vdd})

* bias and regulator on the same supply, en and fast through kit buffers
ven_src en_src 0 pwl(0 {(1-start)*vdd} 400n {(1-start)*vdd} 450n {vdd})
vfast_src fast_src 0 pwl(0 0 300n 0 350n {start*vdd} 1.0u {start*vdd} 1.05u 0)
xen_buf en_src 0 0 vdd vdd en sky130_fd_sc_hd__clkbuf_4
xfast_buf fast_src 0 0 vdd vdd fast sky130_fd_sc_hd__clkbuf_4
xbias en fast nbias_vco nbias_band nbias pbias vdd 0 bias
* ring_reg's own devices, with the loop closed through a zero-volt source between the divider
* tap and the amplifier's feedback input, where ring_reg has a wire
xreg en fast nbias vdd_ring fb fb_amp vdd 0 ring_reg_core
vloop fb fb_amp dc 0

* load, one volt of load_set for each ampere, stepped across the whole range after the start
* The sink eases off below 0.5 V, as the ring's tails do, so a cold rail is not driven negative.
vload_set load_set 0 dc {load} pwl(0 0 400n 0 450n {load_low} 1.2u {load_low} 1.201u {load_high} 1.6u {load_high} 1.601u {load_low})
bload vdd_ring 0 i=v(load_set)*min(1, max(v(vdd_ring), 0)/0.5)

* inject current at the amplifier's feedback input for the loop gain
iloop 0 fb_amp dc 0 ac 0

* routes
cw_nbias nbias 0 60f
cw_vdd_ring vdd_ring 0 20f

.control
set num_threads=1

* pass device headroom and rail at the highest load
alterparam load=4.3m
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
setplot previous
let noise_high = vecmax(onoise_spectrum)
set noise_high = "$&noise_high"

* loop gain at the highest load
* The loop is broken at the amplifier's feedback input by a voltage and then a current injection,
* combined as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti). The divider's side and the gate are of similar
* impedance near the crossover, so the voltage injection alone reads the margin high. Where the
* gain crosses 0 dB more than once, the worse crossing counts.
alter vdd acmag=0
alter vloop acmag=1
ac dec 50 100 1g
let tv = -v(fb)/v(fb_amp)
set tv_plot = $curplot
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 100 1g
let iy = -i(vloop)
let ti = iy/(1 - iy)
let tv = {$tv_plot}.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac cross_high when loop_db=0 fall=1
meas ac last_high when loop_db=0 fall=last
meas ac phase_high find loop_deg at=cross_high
meas ac phase_last_high find loop_deg at=last_high
let start_deg = loop_deg[0]
let pm_high = 180 + min(phase_high, phase_last_high)
set pm_high = "$&pm_high"
let fc_high = cross_high/1e6
set fc_high = "$&fc_high"
set start_high = "$&start_deg"

* rejection and noise at the lowest load
alterparam load=1.8m
reset
ac dec 20 100k 100meg
meas ac gain_low_1m find vdb(vdd_ring) at=1e6
set gain_low = "$&gain_low_1m"
noise v(vdd_ring) vdd dec 20 1meg 31meg
setplot previous
let noise_low = vecmax(onoise_spectrum)
set noise_low = "$&noise_low"

* loop gain at the light load
alterparam load=0.1m
reset
alter vdd acmag=0
alter vloop acmag=1
ac dec 50 100 1g
let tv = -v(fb)/v(fb_amp)
set tv_plot = $curplot
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 100 1g
let iy = -i(vloop)
let ti = iy/(1 - iy)
let tv = {$tv_plot}.tv
let loop_gain = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop_gain)
let loop_deg = 180/pi*cph(loop_gain)
meas ac cross_light when loop_db=0 fall=1
meas ac last_light when loop_db=0 fall=last
meas ac phase_light find loop_deg at=cross_light
meas ac phase_last_light find loop_deg at=last_light
let start_deg = loop_deg[0]
let pm_light = 180 + min(phase_light, phase_last_light)
set pm_light = "$&pm_light"
let fc_light = cross_light/1e6
set fc_light = "$&fc_light"
set start_light = "$&start_deg"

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

* phase margins, refused when the loop gain does not start near zero degrees
let phase_margin = min($pm_high, $pm_light)
let start_off = max(abs($start_high), abs($start_light))
echo "crossover_high_mhz = $fc_high"
echo "crossover_light_mhz = $fc_light"
if start_off lt 10
  echo "phase_margin_high_deg = $pm_high"
  echo "phase_margin_light_deg = $pm_light"
  echo "phase_margin_deg = $&phase_margin"
else
  echo "loop gain starts $&start_off degrees from zero, so no phase margin is reported"
end
.endc
.end
