# Agaris

Agaris is a 1.0 GHz clock PLL with a built-in duty-cycle and frequency monitor, for the base die of a wide stacked-memory interface. It is designed on SKY130 at 1.8 V ± 5 %, from -40 to 125 °C, and every block is a hand-written transistor netlist on the kit's nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1.

A 62.5 MHz reference is multiplied by N = 12, 14 or 16 to 750, 875 or 1000 MHz. The loop is a type-II charge-pump PLL whose proportional and integral paths stay apart until they meet at the two gates of one differential control pair inside the ring oscillator. A proportional pump drives vp through a res_high_po resistor to a replica mid-level with a small ripple capacitor, and an integral pump drives vi, holding its charge on a MIM capacitor. The ring's frequency follows vi - vp, so the two paths add inside the oscillator and the proportional path's ripple never reaches the integrating capacitor.

```
             ref 62.5 MHz
                 |
                 v          up/dn      +---------+  vp   +----------------+
   fb ------> [ pfd ] ---------+----> | cp_prop |--+--->|                |
    ^             ^ hold       |      +---------+  |    |  vco           |  ck  +--------+
    |             |            |        R to vmid, Cr   |  3-stage CML   |----->| outbuf |--> clk_p/clk_n
    |             |            |      +---------+  vi   |  ring, 4-bit   |      +--------+      |
    |             |            +----> | cp_int  |--+--->|  band, control |                      v
    |             |                   +---------+  Ci   |  pair vi - vp  |              [ duty_monitor ]
    |             |                                     +----------------+                 hi | lo
    |       band, trim, div_sel, preset                         | dv
    |                                                           v
    |                                                        [ div2 ] CML /2
    |                                                           |
    |                                                      [ cml2cmos ]
    |                                                           |
    +--------------------------------------------------- [ tspc_div ] /6 /7 /8
```

## Results

Every figure below comes from the schematic with estimated wire loads (tag: schematic). Each names the command that made it, run here on the committed netlists. The sign-off run in CI makes them again at every corner, with 10 mismatch samples where a row asks for them, and its table is in build/signoff/agaris/spec/table.md after a run. A row that is not met yet, or whose part is not built, gives its reason from signoff/pending.

| Row | Limit | tt | ss | ff | Run | Source |
|---|---|---|---|---|---|---|
| band_750 (margin) | ≥ 4 % | 22.0 % | 12.6 % | 26.7 % | vco bench (`signoff sim signoff/agaris.toml vco --corner tt`, `python3 -m agaris.bench.vco --corner ss`, `--corner ff`) | schematic |
| band_875 (margin) | ≥ 4 % | 17.6 % | 9.3 % | 23.9 % | vco bench, as above | schematic |
| band_1000 (margin) | ≥ 4 % | 15.4 % | 10.4 % | 20.6 % | vco bench, as above | schematic |
| ref_spur | ≤ -35 dBc | -52.9 dBc | -50.5 dBc | -44.8 dBc | pump bench (`python3 -m agaris.bench.pump --corner C`) | schematic |
| lock_typical | locked | locked | | | loop bench (`make loop`, `python3 -m agaris.bench.loop --corner tt`) | schematic |
| lock_corners | locked | locked | locked | pending | loop bench (`make loop CORNER=C`); at ff ngspice finds no operating point for the whole loop | schematic |
| static_phase_error | ≤ 100 ps | 22.8 ps | 46.3 ps | pending | loop bench, as above | schematic |
| power | ≤ 24 mW | 12.7 mW | | | loop bench at tt, supply over the last 32 cycles in lock | schematic |
| duty | 47 to 53 % | 49.74 to 49.98 % (3 seeds) | 50.02 % (1 seed) | 50.00 % (1 seed) | buffer bench (`python3 -m agaris.bench.buffer --corner C --seed N`) | schematic |
| monitor_low_trip | 44 to 47 % | 43.92 to 45.64 % (8 seeds; seed 7 misses) | 44.89 % (1 seed) | 44.80 % (1 seed) | monitor bench (`python3 -m agaris.bench.monitor --corner C --seed N`) | schematic |
| monitor_high_trip | 53 to 56 % | 54.36 to 55.48 % (8 seeds) | 54.73 % (1 seed) | 54.83 % (1 seed); 56.08 % on one sign-off sample, pending | monitor bench, as above | schematic |
| monitor_sweep (wrong flags) | 0 | 0 (8 seeds) | 0 (1 seed) | 0 (1 seed) | monitor bench, as above | schematic |
| bandwidth, phase_margin | 2 to 4 MHz, ≥ 50° | pending | | | the phase-domain model is not built yet | |
| jitter, jitter_stretch, supply_jitter | ≤ 10 ps, ≤ 7 ps, ≤ 15 ps | pending | | | the model's jitter estimate is not built yet | |
| cold_start, relock | ≤ 10 µs, ≤ 3 µs | pending | | | the model bench with the control logic is not built yet | |
| model_agreement | ≤ 20 % | pending | | | the loop bench compares with the model once the model exists | |
| logic_bench, logic_cal_fail, logic_reset | 0, ≥ 1, 0 | pending | | | the control logic is not built yet | |
| logic_power, route, antenna, slack rows | | pending | | | the control logic's OpenROAD flow is not built yet | |

The transistor loop at tt starts 2.0 ns out of phase, overshoots by 227 ps and stays within 1.4 ps of its mean over its last 32 cycles.

![Phase error of the transistor loop at tt after a 2 ns step, from the loop bench run at tt on the schematic](doc/lock_tt.png)

The project's own rows in signoff/agaris.toml hold the design-review cases: the band union reaches 1.25 GHz and 0.68 GHz at every corner (1.41 GHz at ss and 0.55 GHz at ff on the vco bench), the bias starts from a cold supply and settles inside 32 reference cycles, the divider chain divides correctly from 0.6 to 1.4 GHz, the pump has no dead zone down to 10 ps, ten up pulses move vi and vp the right way, and the bias path alone gives at most -100 dBc/Hz at 1 MHz (-104.5 dBc/Hz at tt, an estimate from .noise and the ring's simulated sensitivity). The integral pump's net charge a cycle misses its 0.3 fC row (0.69 fC at tt, 0.74 fC at ff, from the pump bench) and stands on the pending list.

## Using the design

You need the SKY130 kit under `$PDK_ROOT`, ngspice 45, Icarus Verilog, Python 3.11 and the `signoff` command, which is the project's sign-off tool. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending, which CI prints.

Two commands do all the set-up on a fresh machine and install the Python packages on first use:

| Command | What it does |
|---|---|
| `make loop` | Measures the ring at the corner, picks the preset band, vi and trim, and runs the whole transistor loop from a 2 ns phase error until it has settled (`CORNER=tt` by default, also `ss` and `ff`) |
| `make test` | Runs the unit tests, which is what CI runs before the sign-off |

Other targets are `make model` (the block measurements at CORNER, the control logic around the model, and the model's figures with their sources), `make bands` (the band table at every corner), `make behavioural` (the ideal loop that set the loop numbers) and `make signoff` (the sign-off run of signoff/agaris.toml; CI also runs signoff/vco.toml, the ring alone). The targets `make layout`, `make bist` and `make datasheet` belong to parts that are not built yet, and they stand on the pending list.

A bench deck can be run alone at any corner with `python3 -m agaris.spice benches/DECK.sp --corner ss`. It adds the corner's models and every block. The corners are tt (1.8 V, 25 °C), ss (1.71 V, 125 °C, high R and C) and ff (1.89 V, -40 °C, low R and C), plus the range crossings ss_cold, ff_hot, tt_rhigh and tt_rlow.

## Blocks

Each block is one subcircuit in circuits/, with the reason for each device's size beside it, junction areas on every transistor and estimated wire loads on its internal nets. The top, circuits/pll.sp, joins them and carries the wire loads between blocks.

| Block | What it is |
|---|---|
| bias | Beta multiplier on res_high_po with start-up and power-down, 10 µA lines nbias and pbias, and the ring's tail line nbias_vco behind a 200 kΩ, 20 pF filter that fast bypasses |
| vmid | Replica of the control pair at balance, buffered and decoupled, the presets vmid ∓ 7/32·Vmid, and the pump reference Iref = Vmid/4R on the pfet gate line iref. en turns it on, and fast shorts its two noise filters so that every level settles inside the bias start |
| vco | Three differential CML stages with res_high_po loads and cross-coupled pairs, band tails (1, 2, 4, 8 units) on the cross-coupled pair, and a degenerated control pair per stage that steers current between the input and cross-coupled tails by vi - vp |
| div2 | CML master-slave divide-by-2 with hold pairs three times the sense pairs |
| cml2cmos | AC-coupled self-biased inverters and a restoring inverter, d in phase with q_p. The half that drives d is skewed so that d rests low at DC and the divider has a defined state at the operating point |
| tspc_div | Four TSPC flip-flops in a twisted ring with lock-up removal, divide by 6, 7 or 8 |
| pfd | Static CMOS three-state detector with reset by AOI gate and hold, aligned complementary outputs, and lock_win from flops sampling up and dn about 1.1 ns after each edge |
| cp_prop | Proportional pump, Ip = Iu·(8 + trim) from iref, sinking on up through a cascoded mirror and sourcing on dn by current steering, with 24 µm steering switches, a dump level that follows the code, and local switch drivers |
| cp_int | Integral pump at Ip/5, current steering with its idle node held at vi by a rail-to-rail buffer, a matching loop on the sink, and the preset selector |
| loop_filter | R = 5 kΩ res_high_po from vp to vmid, Cr = 2.1 pF and Ci = 10.6 pF MIM |
| outbuf | Two CML stages, 0.6 mA and 2.2 mA, into 150 fF a side |
| duty_monitor | 100 kΩ, 1 pF filters on clk_p and clk_n, a replica of the buffer swing with a resistor ladder for ± Vth, and two comparators clocked by ref, each a preamplifier with a gain of about 4.5 ahead of a StrongARM latch, with latched outputs hi and lo |

The control logic, agaris_ctrl in rtl/, is SystemVerilog for sky130_fd_sc_hd. It starts the bias, searches the band, measures the band's gain, sets the pump trim, closes the loop and declares lock, and it holds the loop through a lost reference. doc/logic.md describes its sequence, ports and registers. The phase-domain model in model/ holds the linear loop and a cycle-by-cycle plant, and doc/model.md describes it and the model bench.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | One SPICE subcircuit a block, and the top pll.sp with its wire-load table |
| benches/ | Plain ngspice decks, one or more a block, and the behavioural loop in benches/behavioural/ |
| agaris/ | Measurement code, the corner headers, the ring sweep and the sign-off benches in agaris/bench/ |
| signoff/ | The configuration, the locked limits and the pending list |
| rtl/ | The control logic |
| model/ | The phase-domain model |
| tests/ | Unit tests, their own inputs in tests/cases/ and the deliberate test bugs in tests/faults/ |
| doc/ | The design review, the failure log, the control logic's and the model's descriptions, and the plots |
