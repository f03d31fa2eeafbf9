# Agaris datasheet

Agaris is a 1.0 GHz clock PLL with a built-in duty-cycle and frequency monitor, for the base die of a wide stacked-memory interface. It is built on SKY130 for 1.8 V ± 5 % and -40 to 125 °C. A 62.5 MHz reference is multiplied by N = 12, 14 or 16 to a differential CML clock at 750, 875 or 1000 MHz. The loop is a type-II charge-pump PLL whose proportional and integral paths meet only at the two gates of one control pair inside a three-stage CML ring oscillator, so the proportional path's ripple never reaches the integrating capacitor. The ring and its CMOS divider stages run from their own regulator. A control logic block on the reference clock starts the bias, chooses the band and the pump trim, declares lock and holds the loop through a lost reference. Every analog block is a transistor netlist on the kit's devices, and the ring is drawn.

## Pins

The analog top is the subcircuit pll in circuits/pll.sp. Every input except ref comes from the control logic, whose port is named beside each pin.

| Pin | Direction | Meaning | Logic port |
|---|---|---|---|
| ref | in | 62.5 MHz reference, to the detector and the monitor's comparators | ref_clk |
| band[3:0] | in | ring band code | band |
| trim[5:0] | in | trim of both pumps, Ip = Iu·(8 + trim) | trim |
| sel[1:0] | in | divider ratio, 0, 1 and 2 for N = 12, 14 and 16 | div_sel |
| preset | in | vi preset switch | preset |
| preset_sel[1:0] | in | preset level, 0 vmid, 1 vpre_lo, 2 vpre_hi | preset_sel |
| hold | in | detector reset, which freezes both pumps | hold |
| en | in | bias enable | bias_en |
| fast | in | filter bypass of bias and vmid | bias_fast |
| clk_p, clk_n | out | differential CML clock, 750, 875 or 1000 MHz |  |
| fb | out | divided clock, 62.5 MHz in lock | fb_clk |
| lock_win | out | high for a cycle in which up or dn outlasted 1 ns | lock_win |
| hi, lo | out | monitor flags, duty above and below its window, latched on ref | duty_hi, duty_lo |
| vdd | supply | 1.8 V ± 5 % |  |
| vss | supply | ground |  |

## Characteristics

Every row of the specification and the project's own rows (marked project), with its limit and its figure at each corner where the row applies, from the sign-off values of CI f94d7a7. The corners are tt (tt devices at 1.8 V and 25 °C), ss (ss devices at 1.71 V and 125 °C, high R and C) and ff (ff devices at 1.89 V and -40 °C, low R and C). A row with mismatch samples gives their range. A figure that the run did not print reads missing. Rows on the pending list are unmet, and their reasons follow the table.

The source says what was simulated. "schematic with the extracted ring" is a bench whose ring is its drawn and extracted layout and whose other blocks are schematics, "extracted ring" is the ring's extraction with only its bias, regulator and loads beside it, and "model" is the phase-domain model with its parameters measured on those blocks at the same corner. The Sources section gives the source of every bench.

| Row | Limit | tt | ss | ff | Source | Verdict | Run |
|---|---|---|---|---|---|---|---|
| band_750 | ≥ 4 % | 17.66 | 10.5 | 26.48 | schematic with the extracted ring | met | CI f94d7a7 |
| band_875 | ≥ 4 % | 13.67 | 9.108 | 20.79 | schematic with the extracted ring | met | CI f94d7a7 |
| band_1000 | ≥ 4 % | 14.49 | 8.597 | 18.73 | schematic with the extracted ring | met | CI f94d7a7 |
| bandwidth | 2 to 4 MHz | 3.28 | 3.446 | 3.294 | model | unmet, pending | CI f94d7a7 |
| phase_margin | ≥ 50 deg | 58.8 | 56.63 | 58.35 | model | unmet, pending | CI f94d7a7 |
| jitter | ≤ 10 ps | 4.675 |  |  | model estimate | met | CI f94d7a7 |
| jitter_stretch (stretch) | ≤ 7 ps | 4.675 |  |  | model estimate | met | CI f94d7a7 |
| supply_jitter (stretch) | ≤ 15 ps | 9.875 |  |  | model estimate | unmet, pending | CI f94d7a7 |
| ref_spur | ≤ -35 dBc | -41.63 | -41.4 | -41.65 | schematic with the extracted ring | met | CI f94d7a7 |
| lock_typical | ≥ 1 | 1 |  |  | schematic with the extracted ring | met | CI f94d7a7 |
| lock_corners | ≥ 1 | 1 | 1 | 1 | schematic with the extracted ring | met | CI f94d7a7 |
| static_phase_error | ≤ 100 ps | 12.4 | 24.75 | 7.85 | schematic with the extracted ring | met | CI f94d7a7 |
| model_agreement (the loop bench's 2 ns phase step) | ≤ 20 % | 6.578 | 11.4 | 8.748 | schematic with the extracted ring | met | CI f94d7a7 |
| power | ≤ 24 mW | 12.62 |  |  | schematic with the extracted ring | met | CI f94d7a7 |
| logic_power | ≤ 24 mW | 2.339 |  |  | routed layout | met | CI f94d7a7 |
| duty | 47 to 53 % | 48.81 to 51.37 (10 samples) | 48.54 to 51.51 (10 samples) | 48.69 to 51.46 (10 samples) | schematic with the extracted ring | met | CI f94d7a7 |
| monitor_low_trip | 44 to 47 % | 45.27 to 45.64 (10 samples) | 45.27 to 45.55 (10 samples) | 45.27 to 45.64 (10 samples) | schematic | met | CI f94d7a7 |
| monitor_high_trip | 53 to 56 % | 54.27 to 54.92 (10 samples) | 54.36 to 54.83 (10 samples) | 54.27 to 54.92 (10 samples) | schematic | met | CI f94d7a7 |
| monitor_sweep | ≤ 0 | 0 (10 samples) | 0 (10 samples) | 0 (10 samples) | schematic | met | CI f94d7a7 |
| cold_start | ≤ 10 us | 8.688 | 8.688 | 8.688 | model | met | CI f94d7a7 |
| relock | ≤ 3 us | 1.648 | 1.664 | 1.648 | model | met | CI f94d7a7 |
| logic_bench | ≤ 0 | 0 |  |  | RTL | met | CI f94d7a7 |
| logic_cal_fail | ≥ 1 | 2 |  |  | RTL | met | CI f94d7a7 |
| logic_reset | ≤ 0 | 0 |  |  | RTL | met | CI f94d7a7 |
| route_violations | ≤ 0 | 0 |  |  | routed layout | met | CI f94d7a7 |
| antenna | ≤ 0 | 0 |  |  | routed layout | met | CI f94d7a7 |
| setup_slack_slow | ≥ 0 ns | 0.175 |  |  | routed layout | met | CI f94d7a7 |
| hold_slack_slow | ≥ 0 ns | 0.2909 |  |  | routed layout | met | CI f94d7a7 |
| setup_slack_fast | ≥ 0 ns | 1.555 |  |  | routed layout | met | CI f94d7a7 |
| hold_slack_fast | ≥ 0 ns | 0.1053 |  |  | routed layout | met | CI f94d7a7 |
| band_slope (project) | ≥ 1 MHz/V | 98.18 | 54.91 | 194.4 | schematic with the extracted ring | met | CI f94d7a7 |
| band_union_top (project) | ≥ 1.25 GHz | 1.747 | 1.42 | 2.142 | schematic with estimated wire loads | met | CI f94d7a7 |
| band_union_bottom (project) | ≤ 0.68 GHz | 0.5132 | 0.4945 | 0.5173 | schematic with estimated wire loads | met | CI f94d7a7 |
| bias_starts (project) | ≥ 1 | 1 | 1 | 1 | schematic | met | CI f94d7a7 |
| bias_settles (project) | ≥ 1 | 1 | 1 | 1 | schematic | met | CI f94d7a7 |
| vmid_settles (project) | ≥ 1 | 1 | 1 | 1 | schematic | met | CI f94d7a7 |
| reset_pulse (project) | ≤ 240 ps | 143.8 | 175.9 | 117.8 | schematic | met | CI f94d7a7 |
| band_step_settles (project) | ≥ 1 | 1 | 1 | 1 | schematic with the extracted ring | met | CI f94d7a7 |
| divider_ratios (project) (benches/divider.sp's 0.5 V drive, about three times the ring's least swing) | ≥ 1 | 1 | 1 | 1 | schematic | met | CI f94d7a7 |
| majority_mismatches (project) | ≤ 0 | 0 | 0 | 0 | schematic | met | CI f94d7a7 |
| ring_reg_rejection (project) | ≥ 20 dB | 33.08 | 27.44 | 41.61 | schematic | met | CI f94d7a7 |
| ring_reg_rejection_aim (stretch) (project) | ≥ 25 dB | 33.08 | 27.44 | 41.61 | schematic | met | CI f94d7a7 |
| ring_reg_noise (project) | ≤ 150 nV/rtHz | 42.62 | 52.05 | 36.49 | schematic | met | CI f94d7a7 |
| ring_reg_settles (project) | ≥ 1 | 1 | 1 | 1 | schematic | met | CI f94d7a7 |
| ring_reg_damping (project) | ≤ 10 % | 1.793 | 1.953 | 2.294 | schematic | met | CI f94d7a7 |
| ring_reg_starts (project) | ≥ 1 | 1 | 1 | 1 | schematic | met | CI f94d7a7 |
| ring_reg_headroom (project) | ≥ 30 mV |  | 55.98 to 65.44 (10 samples) |  | schematic | met | CI f94d7a7 |
| ring_reg_window (project) | 1.45 to 1.55 V |  | 1.524 to 1.533 (10 samples) |  | schematic | met | CI f94d7a7 |
| ring_reg_phase_margin (project) | ≥ 45 deg | 58.16 | 62.26 | 58.21 | schematic | met | CI f94d7a7 |
| integral_charge (project) | ≤ 0.3 fC | 1.569 | 1.67 | 1.273 | schematic with the extracted ring | unmet, pending | CI f94d7a7 |
| pump_dead_zone (project) | ≤ 0 ps | 0 | 0 | 0 | schematic with the extracted ring | met | CI f94d7a7 |
| prop_current (project) | ≤ 5 % | 1.892 | 3.938 | 2.013 | schematic with the extracted ring | met | CI f94d7a7 |
| pump_sign (project) | ≥ 1 | 1 | 1 | 1 | schematic with the extracted ring | met | CI f94d7a7 |
| bias_phase_noise (project) | ≤ -100 dBc/Hz | -107.2 |  |  | schematic with the extracted ring | met | CI f94d7a7 |
| bandwidth_12 (project) | 2 to 4 MHz | 3.094 | 3.291 | 3.125 | model | unmet, pending | CI f94d7a7 |
| phase_margin_12 (project) | ≥ 50 deg | 59.42 | 57.47 | 58.6 | model | unmet, pending | CI f94d7a7 |
| bandwidth_14 (project) | 2 to 4 MHz | 3.099 | 3.237 | 3.233 | model | unmet, pending | CI f94d7a7 |
| phase_margin_14 (project) | ≥ 50 deg | 59.4 | 57.76 | 58.46 | model | unmet, pending | CI f94d7a7 |
| temperature_ramp (project) | ≥ 1 | 1 | 1 | 1 | model | met | CI f94d7a7 |
| ring_drift (project) | ≤ 3 % | 1.511 | 1.979 | 1.198 | schematic with the extracted ring | met | CI f94d7a7 |
| cal_hold_vp (project) | ≤ 5 mV | 0.04666 | 0.3273 | 0.02934 | schematic with the extracted ring | met | CI f94d7a7 |
| gate_reset (project) | ≤ 0 | 0 |  |  | routed layout | met | CI f94d7a7 |
| total_power_mw | ≤ 24 mW | 14.96 |  |  | sum of its rows | met | CI f94d7a7 |
| band_1000 (vco) | ≥ 4 % | 14.49 | 8.579 | 18.73 | extracted ring | met | CI f94d7a7 |

### Unmet and pending rows

| Row | Reason |
|---|---|
| bandwidth | not met at tt, ss or ff: the figure in the tables is the model's, which takes the pumps' DC currents, while near lock the detector and pumps deliver 2.4 to 4.3 Ip and 3.2 to 3.5 Ii per picosecond (the design review, LR-24), so the circuit's loop gain at lock is above the model's and its loop crosses higher; the detector and pumps with unity gain at lock and their row are not built (LR-23, LR-24) |
| phase_margin | not met at ss: the figure in the tables is the model's, which takes the pumps' DC currents, while near lock the detector and pumps deliver 2.4 to 4.3 Ip and 3.2 to 3.5 Ii per picosecond (the design review, LR-24), so the circuit's loop gain at lock is above the model's and its loop crosses higher; the detector and pumps with unity gain at lock and their row are not built (LR-23, LR-24); at ss the ring also moves 1.32 times as much for vp as for vi at the lock point, and the same model with each path's own gain crosses at 4.15 MHz with 53.9° (bandwidth_lock_gain) |
| supply_jitter (stretch) | stretch row, not judged met, because the model's budget does not agree with the whole transistor loop within 30 % after three recorded attempts (doc/failures.md, Supply ripple): the budget with the ring on vdd read 105.1 ps peak to peak for 18 mV of 1 MHz ripple against the loop's 27.4 ps at 1 MHz (38.0 ps over the window); on the regulated ring it read 9.7 ps at tt (model bench in CI 2a7d985, the detector's and the reference's paths of 15.6 and 15.9 ps nearly cancelling), and with vmid on the rail and the regulator's rejection at 33.1 dB it reads 15.05 ps (CI 6f8eaf6, the same two paths at 15.57 and 15.91 ps and vmid's at 14.55 ps) against the loop's 12.21 ps over the window and 2.85 ps at 1 MHz (make ripple at 438094a, 5.27 and 0.04 ps without ripple); taken again with the detector's and pumps' measured charge per picosecond near lock, about three times Ip and Ii, it read 22.6 ps against the loop's 27.4 ps before the regulator but 4.2 ps against 0.15 ps on the first regulator version; with cml2cmos's input pair on vdd it reads 10.83 ps (CI 739fa02), against which the loop was not run again; the best figure is the transistor loop's own 12.21 ps at tt, inside 15 ps; analysis puts the miss in the budget's loop transfers, which take the pumps' DC currents while the detector has pulse-width gain near lock, and in the detector's path, which is the difference of two nearly equal runs; both repairs need a bench of the detector's and pumps' gain at lock, which is not built |
| integral_charge (project) | net integral-pump charge reaches 1.67 fC a cycle at ss (1.57 at tt, 1.27 at ff, CI 6f8eaf6, with vi's level on the ring's rail) against 0.3 fC on the pump bench; the best figure, 0.74 fC at ss (CI 8690429), came with the detector's old output stage, which stopped working at ss and -40 °C, and the rebuilt output stage moved the true and complement edges, so the charge rose while the transistor loop's static phase error fell (30.3 to 11.4 ps at ss); the residue is the steering switches' channel charge, which follows vi; three recorded fixes each missed at one corner or more: skewed switch drivers met 0.3 fC (0.25 fC at ss) but left a 10 ps dead zone at ff, cascodes between the switches and vi reached 0.58 fC at ss and starved the up DAC there, and switched cascodes on fixed gate rails removed the dependence on vi but read 0.18, 1.11 and 1.54 fC at tt, ss and ff from edge timing; each is in doc/failures.md |
| bandwidth_12 (project) | not met at tt, ss or ff at N = 12: the figure in the tables is the model's, which takes the pumps' DC currents, while near lock the detector and pumps deliver 2.4 to 4.3 Ip and 3.2 to 3.5 Ii per picosecond (the design review, LR-24), so the circuit's loop gain at lock is above the model's and its loop crosses higher; the detector and pumps with unity gain at lock and their row are not built (LR-23, LR-24) |
| phase_margin_12 (project) | not met at ss at N = 12: the figure in the tables is the model's, which takes the pumps' DC currents, while near lock the detector and pumps deliver 2.4 to 4.3 Ip and 3.2 to 3.5 Ii per picosecond (the design review, LR-24), so the circuit's loop gain at lock is above the model's and its loop crosses higher; the detector and pumps with unity gain at lock and their row are not built (LR-23, LR-24) |
| bandwidth_14 (project) | not met at tt, ss or ff at N = 14: the figure in the tables is the model's, which takes the pumps' DC currents, while near lock the detector and pumps deliver 2.4 to 4.3 Ip and 3.2 to 3.5 Ii per picosecond (the design review, LR-24), so the circuit's loop gain at lock is above the model's and its loop crosses higher; the detector and pumps with unity gain at lock and their row are not built (LR-23, LR-24) |
| phase_margin_14 (project) | not met at ss at N = 14: the figure in the tables is the model's, which takes the pumps' DC currents, while near lock the detector and pumps deliver 2.4 to 4.3 Ip and 3.2 to 3.5 Ii per picosecond (the design review, LR-24), so the circuit's loop gain at lock is above the model's and its loop crosses higher; the detector and pumps with unity gain at lock and their row are not built (LR-23, LR-24) |

### Other open items

Parts not built yet and open findings from the pending list.

| Item | Reason |
|---|---|
| model_agreement_small | fails: on a small step the model does not agree, because the locked loop corrects a 30 ps step faster than the model and overshoots more (the design review, LR-23); model_agreement's figures hold for the loop bench's 2 ns step only, and the small-step comparison and its row are not built (LR-25) |
| bandwidth_lock_gain | the model bench's bandwidth and phase margin take one gain for both paths, the quadratic slope through the band sweep's points 0.2 V apart: 407 MHz/V for band 14 at ss in CI 6f8eaf6 (3.26 MHz, 57.6° at trim 24), while the loop bench measures the ring's own gain at its lock point in that band as 410 MHz/V from vi and 542 MHz/V from vp (a ratio of 1.32; 1.05 at tt and 0.99 at ff), with which the same loop crosses at 4.15 MHz with 53.9°, above the specification's 4 MHz, while at tt it crosses at 3.42 MHz with 58.7° (model.linear's open loop with each path given its own gain, computed from that run's params_16.json outside any bench); the ratio was 1.24 before vmid moved onto the rail, so the level change did not shrink it; the trim comes from a gain count of vi steps, which cannot see vp's gain; the loop bench's model takes both gains, the model bench's curves do not yet, and no trim rule for them is built (doc/failures.md, Regulated rail) |
| range_crossings | make crossings (doc/crossings.md, schematic with the extracted ring where a bench has one) still misses in three blocks: vmid, the presets and Iref settle in 641 ns at ss_cold against 512 ns, because vmid waits for the regulated rail (658 ns before vmid moved onto it), and the one mend (wider filter shorts and a stronger output stage) went out with the first cml2cmos mend when the whole loop deck's operating point failed at tt and ss in CI 9c6e6bc (doc/failures.md); integral_charge misses at every crossing as at the sign-off corners; ring_drift reads 3.04 % at ff_hot (ff at 1.71 V and 125 °C) against 3 %, which no attempt has addressed yet; prop_current reads 4.88 % at ff_hot against 5 %; the ring draws up to 4.68 mA there (band 0), above the regulator bench's highest load of 4.3 mA, and the regulator deck at ff_hot with 4.9 mA keeps 51.7 mV over saturation and 2.6 % of overshoot (a copy of benches/ring_reg.sp); the divider bench divides by 12, 14 and 16 from 0.6 to 1.4 GHz at all seventeen crossings with its 0.5 V drive (make crossings at a8c2164, d at 44.8 to 52.0 % duty, the chain's delay at most 1.40 ns), and driven by the extracted ring the chain counts N at every band and vi preset that the band search and the gain counts visit at tt, ss, ff and every crossing but ff_low_cold, where the control logic on the same counts ends without cal_fail (make chain at a8c2164 and b61fd33, doc/chain.md); at ff_low_cold the chain deck's operating point at band 14, vmid and N = 16 did not converge (gmin and source stepping failed, and the transient operating point was stopped after 15 minutes), so the chain from the ring is not measured there; at tt_low_cold and ss_nom_cold every other bench meets its rows but integral_charge (76c3257); at the first four crossings the band rows, band_slope (least slope 24.4 to 120.2 MHz/V), the wired union, band_step, buffer (no mismatch), pfd, the regulator's rows and vmid_start at the other crossings meet their rows at a5b13fc, and monitor and bias_start were not run again there, because neither block nor its bench changed |
| LR-23 | the detector's output widths have pulse-width gain (the design review, LR-23); the detector with unity width gain and the pfd bench's width-gain row are not built, so the model's bandwidth and phase margin take the pumps' DC currents rather than the gain at lock |
| LR-24 | the proportional pump's sink and the integral pump's steering nodes still settle at the end of the shortest pulse (the design review, LR-24); pumps whose current is their steady current at the end of the pulse, and the bench and row of the detector's and pumps' gain at lock, are not built |
| LR-25 | the model bench's band curves still have points 0.2 V apart and one gain for vi and vp; the loop bench's own curve has points 50 mV apart and vp's own gain (failure log, Regulated rail), but the model bench's curves, the test that holds the model at the transistor loop's locked vi and vp, and the loop bench's 30 ps step with model_agreement_small are not built (the design review, LR-25) |
| LR-28 | the supply budget still takes the detector's feedback and reference sides from separate runs (the design review, LR-28); the detector as one differential path and the loop transfers with the gain at lock are not built, so supply_jitter stays unjudged |

## Operation

You release rst_n with ref running, and the control logic does the rest. It enables the bias with its filters bypassed for 32 reference cycles, finds the band by counting fb edges, measures the band's gain between the two vi presets, sets the pump trim and closes the loop. locked is asserted once two 32-cycle windows have each counted exactly 32 fb edges and lock_win has been low for the last 64 cycles. The rows cold_start and relock give the times. To change N you write CTRL, which restarts the sequence and drops locked in the cycle div_sel changes.

When ref stops, hold is asserted within 5 fb cycles. It resets the detector, which freezes both pumps, and locked falls. When ref returns with valid codes the loop relocks with band and trim kept, and without them it searches again. cal_fail rises when every band is too slow, or when band 0 is too fast by the end-band estimate (doc/logic.md, End bands and cal_fail), and locked never rises then. A ring too fast for band 0 that still passes that estimate is not flagged, and locked stays low.

The duty monitor compares the filtered clk_p and clk_n against thresholds from a replica of the buffer swing, and its flags hi and lo are latched on ref. The control logic counts each flag over 64 reference cycles and sets its duty flag in STATUS when more than 32 samples were high. It also counts fb over the same 64 cycles and sets the frequency flag when the count falls outside 62 to 66.

## Control logic

The control logic, agaris_ctrl in rtl/agaris_ctrl.sv, is SystemVerilog on sky130_fd_sc_hd clocked by ref. doc/logic.md describes its sequence, trim rule and lock rule.

| Port | Direction | Meaning |
|---|---|---|
| ref_clk, fb_clk, rst_n | in | Reference, feedback, asynchronous reset (low) |
| reg_addr[3:0], reg_wdata[7:0], reg_write | in | Register port, sampled on ref_clk |
| reg_rdata[7:0] | out | Read data, registered one ref_clk cycle after reg_addr |
| duty_hi, duty_lo | in | Monitor comparator outputs, latched on ref |
| lock_win | in | High for a cycle in which up or dn outlasted 1 ns |
| band[3:0], trim[5:0], div_sel[1:0] | out | Static codes to the ring, both pumps and the divider (div_sel 0, 1, 2 for N = 12, 14, 16) |
| bias_en, bias_fast | out | Bias enable, and the filter bypass of bias and vmid |
| preset, preset_sel[1:0] | out | vi preset switch, level 0 vmid, 1 vpre_lo, 2 vpre_hi |
| hold | out | Detector reset: the reference-loss hold ORed with the sequencer's cal_hold |
| locked | out | Lock state AND NOT hold |
| cal_fail | out | Every band too slow, or band 0 too fast by the end-band estimate |

## Registers

The register port is sampled on ref_clk.

| Address | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x0 | CTRL | RW | 0x02 | [1:0] div_sel, [2] trim_force. Any write restarts the sequence, and drops locked in the cycle div_sel changes |
| 0x1 | SLOPE | RW | 0x80 | local slope over secant, 1/128 units |
| 0x2 | TRIM_FORCE | RW | 0x00 | [5:0] trim used while trim_force is set |
| 0x3 | STATUS | RO | 0x04 | [0] cal_fail, [1] locked, [2] hold, [3] frequency flag, [4] duty high flag, [5] duty low flag, [6] codes valid, [7] access error. hold and locked are taken from the synchronised loss flag |
| 0x4 | STATE | RO | 0x00 | [3:0] sequencer state, numbered as in the Sequence table from 0 (idle) |
| 0x5 | BAND | RO | 0x08 | [3:0] chosen band |
| 0x6 | TRIM | RO | 0x00 | [5:0] calculated trim |
| 0x7 | GAIN | RO | 0x00 | Δ, the gain count difference |
| 0x8 | FREQ | RO | 0x00 | last 64-cycle count of fb |
| 0x9 | DUTY_HI | RO | 0x00 | last 64-sample count of duty_hi |
| 0xA | DUTY_LO | RO | 0x00 | last 64-sample count of duty_lo |
| 0xB | ERROR | RW1C | 0x00 | [0] access error, cleared by writing 1 |
| 0xC to 0xF |  |  |  | unmapped, read 0 |

## Bands

Each band's frequency in GHz at vi - vmid = -0.4 V, 0 and +0.4 V on build/pex/vco.spice (extracted ring), from make bands at a5b13fc. doc/bands.md has the band union of each corner.

| Band | tt | ss | ff |
|---|---|---|---|
| 0 | 0.365, 0.505, 0.705 | 0.377, 0.449, 0.581 | 0.346, 0.578, 0.857 |
| 1 | 0.404, 0.539, 0.732 | 0.404, 0.476, 0.603 | 0.404, 0.617, 0.885 |
| 2 | 0.448, 0.579, 0.761 | 0.435, 0.507, 0.627 | 0.465, 0.667, 0.918 |
| 3 | 0.480, 0.610, 0.789 | 0.462, 0.534, 0.652 | 0.503, 0.701, 0.948 |
| 4 | 0.522, 0.649, 0.820 | 0.494, 0.566, 0.678 | 0.560, 0.751, 0.984 |
| 5 | 0.556, 0.681, 0.849 | 0.522, 0.594, 0.705 | 0.602, 0.790, 1.017 |
| 6 | 0.596, 0.720, 0.882 | 0.554, 0.625, 0.733 | 0.653, 0.837, 1.056 |
| 7 | 0.630, 0.755, 0.917 | 0.583, 0.656, 0.763 | 0.694, 0.878, 1.097 |
| 8 | 0.673, 0.795, 0.954 | 0.617, 0.689, 0.794 | 0.747, 0.927, 1.140 |
| 9 | 0.712, 0.835, 0.994 | 0.650, 0.723, 0.829 | 0.794, 0.974, 1.187 |
| 10 | 0.756, 0.878, 1.037 | 0.686, 0.759, 0.864 | 0.849, 1.027, 1.236 |
| 11 | 0.803, 0.927, 1.089 | 0.726, 0.800, 0.907 | 0.901, 1.083, 1.297 |
| 12 | 0.854, 0.979, 1.145 | 0.769, 0.844, 0.955 | 0.962, 1.145, 1.363 |
| 13 | 0.910, 1.038, 1.214 | 0.818, 0.894, 1.012 | 1.026, 1.213, 1.444 |
| 14 | 0.973, 1.104, 1.306 | 0.874, 0.953, 1.086 | 1.097, 1.289, 1.557 |
| 15 | 1.050, 1.188, 1.477 | 0.945, 1.030, 1.210 | 1.181, 1.384, 1.798 |

## Monitor self-test

`make bist` sweeps duty and frequency into the monitor and reads the flags from STATUS. Each duty is decided by the transistor duty monitor at tt with nominal devices (schematic), and its decision drives the control logic in Icarus around the loop model (RTL). For each frequency offset fb_clk is moved from its locked rate in the same testbench (RTL). doc/bist.md gives the expected flags.

| Kind | Setting | Expected | High flag | Low flag | Verdict | Run |
|---|---|---|---|---|---|---|
| duty | 40 % | flag | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 41 % | flag | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 42 % | flag | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 43 % | flag | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 44 % | either | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 45 % | either | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 46 % | either | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 47 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 48 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 49 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 50 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 51 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 52 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 53 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 54 % | either | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 55 % | either | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 56 % | either | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 57 % | flag | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 58 % | flag | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 59 % | flag | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| duty | 60 % | flag | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -5 % | flag | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -4.7 % | flag | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -4.65 % | either | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -4.5 % | either | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -4 % | either | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -3.5 % | either | 0 | 1 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -3.15 % | either | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -3.1 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -3 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -2.5 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -2 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -1.5 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -1 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | -0.5 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 0 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 0.5 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 1 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 1.5 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 2 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 2.5 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 3 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 3.1 % | none | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 3.15 % | either | 0 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 3.5 % | either | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 4 % | either | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 4.5 % | either | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 4.65 % | either | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 4.7 % | flag | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |
| frequency | 5 % | flag | 1 | 0 | pass | python3 -m agaris.bist at 5d0d54f |

## Range crossings

`make crossings` runs each block's shortest bench once at every crossing of the specification's ranges, which are ss_cold (ss devices at 1.71 V and -40 °C, high R and C), ff_hot (ff devices at 1.71 V and 125 °C, low R and C), tt_rhigh (tt devices at 1.8 V and 25 °C, high R and C), tt_rlow (tt devices at 1.8 V and 25 °C, low R and C), tt_low_cold (tt devices at 1.71 V and -40 °C) and ss_nom_cold (ss devices at 1.8 V and -40 °C). The divider bench also runs at tt_low_hot, tt_high_cold, tt_high_hot, ss_low_cold, ss_low_hot, ss_high_cold, ss_high_hot, ff_low_cold, ff_low_hot, ff_high_cold and ff_high_hot, named by device corner, supply (low 1.71 V, high 1.89 V) and temperature (cold -40 °C, hot 125 °C), with typical R and C. A bench that holds the ring runs its extraction (schematic with the extracted ring). doc/crossings.md holds every record, and every miss is listed here.

| Crossing | Passed | Missed |
|---|---|---|
| ss_cold | 33 | 2 |
| ff_hot | 33 | 2 |
| tt_rhigh | 33 | 1 |
| tt_rlow | 33 | 1 |
| tt_low_cold | 33 | 1 |
| ss_nom_cold | 33 | 1 |
| tt_low_hot | 3 | 0 |
| tt_high_cold | 3 | 0 |
| tt_high_hot | 3 | 0 |
| ss_low_cold | 3 | 0 |
| ss_low_hot | 3 | 0 |
| ss_high_cold | 3 | 0 |
| ss_high_hot | 3 | 0 |
| ff_low_cold | 3 | 0 |
| ff_low_hot | 3 | 0 |
| ff_high_cold | 3 | 0 |
| ff_high_hot | 3 | 0 |

| Crossing | Block | Bench | Figure | Value | Limit | Run |
|---|---|---|---|---|---|---|
| ss_cold | cp_int | pump | pump.int_charge_worst_fc | 1.625 fC | <= 0.3 | python3 -m agaris.bench.pump --extracted --corner ss_cold |
| ss_cold | vmid | vmid_start | vmid_start.settled_in_32_cycles | 0 | >= 1 | python3 -m agaris.spice benches/vmid_start.sp --corner ss_cold |
| ff_hot | vco | vco | vco.drift_pct | 3.038 % | <= 3 | python3 -m agaris.bench.vco --extracted --corner ff_hot |
| ff_hot | cp_int | pump | pump.int_charge_worst_fc | 1.321 fC | <= 0.3 | python3 -m agaris.bench.pump --extracted --corner ff_hot |
| tt_rhigh | cp_int | pump | pump.int_charge_worst_fc | 1.499 fC | <= 0.3 | python3 -m agaris.bench.pump --extracted --corner tt_rhigh |
| tt_rlow | cp_int | pump | pump.int_charge_worst_fc | 1.54 fC | <= 0.3 | python3 -m agaris.bench.pump --extracted --corner tt_rlow |
| tt_low_cold | cp_int | pump | pump.int_charge_worst_fc | 1.448 fC | <= 0.3 | python3 -m agaris.bench.pump --extracted --corner tt_low_cold |
| ss_nom_cold | cp_int | pump | pump.int_charge_worst_fc | 1.787 fC | <= 0.3 | python3 -m agaris.bench.pump --extracted --corner ss_nom_cold |

## Supply ripple

The supply_jitter row allows 15 ps peak to peak for 18 mV of 1 MHz ripple on vdd. The model bench at tt in CI f94d7a7 estimates it path by path, each path measured on its own rail and added as a phasor at 1 MHz (model estimate, blocks on the schematic with the extracted ring). The sum of the magnitudes bounds it.

| Path | Peak to peak |
|---|---|
| ring | 1.47 ps |
| divider | 5.24 ps |
| detector | 15.48 ps |
| reference | 15.84 ps |
| outbuf | 0.10 ps |
| vmid | 13.84 ps |
| tail | 6.37 ps |
| phasor sum | 9.87 ps |
| sum of magnitudes | 58.34 ps |

The whole transistor loop, locked at tt with the ripple on vdd and without it (`make ripple`, schematic with the extracted ring), is measured against an ideal 1 GHz grid over 2 µs. The 1 MHz column is the part of the deviation that a 1 MHz sine fits. The commit is the one that each run started on.

| Run | Ring supply | Ripple | Peak to peak | At 1 MHz | Commit |
|---|---|---|---|---|---|
| ripple | vdd | 18 mV | 38.00 ps | 27.4 ps | 6493aad |
| ripple | ring_reg | 18 mV | 11.26 ps | 0.145 ps | 39e8e06 |
| control | ring_reg | 0 mV | 5.27 ps | 0.0405 ps | 438094a-dirty |
| ripple | ring_reg | 18 mV | 12.21 ps | 2.85 ps | 438094a-dirty |

## Sources

The source of each bench, or of a figure that differs from the rest of its bench. The ring is drawn, so every bench that simulates the vco cell runs its extraction, with every other block as its schematic.

| Bench | Source | Reason |
|---|---|---|
| agaris vco | schematic with the extracted ring | the bench simulates the vco cell, so the ring is its extraction |
| agaris vco.union_low_wired_ghz | schematic with estimated wire loads | the union's ends rerun the ring's schematic with its estimated wire loads from benches/vco_wires.sp |
| agaris vco.union_high_wired_ghz | schematic with estimated wire loads | the union's ends rerun the ring's schematic with its estimated wire loads from benches/vco_wires.sp |
| agaris pump | schematic with the extracted ring | the pumps measure the ring's gain on the extracted ring |
| agaris buffer | schematic with the extracted ring | the extracted ring drives the buffer |
| agaris monitor | schematic | bias, outbuf and duty_monitor only, no ring |
| agaris monitor_majority | schematic | bias, outbuf and duty_monitor only, no ring |
| agaris loop | schematic with the extracted ring | the whole transistor loop, with the extracted ring |
| agaris bias_start | schematic | benches/bias.sp holds the bias alone |
| agaris divider | schematic | benches/divider.sp holds the bias, the regulator and the divider chain, no ring |
| agaris ring_reg | schematic | benches/ring_reg.sp holds the bias and the regulator with a current-sink load |
| agaris vmid_start | schematic | benches/vmid_start.sp holds the bias, vmid, the pumps and the filter |
| agaris pfd | schematic | benches/pfd.sp holds the detector, the proportional pump and the filter |
| agaris band_step | schematic with the extracted ring | benches/band_step.sp includes the ring, which runs extracted |
| agaris bias_noise | schematic with the extracted ring | the bias noise is weighed by the extracted ring's sensitivity |
| agaris model | model | the phase-domain model, with its parameters measured on the blocks and the extracted ring at the same corner |
| agaris model.jitter_rms_ps | model estimate | from .noise and each ring stage's simulated impulse sensitivity, because ngspice has no periodic noise analysis |
| agaris model.supply_jitter_pp_ps | model estimate | every supply path measured on its own rail, added as phasors at 1 MHz |
| agaris logic | RTL | the control logic in Icarus around the phase-domain model |
| agaris flow | routed layout | the control logic after the OpenROAD flow |
| vco vco | extracted ring | the ring's extraction, with the bench's own schematics of its bias, regulator and loads |

## Inputs

This page is generated by `make datasheet` from the runs and files below, so edit those and run it again rather than editing the page. DATASHEET_FROM names the folder of the sign-off run and DATASHEET_RUN its label.

| Part | Input | Run |
|---|---|---|
| Characteristics, supply-ripple budget | spec/values.csv of signoff/agaris.toml and signoff/vco.toml, the model bench's log at tt | CI f94d7a7 |
| Pending reasons, other open items | signoff/pending | the checked-out tree |
| Bands | doc/results/bands.csv | make bands at a5b13fc |
| Monitor self-test | doc/results/bist.csv | python3 -m agaris.bist at 5d0d54f |
| Transistor loop with supply ripple | doc/results/ripple.csv | make ripple at 39e8e06, 438094a-dirty, 6493aad |
| Pins, control logic, registers | circuits/pll.sp, rtl/agaris_ctrl.sv, doc/logic.md | the checked-out tree |

The range crossings come from doc/results/crossings.csv, made by these commands:

- python3 -m agaris.bench.buffer --extracted --corner ff_hot
- python3 -m agaris.bench.buffer --extracted --corner ss_cold
- python3 -m agaris.bench.buffer --extracted --corner ss_nom_cold
- python3 -m agaris.bench.buffer --extracted --corner tt_low_cold
- python3 -m agaris.bench.buffer --extracted --corner tt_rhigh
- python3 -m agaris.bench.buffer --extracted --corner tt_rlow
- python3 -m agaris.bench.monitor --corner ff_hot
- python3 -m agaris.bench.monitor --corner ss_cold
- python3 -m agaris.bench.monitor --corner ss_nom_cold
- python3 -m agaris.bench.monitor --corner tt_low_cold
- python3 -m agaris.bench.monitor --corner tt_rhigh
- python3 -m agaris.bench.monitor --corner tt_rlow
- python3 -m agaris.bench.pump --extracted --corner ff_hot
- python3 -m agaris.bench.pump --extracted --corner ss_cold
- python3 -m agaris.bench.pump --extracted --corner ss_nom_cold
- python3 -m agaris.bench.pump --extracted --corner tt_low_cold
- python3 -m agaris.bench.pump --extracted --corner tt_rhigh
- python3 -m agaris.bench.pump --extracted --corner tt_rlow
- python3 -m agaris.bench.vco --extracted --corner ff_hot
- python3 -m agaris.bench.vco --extracted --corner ss_cold
- python3 -m agaris.bench.vco --extracted --corner ss_nom_cold
- python3 -m agaris.bench.vco --extracted --corner tt_low_cold
- python3 -m agaris.bench.vco --extracted --corner tt_rhigh
- python3 -m agaris.bench.vco --extracted --corner tt_rlow
- python3 -m agaris.spice benches/band_step.sp --extracted --corner ff_hot
- python3 -m agaris.spice benches/band_step.sp --extracted --corner ss_cold
- python3 -m agaris.spice benches/band_step.sp --extracted --corner ss_nom_cold
- python3 -m agaris.spice benches/band_step.sp --extracted --corner tt_low_cold
- python3 -m agaris.spice benches/band_step.sp --extracted --corner tt_rhigh
- python3 -m agaris.spice benches/band_step.sp --extracted --corner tt_rlow
- python3 -m agaris.spice benches/bias.sp --corner ff_hot
- python3 -m agaris.spice benches/bias.sp --corner ss_cold
- python3 -m agaris.spice benches/bias.sp --corner ss_nom_cold
- python3 -m agaris.spice benches/bias.sp --corner tt_low_cold
- python3 -m agaris.spice benches/bias.sp --corner tt_rhigh
- python3 -m agaris.spice benches/bias.sp --corner tt_rlow
- python3 -m agaris.spice benches/divider.sp --corner ff_high_cold
- python3 -m agaris.spice benches/divider.sp --corner ff_high_hot
- python3 -m agaris.spice benches/divider.sp --corner ff_hot
- python3 -m agaris.spice benches/divider.sp --corner ff_low_cold
- python3 -m agaris.spice benches/divider.sp --corner ff_low_hot
- python3 -m agaris.spice benches/divider.sp --corner ss_cold
- python3 -m agaris.spice benches/divider.sp --corner ss_high_cold
- python3 -m agaris.spice benches/divider.sp --corner ss_high_hot
- python3 -m agaris.spice benches/divider.sp --corner ss_low_cold
- python3 -m agaris.spice benches/divider.sp --corner ss_low_hot
- python3 -m agaris.spice benches/divider.sp --corner ss_nom_cold
- python3 -m agaris.spice benches/divider.sp --corner tt_high_cold
- python3 -m agaris.spice benches/divider.sp --corner tt_high_hot
- python3 -m agaris.spice benches/divider.sp --corner tt_low_cold
- python3 -m agaris.spice benches/divider.sp --corner tt_low_hot
- python3 -m agaris.spice benches/divider.sp --corner tt_rhigh
- python3 -m agaris.spice benches/divider.sp --corner tt_rlow
- python3 -m agaris.spice benches/pfd.sp --corner ff_hot
- python3 -m agaris.spice benches/pfd.sp --corner ss_cold
- python3 -m agaris.spice benches/pfd.sp --corner ss_nom_cold
- python3 -m agaris.spice benches/pfd.sp --corner tt_low_cold
- python3 -m agaris.spice benches/pfd.sp --corner tt_rhigh
- python3 -m agaris.spice benches/pfd.sp --corner tt_rlow
- python3 -m agaris.spice benches/ring_reg.sp --corner ff_hot
- python3 -m agaris.spice benches/ring_reg.sp --corner ss_cold
- python3 -m agaris.spice benches/ring_reg.sp --corner ss_nom_cold
- python3 -m agaris.spice benches/ring_reg.sp --corner tt_low_cold
- python3 -m agaris.spice benches/ring_reg.sp --corner tt_rhigh
- python3 -m agaris.spice benches/ring_reg.sp --corner tt_rlow
- python3 -m agaris.spice benches/vmid_start.sp --corner ff_hot
- python3 -m agaris.spice benches/vmid_start.sp --corner ss_cold
- python3 -m agaris.spice benches/vmid_start.sp --corner ss_nom_cold
- python3 -m agaris.spice benches/vmid_start.sp --corner tt_low_cold
- python3 -m agaris.spice benches/vmid_start.sp --corner tt_rhigh
- python3 -m agaris.spice benches/vmid_start.sp --corner tt_rlow
