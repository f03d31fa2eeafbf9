# Phase-domain model

The model is the loop from the detector to the divider in Python (model/), fitted to block simulations made at the corner being judged. It serves three purposes. You read the bandwidth and phase margin after trim from its linear loop, the control logic runs its cold start and relock against its cycle-by-cycle plant, and the loop bench compares its phase-step response with the transistor loop.

## Linear loop

model.linear holds G(s) = Kv/(N·s)·(Ip·Zp + Ii·Zi)·exp(-s·Tref/2), where Zp is R in parallel with Cr and the pumps' output resistance, and Zi is Ci with the same resistance. The bandwidth that the specification bounds is the open loop's unity-gain frequency (linear.crossover). The closed loop's -3 dB frequency (linear.bandwidth) lies about 1.8 times higher and is printed for reference only.

## Cycle-by-cycle plant

model.cycle.Loop steps from one reference edge to the next. Between events it integrates vi, vp and the divider's phase with fourth-order Runge-Kutta steps of at most a thirty-second of the reference period, and it places every feedback edge by Newton iteration on the phase's cubic interpolant. It models:

- a three-state detector with its reset pulse, a dead band that delays a lone pulse's current, and hold, which resets the detector;
- the proportional pump sinking from vp on up and sourcing on dn, the integral pump sourcing into vi on up, both falling off within pump_headroom of either rail;
- R to vmid with Cr on vp, Ci on vi, the pumps' output resistance to vmid, leakage from vi, and a preset switch that pulls vi to vmid or vmid ∓ preset_step;
- the ring's frequency from the band's tuning curve at vi - vp (held at the curve's ends), times the start curve after bias_on, times a free scale for temperature;
- the divider's latency and fb duty.

Each cycle returns the fb edges it saw, the up and dn widths, the lock window flag (a pulse over 1 ns) and the phase error. The phase error is fb rise minus ref rise at the detector, positive when fb lags, taken at the fb rise nearest the reference edge as the transistor loop's measurement takes it.

A missing reference is stepped with Loop.advance(moment, hold, edge), which opens a reference edge still pending and ends at moment, on a reference edge only if edge is true. A run of advance calls can then raise hold inside the gap, as the reference-loss detector does a few feedback cycles after the last edge.

model.cycle.phase_step releases the loop half a reference period before the first reference edge, as the loop bench releases hold, and places the first fb edge so that the first cycle shows the given error. model.compare.model_error runs it from the circuit's first-cycle error and returns the largest per-cycle difference in percent of that error.

## Model bench

`python3 -m agaris.bench.model` (or `make model CORNER=ss`, which names each figure's source) measures these blocks at the corner and then runs the model.

| Quantity | Deck or script | Source |
|---|---|---|
| R, Cr, Ci | benches/model_filter.sp (operating point and AC at 1 MHz) | schematic |
| Ip, Ii, vmid, preset step, idle leakage | benches/model_pumps.sp (operating points at codes 0 and 63, and at the sequencer's codes) | schematic |
| Tuning curves | agaris.vco_sweep, the bands of a binary search at vmid and the nearer bracketing band for 750, 875 and 1000 MHz | extracted ring |
| Reset pulse, divider latency, fb duty at N = 12, 14 and 16 | benches/model_timing.sp (the ring in the band of each rate, the divider chain at that N, the detector and both pumps) | extracted ring, other blocks schematic |
| Ring start from a supply ramp | agaris.start | extracted ring, other blocks schematic |
| Band, trim, cold start and relock | agaris.logic around model.cycle | model |
| Bandwidth and phase margin | model.linear with the sequencer's trim and the pumps measured at it | model |
| Temperature ramp | model.temperature on the sequencer's codes, with each band's curve at -40 and 125 °C from agaris.vco_sweep | model, curves from the extracted ring |
| Jitter (tt only) | agaris.jitter | model estimate |

Under signoff the ring is its extracted view (build/pex/vco.spice from `make gds`), so the oscillator gain, the bands and the trim that the model uses all come from the drawn ring at the corner. The stage noise of the jitter estimate is the one exception: its decks need a single stage, which the flat extraction does not have, so they take vco_stage from circuits/vco.sp. A stage's device noise at given bias points does not depend on its wiring, and the bias points and the impulse sensitivity still come from the drawn ring. A run of your own uses the schematic unless you add `--extracted`.

Each rate's model takes the reset pulse, divider latency and fb duty measured in its own band and at its own N. The timing deck runs only until just past fb's third rise, which the bench places from the band's measured frequency and N, and the bench fails when the fb period that the deck timed is not N ring periods within 3 %.

Bands that the search does not reach get their curve from the nearest measured one, scaled to a centre interpolated between measured centres. The sequencer only passes through them, and the bench fails if it settles in one. The integral pump's down current is not measured in an operating point, because its sink is set by a matching loop that only works with the steering switches moving. The model takes the down current equal to the up current, which is what that loop enforces.

`python3 -m agaris.bench.model --params-only` measures the blocks for N = 16 alone and writes params_16.json in the run folder, without a start curve, for a phase-step comparison with the transistor loop.

`python3 -m agaris.bench.model --filter-only` measures only the filter and the pumps and computes the phase margin at the design Kv of 600 MHz/V with the code for a 3 MHz crossover. It exits non-zero below 50°, and the ripple capacitor fault is caught by it.

## Temperature ramp

The ramp runs at each N on the band and trim that the control logic chose in its cold start at the corner. The loop starts locked at -40 °C on that band, the ring is ramped to 125 °C over 3,000 reference cycles and back, and 200 settled cycles are held at each end. Lock counts as kept when no cycle raises the lock window, no phase error exceeds half a reference period and no feedback edge is gained or lost.

The band's tuning curve is measured at -40 and 125 °C, at vi - vmid = -0.4, 0 and +0.4 V in one ngspice run for each band and temperature. The corner's own curve from the band search stands in for its temperature (ss runs at 125 °C, ff at -40 °C and tt adds its 25 °C curve between them). At any other temperature the frequency at each control voltage is interpolated linearly in temperature between the two measured curves around it, each read linearly in control between its own points.

A band that cannot reach the rate at a measured temperature fails the ramp for that N. The bench still runs the ramp, and it logs the band's span at that temperature and the temperature at which lock was lost. For each N the bench prints the band and trim (ramp_band_16, ramp_trim_16), the range of vi - vp that the loop used (ramp_control_low_16_v, ramp_control_high_16_v), its larger end as a share of the 0.4 V control limit (ramp_control_used_16_pct) and whether lock was kept (ramp_kept_16). The row's figure ramp_lock_kept is 1 only if lock was kept at every N.
