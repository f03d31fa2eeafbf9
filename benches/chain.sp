* divider chain counting the ring's own output at a held band and vi preset, as in the band search
.include ../circuits/pll.sp

* band, vi's preset level (0 vmid, 1 vpre_lo, 2 vpre_hi) and the divide code (0, 1 and 2
* count 12, 14 and 16); the feedback cycles are counted from settle to the end
.param band=15 level=2 divide_code=2 settle=60n window=80n
.param tstop={settle+window+2n} vi_start=0.9 vp_start=0.9
.csparam level={level} divide={12+2*divide_code} settle={settle} window={window} tstop={tstop}

* supplies, the bench's drivers on their own
vdd vdd 0 {vdd}

* codes as the sequencer holds them through the search and gain counts: bias on with its
* filter bypass (bias_fast), the detector held, vi preset, no reference edge
vband3 band3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vband0 band0 0 {vdd*(floor(band)-2*floor(band/2))}
vtrim5 trim5 0 0
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vsel1 sel1 0 {vdd*(floor(divide_code/2)-2*floor(divide_code/4))}
vsel0 sel0 0 {vdd*(floor(divide_code)-2*floor(divide_code/2))}
vpreset preset 0 {vdd}
vpreset_sel1 preset_sel1 0 {vdd*floor(level/2)}
vpreset_sel0 preset_sel0 0 {vdd*(level-2*floor(level/2))}
vhold hold 0 {vdd}
vref ref 0 0
ven en 0 {vdd}
vfast fast 0 {vdd}

* the top, loaded like its pins
xpll ref band3 band2 band1 band0 trim5 trim4 trim3 trim2 trim1 trim0 sel1 sel0
+ preset preset_sel1 preset_sel0 hold en fast clk_p clk_n fb lock_win hi lo vdd 0 pll
cload_p clk_p 0 150f
cload_n clk_n 0 150f

* start at the preset level and vmid, which the run takes from an operating point first,
* with the ring kicked off balance
* The presets' followers slew a 10.6 pF integral capacitor for tens of nanoseconds, while
* the sequencer holds the gain counts' level for 104 reference cycles.
.ic v(xpll.vi)={vi_start} v(xpll.vp)={vp_start}
.ic v(xpll.ck_p)={vdd} v(xpll.ck_n)={vdd-0.4}

.options method=trap
.save v(fb) v(xpll.dv_p) v(xpll.dv_n) v(xpll.q_p) v(xpll.q_n) v(xpll.vi) v(xpll.vmid) v(xpll.vpre_lo)
+ v(xpll.vpre_hi) v(vdd)

.control
set num_threads=1
op
if level = 0
  let vi_start = v(xpll.vmid)
end
if level = 1
  let vi_start = v(xpll.vpre_lo)
end
if level = 2
  let vi_start = v(xpll.vpre_hi)
end
let vp_start = v(xpll.vmid)
alterparam vi_start = $&vi_start
alterparam vp_start = $&vp_start
reset
tran 10p $&tstop 0 20p

let tap = v(xpll.dv_p) - v(xpll.dv_n)
let half = v(xpll.q_p) - v(xpll.q_n)
let fb_half = v(vdd)[0] / 2
let failures = 0

* vi against vmid at the start and end of the counted time
let t_level = settle
let dvi = v(xpll.vi) - v(xpll.vmid)
meas tran vi_first find dvi at=$&t_level
meas tran vi_last find dvi at=$&tstop
let vi_offset_mv = 1e3 * vi_last
let vi_drift_mv = 1e3 * (vi_last - vi_first)
echo "vi_offset_mv = $&vi_offset_mv"
echo "vi_drift_mv = $&vi_drift_mv"

* the ring at the divider's tap, and div2's outputs, over the counted time
meas tran tap_max max tap from=$&t_level to=$&tstop
meas tran tap_min min tap from=$&t_level to=$&tstop
meas tran half_max max half from=$&t_level to=$&tstop
meas tran half_min min half from=$&t_level to=$&tstop
let tap_swing_mv = 1e3 * (tap_max - tap_min) / 2
let half_swing_mv = 1e3 * (half_max - half_min) / 2
echo "tap_swing_mv = $&tap_swing_mv"
echo "div2_swing_mv = $&half_swing_mv"

* ring period over the whole cycles of the counted time
meas tran ring_a when tap=0 rise=1 td=$&t_level
meas tran ring_next when tap=0 rise=2 td=$&t_level
let cycles = floor((tstop - ring_a) / (ring_next - ring_a)) - 1
let count = cycles + 1
meas tran ring_b when tap=0 rise=$&count td=$&t_level
let ring_period = (ring_b - ring_a) / cycles
let ring_mhz = 1e-6 / ring_period
echo "ring_mhz = $&ring_mhz"

* feedback rising edges, counted on the samples so that no measure runs past the last one
let last = length(time) - 1
let before = last - 1
let fb_high = v(fb) gt fb_half
let fb_rise = (fb_high[1,$&last] - fb_high[0,$&before]) gt 0.5
let fb_time = time[1,$&last]

* every feedback cycle in the counted time, in ring cycles
let t_from = settle
let t_to = settle + window
let inside = fb_rise * (fb_time gt t_from) * (fb_time lt t_to)
let edges = mean(inside) * length(inside)
let fb_cycles = 0
let worst = 0
let least = 0
let most = 0
if edges ge 2
  meas tran t_first when v(fb)=fb_half rise=1 td=$&t_from
  let previous = t_first
  let least = 1e3
  let k = 1
  while k lt edges
    let k = k + 1
    meas tran t_edge when v(fb)=fb_half rise=$&k td=$&t_from
    let ratio = (t_edge - previous) / ring_period
    let fb_cycles = fb_cycles + 1
    if ratio lt least
      let least = ratio
    end
    if ratio gt most
      let most = ratio
    end
    if abs(ratio - divide) gt worst
      let worst = abs(ratio - divide)
    end
    let previous = t_edge
  end
end

* at least two whole feedback cycles, each within a quarter ring cycle of N
let counts = (fb_cycles ge 2) and (worst lt 0.25)
if counts = 0
  let failures = failures + 1
  echo "wrong count"
end
echo "fb_edges = $&edges"
echo "fb_cycles = $&fb_cycles"
echo "ring_cycles_least = $&least"
echo "ring_cycles_most = $&most"
echo "counts = $&counts"

let counted_ns = 1e9 * window
echo "counted_ns = $&counted_ns"
let pass = failures = 0
echo "failures = $&failures"
echo "pass = $&pass"
.endc
.end
