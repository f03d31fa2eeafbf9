Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, again in a second reading of the plan against the specification, the first landing and the landing of the logic, model and drawn ring were read as a design review would read them, the plan of the ring's regulator was reviewed before it was built, and the landing of the regulated ring was read again as a design review would read it. Each finding below gives the failing case, its severity, the fix that was taken and the test or run that covers it. A finding whose test needs a part that is not built yet says "open" and names the part that will cover it, and that part stands on the pending list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-01
     - During cold start only vi is preset, so the detector and cp_prop close a type-I loop that pulls the ring by up to 300 MHz, every band near the target reads the target count and the gain step cancels.
     - Breaks calibration
     - cal_hold from the sequencer, ORed with the reference-loss hold, keeps the detector in reset from bias start until loop closure, and vp relaxes to vmid through R.
     - Logic bench case DR-01, whose plant keeps the proportional path live whenever the detector is out of reset (band counts step one band per code, the gain count matches the plant's Kv), and the logic fault that holds the detector only during the bias start, which that bench catches. Row cal_hold_vp on the transistor loop at every corner: with the detector held, vp falls from 100 mV above vmid to within 5 mV of it by the time the loop bench releases the hold.
   * - DR-02
     - A 2 µs reference gap while locked leaves locked high, and the count window across the gap restarts the band search, so relock takes 7.4 µs.
     - Breaks relock and the lock flag
     - locked is the lock state AND NOT hold, and hold enters a relock state that keeps band and trim.
     - Logic bench relock cases with the gap starting at window cycles 1, 16 and 31 (band and trim kept, the search never entered, locked low within 6 feedback cycles of the last reference edge), and row relock (model bench, the RTL around the model at every corner).
   * - DR-03
     - A 64-cycle count of fb's rising edges measures the gain to ± 26 %, so the trimmed crossover reaches 1.9 or 4.5 MHz.
     - Breaks bandwidth
     - Both fb edges are counted over 96-cycle windows, the trim target is scaled by the secant-to-slope ratio, and the search ends on the nearer band.
     - Logic bench gain cases at Kv = 300, 350 and 900 MHz/V and N = 12 and 16 with the window start swept (crossover within 3 MHz ± 25 %), and rows bandwidth and phase_margin at every corner from the model with the RTL's own trim code, with bandwidth_12, bandwidth_14, phase_margin_12 and phase_margin_14 at the other rates.
   * - DR-04
     - At ss and 125 °C the reset pulse, skew, leakage and a switched-source cp_int add up to 91 to 107 ps of static phase error.
     - Breaks static phase error at ss
     - cp_int is current steering with its idle branch held at vi by a unity-gain buffer, and up and down match to 2 % at the actual vi.
     - pump bench rows integral_charge (net cp_int charge a cycle at vi = vmid and vmid ± 0.3 V, at most 0.3 fC) and pump_dead_zone (no dead zone down to 10 ps), and static_phase_error on the transistor loop at every corner. integral_charge is not met (0.74 fC at worst in CI 8690429, and 1.88 fC in CI 80a73b9 after the detector's output stage was rebuilt for ss and -40 °C, while the loop's static phase error at ss fell from 30.3 to 11.4 ps) and stands on the pending list with its attempts.
   * - DR-05
     - A sourcing cp_prop puts a right-half-plane pole in the loop.
     - Breaks lock
     - cp_prop sinks on up, so vp falls when vi rises.
     - pump bench sign case (10 up-only pulses raise vi and lower vp), the own check agaris.bench.pump_sign, and the fault that makes cp_prop source on up.
   * - DR-06
     - Calibrated cold and heated while locked, the ring slows about 9 % and vi runs out of range.
     - Breaks holding lock over temperature
     - The ring's tail line has a compensating temperature coefficient, and the search ends on the nearer band.
     - Rows ring_drift (the vco bench's drift at fixed codes from -40 to 125 °C) and temperature_ramp (the model bench calibrates cold, ramps hot and back at each N and must keep lock). On the extracted ring temperature_ramp, run from the RTL's own band and trim (LR-16), holds at every corner in CI 8690429. ring_drift, judged in the bands of all three rates, missed there (8.34 % at tt and 20.04 % at ff, 2.78 % at ss, CI 8690429). With the band units on a line of their own (LR-08) and the ring on the regulated rail, it reads 1.85, 1.95 and 1.50 % at tt, ss and ff in CI 3d3507a (extracted ring), and temperature_ramp keeps lock at every corner and N there, using at most 68, 29 and 26 % of the control range at tt, ss and ff (N = 16 at tt) against 88 % before.
   * - DR-07
     - The extracted ring runs at 0.45 to 0.8 of the schematic, so a union sized to 1.09 GHz tops out near 0.96 GHz at ss.
     - Breaks the band rows and bandwidth after layout
     - The schematic union with wire loads reaches 1.25 GHz at ss, and the trim DAC has 6 bits.
     - The ring is drawn and every bench simulates its extraction. Rows band_750, band_875 and band_1000 on the extracted ring at every corner, in signoff/agaris.toml and in the ring's own configuration (band_1000). Rows band_union_top (at least 1.25 GHz) and band_union_bottom (at most 0.68 GHz) on the schematic with its estimated wire loads, whose end bands the vco bench runs beside the extraction. Rows bandwidth and phase_margin from the model with the extracted ring's Kv at every corner (CI ea3072a: bandwidth 3.15, 3.13 and 3.22 MHz and phase margin 59.2, 58.4 and 58.3° at tt, ss and ff).
   * - DR-08
     - nbias straight from the beta multiplier gives L(1 MHz) of -84 to -78 dBc/Hz from bias alone.
     - Breaks jitter
     - RC filter on the tail line (200 kΩ, 20 pF) with a start bypass.
     - bias_noise bench and its row bias_phase_noise at tt (the bias path's L(1 MHz) at most -100 dBc/Hz), and the model bench's jitter estimate, which lists bias as a source of its own.
   * - DR-09
     - Lock declared 32 cycles after lock_win falls leaves up to 188 ps of error after the flag.
     - Breaks cold start and relock as defined
     - 64 cycles with lock_win low and two 32-cycle counts of exactly 32.
     - Logic bench cases with the trim forced to give 2 and 3 MHz and static offsets of ± 61 ps (error within 100 ps after the flag), and rows cold_start and relock from the RTL around the model at every corner.
   * - DR-10
     - The loop has about 460 devices and the monitor bench as first written needs 810 transients, which costs the 30-minute CI aim.
     - Costs CI time
     - A monitor decision is two comparator clocks with the filter preset, and each bench prints its wall time.
     - .ci/run prints each bench run's wall time and the sum in core-minutes. Row majority_mismatches: one two-clock decision against the 16-clock majority at 44, 47, 53 and 56 % at every corner.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R2-1
     - A rate inside an end band's tuning but beyond its centre reads high at vi = vmid, so the search ends at an end code and sets cal_fail (750 MHz at ff, and 1.0 GHz on the extracted ring at ss).
     - Breaks cold start at a corner
     - At an end code cal_fail is set only if the target lies outside that band's tuning less 4 % (control logic description).
     - Logic bench cases at 750 MHz on fast-corner curves and at 1.0 GHz on slow-corner curves scaled by 0.6, each locking in its end band without cal_fail. Row cold_start at ss on the extracted ring's curves, which in CI ea3072a ends in band 15, the top band, and locks without cal_fail in 8.3 µs.
   * - R2-2
     - Lock counts sampled on fb's rising edge change just as ref samples them, so a 32-cycle window reads 31, 32 or 33 in perfect lock.
     - Delays or prevents lock declaration
     - The lock windows are counted on fb's falling edge, and the divider's fb duty keeps that edge clear of ref's rising edge.
     - The logic counts its lock windows on fb's falling edge, and the logic bench's jitter case puts ± 100 ps of seeded jitter on fb across the sampling instant and requires 20 windows of exactly 32 in lock.
   * - R2-3
     - A reference gap during the gain count leaves a trim from a wrong count, and the loop still locks.
     - Breaks bandwidth silently
     - A hold before calibration has finished restarts the band search, and relock needs valid codes (control logic description).
     - Logic bench cases with a 2 µs reference gap in each calibration state: the search restarts and locked never rises on a trim that was not calculated.
   * - R2-4
     - No bench starts the transistor bias from off, so a beta multiplier that stays off or starts slowly passes every row.
     - Breaks cold start
     - The bias bench starts the bias from zero supply at tt, ss and ff and prints whether it started and how long it took.
     - Rows bias_starts, bias_settles and vmid_settles from a supply ramp at every corner, and the model bench, which starts bias, vmid and the ring on transistors from a supply ramp at every corner and feeds the plant the measured frequency against time. The bench fails if they do not start.
   * - R2-5
     - With the tail filter in circuit during the search, a band step droops the tail line and the ring needs 4 µs to recover, which biases the gain count by about 12 %.
     - Breaks bandwidth
     - bias_fast stays asserted until the gain measurement ends (control logic description).
     - Logic bench case R2-5 (bias_fast high until the gain measurement ends) and row band_step_settles on transistors. The ring settles within the 8 cycles allowed after a band step with the filter bypassed, and also with it in circuit (about 7 ns, 1.7 mV of droop), because the band switches sit on the tail drains. The case does not hold for this ring, and the rule is kept.

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-01
     - cml2cmos rested near mid-supply at its operating point, so at ff the TSPC ring had only a metastable solution and the whole loop found no operating point.
     - Breaks lock at ff
     - In the half that drives d the restoring inverter trips high and the output driver low, so d rests low at DC. The held probe at the start of the loop bench must finish within 400 s.
     - Rows lock_corners and static_phase_error on the transistor loop at tt, ss and ff, and divider_ratios at every corner.
   * - LR-02
     - vmid's replica and bias gate sat behind 5.5 µs filters with no bypass, so vmid, the presets and Iref were wrong for tens of microseconds after the bias started.
     - Breaks cold start and calibration
     - vmid has en and fast inputs, fast shorts both filters and follows bias_fast, and the replica and Iref amplifier were sized to settle inside the bias start.
     - Row vmid_settles: vmid, vpre_lo, vpre_hi and Iref within 1 % inside 32 reference cycles of en from a supply ramp, at every corner.
   * - LR-03
     - The kit's install path was written into bench scripts and decks.
     - Breaks CI on another machine
     - Every kit path comes from $PDK_ROOT through agaris.corners, and signoff's decks get the standard cells from the configurations' [spice] include.
     - CI, which reaches the kit only through $PDK_ROOT.
   * - LR-04
     - The sign-off run was about 215 core-minutes of work.
     - Breaks every landing on a 2-core machine
     - The monitor and buffer make each sample's runs in one ngspice session, and the pump bench runs only what its rows use. The loop bench is one ngspice session that stops after the held probe, places the reference and runs on until the lock rule has held for four cycles (72 at most). The detector's cases are successive cycles of one transient, the ring's band runs record only the cycles they time, and the ring's own configuration sweeps only the bands around 1 GHz.
     - .ci/run prints each bench run's time and the sum in core-minutes. CI 7359b21 came to 147.8 core-minutes, of which the transistor loop took 67, and CI 7e1dd1b to 124.1.
   * - LR-05
     - The spur was measured with ref and fb edges identical, not at the lock point's offset.
     - Optimistic spur row
     - The pump bench finds the integral pump's zero-charge offset and measures the spur there, with the Kv it measures itself.
     - Row ref_spur at every corner, and the loop bench's spur_dbc from the first harmonic of vi - vp over its last 32 cycles as a cross-check.
   * - LR-06
     - The monitor comparator's offset was 4.9 mV sigma against 3 mV, and one of 30 samples tripped high at 56.08 %.
     - Breaks monitor_high_trip
     - A preamplifier with a gain of 4.2 to 5.1 ahead of the latch (1.2 mV sigma at tt).
     - Rows monitor_low_trip, monitor_high_trip and monitor_sweep on 10 mismatch samples at each of tt, ss and ff.
   * - LR-07
     - The integral pump's residue is its steering switches' channel charge, which follows vi.
     - Misses integral_charge
     - Attempts with skewed switch drivers, cascodes between the switches and vi, gate swings referred to idle, and saturated cascode switches whose gates swing to fixed rails, each recorded in the failure log. The last removed the dependence on vi (1.36 to 0.07 fC of spread over vmid ± 0.3 V at tt) but left edge timing that moves with the corner, 0.18, 1.11 and 1.54 fC at tt, ss and ff (pump bench on a scratch copy), so the kept circuit is the one before.
     - Row integral_charge at every corner, not met and on the pending list: 1.12 to 1.88 fC in CI 80a73b9, best 0.74 fC at ss with the detector's old output stage (CI 8690429).
   * - LR-08
     - The ring's loads move it 5.9 % over temperature at fixed codes.
     - Misses the 3 % drift of DR-06
     - The band units sit on nbias_band, a line of their own whose diode loses a share of its current to a steal in weak inversion gated from a divider of vco_ref, so the band current falls against the input units' above 25 °C. The forms that missed, and the other attempts, are in the failure log.
     - Row ring_drift at every corner on the extracted ring with the regulator: 1.85, 1.95 and 1.50 % at tt, ss and ff in CI 3d3507a. At the ff_hot crossing (ff at 1.71 V and 125 °C) it reads 6.16 % (`make crossings`), which stands in the range_crossings row.
   * - LR-09
     - The drawn ring must keep at least 0.74 of the wired schematic's speed at ss for band_1000.
     - Breaks band_1000 at ss after layout
     - One stage is drawn and its extraction factor measured before the whole ring.
     - A stand-alone run of band 15 at vi = vmid on one extracted stage repeated three times gave 0.90 at ss and 0.89 at ff, so the ring kept its sizes. The vco bench prints extraction_factor at every corner in both configurations: 0.845, 0.849 and 0.842 at tt, ss and ff for the whole drawn ring (CI ea3072a), and band_1000 holds at ss with 9.63 % on the extracted ring.
   * - LR-10
     - cp_prop at code 63 and ss had almost no compliance left.
     - Risks bandwidth and the model's agreement at ss
     - Steering switches 24 µm wide, a dump level that follows the code, a cascoded sink, and local switch drivers.
     - Row prop_current: Ip within 5 % of Iu·(8 + code) at codes 0, 32 and 63 over vp = vmid ± 0.3 V, at every corner.
   * - LR-11
     - The divider row ran on an ideal current source.
     - Breaks the rule against ideal sources
     - The divider deck runs on the bias block.
     - Row divider_ratios at every corner.
   * - LR-12
     - Seven decks ran in no configuration, so the detector's reset pulse was judged by no row.
     - Budgets unguarded
     - pfd, vmid_start and band_step run as deck benches with rows. outbuf, cp_prop, cp_int, vmid and vco_tran were removed, because the buffer, pump and vmid_start benches cover what they showed.
     - Rows reset_pulse (at most 240 ps), vmid_settles and band_step_settles at every corner.
   * - LR-13
     - Measurement code that makes sign-off figures had no tests, and one test asserted nothing.
     - A factor of 2 or a swapped sign would pass
     - Known-answer tests in both orders and garbled inputs for the monitor's trip search and wrong flags, the band union and local slope, the pump's linearity and cycle charges, the noise integration, and the trim and preset choice. The good-waveform test now checks known answers.
     - The unit tests, and row majority_mismatches.
   * - LR-14
     - The README's figures named commands and mixed hand runs with the sign-off run.
     - Figures cannot be traced
     - The README's results table is made by agaris.results from the sign-off run's values.csv and names that run.
     - The README's table against spec/values.csv of the named run.

Review of the logic, model and layout landing
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-15
     - In relock the timeout at age 159 was assigned after the lock decision of the same cycle, so a lock earned in the fifth window started the whole calibration again.
     - Breaks relock at ss
     - The timeout waits for the lock decision of its own cycle. The limit stays at five windows (160 cycles), because the fifth window flags lock 2.67 µs after the gap ends and a sixth would flag it at 3.18 µs, past the 3 µs budget.
     - Logic bench cases lr15_relock_acquire75 and lr15_relock_acquire90 (lock_win high for 75 and 90 cycles after a 2 µs gap): relock in 2.67 µs with band and trim kept and the search never entered.
   * - LR-16
     - The temperature ramp picked its own band and an ideal trim, and ring_drift judged only the 1 GHz band.
     - temperature_ramp judged on codes the chip does not use, ring_drift understated
     - The ramp starts locked at -40 °C on the band and trim that the RTL chose at the run's corner, with that band's own curves measured at -40 and 125 °C (and the run's own curve between them), and ramps to 125 °C and back. ring_drift is the worst drift at vi = vmid of the bands that the search can end on for 750, 875 and 1000 MHz, both bands of a near tie included.
     - Rows temperature_ramp (lock kept at N = 12, 14 and 16, with the band, trim and control range used printed for each N) and ring_drift at every corner. In CI 8690429 temperature_ramp holds at every corner, using at most 56, 22 and 88 % of the control range at tt, ss and ff (N = 12 at ff, band 3 and trim 4). ring_drift missed there in the 750 MHz band, 8.34 % in band 6 at tt and 20.04 % in band 3 at ff (2.78 % in band 9 at ss), and meets with the band line of LR-08.
   * - LR-17
     - The logic harness wrote the secant-to-slope register from each corner's and rate's own curves.
     - bandwidth and phase_margin judged with knowledge of the corner
     - SLOPE keeps its reset value of 1.0 at every corner and rate. At tt the three rates' ratios on the extracted ring are 0.972, 1.033 and 0.998, whose geometric mean (1.001) is within one code of it (control logic description).
     - Rows bandwidth, phase_margin, bandwidth_12, phase_margin_12, bandwidth_14 and phase_margin_14 at every corner from the RTL's own trim with SLOPE at 1.0.
   * - LR-18
     - quiet_run stood at 127 when the loop closed, so lock rested on two exact windows alone.
     - The lock rule of DR-09 was not what the RTL did
     - quiet_run restarts when the loop closes and when relock starts.
     - Logic bench case lr18_close_900ps (trim for 2 MHz, 900 ps of error at closure): locked no earlier than 67 cycles after closure and the error within 100 ps at the flag. On the plant the error alone does not tell the two rules apart, because the loop settles to 2.7 ps within 64 cycles, so the case also counts the cycles from closure to the flag.
   * - LR-19
     - STATUS sampled the fb-domain reference_lost with no synchroniser, and locked stayed high for a cycle after a CTRL write changed div_sel.
     - A metastable status read and a lock flag over a changed ratio
     - STATUS reads reference_lost_sync, the two-flop synchroniser's output, and a CTRL write raises cal_hold and drops the lock state in the cycle that div_sel changes.
     - Logic bench case lr19_div_sel_status (STATUS read every cycle through lock, a gap, relock and a div_sel write). The flow's constraint file, flow/constraint.sdc, bounds the path into reference_lost_sync[0] at 2 ns from fb_clk and drops its hold check, naming the leaf flop, and the flow bench's setup and hold rows hold at the slow and fast corners.
   * - LR-20
     - benches/model_timing.sp stopped at 34 ns, set from N = 16, so at N = 12 fb's third rise came after the run's end and the loop and model benches failed.
     - Breaks the loop and model benches at N = 12
     - The model bench sets the timing deck's stop from the band's measured period and N, and times the detector and divider in the band of every rate. benches/band_step.sp and benches/pump_gain.sp count the whole ring cycles that fit in their windows. `make loop` and `make layout` take NDIV.
     - The model bench's timing runs at N = 12, 14 and 16 at every corner, and `make layout NDIV=12` run to its end at tt on the extracted ring (locked after 70 cycles, static phase error 14.1 ps, model agreement 10.8 %, figures in the README).
   * - LR-21
     - In the drawn ring two stage outputs couple to another stage's output on met4 while two have one neighbour each, and the dummy on stage 1 is smaller than outbuf's and div2's inputs, while the jitter estimate multiplied one stage's sensitivity by three.
     - Minor
     - The ring was not redrawn. The jitter estimate takes each stage's own impulse sensitivity (13 kicks on each stage's outputs in one transient) and each stage's own noise, and adds the three stages.
     - The vco bench prints the load on each of the six stage outputs, from the extraction and from the wired schematic: 50.2, 47.9, 47.9, 41.3, 41.8 and 46.3 fF on ring1_p, ring1_n, dv_p, dv_n, ck_p and ck_n of the extracted ring (`signoff sim signoff/vco.toml vco --corner tt`). The per-stage estimate gives 2.32, 2.41 and 2.55 ps of ring jitter from stages 1, 2 and 3 and 4.765 ps in all at tt (model estimate on the extracted ring, model bench at tt outside signoff), against 4.581 ps from stage 3 times three in CI ea3072a. The model description lists the per-stage figures.
   * - LR-22
     - The review's whole CI run took 249 CPU-minutes against a 180-minute budget, the loop bench about two fifths of it, and nothing printed the CPU time.
     - Every landing on a 2-core machine at risk
     - The loop's settling run steps at 35 points a ring cycle instead of 50 and stops two cycles after the lock rule is first met instead of four, the start run steps at 40 ps, the vco bench runs only the bands around each rate, the band step runs its search case alone for 0.3 µs, the buffer run records 12 cycles instead of 24, and the model bench times the detector and divider at every rate at tt only. Each cut and its effect on the figures is in the failure log, with the cuts that were tried and not kept (25 steps in the loop, 100 ps steps in the pump, detector and monitor decks, a 1 ns phase step).
     - .ci/run prints the CPU time (user and system) of the whole run and its children beside the wall-time table, against a budget of 180 minutes. CI 2a7d985 printed 129.6 minutes, with the transistor loop still the largest part (about 14 core-minutes a corner). The figure moves with the host, because CI 7f88b52, with nearly the same work, printed 181.3 and CI cdc0b01 191.1, so the loop is where further work must come from if a host runs slower.

Review of the regulator plan
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - RG-1
     - The divider chain's delay moves about 1.0 ps/mV with its supply and reaches the output through the closed-loop transfer, so 18 mV of 1 MHz ripple gives about 43 ps from the divider alone, even with a perfect ring regulator.
     - Breaks supply_jitter whatever the ring does
     - ring_reg supplies the ring, cml2cmos and tspc_div, whose CMOS delays follow their supply. div2 stays on vdd: on the rail its latch stack had no headroom at ss and dropped counts above 1.2 GHz, which made the transistor loop slip cycles at ss (failure log), and its delay is set by its loads and tail current. supply_jitter is a budget over every path, each measured on its own rail at the lock point (benches/jitter_supply.sp) and added as phasors at 1 MHz with its sign.
     - The model bench prints each path's peak to peak and their phasor sum (model description, Supply ripple). The whole transistor loop locked at tt with 18 mV of 1 MHz on vdd, and a control run without ripple, are own runs of `make ripple` (doc/results/ripple.csv). In CI 2a7d985 the estimate reads 9.7 ps peak to peak at tt (model estimate on the schematic with the extracted ring), with the ring's and the chain's paths below 1 ps and the detector's and reference's paths nearly cancelling. It does not yet agree with the transistor loop within 30 %: before the regulator it read 105.1 ps against the loop's 27.4 ps at 1 MHz, and on the first regulator version 13.5 ps against 0.15 ps, because its loop transfers take the pumps' DC currents while the detector and pumps deliver about three times that charge per picosecond near lock (failure log). The row stays on the pending list until the estimate is repaired.
   * - RG-2
     - A DC step of the regulated rail shows only the regulator's DC loop gain, so the supply figure would come out optimistic and the row could pass falsely.
     - A false pass of supply_jitter
     - The rail's transfer at 1 MHz comes from an .ac of ring_reg with its bias and its reference on the rippled supply (benches/jitter_rail.sp in the estimate, benches/ring_reg.sp for the rows), and the ring's and the chain's slopes are measured on their own rail. No DC step of the rail is taken.
     - Rows ring_reg_rejection (at least 20 dB at 1 MHz at the lowest and the highest load, every corner) and ring_reg_rejection_aim (25 dB, stretch). In CI 2a7d985 they read 42.5, 32.7 and 45.9 dB at tt, ss and ff (schematic), and the estimate's own .ac gives -43.4 dB at tt with the ring's current as the load. The fault ring_reg_no_miller_cap (its Miller capacitor left out) is caught by ring_reg_damping, with 21 to 28 % of overshoot against 10 %.
   * - RG-3
     - At ss the top band needs the rail near 1.56 V while a 1 mm pass device at 150 mV is already near triode, so the rail has a window of about 1.45 to 1.55 V, which a level made from a bias current through res_high_po will not hold.
     - Breaks band_1000 at ss or the rejection
     - The reference is vdd/2 through a 22 kHz RC filter, and the rail is 16/9 of it, 0.889 vdd, so the drop is a fixed share of vdd set by two resistor ratios. The pass device is 6 mm wide and 0.18 µm long. A first rail at 0.867 vdd kept the window but took the wired ring's union top at ss to 1.259 GHz and lost the temperature ramp at N = 16, so the rail was raised.
     - Rows ring_reg_headroom (at least 30 mV over saturation) and ring_reg_window (1.45 to 1.55 V) at ss over 10 mismatch samples, and the band rows on the regulated rail at every corner. In CI 2a7d985 the rail at ss reads 1.522 to 1.531 V over the samples with at least 63.2 mV over saturation. On the regulated ring the band rows hold at every corner (at ss 6.39, 6.54 and 8.82 % at 750, 875 and 1000 MHz, and the wired union's top 1.269 GHz against 1.25), but the middle bands fold above vi = vmid + 0.2 V at ss, because the control device on vi runs out of drain headroom on the lower rail. That fold stands on the pending list.

Review of the regulated ring
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - LR-23
     - The detector's output stage has pulse-width gain: up minus dn moves 2.2 to 2.5 ps per ps of error near lock at tt (pfd bench, CI 3d3507a), so the locked loop corrects a 30 ps step faster than the model and overshoots more.
     - The bandwidth and phase-margin rows and the loop transfers of the estimates are not true of the circuit
     - Open. A detector whose output widths follow its input widths with unity gain, and a pfd-bench row for the width gain.
     - Open: the width-gain row is not built. It stands on the pending list as LR-23.
   * - LR-24
     - The proportional pump's source-switched sink is still settling at the end of a 150 ps pulse, and the integral pump's steering nodes add charge the same way, so the detector and pumps deliver 2.4 to 4.3 Ip and 3.2 to 3.5 Ii per picosecond near lock.
     - With LR-23, the loop's gain at lock is not the model's
     - Open. Pumps whose current at the end of the shortest pulse is their steady current, and a bench of the detector and both pumps at the lock levels.
     - Open: the gain-at-lock row is not built. It stands on the pending list as LR-24, together with integral_charge, which is judged again on the new pumps.
   * - LR-25
     - The model's band curves have points 0.2 V apart and one gain for vi and vp, so the model started from the circuit's locked state drifts after a small step.
     - model_agreement at ss and the small-step agreement
     - In part. The loop bench measures its band every 50 mV within 0.15 V of the lock control and vp's own gain there, and the model takes both (failure log, Regulated rail). The model bench's curves and the small-step comparison are not built.
     - model_agreement at every corner on the loop bench's own curve. The model bench's curves, the lock-point test and model_agreement_small stand on the pending list as LR-25.
   * - LR-26
     - On the regulated rail at ss vmid's replica stayed on vdd, the control device on vi lost its drain headroom and bands 9, 10, 12 and 13 folded above vmid + 0.2 V. At N = 12 the sequencer ended on band 9, which reaches only 2.6 % above 750 MHz, while band_750 reported band 10's 6.4 %, because the search's 16-cycle counts resolve about 3 %.
     - A rate left with less than the band rows' 4 % at ss while the row read more; a loop pushed past the fold runs away
     - vmid is taken from a copy of half a ring stage on vdd_ring (two ring loads, two input-pair fingers and a tap a third of the copy's gate-source voltage above its common source), so it follows the rail and the ring's own drop: 0.886, 0.792 and 0.972 V at tt, ss and ff. The ring's control pair is 5/0.25 instead of 5/0.5, which moves the fold above the control range at that level. The search's last bit is decided by a 96-cycle window over both bracketing bands, which tells the nearer to one count in 96 (1.04 %) and keeps the lower band on a tie, and cold start stays inside 10 µs. Every band now tunes further above its vmid point than below it, so every count of the search takes its last quarter with vi at vpre_hi and compares the band about 0.05 V above vmid, near the middle of its tuning; on vmid alone the search took band 15 at ss for 1 GHz, on which the transistor loop slipped cycles (failure log, Control logic). The band rows are judged on the band that the search ends on, the worse of a near tie. `make bands` was run again on the regulated ring, and the Iref amplifier, the preset buffers and the regulator's start boost were sized again so that vmid still settles inside the bias start.
     - Row band_slope (the least slope of any band over vi = vmid ± 0.4 V, at least 1 MHz/V): 98.1, 54.9 and 194.3 MHz/V at tt, ss and ff (CI 6f8eaf6, extracted ring), and 24.4, 52.5, 120.2 and 67.4 MHz/V at ss_cold, ff_hot, tt_rhigh and tt_rlow (`python3 -m agaris.crossings --bench vco` at a5b13fc, whose ring and vmid are those of 6f8eaf6). Rows band_750, band_875 and band_1000 on the search's own bands: 17.62, 13.64 and 14.46 % at tt, 10.46, 9.08 and 8.59 % at ss and 26.44, 20.74 and 18.69 % at ff (CI 6f8eaf6). Logic-bench cases lr26_nearer_above and lr26_nearer_below (bands 1.3 and 3.2 % from the target by the search's measure in both orders, three window phases) and lr26_mean_picks_lower (the band nearest at vmid is not the nearest by that measure): the nearer band in 14 of 14. Rows cold_start (8.69 µs at every corner) and relock (1.66, 2.16 and 1.65 µs) from the RTL around the model, and the transistor loop locked at every corner on the sequencer's band (model agreement 6.8, 11.6 and 9.3 %, CI 6f8eaf6). vmid_settles at every corner (vmid, the presets and Iref within 1 % by 394, 451 and 303 ns at tt, ss and ff). The margins at ss stay below the 9.6 to 12.9 % of the ring on vdd before the regulator (failure log, Regulated rail).
   * - LR-27
     - The regulator bench still stepped 3.3 to 5.7 mA, the load when div2 was on the rail. At the 1.8 to 4.2 mA that the rail carries the overshoot read 11.1 % at ff, and with the loop broken at the amplifier's input the phase margin fell to 16° near no load, where the rail sits while the ring's tails come up.
     - A signed row false at ff; a lightly damped start
     - The amplifier's tail follows a cascoded copy of 3 of the pass device's 400 fingers with a soft limit, the pass device is 4 mm, the Miller capacitor 2.4 pF with a 1 kΩ nulling resistor, and while fast is high ten bias units join the tail and 0.3 mA loads the rail. The bench steps 1.8 to 4.3 mA (the ring, the CMOS divider stages and vmid's copy of a ring stage) and breaks the loop at the amplifier's input with a voltage and a current injection through the deck's own zero-volt source: the regulator's devices are the subcircuit ring_reg_core, whose divider tap and feedback input are separate ports, and ring_reg joins them with a wire.
     - Row ring_reg_phase_margin (the smaller of the margins at 0.1 mA and 4.3 mA, at least 45°): 58.2, 62.3 and 58.2° at tt, ss and ff (CI 6f8eaf6; 95.3, 96.8 and 92.5° at 4.3 mA), and 55.7 to 62.6° at the four crossings. ring_reg_damping reads 1.79, 1.95 and 2.29 %, and ring_reg_rejection 33.1, 27.4 and 41.6 dB (CI 6f8eaf6). With fast high and 0.1 mA of load the margin is 50 to 55° at tt, ss, ff, ss_cold and ff_hot (a copy of the deck with fast held high). The fault ring_reg_no_miller_cap still fails ring_reg_damping, with 63.3 to 79.6 % of overshoot and 9 to 10° of margin (benches/ring_reg.sp on a patched copy of the tree at tt, ss and ff).
   * - LR-28
     - The supply budget measures the detector's feedback and reference sides in separate runs and adds them as phasors that nearly cancel.
     - The estimate cannot agree with the transistor loop
     - Open. The detector's supply path as one differential path in one run, and the loop transfers with the gain at lock (LR-24).
     - Open: supply_jitter and LR-28 stand on the pending list.


Cold crossings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 14 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - XC-1
     - Cold, tt at 1.71 V or ss up to 1.89 V: cml2cmos's stacked thresholds starve, no fb edge.
     - No lock
     - Input pair and mirrors on vdd.
     - Divider bench at seventeen crossings (make crossings).
   * - XC-2
     - Cold, the ring swings ±0.14 V at band 15; div2 runs on its own; the N = 16 search fails.
     - No lock
     - div2: 2.4 kΩ loads, half current, hold pairs 20 times sense.
     - make chain; ff_low_cold unmeasured, pending.
