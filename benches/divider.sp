divider chain, div2 to cml2cmos to tspc_div
.include ../circuits/bias.sp
.include ../circuits/ring_reg.sp
.include ../circuits/div2.sp
.include ../circuits/cml2cmos.sp
.include ../circuits/tspc_div.sp

.param fin=1e9 swing=0.5 code1=0 code0=0
.param period={1/fin} edge={0.25/fin}

* supplies, one sense source a block and supply
vdd vdd 0 {vdd}
vss vss 0 0
vsense_div2 vdd vdd_div2 0
vsense_cml2cmos vdd_ring vdd_cml2cmos 0
vsense_cml2cmos_input vdd vdd_cml2cmos_input 0
vsense_tspc vdd_ring vdd_tspc 0

* bias block on, its filter bypass off, both through kit buffers
ven_src en_src 0 {vdd}
vfast_src fast_src 0 0
xen_buf en_src vss vss vdd vdd en sky130_fd_sc_hd__clkbuf_1
xfast_buf fast_src vss vss vdd vdd fast sky130_fd_sc_hd__clkbuf_1
xbias en fast nbias_vco nbias_band nbias pbias vdd vss bias
cw_nbias nbias vss 60f $ route to every nbias consumer

* regulated rail of cml2cmos's output stages and tspc_div; div2 and the converter's input
* pair stay on vdd for their headroom
xreg en fast nbias vdd_ring vdd vss ring_reg
cw_vdd_ring vdd_ring vss 20f $ route, about 100 um

* the ring's own current on the rail, its least over bands and corners
* Without it the regulator carries only the counter and the converter's output stages, about
* 0.05 mA, far below its range, and the rail sags under the counter's edges.
iring vdd_ring vss 1.7m

* ring stage 2 output, trapezoid edges through its load resistance, hung from the rail
* The complement is mirrored from the true side, because two pulse sources put
* breakpoints a rounding error apart and stop the transient.
vring_p ring_p vdd_ring pulse({-swing} 0 0 {edge} {edge} {period/2-edge} {period})
vring_low ring_low vdd_ring {-swing}
ering_n ring_n ring_low ring_p vdd_ring -1
rring_p ring_p dv_p 600
rring_n ring_n dv_n 600

* count select, static cmos levels
vsel1 sel1 0 {code1*vdd}
vsel0 sel0 0 {code0*vdd}

* chain under test
xdiv2 dv_p dv_n q_p q_n nbias vdd_div2 vss div2
xcml2cmos q_p q_n d nbias vdd_cml2cmos vdd_cml2cmos_input vss cml2cmos
xtspc d sel1 sel0 fb vdd_tspc vss tspc_div

* pfd clock input, about 5 fF
xpfd_n pfd_in fb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpfd_p pfd_in fb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* wires between blocks
cw_dv_p dv_p vss 5f $ wire, about 20 um
cw_dv_n dv_n vss 5f $ wire, about 20 um
cw_q_p q_p vss 7f $ wire, about 30 um
cw_q_n q_n vss 7f $ wire, about 30 um
cw_d d vss 7f $ wire, about 30 um
cw_fb fb vss 11f $ wire, about 50 um
cw_pfd_in pfd_in vss 1f $ wire, about 2 um

* start the counter in a lock-up state of a plain twisted ring
.ic v(xtspc.xflop1.qb)=1.7 v(xtspc.xflop2.qb)=0 v(xtspc.xflop3.qb)=1.7 v(xtspc.xflop4.qb)=0

.options method=trap
.control
set num_threads=1
let failures = 0
let runs = 0

foreach rate 600 1000 1400
  foreach code 0 1 2
    * set rate and count
    let fin = $rate * 1e6
    let divide = 2 * (6 + $code)
    alterparam fin = $&fin
    if $code = 2
      alterparam code1 = 1
    else
      alterparam code1 = 0
    end
    if $code = 1
      alterparam code0 = 1
    else
      alterparam code0 = 0
    end
    reset

    * run 5 output periods and the start at about 50 steps an input cycle
    * The count is odd, because a step that divides the half period puts a time
    * point one rounding error from a source breakpoint and stops the transient.
    * The stop lets rise 2 come as late as one output period and 18 input cycles
    * in, and it came one output period and 5 input cycles in at the latest
    * (1.4 GHz, ss).
    let tstep = 1 / fin / 47
    let tstop = (5 * divide + 18) / fin
    echo "running {$rate} MHz, sel = $code"
    tran $&tstep $&tstop
    * fb is timed at the detector's threshold on vdd, and d at the counter's on the rail
    let vhalf = v(vdd)[0] / 2
    let rail_half = v(vdd_ring)[0] / 2
    let runs = runs + 1

    * output period over cycles 2 to 6
    let t_first = -1
    let t_last = -1
    let t_fall = -1
    meas tran t_first when v(fb)=vhalf rise=2
    meas tran t_last when v(fb)=vhalf rise=6
    meas tran t_fall when v(fb)=vhalf fall=1 td=t_first
    if t_first < 0 or t_last < 0 or t_fall < 0
      echo "no output at {$rate} MHz, sel = $code"
      let failures = failures + 1
      let t_first = 0
      let t_last = 1e-9
      let t_fall = 0
    end
    let fb_period = (t_last - t_first) / 4
    let ratio = fin * fb_period
    let fb_mhz = 1e-6 / fb_period
    let fb_duty = 100 * (t_fall - t_first) / fb_period

    * second output period, to show the start-up state is left at once
    let t_second = -1
    let t_third = -1
    meas tran t_second when v(fb)=vhalf rise=2
    meas tran t_third when v(fb)=vhalf rise=3
    let early_ratio = fin * (t_third - t_second)

    * edge delays, each stage from the last cause within its own input period
    let t_cut = t_last - 2 / fin
    let t_clock = -1
    meas tran t_clock when v(d)=rail_half rise=1 td=t_cut
    let t_cut = t_clock - 2 / fin
    let t_half = -1
    meas tran t_half when v(q_p)=v(q_n) rise=1 td=t_cut
    let t_cut = t_half - 1 / fin
    let t_input = -1
    meas tran t_input when v(dv_p)=v(dv_n) fall=1 td=t_cut
    let delay_ns = 1e9 * (t_last - t_input)
    let div2_ns = 1e9 * (t_half - t_input)
    let cml2cmos_ns = 1e9 * (t_clock - t_half)
    let counter_ns = 1e9 * (t_last - t_clock)

    * clock duty at the counter
    let t_clock_fall = -1
    meas tran t_clock_fall when v(d)=rail_half fall=1 td=t_clock
    let d_duty = 100 * (t_clock_fall - t_clock) * fin / 2

    * supply current over whole output periods
    meas tran i_div2 avg i(vsense_div2) from=t_first to=t_last
    meas tran i_cml2cmos avg i(vsense_cml2cmos) from=t_first to=t_last
    meas tran i_cml2cmos_input avg i(vsense_cml2cmos_input) from=t_first to=t_last
    let ma = 1e3 * i_cml2cmos_input
    echo "i_cml2cmos_input_ma_{$rate}_sel$code = $&ma"
    meas tran i_tspc avg i(vsense_tspc) from=t_first to=t_last

    echo "fb_mhz_{$rate}_sel$code = $&fb_mhz"
    echo "ratio_{$rate}_sel$code = $&ratio"
    echo "fb_duty_pct_{$rate}_sel$code = $&fb_duty"
    echo "early_ratio_{$rate}_sel$code = $&early_ratio"
    echo "d_duty_pct_{$rate}_sel$code = $&d_duty"
    echo "delay_ns_{$rate}_sel$code = $&delay_ns"
    echo "div2_delay_ns_{$rate}_sel$code = $&div2_ns"
    echo "cml2cmos_delay_ns_{$rate}_sel$code = $&cml2cmos_ns"
    echo "counter_delay_ns_{$rate}_sel$code = $&counter_ns"
    let ma = 1e3 * i_div2
    echo "i_div2_ma_{$rate}_sel$code = $&ma"
    let ma = 1e3 * i_cml2cmos
    echo "i_cml2cmos_ma_{$rate}_sel$code = $&ma"
    let ma = 1e3 * i_tspc
    echo "i_tspc_ma_{$rate}_sel$code = $&ma"

    * count must be exact, duty as even as the count allows
    let count = divide / 2
    let duty_target = 100 * ceil(count / 2) / count
    if abs(ratio - divide) > 0.01 or abs(early_ratio - divide) > 0.25 or abs(fb_duty - duty_target) > 2
      echo "wrong output at {$rate} MHz, sel = $code"
      let failures = failures + 1
    end
    if d_duty < 40 or d_duty > 60 or delay_ns < 0 or delay_ns > 2
      echo "clock or delay out of range at {$rate} MHz, sel = $code"
      let failures = failures + 1
    end
  end
end

let pass = (failures = 0) and (runs = 9)
echo "failures = $&failures"
echo "pass = $&pass"
.endc
.end
