# Design failures

Each entry gives what was seen, its cause and the fix. Entries are in the order they were met.

## Behavioural loop

**Detector flops never left reset.** The first behavioural loop stopped at time zero with "too many iteration passes" on the reset net. The flops' set pins were tied to the logic-one net, so set and reset fought through the AND gate with no delay at the operating point. The set pins now go to a pull-down.

**Loop ran away from lock.** The phase error grew from 2 ns to a cycle slip within five reference cycles. The feedback phase subtracted the ring's phase deviation, so a faster ring moved the feedback edge later and the loop had positive feedback. The deviation is now added, and the loop settles from 2 ns with a 265 ps overshoot.

## Divider chain

**div2 did not divide.** Both outputs sat about 0.2 V below vdd at every input rate. Pairs of w = 2 µm needed about 0.7 V of overdrive at 0.2 mA, so the hold loop's gain stayed below one. The sense pairs went to w = 3 µm and the hold pairs to w = 10 µm. A noiseless symmetric latch can also rest at its balanced point, so the two internal wire loads are 4 fF and 5 fF.

**div2 ran on its own at low input rates.** With equal sense and hold pairs, a 0.6 GHz input with 0.4 V swing gave an output near 870 MHz. During a slow clock crossing both latches were open and the data raced through. Making the hold pair about three times the sense pair, at 0.32 mA with 1.2 kΩ loads, gave division from 0.6 to 2.0 GHz.

**The twisted-ring counter had lock-up cycles.** An enumeration of the gate equations found lock-up cycles in the divide-by-6 and divide-by-8 modes, one of which runs fb at twice the rate. Stage 3's input became q2 + q1·q3, which removes them, and the divider bench starts the counter in a lock-up state of the plain ring.

**The divider bench stopped with "timestep too small".** Two pulse sources for the complementary input put a time point one rounding error from a breakpoint. The complement now follows the single source through a controlled source in the bench, and the step is a period over 47.

## Bias and vmid

**The tail line settled too slowly at ss.** nbias_vco settled in 620 ns against the 510 ns that cold start allows the bias. The w = 4 µm bypass switch has its source near 0.85 V and is several kilohms at 125 °C. It is now w = 16 µm, and the line settles in 368 ns.

**The iref diode could not feed its resistors.** A diode-connected pfet sits near 0.53 V, but its current must flow into four resistors whose top is at Vmid = 0.9 V. The amplifier now drives the gate of the eight-unit pfet, whose drain sits at vmid, so the pumps still mirror iref as the gate of that pfet.

**vmid moved with the pump current.** The first buffer had 3.6 kΩ of output resistance, so 6.25 µA of average pump current moved vmid by 22 mV, and the resistance added to R in the proportional path. A ×16 current-mode output stage brings it to about 210 Ω.

**vmid was noisy.** vmid carried 204 nV/√Hz at 1 MHz, because nbias noise reached it through the replica's 22 kΩ. RC filters on the replica's bias gate and output, and a w = 20 µm input pair in the amplifier, bring it to 26.7 nV/√Hz. That is still above the 25 nV/√Hz of the jitter budget, and it stays open.

**Control-language traps.** `<` and `>` in a `let` are read as redirects (use `lt` and `gt`), a .noise input source needs its own `ac 1`, the noise spectrum is in the plot `noise1`, and `meas` cannot take `v(a,b)`, so a difference is built with `let` first.

## Output buffer and duty monitor

**Clock kick on the threshold taps.** hi was raised at 50 % duty. The threshold taps (about 5 kΩ and 11 fF) dropped about 400 mV at each ref edge through the comparators' inputs, while the filter nodes sat on 2 pF. Both taps now carry 1 pF of MIM and the filter uses 1 pF with 100 kΩ, so the four comparator inputs see equal capacitance.

**Comparator hysteresis.** lo was missing at 44 % with 18 mV of overdrive, and hi was raised at 54 %. A NAND latch sat directly on the StrongARM outputs and loaded them according to its own state. Two equal inverters now sit between the comparator and a NOR latch.

**Comparator offset.** A mismatch sample at tt tripped at 46.95 % and 52.39 % and gave a wrong flag. The latch mismatch dominated, about 13 mV σ, because the strong tail gave little integration gain. Inputs of 10 µm², latch devices of 2 µm² and a w = 2 µm tail bring it to about 4.9 mV σ, which still exceeds the 3 mV budget and stays open. A weaker tail widened the trips to 43.75 % and 55.95 % and made the two-clock decision disagree with the 16-sample majority at 44 %, so it was reverted.

**Comparator offset, preamplifier.** The four-input StrongARM had only about 1.5 of gain ahead of its latch, so it read 4.9 mV σ against 3 mV, and one sign-off sample at ff tripped high at 56.08 %. Each comparator now has a summing preamplifier ahead of a two-input StrongARM: two nfet pairs of 40 µm² a device, each on its own 20 µA tail, share 26 kΩ res_high_po loads, for a gain of 4.2 to 5.1 over the corners. A first try with 20 µm² devices and 21 kΩ gave a gain of only 3.6, because the pairs sat in moderate inversion. In a clocked ramp at tt (10 seeds, 0.4 mV steps) the comparator alone tripped at 0.5 mV mean and 1.2 mV σ. The ladder needed no change: the nominal monitor trips at 45.36 and 54.45 % at tt, 45.45 and 54.45 % at ss and 45.36 and 54.27 % at ff (benches/monitor.sp run alone), against 45.45 and 54.55 % for an exact comparison. Eight ff seeds run alone tripped from 44.98 to 45.55 % and from 54.08 to 54.73 %. The 30 samples of `signoff sim signoff/agaris.toml monitor -j 2` (schematic) trip from 45.17 to 45.92 % and from 54.08 to 54.92 %, with no wrong flag.

**The monitor bench cost 52 core-minutes a sign-off run.** Every decision was its own ngspice run, and each run loaded the models again. benches/monitor.sp now makes all of a sample's decisions in one session, with the sweep and both bisections in its control block. Changing the duty by alterparam and reset re-read the whole corner header, about 2 s a decision, so the deck alters the clock sources in place instead, and preset sources in series with them hold the filter at its settled level for the operating point in place of .ic. Search variables created after the first analysis belonged to its plot and vanished with it, which ended the loop after one decision, so they are all created in the constant plot first. A sample took 12 to 30 s in the 30 samples of `signoff sim signoff/agaris.toml monitor -j 2` on a machine shared with other runs, and the 16-clock majority case has a bench of its own.

**One buffer sample read 44.07 % duty.** A tt sample with seed 3 read 44.07 % over every cycle, on a ring netlist that changed while the run was made. The rerun on the current ring reads 49.90 %. The run saved only the clock outputs, so the cause was not found, and the buffer row's mismatch samples are watched for it.

**The buffer bench cost 24 core-minutes a sign-off run.** Each band trial, the tuning step and the buffer run were separate ngspice runs of 30 to 60 ns. benches/buffer.sp now makes them in one session: the band code and vi - vp are altered in place, a band is timed over three ring periods in a 9 ns run, and the search starts from band 8 and jumps by the ratio of 1 GHz to its frequency, so two or three bands are timed at each corner. The ring is steady from its first cycle after the kick, and the buffer's duty read 50.04 % in every cycle from the first at tt, so the buffer run records 24 cycles after 4 ns. The monitor's reference clock halved the time step for no effect on the clock lines, which see the comparators only through 100 kΩ filters, so it is held low in this bench. A sample took 13 to 15 s run alone, and 18 to 36 s in the 30 samples of `signoff sim signoff/agaris.toml buffer -j 2` on a machine shared with other runs.

## Ring oscillator

**Every band was dead, with ck_p stuck at vdd.** Each stage is non-inverting, because the input pair's positive device drains the negative output, and the crossing that closes the ring had been taken out. Stage 1 now takes ck_n and ck_p crossed.

**Diode pfet loads left the tails no headroom.** A pfet_01v8 diode needs 0.9 to 1.3 V of source-gate voltage at 200 µA. The loads are res_high_po, and the bands are set by the ratio of the cross-coupled tail to the input tail.

**Band 0 latched at ff with vi at vmid - 0.4 V.** The ratio of cross-coupled to input tail was about 3.2 with six input units, so the cross-coupled pair won. Eight input units and a larger load fixed it.

**Tuning was not monotonic at ss.** Band 12 ran slower at +0.4 V than at +0.2 V, because the input pair's gate-source voltage of about 1.15 V left its tail node at 0.52 V and pushed the vi control device into triode. The input pair was widened from 4 × 5 µm to 7 × 5 µm.

**Tuning range fell to ± 4 %.** Steering only the cross-coupled tail, with the vi side's current sent to vdd, lost most of the range. That was reverted, and the control pair's degeneration went from 5 kΩ to 2.5 kΩ.

**The band sweep took 554 s a corner.** A fixed 12 ps step over 40 ns was used for every band. Each band's step and length now come from the previous band's frequency, with a rerun at the default span when the guess misses.

## Detector and proportional pump

**A detector output stuck near 0.7 V with about 300 µA of static current.** The minimum-length inverters that align up with upb were as strong as the flip-flop's NOR pull-up acting through the pass gate. The aligning inverters now have l = 0.4 µm.

**The detector's flip-flop set itself again after every reset.** The short reset pulse could clear the master node only through its clocked keeper, which lost the race, and the supply showed 1 mA bursts. An nfet now pulls the master node low on reset, with a reset-gated pull-up.

**The reset pulse reached 253 ps at ss with the real pump load.** Against a 240 ps limit at ss, the AOI, NOR and reset inverter were made stronger, giving 215 ps.

**The source-switched pfet DAC gave 55 % of Ip at code 63.** The units run in moderate inversion with iref near 0.54 V, so the switch's drop cut their current hard. The sourcing side now steers a DAC that runs all the time.

**The sink current fell 25 % for about 1 ns after each up edge.** The sink device's gate capacitance kicked its gate line by 70 mV. The line now carries 1 pF of MIM.

**The quarter-scale reference gave 1.7 times a quarter.** Narrow w = 0.5 µm units did not scale. Units of w = 2 µm and l = 4 µm, with the mirror trimmed to 4.9, fixed the ratio.

**The integral pump's net charge misses 0.3 fC.** The pump bench reads +0.43, -0.56 and +0.69 fC a cycle at tt with vi at vmid, vmid - 0.3 V and vmid + 0.3 V, and up to 0.74 fC at ff. The residue follows vi, because each steering switch turns off when its gate crosses vi plus or minus a threshold, and the up and down windows are bounded by edges of different slopes. Five driver arrangements were tried, each recorded with its figures: separate inverters for the four switch gates (-0.34 fC offset left), two skews of the down drivers (lo still failing, then ss at +0.29 fC), and a final skew that met 0.3 fC at every corner (0.20, 0.25 and 0.17 fC at tt, ss and ff) but gave a 10 ps dead zone at ff. The pump keeps its first circuit, and the row stands on the pending list.

## Closed loop

**The loop started 3.1 ns out instead of 2 ns.** A probe run finds the feedback edge, and the closed run places the reference 2 ns ahead of it. The probe and the closed run had different reference sources from time zero, so their time steps differed while the ring started, and the ring's start-up phase moved by about a nanosecond. The reference is now a PWL whose edges are the same in both runs until the detector's hold is released.

**The first closed-loop cycle was dropped from the phase record.** The measured window began at the hold release, half a period before the first reference edge, and rounding put that edge's cycle a few femtoseconds outside it. The window now starts 1 ns earlier.

**No operating point at ff.** At ff the whole loop's operating point does not converge: gmin and source stepping fail and ngspice's transient operating point runs for more than 20 minutes. Without the TSPC counter, and the counter alone, both converge at ff, and holding the counter's state, the feedback net and nearly every other node with initial conditions did not help. The probe run now stops after 900 s so that the bench fails plainly, and lock at ff stays on the pending list.

**The transistor loop needs about 25 minutes a corner.** With about 450 devices and 50 steps a ring cycle, ngspice takes about 0.8 s for each nanosecond, so the settling run was cut to 1.6 µs after the phase step (the loop is locked by the 32-cycle rule within about 1 µs) and the full band sweep was replaced by a bisection of the band code and a sweep of the two bands around the target.

**Three monitor samples stopped on their own consistency check.** The monitor bench checks that every run of a sample sees the same threshold, so that a decision is never taken on another mismatch draw. It allowed 1 µV, and ngspice's own tolerance moved the threshold by about 1 µV between runs in three of thirty samples. The check now allows 50 µV, still far below the millivolts by which two mismatch draws differ.

**The loop bench failed at tt after locking.** The supply power is averaged over the last 32 reference cycles, and the window ended at the requested stop time. ngspice's last time point fell a few femtoseconds short of it at tt, so the average refused the window and the bench stopped without printing locked. The window now ends at the record's last time point.

## Phase-domain model

**The pump deck found vmid at -0.7 V.** Operating points taken with vp and vi held at vmid - 0.2 V or vmid - 0.4 V by copies of vmid (controlled sources) landed on a state with vmid below ground and milliamperes in the pumps. The copies closed a loop from vmid through the held outputs. vp and vi are now held by plain sources at levels computed from the first operating point's vmid, and every operating point at vmid ± 0.4 V is then normal.

**The integral pump's down current read 267 µA at every code.** In a static operating point with dn high, the sink's matching loop has no idle current to balance and drives the sink gate to its rail. The model bench takes the integral current from the up state and the down current equal to it, which is what the matching loop enforces while the switches move.

**The model's first cycle after an early fb edge was lost.** phase_step first started the plant at the reference edge, so the part of the dn pulse before that edge moved nothing and the second cycle repeated the initial error. The plant is now released half a period ahead, as the loop bench releases hold, and steps of either sign settle as mirror images.

**The ring drifts most in the low bands.** At tt the vco bench's drift row reads 5.50 % (band 8, `signoff sim signoff/agaris.toml vco --corner tt`, schematic) against 3 %, as the review expected from the load resistors. The model bench measures the drift of each rate's band as well: from -40 to 125 °C at vi = vmid, band 8 moves 5.5 %, band 5 10.5 % and band 2 18.5 % of its 25 °C frequency (`python3 -m agaris.bench.model --corner tt` in a copy that held the ring's start script before it landed, schematic). The temperature-ramp case still holds lock at every N at tt, but at N = 12 it uses 98 % of the band's tuning. Nothing in the model hides this. The ring's coefficient is what has to change.

**The temperature ramp ran on codes that the sequencer does not choose.** model.temperature searched its own band, set an ideal trim and scaled that band by the centre drift of the sequencer's band. At ff on the extracted ring the sequencer ends on band 3 with trim 4 at N = 12, while the ramp ran band 4 with trim 3 on band 3's scale and used at most 77 % of the control range. The two bands lie within one count of a tie in the search (0.724 and 0.775 GHz at vmid), so the count decides. The ramp now starts from the sequencer's codes and runs each band on its own curves at -40 and 125 °C. At ff band 3 needs vi - vp = 0.351 V at 125 °C, 88 % of the range, and lock is kept at every N (`python3 -m agaris.bench.model --corner ff --extracted`). The drift row had the same blind spot, because it judged only the 1 GHz band (7.5 % at ff, band 9) while band 3 drifts 20.1 %. It now takes the worst of the bands that the search can pick for the three rates, both bands of a near tie included, and reads 20.1 % in band 3 at ff and 8.3 % in band 6 at tt (`python3 -m agaris.bench.vco --corner ff --extracted` and `--corner tt --extracted`).

## Control logic

**The reference-loss detector could not use a one-bit flag.** A flag that toggles on every reference edge, sampled by fb, reads as still whenever fb runs near half the reference or below, which the slow bands do during the search at N = 16 (34 MHz at band 0). The reference side now runs a 3-bit Gray ticker, which reads as changed on every fb sample for any fb above fref/8.

**Hold rose at reset release.** The fb domain left reset before the reference domain's synchroniser had released, saw the ticker standing still for three fb cycles and asserted hold, which sent the first bias start to the hold state. The detector now arms on the first tick that it sees.

**A gap during loop closure relocked on uncalibrated state.** The case with a 2 µs gap in the close state entered relock instead of the band search, because the codes were marked valid when the division ended, eight cycles before the loop closed. They are now marked valid when the loop closes.

**The trim constant was rounded up by two.** The RTL held 103769 for 128·2π·3 MHz·2·96·14/62.5 MHz, which is 103767. The unit test of the trim rule caught it.

**A lock flag on one 32-cycle window is not caught.** With the RTL changed to declare lock on the first exact window after 32 quiet cycles, every case of the logic bench still passed, because the model's loop is within 30 ps of lock when lock_win first stays low (cold start at N = 14 and both R2-1 cases, the worst). Lock windows counted on fb's rising edge also passed at first, because with ±100 ps of jitter they only delay lock by a window or two. The jitter case now holds the lock for 20 windows and requires each to read exactly 32, which that slip misses in 5 of 20. The one-window slip is still not caught and is not used as the logic fault. The fault holds the detector in reset only during the bias start, which the band-count, gain and crossover cases catch.

**A lock earned in the last relock window was thrown away.** With lock_win held high for 75 cycles after a 2 µs gap, the relock met the lock rule in the window that ends at relock age 159, and the 160-cycle timeout, assigned after the lock decision on that same cycle, sent the sequencer to the band search. The timeout now waits for the lock decision of its own cycle, so a window that ends on the limit is judged first, and the limit is sized from the 3 µs relock budget. The case relocks in 2.67 µs with band and trim kept.

**Lock could rest on two exact windows alone.** lock_win is low while the detector is held, so the quiet-cycle count stood at 127 when the loop closed, and a loop closing with 900 ps of error was flagged 64 cycles after closing. The count now restarts at closure and at the start of relock, and the same case is flagged after 96 cycles. The error at the flag does not tell the two apart on the plant, because a 2 MHz loop on it settles from 900 ps to 2.7 ps within 64 cycles. The case therefore also checks the number of cycles from closure to the flag.

**STATUS sampled the fb-domain loss flag directly, and locked fell a cycle late after a CTRL write.** The STATUS register took its hold bit from reference_lost with no synchroniser, and after a CTRL write locked stayed high in the cycle in which div_sel had already changed. STATUS now reads the loss synchroniser's output, and a CTRL write raises cal_hold and drops the lock state in the cycle that div_sel changes. The first run of the new case failed on its own STATUS check during the reset, before ref's reset synchroniser had released, so the check starts four cycles after rst_n.

**The bandwidth rows knew the corner.** The logic harness wrote the SLOPE register from each corner's and rate's own slope ratio, a correction that one chip cannot make. SLOPE now keeps its reset value of 1.0 at every corner and rate, within one code of the geometric mean of the three rates' ratios at tt (1.001). On the parameter files of the sign-off run of commit 5faa041 this moved three RTL trims by one code (tt at N = 12 from 10 to 9, ss at N = 12 and 14 from 15 and 19 to 16 and 20), and every crossover from model.linear stays between 3.01 and 3.19 MHz.

**The near state told the nearer band only to about 3 %, and a tie kept the lower band.** At N = 12 and ss the sequencer ended on band 9, 3.22 % below 750 MHz, although band 10 lies 1.29 % above it (the design review, LR-26). The recount of the lower band and the band above's count from the search each lasted 16 cycles, one count in 32, and an equal distance kept the lower band. The search now decides the upper three band bits with its 16-cycle counts, and the near state counts the two bracketing bands for 48 cycles each in one window that is not restarted at the band change, so their sum carries one count of quantisation in 96 (1.04 %). A tie went to the upper band at first (below). On the model bench's parameter file of that corner (sign-off run of 2a7d985) the RTL now ends on band 10, and a cold start takes 56 cycles more, 8.69 µs at N = 16 when lock comes in the earliest window.

**lr18_close_900ps could no longer plant its error.** With the longer near state the loop closed 56 cycles later, where the free-running fb phase lay 7.6 ns from the wanted 900 ps, and the harness refused the 8.5 ns shift as more than a quarter of an fb period. The case now moves fb by at most a fifth of its period in each cycle of the close state, while the detector is still held, and sets the rest as the loop closes. It closes with 899 ps and is flagged 96 cycles later, as before.

**The LR-26 cases read the band one cycle early.** Cut short to end when the gain measurement starts, the first version of the cases took the band output in the first gain_lo cycle, which still showed the near state's second band, and 10 of 12 failed with BAND reading the nearer band. The band output is registered, so the cases now read it after the BAND register read, three cycles later.

**A tie to the upper band left the smaller margin once vmid followed the rail.** With vmid's replica on vdd_ring every band tunes about twice as far above its vmid point as below it, so where two bracketing bands lie about equally far from a rate the lower one leaves the larger margin. On the extracted ring at ss at the working tree, 875 MHz lies 3.2 % above band 12 and 2.8 % below band 13, which the near state can take either way, and band 13 has 3.71 % of margin against band 12's 8.64 % (`python3 -m agaris.bench.vco --corner ss --extracted`). A tie now goes to the lower band, and the upper band is taken only when it is nearer by more than one count in 96.

**The band that the near state chose on vmid alone did not lock the transistor loop at ss.** With the loop bench taking the band that the search ends on rather than the band of most margin, `python3 -m agaris.bench.loop --corner ss --extracted` at a5b13fc's circuits ran on band 15 for 1 GHz, 3.0 % above it at vmid against band 14's 4.7 % below, with vi preset 0.083 V below vmid and trim 28. There the control pair's vi side is near its off end, so the ring moved 1.78 times as much for a step of vp as of vi, and the proportional path's first kicks took vp 0.6 V below vmid, slipped three cycles and left the loop 2.4 ns from lock after 72 cycles (static phase error 1250 ps, not locked). On band 14, 0.10 V above vmid, the same bench locked with 24.9 ps of static error and 11.6 % of model agreement (vp's gain 1.32 times vi's). Each band tunes further above its vmid point than below it, so the search now takes a quarter of every count with vi at vpre_hi, which compares the band's frequency about 0.05 V above vmid with the target. Re-judged on the vco bench's curves at a5b13fc, a half at vpre_hi would have taken bands too low at tt and ff (8.86 % at 1 GHz at tt against 14.46 %), and a quarter gave 17.62, 13.64 and 14.46 % at tt, 10.46, 9.08 and 8.59 % at ss and 26.44, 20.74 and 18.69 % at ff. On the model bench's parameter files of that commit the RTL now takes band 14 at ss and N = 16 with its lock point 0.10 V above vmid.

**The near state's check on the bracketing pair failed twice with half of each count at vpre_hi.** The first near-state count then held 24 cycles at vmid and 21 at vpre_hi, so it leaned towards vmid by 1.5 cycles of the band's rise (0.37 % on the logic bench's straight curves). In `python3 -m agaris.bench.logic` at the working tree (model) lr26_nearer_above_b9_phase1 and lr26_nearer_above_b10_phase0 started on the band 1.3 % fast, which the plant put at 90.83 counts, read 90 and moved the window to the band above (198 and 199 over the pair). The nearer band was taken in both. The check now accepts a pair that misses the target only when it starts on the nearer band and the plant puts that band's first count within one count of 90. With a quarter at vpre_hi four of the six nearer-above cases turn the window away (199 over the pair), and the nearer band is taken in all fourteen LR-26 cases.

**lr18_close_900ps closed 1373 ps behind ref.** Moving band 8 down so that its search measure sat on the target left it 2.9 % slow at vmid, where the close state holds vi, so fb slid away from the planted 900 ps before the loop closed and lock_win rose. The case now keeps band 8 at 1 GHz at vmid with bands 8 % apart, so the search still takes band 8.

**The benches' search levels did not reach vpre_hi at ff.** In the whole .ci/run at f5bfeed the model and loop benches at ff stopped with "the curve from +0.00 to +0.20 V does not hold vmid and vpre_hi at +0.213 V": the emulation of the search measured each probed band at vmid and 0.2 V above it, while vmid reads 0.97 V at ff, which puts vpre_hi 7/32 of it, 0.213 V, above. Every row of those two benches went without a value at ff, and signoff/agaris.toml ended SIGNOFF FAIL. The probe now reaches 0.25 V, enough for vmid up to 1.14 V, and the vco bench, whose sweep reaches 0.4 V, was not affected.

## Jitter estimate

**The kicks bunched at one phase of the cycle.** The kick run's first plan stepped each kick a 36th of a period later than a whole number of guessed periods. The ring ran 0.75 % slower than the guess, so the step nearly cancelled and 36 kicks covered only a tenth of the cycle. Each kick now lands 4.382 guessed periods after the last, so the phases spread for any guess within a few percent, and the estimate stops when the kicks leave more than a tenth of the cycle unsampled.

**The ring misses the supply-ripple stretch row.** With its own supply stepped by 20 mV either side at tt (band 8, bias and vmid on a quiet supply), the ring moves 60.6 MHz/V. Through the loop's error transfer at 1 MHz that gives 113 ps peak to peak for 18 mV of ripple amplitude, against 15 ps, which would need about 8 MHz/V. The CML loads hang from the ring's supply, so the swing and the delay follow it. A regulator for the ring is the fix, as planned, and the row stays open.

**The held stages overstated the tail's pull on the ring six times.** The first estimate coupled each stage's slow noise through the signed mean of the ISF over the cycle, with the direction of the noise current taken first from the kick run's output (3.3 ps from the ring at tt) and then from the held stage's own output (6.5 ps). As a check, the same sums predicted the ring's gain from its tail line at 11.7 GHz/V, while stepping the tail line in a transient gave 1.95 GHz/V. A held stage adds the input and cross-coupled tails' pulls, while in a running stage the cross-coupled pair opposes each transition, so the two nearly cancel. Slow noise is now referred to vi (tails steering against each other) and to the tail line (all tails together) with the outputs held in the matching states, and reaches the frequency through the measured Kv and tail gain. The ISF keeps the white noise folded down from the harmonics. The ring's line is 4.1 ps at tt with L(1 MHz) of -91 dBc/Hz free running.

## Charge pumps and the pump bench

Figures in this section come from the schematic with estimated wire loads, from `python3 -m agaris.bench.pump --corner C` or from single decks of that bench run by hand, as stated.

**The proportional current left its code line.** The pump_current deck (DC, vp = vmid ± 0.3 V) read the sink at +9.7 % of Iu·(8 + code) at code 0 and +0.3 % at code 63 (tt, vp = vmid), and +13.0 % at code 0 with vp = vmid + 0.3 V. The sink mirror's drain sat at vp while its diode's drain sat at its own gate voltage, 0.70 to 0.99 V over the codes. The source read -8.8 % at code 63 and vp = vmid + 0.3 V, because the dump diode rose to 1.48 V and the dn switch dropped 0.55 V, leaving the DAC out of saturation. Five arrangements were tried, each over tt, ss and ff:

| Attempt | Sink error over codes 0, 32, 63 and vp = vmid ± 0.3 V | Other result |
|---|---|---|
| Dn and dump switches w = 24 µm, dump of code-switched diode units, sink w = 44 l = 1 | -4.1 to +6.5 % | source within ±3 % |
| Sink w = 44 l = 2, ratio 4.84, 4 pF on its gate line | -4.1 to +4.8 % | ripple 26.9 mV and ref spur -37.1 dBc at tt, against 8.2 mV and -50.2 dBc with the first sink, because the switched sink's channel charge lands on vp |
| Quarter reference as four w = 2 l = 1 units in series | +3.3 to +10.3 % at ss | the corner shift is not the l = 4 reference's |
| Sink w = 22 l = 2 | up to +10.9 % | |
| Self-biased cascode mirror with l = 0.15 cascodes | +3.4 to +9.3 % at code 0 (tt) | the short cascodes give little output resistance at 50 µA |

The sink is now a self-biased cascode mirror (l = 0.5 cascodes, 4.3 kΩ res_high_po between the cascode and mirror gates, ratio 4.72) under the first w = 22 l = 0.5 source-switched device, and the source keeps the w = 24 µm switches and the code-switched dump. The worst error is 2.89 % at tt (sink, code 63, vp = vmid - 0.3 V), 2.65 % at ss (source, code 63, vp = vmid + 0.3 V) and 3.63 % at ff (sink, code 0, vp = vmid + 0.3 V).

**The wide switches moved the detector's pulses.** With the w = 24 µm dn and dump switches on the detector's dn and dnb lines, the integral pump's net charge at ff rose from +0.24 to +1.45 fC a cycle at vi = vmid and the pump gain lost half its slope for 10 ps errors, a 10 ps dead zone (held deck at ff, code 5). The detector's pulse widths depend on the load on its outputs. cp_prop now drives its four switch groups from local inverters. With each inverter about as large as the switch gates it replaced, the dead zone was gone but the charge at vi = vmid read +1.03 fC at tt and +0.90 fC at ff. The dn line sets the balance: at tt and vi = vmid its inverter at 9 and 4.5 µm gave +1.83 fC, at 6 and 3 µm +1.03 fC, at 3 and 1.5 µm +0.39 fC and at minimum size 0.00 fC, while the up line's inverter moved nothing. The 3 and 1.5 µm inverter is kept, because it returns ff to the first switches' -0.60, +0.26 and +0.75 fC without slowing the source switch further.

**The reference spur at the lock offset.** The spur is now taken with fb offset by the integral pump's zero-charge offset. The bench gives -43.7 dBc at tt (offset -9.1 ps), -43.5 dBc at ss (-0.1 ps) and -41.6 dBc at ff (-8.5 ps), against -52.9, -50.5 and -44.8 dBc from the earlier bench with identical edges and the first cp_prop. The cascode under the sink accounts for most of the change (-43.5 against -50.2 dBc at tt in the same lock deck).

**The integral pump's net charge still misses 0.3 fC.** Six further changes to cp_int were tried on the held deck (code 12 at tt, the bench's code at ss and ff, cycle 3 unless noted), after the five driver arrangements recorded above. They ran with the w = 24 µm cp_prop switches directly on the detector lines, so their offsets carry that load's shift:

| Attempt | tt (lo, mid, hi) fC | ss | ff |
|---|---|---|---|
| First circuit, cycle 2 | -0.97, +0.58, +0.89 | | |
| Half-size dummy switches on vi | +1.14, +2.36, +2.46 (cycle 2) | | |
| Cascodes between the steering switches and vi or idle (l = 0.15) | +1.72, +1.76, +1.69 (cycle 2) | | |
| Cascodes, up switches w = 1 µm | +0.86, +0.91, +0.86 (cycle 2) | | |
| Cascodes, dn switches w = 2 µm | +0.99, +1.03, +0.97 (cycle 2) | | |
| Cascodes, up w = 1 µm, dn w = 2.2 µm | +0.02, +0.15, +0.10 | +0.58, +0.29, -0.42 | -0.36, -0.20, -0.07 |
| Cascodes of l = 0.5 | +1.24, +1.29, +1.33 | +2.05, +1.46, +1.49 | +0.63, +0.68, +0.73 |

The cascodes remove the dependence on vi at tt, which confirms that the residue comes from switch terminals that follow vi. The best variant fails at ss and ff, and at ss its up path leaves the DAC 0.18 V of 1.71 V: the DC up current per unit fell from 0.88 µA at code 0 to 0.40 µA at code 63. The l = 0.5 cascodes did not settle within three cycles. With the first cp_prop the first cp_int reads -0.59, +0.24 and +0.74 fC at ff. cp_int keeps its first circuit. With the current cp_prop the bench reads -0.67, +0.38 and +0.69 fC at tt, -0.76, +0.00 and +0.15 fC at ss, and -0.60, +0.26 and +0.75 fC at ff (lo, mid, hi), so the best figure is 0.76 fC.

**Switched cascodes on fixed gate rails.** This attempt kept every switch terminal off vi by making the four steering switches saturated cascodes. The up pair (pfet w = 8 µm, l = 0.15) had its gates driven by local inverters between vdd and a rail vcp, a pfet diode (w = 0.42, l = 1) at 5.6 µA that sits at 0.29 V at tt. The dn pair (nfet w = 4 µm) swung between vss and a rail vcn, an nfet diode (w = 0.42, l = 3) at 5.6 µA that sits at 1.20 V at tt. Each rail had 1 pF. A saturated switch exchanges its channel charge with sp or sn, so the dependence on vi nearly went away: at tt the spread from vmid - 0.3 V to vmid + 0.3 V fell to 0.07 fC from 1.36 fC, the up current at code 63 stayed within 1 % from vmid - 0.3 V to vmid + 0.4 V with sp at 1.30 to 1.43 V, and the up pump's output resistance rose from 4.8 to 11.6 MΩ. The constant that remains is edge timing, because each switch conducts only in the last 0.1 V or so of its gate swing. At tt and code 14 the width of the dn drivers' pull-up pfets (source on vcn) moved the held charge at vi = vmid from +2.50 fC at w = 1 µm to +1.24 fC at 3 µm, -0.34 fC at 5 µm and -0.60 fC at 6 µm. With 4.5 µm, `signoff sim signoff/agaris.toml pump --corner C -j 1` (schematic pump with the extracted ring) gave:

| Corner | lo, mid, hi fC | worst fC | dead zone | ref_spur | lock offset |
|---|---|---|---|---|---|
| tt | -0.11, -0.13, -0.18 | 0.18 | 0 ps | -44.60 dBc | +2.5 ps |
| ss | -1.02, -1.11, -0.65 | 1.11 | 0 ps | -43.69 dBc | +32.4 ps |
| ff | +1.52, +1.54, +1.49 | 1.54 | 10 ps | -40.04 dBc | -39.7 ps |

The pfet pull-up from vcn and the nfet pull-down to vcp do not track over the corners, so a balance trimmed at tt moves by about a femtocoulomb at ss and ff, and at ff the weaker dn pulse also gives a 10 ps dead zone. A smaller gate swing (an off level just past the threshold instead of the rail) would widen each switch's conducting part of the edge and should cut that spread; it was not tried. cp_int keeps its first circuit.

**Held charge against time step.** The held deck's net charge at tt read -0.53 fC with a 50 ps maximum step, -0.85 fC with 20 ps and -0.81 fC with 10 ps, so the deck keeps 20 ps. The second cycle after the detector's release reads about 0.06 fC below the settled value, so the zero-error runs take the third.

**A held vi with a second operating point.** Holding vi at a copy of vmid plus an offset let the operating point settle with vi at -0.83 V, because the preset pass switches then conduct and close a loop back to vmid. 1 mA flowed into vi at vmid - 0.3 V. vi is now held by a fixed source at the vmid that the current deck measured, and the bench checks vmid in the held run against it.

**A run that ended on a clock edge stopped.** A transient ending exactly where ref and fb fall stopped with "timestep too small". Both now fall 150 ps earlier in the cycle.

**Control-language traps.** `wrdata step_{$&index}.txt` wrote step_.txt, and a vector made before a `tran` is not found after it, because each analysis opens a new plot. File names now come from the loop variable itself.

## Corners of the closed loop

**The divider chain had no DC state with the ring at balance.** At ff the whole loop found no operating point, because cml2cmos is AC-coupled and self-biased, so d rested near 1.29 V with the counter's clocked devices half on. The driving half's restoring inverter now trips high (pfet w = 1.1 µm) and the output driver trips low (nfet as wide as its pfet), which parks d at 43 mV at ff. The operating point of the whole loop now converges at tt, ss and ff in gmin stepping.

**The first skew took d's duty down to 26 % at ss.** A restoring pfet of w = 2.5 µm, l = 0.5 µm nfet, and then w = 1.4 µm, parked d well but moved the crossing of y_n, whose edges are slow at ss, so the divider bench failed its 40 to 60 % window on d. A pull-up on the coupled input fixed the DC state too, but a self-biased inverter then holds its output's average away from mid-rail, which sets the duty of y_n (17 %). The kept skew is split between the restoring inverter and the output driver, and d runs at 42 to 47 % duty over 0.6 to 1.4 GHz at tt, ss and ff.

**vmid took about 1 µs to start, twice the bias start's 32 cycles.** From a supply ramp with fast high, the shorted replica filter (5.5 pF) charged from the replica's 10 µA, the iref line (5.5 pF and the pump gates) slewed on a 20 µA tail, and the Iref amplifier's inputs carried no current until vmid was nearly up. At ss the last level, Iref, settled 1.0 µs after en. The replica now runs at 80 µA at the same density, its pfet diode at 40 µA, vmid's source at 320 µA with its diode current kept at a sixteenth, and the Iref amplifier on 12 units. vmid, vpre_lo, vpre_hi and Iref now settle to 1 % in 399, 498 and 315 ns after en at tt, ss and ff. The block draws about 0.45 mA more.

**Wider preset followers did not help.** vpre_lo loaded by Ci settled in 680 ns at tt. Followers of 10 and 20 units sank no more than 33 µA, because at a 0.7 V input the nfet pair leaves its tail without headroom. The start bench now presets vi to vmid, as the band search does, and vpre_lo carries Ci only from the gain step on.

**The loop bench cost 35 minutes a corner.** The settling run was 100 cycles long while the lock rule was first met after 63 cycles at ff, and the probe ran 110 ns. The settling run is now 72 cycles (the rule is first met after 56, 63 and 65 cycles at ss, ff and tt), the probe 85 ns, and the probe keeps the reference still, so its ring matches the closed run's without a shared reference record.

**The loop bench still cost 28 to 30 core-minutes a corner.** The closed run repeated the probe's 85 ns from time zero, and it ran the full 72 cycles although the lock rule was first met after 60 cycles at ff. The bench now keeps one ngspice session, driven through a pipe. The ring starts with the detector held and the reference still, the session stops at 85 ns, the next feedback edge is counted on from the ring's measured frequency, and the reference and the hold's release are altered in place before the run resumes. From cycle 48 on the run stops after every reference cycle, and it ends once the lock rule has held for four more cycles after it was first met, or at 72 cycles. A stop and resume moved the feedback edges by at most 0.5 ps over 150 ns at tt against an uninterrupted run. At tt the session ran 1205 ns in place of 1305 and stopped after 69 cycles, with a static phase error of 17.5 ps against 19.9 ps over the old run's last window. At ss and ff it stopped after 71 and 64 cycles (37.9 and 10.1 ps). The figures are from `signoff sim signoff/agaris.toml loop --corner C -j 1` on the schematic. The earlier note's 56 cycles at ss was wrong, because the rule is first met after 67 cycles there.

## Detector, divider, band step and pump benches

**The detector bench ran eight transients from time zero.** Each phase-error case and the hold case had its own 38 ns run, whose first reference cycle only settled the detector. The detector resets every cycle, so benches/pfd.sp now gives each reference cycle its own fb edge in one 164 ns run. A case measured right after one that flips the lock window's flip-flops drew 2.1 to 2.6 µA more supply current at tt, which is those flip-flops switching, so lead2000 and lag2000 each run twice and are measured the second time. Every width, skew and overlap stays within 0.4 ps of the eight-run bench and every supply current within 0.04 µA (`signoff sim signoff/agaris.toml pfd` at tt and ff, schematic). The run takes 16650 time points against 30966 for the eight runs at tt.

**The divider bench ran 9 output periods when 5 are measured.** The period is now taken over output rises 2 to 6 instead of 4 to 8, and each run stops 18 input cycles after five output periods instead of 4 cycles after nine. Rise 2 came at most one output period and 5 input cycles in (1.4 GHz, ss), and the stop lets it come as late as one output period and 18 cycles in. At tt, ss and ff the ratios stay within 0.0012, the duties within 0.03 %, the delays within 0.1 ps and the currents within 0.1 % (`signoff sim signoff/agaris.toml divider`, schematic), and the nine runs take 47573 time points against 70257 at tt.

**The band step bench spent 500 ns between its two cases.** Raising fast in the run moved nbias_vco by 40 mV and vmid by 20 mV, and both took about 500 ns to return before the fast-high step could start. benches/band_step.sp now runs each case from its own operating point, fast low and then fast high, each 0.5 µs with the step at 0.1 µs. The fast-low figures are unchanged at ss. With fast high the ring settles in 7.38 ns against 7.24 ns, and the tail line ends 0.36 mV above its level before the step against 0.26 mV, because the old case still carried the recovery from raising fast. The two runs take 50030 time points against 70033 for the 1.4 µs run at ss.

**The pump bench had little to cut.** The oscillator gain runs stopped at 30 ns although the last edge they time came by 20 ns at every corner, so they now stop at 24 ns, which still times twelve periods after 6 ns at 0.67 GHz. The current deck now reads Iu and vmid at the middle point of the resistor sweep instead of from an operating point of its own. The held-vi deck needs three cycles at each vi level (the third cycle's charge still moves 0.003 to 0.013 fC from the second at tt) and one cycle from the operating point for each phase step. The lock run's control voltage still moves 0.04 mV a period in its four measured periods. So those runs were left as they were, and every pump figure is unchanged at tt, ss and ff (`signoff sim signoff/agaris.toml pump`, schematic).

## Model bench and ring benches

**The model and ring benches took about a quarter of the sign-off run's work.** The first ring run of a search or sweep, with nothing measured yet, ran 56 ns at the default span's 10 ps step. It now keeps that step but is only as long as a ring near the nominal centres needs (band 7 at 0.95 GHz, 6 % a band), and a slower ring reruns on the default span. The bisection's centres are planned from the nearest centre already run, as the model bench's were. A band run now settles for 4 ns instead of 6 and then records at least 6 cycles instead of 12. Cut to the shorter record, the 229 band runs of the last whole sign-off run moved no frequency by more than 0.007 %. The slowest start seen, band 15 at ff with vi at vmid + 0.4 V, runs 3.4 % fast in its first cycle and is within 0.01 % by 4.4 ns, and starting the record at 4 ns instead of 6 moved band 15 at ff and band 0 at ss by at most 0.001 %. A tuning curve reuses the centre that the search has already run, and the drift point at the run's own temperature (125 °C at ss, -40 °C at ff) is not run again. The kick run has 24 full kicks instead of 36. On the last whole run's tt record, the fit to the first 24 kicks keeps the ISF's rms over the 12 bias points within 0.3 % of the fit to all 36, and the ring's jitter came out at 4.345 ps against 4.349. The ring-gain run no longer repeats the lock point, whose frequency nothing used. The start and kick runs save only the vectors that they write out.

**The ring's start run cannot be shorter.** At ss the ring is within 1 % of its final frequency 0.56 µs after en, but the start curve is read against its last 20 cycles, and the sequencer's band search runs while the ring is still settling. On the last whole run's ss record, a run cut at 0.95 µs reads the settled frequency 0.24 % low, and the sequencer around the model then ends at trim 20 instead of 19, with relock at 1.648 µs instead of 1.664. A run cut at 0.9 µs ends in band 11 instead of 12, with relock at 2.16 µs. The start run stays at 1.1 µs.

**The pump operating points depend on the one before.** Leaving out the up and dn operating points away from vmid in benches/model_pumps.sp, which nothing reads, moved the proportional up current at code 63 from 399.2 to 404.1 µA at tt (1.2 %), while code 0 read the same to six digits. The operating points follow one another in one session, and at code 63 the solution depends on the one before it. The deck keeps its whole walk, so the model's unit current is unchanged.

**The kick shifts depended on the crossings that each fit began with.** The shift of a kick was the step between straight lines fitted through ck's crossings, both edges, on either side of it, each line with a slope of its own. Rising and falling crossings of ck sit a fraction of a picosecond apart, and over a stretch of three or four cycles that offset moved each line by a different amount depending on the edge it began with. The shifts are about 1.7 ps, so on the one-stage kick record of the extracted ring at tt the ISF's rms read 1.695, 1.772 and 1.900 ps/fC when one, one and a half and two and a half cycles were left out after each kick. The shifts now come from one fit over the whole record, with a common slope, an offset between the edges and an intercept for each stretch between kicks, and the same record reads 1.729 ps/fC whatever is left out from half a cycle to 2.8 cycles. With stage 3 multiplied by three as before, the jitter estimate went from 4.581 to 4.535 ps at tt on the extracted ring.

**A bias point at balance counted as fully steered.** The ring's white noise folds through the ISF less the part that moves with the stage's tail, and that part was weighted by the sign of the tail gain at each bias point. With each stage's own bias points, two of stage 1's twelve fell where its inputs balance and its tail gain is 2e-13 and -4e-5 A/V against 2.9e-3 elsewhere, and each still counted as fully steered. Stage 1's folded noise then read 1.7 times that of stages 2 and 3, whose points fall beside balance. A point's weight is now its tail gain over the stage's largest, and the three stages' folded noise lies within 25 % of each other. With the stages' own ISFs and noise the estimate read 4.662 ps with the sign and reads 4.765 ps with the weight, from the same run.

**The pump operating points no longer depend on the one before.** The 404.1 µA that code 63's proportional up current read without the points away from vmid could not be found again on the current circuits. Each of the deck's thirty points (codes 0 and 63, idle, up and dn, vmid - 0.4 to vmid + 0.4 V), solved alone after the deck's first operating point, gave the whole walk's proportional and integral currents to all six printed digits at tt, ss and ff. At tt code 63's up state also read 399.209 µA when solved from scratch, after either end of the walk, and from 24 random node sets on the internal nodes of cp_prop, vmid and bias. The run behind the old figure was not kept, so its cause is not known. benches/model_pumps.sp now solves the up and dn states at vmid only, which is all that the model reads, and every figure that it still prints is unchanged at the three corners. A run takes 10.3, 6.7 and 11.1 s of CPU time at tt, ss and ff against 17.0, 17.9 and 19.6 s (schematic, the deck run alone).

**The ring's restart at ss came from rounding.** Two whole runs of the same benches (CI cdc0b01 and CI 8690429) gave the model bench different start curves at ss, and the sequencer around the model ended in band 9 or band 10 at N = 12, with bandwidth_12 at 3.08 or 3.23 MHz. The two start decks differed only in the order of the extracted ring's capacitors, which Magic writes in a new order at each extraction, and each deck run alone gave its own CI record to the last digit. At ss the ring in benches/start.sp runs from 0.35 to 0.39 µs, stops while vmid rises from 0.04 to 0.75 V, and starts again from balance near 0.53 µs. The two records agreed within 2e-12 V until then, but the restart grew from rounding alone and came 1.6 ns later in one of them. The deck now drives a 10 nA differential sine at 1 GHz across the ring's outputs, far below the ring's own noise current, which seeds that restart. With it the start decks of both runs and of a third extraction give ring edges within 0.74 ps of each other over the whole run, about as close as the two runs' tt records already were (0.29 ps), and the sequencer ends on the same codes with each of the three records. The seeded ring restarts about 15 ns earlier at ss, so the sequencer there now ends in band 14 with trim 20 at N = 16 (band 15 with trim 17 before) and in band 10 with trim 17 at N = 12, and bandwidth, bandwidth_12, cold_start and relock read 3.004 MHz, 3.354 MHz, 7.792 µs and 1.648 µs (`signoff sim signoff/agaris.toml model --corner ss -j 1`, extracted ring). The seed also moves the first start at tt by 2 ns, and the sequencer's codes at tt and ff are unchanged when the seeded start curves replace those of CI 8690429 in its parameter files.

## Ring layout

**The kit's resistor cells hid their devices from Magic's netlist.** The load and degeneration resistors are placed with the kit's Magic generator, and an extraction of the hierarchical ring left out all nine resistors, so the benches' netlist would have had open loads. The layout script now extracts a flattened copy of the ring, where the resistor layers are plain shapes, and LVS of that netlist against circuits/vco.sp matches 71 devices and 13 ports.

**The extracted ring simulated three times slower than its schematic.** Magic writes each finger as a transistor of its own, so the drawn ring has 251 instances against 71 in the schematic. With one stage drawn and repeated three times, a run of band 15 at vi = vmid took 11.9 s against 3.9 s for the schematic at tt. agaris.pex merges fingers that share all four nets and their size into one transistor with m, taking the mean of their junction areas and perimeters, which is exact because both enter the models linearly. Merged, the same run gave 1.2772920 GHz against 1.2772936 GHz unmerged, in 4.6 s. The whole ring merges to 62 transistors.

**Each extraction wrote the ring's capacitors in a new order.** Two `make gds` runs of the same layout gave build/pex/vco.spice with the same 271 capacitors under other names and in another order, so ngspice summed them in another order and the extracted figures of two whole runs differed in their last digits (the ff start records of CI cdc0b01 and CI 8690429 by 2 ps). agaris.pex now writes the capacitors sorted by their nets and value and numbers them from C1, and two extractions of one layout give the same file byte for byte.

**Floating dummy poly added 24 nodes and a third of the capacitors.** The end dummies of each finger row were left floating, so each was a node of its own with only coupling capacitors (276 of 758, 28.8 fF), which slowed every bench. They are now tied to the substrate taps, and the ring's top band at vi = vmid moved from 1.2040 to 1.2041 GHz at tt.

**A capacitor with a trailing comment kept its Magic node name.** Magic marks some substrate capacitors with a "$ **FLOATING" comment, which the first version of agaris.pex did not read as a capacitor, so those lines kept names such as a_10080_520# while the transistors on the same nets were renamed. Every band run then failed to oscillate on a singular matrix. agaris.pex now reads the comment and fails on any line that it cannot read.

**A wire load on a stage output floated.** When the ring's wire loads moved out of circuits/vco.sp into benches/vco_wires.sp, a load written on a stage's output as xvco.xstage1.out_p made a new floating node, because a port of vco_stage has no node of its own inside the instance, and the ring stopped on a singular matrix. Each output's load now sits on the net that the stage drives (xvco.ring1_p inside the ring, and the deck's dv and ck nets). At tt the ring with benches/vco_wires.sp runs band 15 at 1.42565 GHz at vi = vmid, the same as the schematic that still held its loads.

**The timing deck stopped before the drawn ring's third fb edge.** benches/model_timing.sp ran 26 ns and measures the duty up to the third fb rise, which came at 24.8 ns on the schematic at ss. The drawn ring starts later, and its third rise came near 27 ns at ss, so the model bench failed with fb_next out of interval. The deck now runs 34 ns.

**The stage-noise decks needed a stage that the extraction does not have.** benches/jitter_ring_noise.sp and jitter_tail_noise.sp instantiate vco_stage, and the drawn ring comes as one flat vco, so the jitter estimate failed with an unknown subcircuit. The decks now take vco_stage from circuits/vco.sp when the run's netlist has none (agaris.jitter.with_stage). The ring's bias points and impulse sensitivity still come from the drawn ring.

**The first sign-off run on the drawn ring took 250.9 core-minutes.** In CI ea9efc6 the benches that hold the ring took 1.5 to 2.3 times as long as in CI 7359b21 (the loop 104.7 core-minutes against 67.4, the model bench 40.0 against 18.6). Part of that was other runs on the machine, because benches without the ring also took 1.2 to 1.5 times as long. The rest was the extraction's coupling capacitors. A ring start run of 0.4 µs at tt, five runs side by side, took 75.3 s on the schematic, 87.9 s on the full extraction and 78.0 s without the 206 capacitors under 0.1 fF, which hold 6.4 of the ring's 619.8 fF. agaris.pex now leaves those out. Band 12 at tt moved by 0.1 % (0.9977 to 0.9987 GHz at vi = vmid).

## Loop at N = 12 and 14

**The timing deck stopped before fb's third rise at N = 12.** benches/model_timing.sp ran a fixed 34 ns, a length set from the slowest case met at N = 16. At N = 12 the extracted ring runs band 6 at 0.736 GHz at tt, so fb's second rise came at 19.8 ns and its third at 36.1 ns, and `python3 -m agaris.bench.loop --ndiv 12 --extracted` failed on fb_next out of interval after its transistor session had run for 1827 s and locked. The deck's counter starts in one fixed state, so fb's third rise comes 24, 26 and 30 ring cycles in at N = 16, 12 and 14, or two cycles later when the counter misses the first divided clock, as it does at ss. The model bench now sets the deck's stop to that count plus two cycles of the band's measured period, plus 2 ns for the chain's delay (1.0 ns at ss), and fails when the fb period that the deck timed is not N ring periods within 3 %. At tt the deck stops at 28.1, 37.7 and 40.1 ns at N = 16, 14 and 12, and the N = 16 figures are unchanged from the 34 ns run.

**Two ring decks counted a fixed number of cycles in a fixed window.** benches/band_step.sp timed band 7 over 40 cycles from 45 ns before the step, and at ss band 7 runs at 0.651 GHz, so those cycles reached past the step and read 655.4 MHz instead of 651.4 MHz. benches/pump_gain.sp timed the ring from its 2nd to its 12th rise in an 18 ns record, which band 7 at ss (0.651 GHz) does not, and band 8 (0.687 GHz), the pump bench's first probe, only just does. Both decks now take the number of whole cycles that fit in their window from the ring's own first period. The settling figures of the band step are unchanged at ss, and the pump bench's band 12 at ss moved by 2 ppm (`python3 -m agaris.spice benches/band_step.sp --corner ss --extracted` and the pump bench's band runs on the extracted ring, before and after).

## CI's CPU time

**A coarser step in the transistor loop changed its dynamics.** The loop's session is nine tenths of the loop bench and about two fifths of the sign-off run's work, so it was tried at 25 steps a ring cycle instead of 50. On the 110 ns probe deck at tt (extracted ring) the coarser step cut the CPU time from 160 s to 101 s and moved the feedback period by only 0.05 %. Over the whole settling run (`python3 -m agaris.bench.loop --corner tt --extracted --presets 12 0.916 14`) it cut the CPU time from 1776 s to 1043 s, but the per-cycle phase error moved by up to 181 ps (437 ps against 264 ps four cycles after the step), the overshoot fell from 278 to 166 ps, the error at the end of the run rose from 22 to 36 ps and the lock rule was met 6 cycles earlier. The pumps' charge a cycle depends on the step, as in the pump bench, where 100 ps steps moved the integral pump's charge from 0.41 to 1.28 fC. The loop did not go to 25 steps (a later note in this section gives the step it runs), and the pump decks keep 20 ps.

**The start run took two fifths of the model bench.** benches/start.sp ran 1.1 µs at 20 ps steps. The model reads each ring cycle's frequency as a fraction of the settled one, and at 40 ps steps (band 12 on the schematic at tt, `python3 -m agaris.start --corner tt --band 12`) those fractions moved by 0.2 % at most and the first cycle by 0.8 ns, while the settled frequency read 0.64 % lower (1.2493 against 1.2574 GHz) and the CPU time fell from 319 to 171 s. The start run now steps at 40 ps.

**The band step ran a case that no row reads.** benches/band_step.sp ran the band step twice, with the tail filter bypassed (the search's own case, which the row judges) and in circuit, 0.5 µs each. The case with the filter in circuit settled within about 7 ns in CI 7359b21 and is no longer run in sign-off, so the bench runs one 0.5 µs transient instead of two (136 s of CPU time at tt, `signoff sim signoff/agaris.toml band_step --corner tt`).

**The buffer run recorded more cycles than the duty needs.** Each mismatch sample's buffer run recorded 24 ring cycles after 4 ns, and in a noiseless run every cycle has the same duty. It now records 12 and the duty is taken over at least 8 whole cycles. At ss, seeds 3 and 7 of `python3 -m agaris.bench.buffer --corner ss --seed N` read 49.9436 and 50.1603 % against 49.9418 and 50.1588 % before, and each sample took about 5 s less CPU time (24.1 and 28.4 s against 29.2 and 33.5 s).

**The detector deck cannot step coarser.** benches/pfd.sp runs its cases at 10 ps steps at most, 146 s of CPU time at ss. At 20 ps it took 68 s, and the cases' pulse widths moved by about 1 ps, but the 2 ns lag case lost its edges ("edges of case lag2000 outside its cycle") and the run printed no reset pulse. The deck keeps 10 ps.

**The band step ran 0.2 µs longer than its search case needs.** With the tail filter bypassed the ring settles within 7 ns of the step, and the window's end only serves to read the final period. At 0.3 µs instead of 0.5 µs, `python3 -m agaris.spice benches/band_step.sp --corner ss --extracted` gave the same settling time (6.7952 ns), a final frequency of 687.552 MHz against 687.601 MHz, and 59 s of CPU time against 98 s.

**The loop's settling run at 35 steps a ring cycle.** The loop bench was about two fifths of the sign-off run's CPU time, and its settling run nine tenths of the bench. On the extracted ring (`signoff sim signoff/agaris.toml loop --corner C`, and `python3 -m agaris.bench.loop --corner tt --extracted`) the whole bench took these CPU times, with these figures:

| Steps a ring cycle | tt CPU time | tt largest move of a cycle's error | tt static phase error | tt model agreement | ss CPU time | ss largest move | ss static phase error | ss model agreement |
|---|---|---|---|---|---|---|---|---|
| 50 | 1953 s | | 17.7 ps | 7.8 % | | | 33.7 ps (CI ea3072a) | 13.3 % (CI ea3072a) |
| 40 | 1482 s | 31 ps | 17.4 ps | 6.3 % | 1180 s | 32 ps | 32.5 ps | 11.6 % |
| 35 | 1244 s | 62 ps | 15.7 ps | 5.7 % | 1009 s | 59 ps | 30.3 ps | 10.3 % |

The largest move came four or five cycles after the 2 ns step, and it grows as the square of the step, as the trapezoidal rule's error does, so the 50-step run is itself about 55 ps from a converged one there. The lock rule was met 5 to 10 cycles earlier on the coarser steps. The loop now runs 35 steps a cycle, the coarsest step that keeps the largest move near 3 % of the step, and it stops once the lock rule has held for two more cycles after it was first met instead of four. At 25 steps the largest move was 181 ps and the overshoot fell from 278 to 166 ps, which is too far. A 1 ns step instead of 2 ns was also tried at 50 and 40 steps. It ended after 59 and 57 cycles instead of 68, but the model's agreement went from 7.8 to 13.3 and 11.8 % of the smaller step, close to the 20 % allowed at ss, so the step stays at 2 ns.

**The monitor's decisions cannot step coarser.** Each decision runs at 50 ps steps at most. At 100 ps, seeds 2 and 5 of `python3 -m agaris.bench.monitor --corner ss --seed N` found the same trips to the last digit (45.3593 and 54.4531 %, 45.3593 and 54.5469 %) in 17.2 and 16.8 s of CPU time against 21.3 and 18.5 s, so the change went into a whole CI run. There ss sample 3 left lo at 1.209 V at the decision's read time for a duty of 45.3125 %, next to its trip, which is no logic level, and the bench failed. A latch given an input that small resolves late, and the coarser step moved its resolution past the read. The decisions keep 50 ps, with which all 30 samples decided in CI ea3072a.

**The vco bench swept every band for three margins.** The sign-off run's vco bench timed all 16 bands at three offsets, while its rows need only the bands around 750, 875 and 1000 MHz and the top band. It now bisects the band code at vi = vmid for each rate, as the search does, runs the two bands around each rate at the three offsets, and plans the wired union's ends from the measured centres. `make bands` still sweeps every band (`--table`). At tt (`signoff sim signoff/agaris.toml vco --corner tt`) it took 202 s of CPU time against 262 s, the margins read 19.692, 15.654 and 13.954 % against 19.696, 15.663 and 13.948 % in CI ea3072a, and the wired union's bottom read 0.5024 GHz against 0.5045 GHz, because that run's step now comes from a planned rather than a measured frequency. The extracted union (union_low_ghz and union_high_ghz), which no row judges, is printed only with `--table`.

**Eight bench runs at once cost the run a third of its CPU time.** CI 6f8eaf6 and 85db509 printed 284.9 and 306.6 CPU-minutes, and the vco bench at tt took 957 s of CPU time in CI 85db509 against 500 s run alone. The same decks run eight at once took more CPU time than four at once: three runs each of a one-offset band sweep took 19.7 s against 14.7 s on average, and a buffer sample 29 s against 17 s (13.4 to 20.9 s alone, as the host varied). signoff runs one bench run a core, so .ci/run now passes it four cores at most, and the loop deck keeps only the vectors that the bench and `make ripple` write (about 5 % of the deck's CPU time, 43.0 against 45.6 s on a 60 ns run beside another). CI cd8143d printed 200.5 CPU-minutes in 52 minutes of wall time, with the loop bench at tt at 16.2 core-minutes against 28.6 in CI 85db509 and 16.6 run alone. Every figure read the same as in CI 6f8eaf6 except the static phase error at ff, 8.09 against 8.72 ps. The run is still 20 CPU-minutes over its limit.

**The CPU time came within its limit in CI 739fa02.** The whole run printed 176.4 CPU-minutes against 180, with the converter on vdd and the edge-noise deck's servo, against 200.5 in CI cd8143d. Its core-minutes were close to CI cd8143d's for the loop bench (49.4 against 47.5) and the flow (12.8 against 12.7), and lower for the vco and pump benches (22.1 against 31.7 and 15.7 against 19.4), whose decks did not change, and for the model bench (23.3 against 32.0). Those drops were not analysed, so the item left the pending list on one run's figure, 3.6 minutes inside the limit.

## Monitor sweep

**fb fell twice on one reference edge.** The ideal fb of the frequency sweep sent an edge that lies on a reference edge in both of the cycles that meet there, so fb at +5 % gave 68 falls in its first 64 cycles where there are 67 (tests/test_bist.py). The first edge of each cycle was found with a tolerance, while the cycle before ended on the exact moment. Both now test the same rounded moment against the same boundary.

## Control logic through the OpenROAD flow

**The trim divisor missed setup at the slow corner.** The kit's full-adder map built `divisor <= delta * slope` as a ripple of fa_1 cells. On the synthesised netlist at ss_100C_1v60 without wires the path took 18.4 ns against the 16 ns reference period, and the flow's repair stopped at -0.76 ns after the clock tree. With the adders left to ABC (an empty ADDER_MAP_FILE) the same path takes 10.6 ns, for 2,573 cells and 22,700 µm² against 1,851 cells and 20,400 µm².

**The tie cell's padding named Liberty cells.** set_placement_padding -masters takes master names, and a get_lib_cells list stopped the detailed placer with DPL-0039. The padding now names sky130_fd_sc_hd__conb_1.

**The reset release was first bounded as a crossing from ref.** rst_n carries ref_clk's input budget of 3.2 ns, so a 2 ns bound into fb_reset_sync could not be met by any netlist. That path is now bounded by one fb period after the budget.

**The reset test reads every output unknown in gates.** With the RTL's stimulus, the synthesised and the routed netlists left 11 outputs unknown after reset. A gate netlist takes an unknown reg_write as a possible write, and the kit's flop model turns a stopped fb whose level is unknown into an unknown fb reset synchroniser when rst_n is released, where the RTL takes an unknown condition as false and an unknown clock as still. With the same inputs held low, then high, and fb stopped low, no output is unknown. The gate test uses those levels, and still finds a state flop stripped of its reset (nine outputs unknown).

**A diode found after detailed routing cost a second routing run.** The flow's own antenna repair put jumpers on the global routes of two nets, and once detailed routing had drawn them one net still broke the ratio. The flow inserted a diode and routed the whole block again, pin access included, so the run took 28 CPU-minutes. A 20 % margin with jumpers allowed (and the core at 30 % instead of 40 %) still left one net for a second run, at 35 CPU-minutes on a busier host. Diodes alone with a 30 % margin after the global routes (six diodes) left no violation after detailed routing, and the run took 26.3 CPU-minutes.

**The router's pin access ran twice.** Global routing ran pin access (about 290 CPU-seconds) and detailed routing ran it again, because the stock detailed routing step does not reuse the access points that the global route step keeps in the block. Reusing them (-no_pin_access) gave the same figures, but the flow still took 20.6 CPU-minutes on one thread: the first three detailed routing iterations, which rip up every net, took about 3 CPU-minutes each with 1,541, 626 and 651 violations, and most of pin access went to rows of abutting cells.

**Detailed routing without pin access stopped on a post-route diode.** With one free site on either side of every cell (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT at 1) and -no_pin_access in DETAILED_ROUTE_ARGS, pin access fell to 162 CPU-seconds and the first iteration to 979 violations. Two nets still broke the antenna ratio after detailed routing, and the run that followed their diodes stopped on an assertion in the router's guide processing, because the new diodes had no access points. DETAILED_ROUTE_ARGS reaches every routing run of the step, so the pin access is now skipped in flow/pre_drt.tcl for the first run only. A later trial that hit the same case routed the diode's net again in 225 CPU-seconds, pin access included.

**ABC_AREA gave more cells.** The area script made 2,951 cells of 21,500 µm² against 2,573 of 22,700 µm². Setup closed after the clock tree, but the first two detailed routing iterations took 135 and 125 CPU-seconds against 126 and 94 with the speed script, and one net broke the antenna ratio after detailed routing. The run took 16.2 CPU-minutes.

**More met1 reserve slowed the router.** A FASTROUTE_TCL that kept half of met1's tracks free in global routing (0.2 on the other layers, as the kit's own) cut the first iteration from 732 to 620 violations, but pin access rose from 146 to 172 CPU-seconds and the last violation took detailed routing 3 CPU-minutes to clear, so its routing took 505 CPU-seconds against 384.

**Three sites of padding did not fit.** With CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT at 3 and the density at 0.80, detailed placement could not place the synchroniser and remainder flops (DPL-0036), so the flow keeps two sites.

## Range crossings

The notes below come from `make crossings` and from runs of single decks at the crossings (`python3 -m agaris.spice benches/DECK.sp --corner ss_cold`), all on the schematic.

**vmid took 658 ns to settle at ss_cold.** At ss and -40 °C the bias lines run at 6.3 µA a unit, and both halves of the replica filter's short are barely on at 0.9 V, because their gates see 0.83 and 0.88 V against thresholds that are nearly as high. The filtered replica therefore crept to its level, and vmid's own source stood still until the amplifier's inputs came alive near 0.65 V, because with the amplifier idle its x16 sink carries as much as the source. vmid, vpre_hi and Iref settled to 1 % in 579, 590 and 658 ns after en against 512 ns. Shorts four times wider (w = 16 µm nfets and a w = 32 µm pfet) alone gave 597 ns. With the replica doubled at the same density, the Iref amplifier on 24 units and vmid's output stage at 480 µA (its diode still at a sixteenth), the worst level settles in 481 ns at ss_cold, and in 324, 428 and 219 ns at tt, ss and ff against 397, 497 and 314 ns before (`signoff sim signoff/agaris.toml vmid_start --corner C -j 1`). vmid moved by at most 1.0 mV and Iref by at most 0.7 % at tt, ss and ff. By its unit currents the block draws about 0.37 mA more.

**The divider chain stops dividing at ss_cold.** Each half of cml2cmos is an AC-coupled inverter biased at its own trip point, and at ss and -40 °C the nfet and pfet thresholds add up to nearly the 1.71 V supply. With the ring at balance the inverter there carries about an eighth of its current at tt, so y cannot follow the input, and the chain gives no output at 1.0 and 1.4 GHz and a 39 % clock duty at 0.6 GHz. On a scratch copy, run at count select 0 alone, gain devices four times wider restored division by 12 at every rate, but d's duty fell to 38 % at 1.0 GHz and 25 % at 1.4 GHz. Current sources of eight units and a w = 3 µm output pfet brought it to 41 % and 39 %, and a weaker skew on the driving half's restoring inverter (pfet w = 0.95 µm) to 43 % and 41 %, which passes at ss_cold. That skew and the wider output pfet, however, leave d resting at 0.95 V at ff_hot with the ring at balance (0.08 V before), which is the missing DC state recorded above under corners of the closed loop. Those changes were not kept.

**cml2cmos now takes the CML level on an nfet pair.** An operating point at balance (q_p = q_n = vdd - 0.2 V) showed each self-biased inverter at 9.9 µA at tt, 19.5 µA at ff_hot and 1.16 µA at ss_cold, where the gain devices' thresholds (0.853 and 0.855 V) add up to the 1.71 V supply. The converter is now an nfet pair on an 8-unit nbias tail with pfet diode loads, mirrored to a rail-to-rail node y whose sink is 1.25 times its source, then a restoring inverter and the output driver. The first sizing (pair w = 2 µm, loads w = 1 µm, sink 1.5 times) gave no output at any rate at ss_cold, because at 50 µA the loads dropped 1.24 V, the pair sat in deep triode with its drains within 50 mV of its tail, and y swung only from 0.11 to 0.64 V. On a cut of the deck (count select 0 at 0.6 and 1.4 GHz), a w = 0.6 µm pair under w = 4 µm loads divided at ss_cold but held d at 42 and 29 % duty, because y rose to only 1.3 V into a restoring inverter that tripped near its top. A restoring nfet as wide as its pfet and the sink at 1.25 times brought d to 50.4 and 50.6 %, while a sink of 1.5 times with the same inverter gave 38 % at 1.4 GHz. With the ring at balance d now rests below 1 mV at tt, ss, ff, ss_cold and ff_hot (y at 0.58 to 0.75 V, x at 1.61 V or more). Over 0.6 to 1.4 GHz and every count, d runs at 49.6 to 50.4 % duty at tt, ss and ff against 42.4 to 47.2 % before, and the chain's delay is 0.66, 0.84 and 0.53 ns against 0.78, 0.99 and 0.59 ns (`python3 -m agaris.spice benches/divider.sp --corner C` on the schematic, at 1.4 GHz for the delays). The block draws 0.16 to 0.21 mA against 0.05 to 0.10 mA. At the crossings d runs at 50.4 to 51.0 % at ss_cold and 49.4 to 50.1 % at ff_hot (`python3 -m agaris.crossings --bench divider`). The whole loop at ss locks with a static phase error of 31.8 ps and a model error of 10.4 % against 30.3 ps and 10.3 % in CI 8690429 (`signoff sim signoff/agaris.toml loop --corner ss -j 1` on the schematic).

**The detector's up output vanished at ss_cold.** At ss and -40 °C the flip-flop's output q rose 401 ps after its clock and reached only 1.49 V before the reset cleared it, so up stayed below half supply for leads of 10 and 100 ps, and at zero error it peaked at 1.04 V, 81 ps wide, while upb was 148 ps. The pfd deck stopped at the lead100 case, so the crossing had no reset-pulse figure. The cause was the pass gate of the true path, which sat on q itself. The aligning latch holds its output low until the complement inverter has fallen, so the gate loaded q with that fight, its output stalled near 0.3 V while q rose from 0.6 to 1.1 V, and up's leading edge took 369 ps from q against 170 ps for its trailing edge (318 and 217 ps at ss). Output pfets of w = 8 µm and driver nfets of w = 1.28 µm brought up back to 230 ps at zero error at ss_cold, but they widened it to 330 ps at ss, against the 240 ps of the reset-pulse row (a 40 ns cut of the deck, on a scratch copy). Aligning inverters of l = 0.8 µm and a complement nfet of w = 0.84 µm gave 133 ps at ss_cold, with up still below half supply at a lead of 100 ps, and 247 ps at ss (a 44 ns cut, on the schematic). The mend inverts q once in a restoring inverter (nfet 0.84 µm, pfet 3.2 µm) and places the split after it, so the pass gate carries a full swing and q reaches 1.71 V. The split drives the output stage directly, so each output still passes three stages. The reset pulse now reads 143.81, 175.95 and 117.76 ps at tt, ss and ff (`signoff sim signoff/agaris.toml pfd --corner C -j 1`, against 145.11, 219.63 and 108.07 ps in CI 8690429) and 178.71, 154.73, 143.81 and 143.81 ps at ss_cold, ff_hot, tt_rhigh and tt_rlow (`python3 -m agaris.crossings --bench pfd`), all on the schematic. The worst skew between a true and complement edge fell from 34.8 to 18.65 ps at tt and from 33.3 to 19 ps at ff, and is 32.3 ps at ss_cold. The pump bench at ss (`signoff sim signoff/agaris.toml pump --corner ss -j 1`) still reads no dead zone and a reference spur of -41.72 dBc (-43.13 dBc in CI 8690429), but the integral pump's net charge at zero error rose from 0.74 to 1.89 fC a cycle and its zero-charge offset moved from -0.7 to -42.6 ps. At tt the charge rose from 0.69 to 1.62 fC, the offset moved from -8.2 to -27.0 ps and the spur from -44.05 to -42.05 dBc. The skew now has the other sign on both edges (at ss upb falls 7 ps before up rises and dnb 1.5 ps before dn rises, on a 44 ns cut of the deck), which turns the integral pump's steering from break-before-make to make-before-break on its source side and the other way on its sink side. That cause is inferred from the skews and was not simulated on its own. The loop at ss (`signoff sim signoff/agaris.toml loop --corner ss -j 1`) locks with a static phase error of 11.79 ps (30.34 ps in CI 8690429).

**The proportional pump's sink left its line at two crossings.** The pump bench read a worst current error of +5.91 % at ss_cold (sink, code 0, vp = vmid + 0.3 V) and -9.01 % at ff_hot (sink, code 63, vp = vmid - 0.3 V) against 5 %, while tt_rhigh and tt_rlow held at 4.76 and 3.42 % (`make crossings` at e213d36). The source stayed within 3.9 % everywhere, so the bench's reference (one w = 2 l = 1 unit with its drain at vmid) was not at fault. The pump_current deck at each corner, with the reference current and the sink's internal nodes printed, showed a sink error made of a shift with temperature (+5.3 % at ss_cold, -2.8 % at ff_hot, code 0, vp = vmid) and a slope of about -5 % from code 0 to 63 at every corner. Headroom added only 0.6 % at ff_hot, code 63 and vp = vmid - 0.3 V, where the cascode is left with 0.16 V. Three causes were separated. The l = 4 reference units gave 0.85 to 0.9 of a quarter of Iu, and the ratio moved with temperature. The mirror's reference device (w = 4.66 µm) and the sink's 5.5 µm fingers fall in different model bins. The w = 1 µm switch replica, sized for a ratio of 4, dropped 15 % less than the up switch at a ratio of 4.72, which gave the slope. On scratch copies, reference units of four w = 2 l = 1 DAC units in series gave 0.87 of a quarter within 1.2 % at every corner and code, but with the old mirror the sink still ranged from -1.4 to +7.0 % (ss at +7.0 %), because a narrow (w = 0.89 µm) replica switch dropped 10 % more than the up switch. This is also why the series reference tried earlier (table above) seemed not to help. The sink now has the series reference units, a mirror ratio of 4.6 with 2.39 and 2.44 µm fingers on both sides (2 against 9), a cascode replica with fingers in the cascode's bin, a switch replica of four w = 3.48 µm devices in series, and a 3.2 kΩ resistor (l = 12.5 µm) that keeps the series units in saturation at code 63 and 1.71 V. The pump bench now reads 2.00, 4.14 and 1.77 % at tt, ss and ff (`signoff sim signoff/agaris.toml pump --corner C -j 1`, against 4.01, 2.80 and 3.16 % in CI 8690429) and 2.66, 3.84, 1.92 and 2.52 % at ss_cold, ff_hot, tt_rhigh and tt_rlow (`python3 -m agaris.crossings --bench pump`), all on the schematic. The ss figure is the sink at code 0 and vp = vmid + 0.3 V, and the ff_hot figure is the source at code 63 and vp = vmid + 0.3 V, which the change did not touch.

**The mends of cml2cmos and vmid broke the whole loop's operating point.** Each mend passed its own bench at tt, ss and ff and at every crossing, and the loop at ss locked with each of them alone (`signoff sim signoff/agaris.toml loop --corner ss`). Merged together with the detector's and the proportional pump's mends, the loop bench at tt and ss stopped in CI 9c6e6bc with no feedback edge in its probe. The deck's operating point had failed gmin and source stepping, and the transient operating point that followed settled with vmid at 0.47 V and vi at 0.25 V, with the ring stopped. The model bench's kick run at tt failed on the same build. Run on its own with only the first steps of the transient, the CI 8690429 loop deck at tt converged with the new vmid, the new detector or the new pump in it, but not with the new cml2cmos, and the merged deck converged at tt, ss and ff once cml2cmos and vmid were both back as in CI 8690429. Both blocks are back, so the divider at ss_cold and vmid's start at ss_cold stand on the pending list again. A mend of either needs a deck operating point that converges, which the block benches alone do not show.

**The divider chain also stopped dividing cold with typical devices at 1.71 V and slow devices at 1.8 and 1.89 V.** The crossings had put -40 °C only with slow devices at 1.71 V (ss_cold), so no run held typical devices, or slow ones at a higher supply, cold. With the crossings tt_low_cold and ss_nom_cold added for every bench, and the divider bench at both ends of supply and temperature for tt, ss and ff devices, `python3 -m agaris.crossings --bench divider` at 76c3257 missed at five of seventeen crossings. At tt_low_cold the chain divided at 0.6 GHz with d at 33.3 to 33.7 % duty, against the deck's 40 to 60 %, and gave no output at 1.0 and 1.4 GHz. At ss_nom_cold and ss_low_cold it gave no output at any rate, at ss_high_cold none at 1.0 and 1.4 GHz and a 37.7 % clock at 0.6 GHz, and ss_cold read as before. Every other bench passed at tt_low_cold and ss_nom_cold except integral_charge (1.45 and 1.79 fC), which misses at every corner. The cause is the one found at ss_cold: each self-biased inverter of cml2cmos stacks an nfet and a pfet threshold and two current sources under the regulated rail, 0.889 of vdd, and cold the stack leaves the gain devices almost no current, so y cannot follow the input.

**cml2cmos now takes div2's outputs on an nfet pair whose loads hang from vdd.** The pair with diode loads and mirrors tried earlier (above), placed on the regulated rail as it now is, still failed the divider bench at ss_cold (no output at 1.4 GHz) and at tt_low_cold (d at 61 % duty at 1.4 GHz, against 40 to 60 %). Its gates sit where div2's outputs cross, 0.2 V below vdd, while its drains sat a pfet's gate-source voltage below the rail, which is itself 0.19 V below vdd at 1.71 V, so the pair's gate-drain voltage came within a few tens of millivolts of its threshold cold and the pair left saturation. With the pair, its diode loads and both mirrors on vdd, the gate-drain voltage is the load's drop less 0.2 V at any supply, and only the restoring inverter and the output driver stay on the rail. A tail of eight units divided at every rate and count at ss_cold, tt_low_cold, ss_nom_cold, ss_low_cold, ff_hot, ff_high_cold, tt and ss, but d ran at 52 to 58 % duty (58.4 % at ss_cold, 1.4 GHz), because y rises from ground and falls from vdd into an inverter that tripped low on the rail. A restoring pfet twice its nfet brings d to 49.3 to 52.0 % at the same eight corners, and `python3 -m agaris.crossings --bench divider` at adbb262 divides at all seventeen crossings, with d at 49.1 to 52.0 % and the chain's delay at most 1.10 ns (ss_cold, 1.4 GHz). A tail of four units also divided everywhere, with the converter's delay at ss_cold 0.66 ns against 0.49 ns, so eight were kept. All of these ran on scratch copies of the converter through benches/divider.sp. The block draws 0.09 to 0.22 mA from vdd and 0.01 to 0.04 mA from the rail, against 0.04 to 0.07 mA from the rail before, and the whole loop's power at tt rose from 12.95 to 13.15 mW.

**The whole loop deck still starts.** The operating point failure that undid the first pair came back nowhere. The loop deck's first 100 ns (`benches/loop.sp` through `agaris.spice` with the extracted ring) found its operating point by gmin stepping, as the deck with the old converter does, at tt, ss and ff in bands 3, 8, 11 and 14 with vi from 0.7 to 1.0 V, with d at 0 V at time zero and three to eight feedback edges by 100 ns. The loop bench then locked at tt and ss with static phase errors of 12.38 and 24.80 ps and model errors of 6.34 and 11.37 % (`signoff sim signoff/agaris.toml loop --corner C -j 1`, extracted ring), against 12.39 and 24.88 ps and 6.81 and 11.6 % in CI cd8143d.

**The converter's edge-noise deck held d far from its switching point.** benches/jitter_edge_noise.sp tied both inputs to one level and let the old converter bias itself, which put d at 7.6 mV at tt, so the restoring stages sat outside their gain and the noise at d read 1.95 mV in all. The new converter rests with d low at equal inputs, because its sink takes 1.25 times the source's share. The deck now sets the input offset with a servo of 1 GΩ and 1 F, inert from 1 kHz up, which holds d within 3 mV of half its rail (offsets of 27, 44 and 18 mV at tt, ss and ff).

**div2 ran on its own at the top bands cold, and the search at N = 16 ended in cal_fail at ss_cold.** The divider bench drives div2 from an ideal 0.5 V trapezoid through 600 Ω, and the loop bench starts from codes chosen outside the control logic, so no bench had driven the chain from the ring at the levels that the band search applies. benches/chain.sp now holds the whole top at one band and one vi preset with bias_fast high and the detector held, and counts the extracted ring's cycles in each feedback cycle, and `make chain` follows the search through those counts at N = 12, 14 and 16 and runs the control logic itself on them (agaris.logic.table_search). At 2aaa014, with div2's 1.2 kΩ loads at 0.32 mA and hold pairs three times its sense pairs, the chain gave no feedback edge at band 15 with vi at vpre_hi at ss_cold (ring at 1.180 GHz, ±0.143 V at the divider's tap), so the near state's first count on band 15 read low, band 15 was taken, its gain count at vpre_hi read nothing and the search ended in cal_fail; the control logic on the same counts did the same. At N = 12 and 14 the searches at ss_cold took bands 9 and 12 and every point they visited counted right. At the other sixteen crossings (517 points at all seventeen) every point that a search visited counted N and no search could end in cal_fail; band 15 at vpre_hi was visited by no search there.

**Cause and mend.** Cold, the ring's swing at its divider tap falls with the band, from ±0.37 V at band 8 to ±0.20 V at band 14 and ±0.14 V at band 15 with vi at vpre_hi (ss_cold). With a clock that small the latches never steer their tails fully, and a latch whose hold pair is only three times its sense pair is not bistable while its clock sits near its crossing, so both latches amplified at once and the pair ran at its own rate. A scratch copy of benches/divider.sp that drives a differential sine at the tap's level (0.13 V below the rail, 600 Ω, ss_cold, N = 16) measured the least amplitude of each side at which div2 still divided, stepped in 10 or 5 mV: the old div2 needed 80 mV at 0.7 and 1.4 GHz, 70 mV at 1.0 GHz and more than 80 mV at 1.2 GHz, against the ring's 72 mV a side at band 15. Doubling the loads at half the tail current (2.4 kΩ, 0.16 mA, the swing unchanged) lowered the latch's own rate and needed 70 mV at 1.2 GHz and 60 mV at 1.4 GHz; 3.6 kΩ at 0.11 mA and 4.8 kΩ at 0.08 mA needed 50 and 40 mV at 1.2 GHz, and were not run through the divider bench. Halving the hold pair of the 2.4 kΩ latch left it dividing at none of 1.0, 1.2 and 1.4 GHz up to 70 mV, while doubling it to 20 µm needed 45 mV at 1.0 GHz and 35 mV at 1.4 and 1.7 GHz, but more than 45 mV at 0.7 GHz. A sense pair of 1.5 µm beside the 20 µm hold pair needed 45 mV at 0.7 GHz, 35 mV at 1.0 GHz and 25 mV at 1.4 and 1.7 GHz, and one of 1 µm needed 35 mV at 0.7 GHz and 25 mV from 1.0 to 1.7 GHz. That latch, with its junction areas, is div2 now: 25 mV from 1.0 to 1.4 GHz, 35 mV at 0.7 GHz and 45 mV at 1.7 GHz, a third of the ring's least swing. The old ratio of three had itself been chosen against a race at 0.6 GHz with 0.4 V of input (Divider chain, above); twenty keeps it away at 0.7 GHz with less than a tenth of that drive. Its tails carry half their old current, and it draws 0.20 to 0.46 mA over the crossings (divider bench at 1.0 GHz).

**The chain after the mend.** `make chain` at a8c2164 (ss_cold) and at b61fd33 (tt, ss, ff and fifteen more crossings; those runs named their commit a8c2164-dirty, a worktree whose circuits and scripts were b61fd33's, and were labelled b61fd33 when the records were merged) found every point that the searches visit counting N, 575 in all, and the control logic on the same counts closing the loop without cal_fail in all 57 searches, at ss_cold on bands 9, 12 and 14. At ff_low_cold (ff, 1.71 V, -40 °C) the deck's operating point at band 14 with vi at vmid and N = 16 failed gmin and source stepping, and its transient operating point ran for 15 minutes until the run was stopped. `make chain` run again there at f94d7a7 stalled the same way at band 12 with vi at vmid and N = 16 (18 CPU-minutes in the transient operating point, stopped), although the first run had passed that point, so that crossing has no record. The old div2's run at 2aaa014 had also needed the transient operating point there, and finished it. The per-point CPU column of the earlier records was dropped when they were merged, because each point's figure counted every deck that ended during it in the other threads; the runs' CPU time was not recorded. `python3 -m agaris.crossings --bench divider` at a8c2164 divides at all seventeen crossings with its 0.5 V drive, with d at 44.8 to 52.0 % duty (49.1 to 52.0 % before) and the chain's delay at most 1.40 ns (ss_cold, 1.0 GHz, N = 12; 1.10 ns before). At ss_cold the control logic takes bands 9, 12 and 14 with trims 8, 10 and 10, and the transistor loop from those codes with vi at vmid (0.861 V) and a 2 ns phase step (`python3 -m agaris.bench.loop --corner ss_cold --extracted --ndiv N --presets B 0.861 T` at a8c2164, schematic with the extracted ring) locked at every rate, after 73, 76 and 85 cycles, with 33.8, 35.4 and 35.8 ps of static phase error. The whole loop deck's first 3 ns found its operating point at tt, ss and ff with the new div2 (benches/loop.sp through agaris.spice on the extracted ring). Band 15 with vi at vpre_hi, which no search visits at tt_low_cold or ss_nom_cold, also counts 16 there, at 1.326 and 1.348 GHz with ±0.163 and ±0.180 V at the tap (benches/chain.sp through agaris.spice with the extracted ring at a8c2164).

## Ring drift

**A band line less PTAT than the input units acted below 25 °C, where the ring hardly drifts.** LR-08's fix was tried on scratch copies of the ring and the bias with the band units on a line of their own, through the vco bench's own search, margin and drift steps on the wired schematic at tt, ss and ff. The wired schematic runs faster than the drawn ring, so its rates fall on lower bands, which drift more. There the design as built drifts 21.54 % at tt (band 1), 6.52 % at ss (band 5) and 28.19 % at ff (band 0), against 8.34, 2.78 and 20.04 % on the extracted ring in CI 8690429. At fixed codes the ring slows mostly above 25 °C (band 1 at tt runs 3.9 % fast at -40 °C and 17.7 % slow at 125 °C), because the loads' resistance rises faster when hot and the low bands sit near the cross-coupled pair's latch. Every current that the bias makes from its core and its shunt gives a band-to-input ratio that moves about twice as much below 25 °C as above. A band line on a plain diode fed by five pbias units of 4.25 µm gave 13.89, 3.25 and 23.63 % at tt, ss and ff, and the same line with the input line's shunt raised to about a third of its mirror current (seven pbias units, 50 µm of shunt) gave 11.26, 5.20 and 18.29 %. Even an ideal band current, the input line's times 1 - 0.0015 (T - 25 °C), left 3.74, 4.28 and 5.14 %, because of the curvature at tt and because ff needs a larger coefficient than ss.

**A steal in weak inversion gives the band line its curvature, but no setting met 3 % on both the schematic and the drawn ring.** An nfet of 4/0.5 µm fingers from the band diode to ground, with its gate at a fraction of a bias voltage, takes almost nothing at -40 °C and a growing share above 25 °C, and more at ff than at ss because it follows the threshold. With the gate at 0.45 of the band diode's own voltage (150 fingers) the wired schematic read 2.55, 3.65 and 1.36 % at tt, ss and ff, and at 0.5 (60 fingers) 1.71, 2.99 and 4.14 %, so the corners stayed too close together. In the last form the gate sits on a divider of vco_ref (res_high_po of 0.35 µm, 520 µm over 300 µm) whose tap a 0.42/5 µm pfet on pbias also feeds, and the steal has 80 fingers. Its band-to-input ratio falls to 0.80, 0.83 and 0.73 of its -40 °C value at 125 °C at tt, ss and ff. The wired schematic met 3 % with it: 1.82 % at tt (band 2), 2.62 % at ss (band 8) and 2.40 % at ff (band 5), with margins of 21.35, 18.48 and 15.83 % at tt, 12.30, 11.53 and 10.65 % at ss and 30.80, 26.10 and 19.86 % at ff. The drawn ring's rates use bands 4 to 15, which need less correction. A scratch copy of the extraction (build/pex/vco.spice from make gds) with the band units' gates moved to the new line (it reads the design's own 8.38 % at tt on the old line) gave 3.04 % at tt (band 7), 2.96 % at ss (band 9) and 4.90 % at ff (band 4), each faster hot than cold. At 540 µm over 300 µm (ratios of 0.82, 0.84 and 0.76) the copy of the extraction met 3 %, with 2.32 % at tt (band 7), 2.64 % at ss (band 9) and 2.87 % at ff (band 7) and margins of 18.98, 15.03 and 14.56 % at tt, 11.13, 9.75 and 10.06 % at ss and 23.06, 19.15 and 18.06 % at ff. The wired schematic then missed at tt with 3.06 % in band 2, which runs 3.05 % slow at 125 °C (2.30 % at ss and 1.75 % at ff). No single divider serves both, because the wired schematic's rates use bands 0 to 12 and the drawn ring's bands 4 to 15, and a correction in proportion to the band current that is right for the high bands is too small for the low ones. The ring keeps its one tail line. The next candidate needs a correction that grows toward the low bands, which binary-weighted units on one line cannot give, and any second line needs the tail units' gate bar split in the layout and the line carried through every deck.

**On the regulated rail the ring still missed 3 %, and more tail current slowed its top bands.** With the rail stood in by an ideal source at vdd - 0.2 V (1.60, 1.51 and 1.69 V at tt, ss and ff, in a scratch copy of benches/vco_sweep.sp with div2 on the same level) and the extraction from make gds, `python3 -m agaris.bench.vco --extracted` read 7.65 % at tt (band 6), 2.46 % at ss (band 10) and 14.01 % at ff (band 4), with margins of 16.64, 14.17 and 11.11 % at tt, 9.32, 6.11 and 9.97 % at ss and 28.22, 21.86 and 17.73 % at ff, and a wired union of 0.504 to 1.685, 0.440 to 1.288 and 0.559 to 2.127 GHz. With the regulator's first version wired into the decks instead of the stand-in (rail at 0.867 vdd, 40 to 50 mV lower), the same ring read 7.27 % at tt (band 6), 2.59 % at ss (band 10) and 12.20 % at ff (band 4), with margins of 16.64, 13.04 and 10.10 %, 9.02, 6.24 and 7.97 % and 27.44, 20.95 and 18.02 %. Band by band at tt, the low bands run 1.5 to 3.6 % fast at -40 °C and 7 to 9 % slow at 125 °C, and the top bands about 1 % slow cold and 3 % slow hot, because the lower rail leaves the control and input pairs less headroom when their thresholds rise. In a scratch bias whose lines were ideal copies of the tail reference's current, 5 % more current on every tail unit moved band 3 by +0.52 % and band 15 by -1.49 % at tt, and 5 % less on the band units alone moved band 3 by +4.55 %, band 9 by +1.94 % and band 13 by +0.71 %. So the tail line's own coefficient cannot serve the low bands, and a band line that loses current hot can, while the top bands' residue of about 3 % at tt would fall to about 1.8 % with a linear correction that speeds them hot (an estimate from the band-by-band figures).

**The tail line on the core's own coefficient moved every band together and made ss worse.** With the shunt xrt removed and xpv cut to five units, so that the whole tail line follows the beta multiplier, the stand-in rail gave 6.83 % at tt (band 7), 4.17 % at ss (band 10) and 13.19 % at ff (band 4), with margins of 17.66, 14.34 and 11.34 % at tt, 9.90, 8.02 and 10.09 % at ss and 27.33, 20.95 and 18.58 % at ff (vco bench on the extraction with that bias). The low bands keep their extra drift, and the top bands at ss, which met before, lose.

**Capacitor bands held every band's drift to the top band's, which misses at ff.** A band structure whose frequency ratio does not follow temperature was tried on a scratch copy of the extraction: the band units were turned off and each of the six stage outputs got binary ideal capacitors of 4, 8, 16 and 32 fF to ground through nfet switches on the band lines. Every band then drifted almost alike, 2.74 to 2.96 % at tt, 2.27 to 2.46 % at ss and 3.36 to 3.70 % at ff (each band's centre at -40, 25 and 125 °C). The residue is the top band's own drift, which no band structure reaches, and the bands spanned only 0.955 to 1.173 GHz at tt, so the band rows and the union would need units about four times larger and switches to match.

**The band line with a steal in weak inversion, drawn, meets 3 % on the regulated ring.** The band units now sit on nbias_band, a line of their own from the bias: five pbias units of 4.25/1 µm into a copy of the tail reference diode, with a steal of 80 fingers of 4/0.5 µm from that diode to ground whose gate sits on a divider of vco_ref (res_high_po of 0.35 µm, 560 µm over 300 µm) that a 0.42/5 µm pfet on pbias also feeds, and a 200 kΩ, 20 pF filter as on nbias_vco. On the stand-in rail, with the line in a scratch copy of the bias without its filter, which carries no DC current, the divider was set from its ends: at 540 µm the low bands were overcorrected at ff (band 3 4.32 % fast hot, band 4 2.95 %) while tt read 1.51 to 2.13 % in bands 4 to 14 and ss 2.24 % (band 9), and at 580 µm band 3 at ff read 1.49 % and band 4 0.42 %. At 560 µm the vco bench read 1.77 % at tt (band 13), 1.97 % at ss (band 9) and 1.31 % at ff (band 7), with margins of 16.83, 14.50 and 11.06 % at tt, 6.83, 7.21 and 9.99 % at ss and 26.96, 20.81 and 18.62 % at ff, and 1.60 % at tt on a 1.8 V rail. The layout splits the tail row's gate bar into pairs: the input and control units keep their contacts to nbias_vco's met1 line, and each band run's contact rises in li under it to a second met1 line just above, so the row and its devices are unchanged and LVS matches. With ring_reg wired into the decks (rail at 0.889 vdd), `python3 -m agaris.bench.vco --corner X --extracted` reads 1.77 % at tt (band 13), 2.06 % at ss (band 9) and 1.59 % at ff (band 4), with margins of 17.34, 14.46 and 10.64 % at tt, 6.67, 7.01 and 9.54 % at ss and 23.74, 20.17 and 18.09 % at ff, and a wired union of 0.499 to 1.674, 0.468 to 1.280 and 0.528 to 2.116 GHz. On the regulator's first version (0.867 vdd) it read 1.81, 1.96 and 2.08 %. While fast is high the band line is joined to the 3x copy, as the tail line is, to charge its 20 pF inside the bias start (settled 264, 337 and 176 ns after en at tt, ss and ff on benches/bias.sp). The copy has no steal, so at 125 °C the band line steps down by 3.4 mV (2.3 % of its current) when fast falls, and the band search, which runs with fast high, sees the low bands slower than the loop does, by an estimated 1 % from the sensitivities above.

## Regulated rail

**The temperature ramp lost lock at N = 16 once the ring moved onto ring_reg's rail.** With the ring and the divider chain on vdd_ring (1.568 V at tt, 1.491 V at ss in the loop deck's operating point), `signoff sim signoff/agaris.toml model --corner tt -j 1` read temperature_ramp 0 against CI 80a73b9's 1. At N = 16 the search kept band 12, which spans 0.821 to 0.990 GHz at 125 °C, so the loop lost lock at 117 °C with the control at 380 % of its limit (32 % in CI 80a73b9). N = 12 and 14 kept lock at 56 and 70 %. The lower rail compresses the ring's upper tuning. On the extracted ring at tt the vco bench's margin at 1000 MHz fell from 13.95 to 10.10 % and the gain there from 380 to 339 MHz/V, and at ss the union's top on the wired schematic fell from 1.406 to 1.259 GHz against its limit of 1.25. This is open, together with the ring's drift (DR-06), which sets how far a band must reach at 125 °C. The rail was then raised to 0.889 vdd (1.607 V at tt, 1.528 V at ss), and the ring's band units moved to a line of their own whose current falls when hot (above); on both, the temperature ramp kept lock at every N at ff (model bench at ff on the extracted ring, at most 26 % of the control range).

**div2 dropped counts on the regulated rail at ss, and the transistor loop slipped cycles.** With the whole divider chain on ring_reg's rail (1.53 V at ss, 125 °C), `python3 -m agaris.bench.loop --corner ss --extracted` did not lock: from the 2 ns phase step the feedback period went from 16.3 to 18.1 and then 69.5 ns while vi - vp rose past 0.15 V, and the run ended unlocked after 72 cycles with vp at 0.22 V. A scratch transient of the extracted ring with its regulator and the divider chain at ss, vi - vp stepped from 0 to 0.45 V, counted 34 rises of q for 46 of dv at a ring frequency of 1.21 GHz and 39 for 49 at 1.26 GHz, and d followed neither. The latch's three-high stack (tail, clock pair at the ring's common mode, sense pair) leaves the clock pair in triode 0.18 V below the full supply, and the ring's own swing at 1.2 GHz (0.53 to 0.56 V differential) is half of what benches/divider.sp drives, which is why the divider deck still passed at 1.4 GHz. With div2 on vdd and cml2cmos and tspc_div on the rail, the same transient counted every edge up to 1.29 GHz. div2 is back on vdd. Its delay is set by its loads and tail current and moves little with the supply, while cml2cmos and tspc_div, whose CMOS delays follow their supply, stay on the rail.

**The divider deck's rail sagged under the counter once div2 left it.** With div2 on vdd, benches/divider.sp at ss read ratios of 11.979 and 13.976 at 1.0 and 1.4 GHz against 12 and 14 ± 0.01, although every count was right. The rail carried only cml2cmos and tspc_div, about 0.1 mA, far below the regulator's 3.3 to 5.7 mA range, so its pass device had almost no gain, and the rail fell from 1.537 to 1.506 V over the first 40 ns of switching and came back by 60 ns, which moved the chain's delay by 80 ps across the measured periods. In the design the ring always shares the rail, so the deck now sinks the ring's least current, 1.7 mA, from the rail, and it passes at ss with ratios within 0.009.

**The model no longer follows the transistor loop's first cycles at ss.** On the regulated ring, `python3 -m agaris.bench.loop --corner ss --extracted` locked after 65 cycles (static phase error 21.3 ps, band 15, trim 20), but its model agreement read 37.2 % against 20 %. From the same 1911 ps step the circuit's errors were 1414, 712, 100 and -318 ps in the next four cycles, the model's 1535, 1094, 703 and 395 ps, so the circuit corrects about a third faster than the model in the first cycle (497 against 376 ps). In CI 80a73b9 the circuit at ss gave 1540, 960, 426 and 30 ps and its model 1480, 985, 568 and 264 ps. vi - vp stayed within -0.05 and +0.09 V, inside the tuning curves' ±0.4 V, so the curves' ends are not the cause. A scratch transient of the extracted ring at ss, band 15, moved its frequency by 446 MHz/V for a 50 mV step of vi and by 582 MHz/V for the same step of vp downwards, a ratio of 1.30, while the model takes the ring's frequency from vi - vp alone. The same run with the ring on vdd gave a ratio of 1.27 and at tt on the rail 1.08, so the asymmetry was there before the regulator and does not by itself explain the change.

The cause is the model's curve near the lock point, together with that asymmetry. On the regulated rail band 15 at ss bends just above the lock control (-0.011 V), where the five points 0.2 V apart give 418 MHz/V below vmid and 333 MHz/V above it, while the ring's own gain there is 434 MHz/V from vi and 538 MHz/V from vp (a ratio of 1.24, seven points 50 mV apart and two steps of vp, from agaris.bench.model.lock_curve at 7e114ab). The model interpolates the curve linearly, so after the step, with vi - vp between 0 and +0.09 V, it moved the ring at 333 MHz/V instead of about 540. Recomputed from the same loop run's record (`python3 -m agaris.bench.loop --corner ss --extracted` at 097286b), the model's agreement went from 37.4 % on the old curve to 27.4 % with the fine points alone, and to 18.6 % with vp's own gain as well; at tt and ff it read 7.0 and 8.5 % (7.2 and 6.3 % before). The loop bench now measures its band that way before the comparison, and the model takes the ring's frequency at (vi - vmid) - g·(vp - vmid) with g from that measurement. The sign-off run of signoff/agaris.toml at 7e114ab and CI 2a7d985 read model_agreement 7.01, 18.48 and 8.46 % at tt, ss and ff. What is left at ss is the circuit's faster correction after the first cycle (errors 712, 100 and -318 ps against the model's 780, 320 and 29 ps, and an overshoot of 471 against 173 ps), which is what the detector's and pumps' larger gain near lock would give (Supply ripple, below). That gain is not in the model yet.

**The model bench's bandwidth at ss takes a gain that the ring does not have at lock.** The same fine measurement puts the bandwidth row at ss in doubt. The model bench's linear loop takes one Kv for both paths, the quadratic slope through the three nearest of the five points, 379 MHz/V for band 15 at ss in CI 2a7d985 (and in the sign-off run at 7e114ab), which gives 3.32 MHz and 57.4° at trim 22. With the ring's own gains at the lock point, 434 MHz/V from vi on the integral path and 538 MHz/V from vp on the proportional path, the same loop (trim 22, Ip 150.3 µA, the run's filter) crosses at 4.51 MHz with 51.4° of margin, and with the fine curve's 434 MHz/V on both paths at 3.76 MHz with 55.0° (model.linear's open loop with the proportional and integral terms given their own gains, computed from that run's params_16.json outside any bench). The trim is set by the sequencer from a gain count of vi steps, so it cannot see vp's larger gain. The model bench's curves still carry vp_gain 1, and the gap stands on the pending list. It is likely to shrink when vi's and vp's operating level follows the rail, because the asymmetry grows with the lost drain headroom (1.08 at tt on the rail, 1.24 at ss).

**The ring's middle bands fold at the top of the control range at ss on the regulated rail.** `python3 -m agaris.bench.model --corner ss --extracted` stopped with "a curve's frequency must rise with the control voltage": bands 9, 10, 12 and 13 ran slower at vi = vmid + 0.4 V than at vmid + 0.2 V (band 12: 0.8819 then 0.8777 GHz; band 10: 0.8019 then 0.7960 GHz), while band 15, which has no band units on, still rose (1.0704 then 1.0858 GHz). A scratch transient of band 12 at ss with the ring on an ideal rail gave f(+0.2 V) and f(+0.4 V) of 0.9159 and 0.9087 GHz at 1.528 V, 0.9307 and 0.9278 GHz at 1.58 V and 0.9470 and 0.9771 GHz at 1.71 V, so the fold comes from the lower rail, as RG-3 foresaw for the control device's drain while vi's level stays on vdd. The window of RG-3 leaves no room to raise the rail further. The model bench now ends a folded curve at its peak and prints a note, so the model treats the fold as the band's end. That is right for the band's reach but leaves out the reversed gain beyond the peak, where a loop pushed past it would run vi to its rail until loss of lock restarts the search. The fold stands on the pending list.

**The kick run's first kicks landed while the regulated rail still rang.** The model bench at tt stopped with "half kicks moved the ring 0.58 times the expected half shift" (`python3 -m agaris.bench.model --corner tt --extracted`, band 12). In benches/jitter_isf.sp the ring starts from its initial condition with the regulator at its operating point, and its period swung from 997.8 to 1001.1 and back to 996.4 ps over the first 12 ns, while the kicks began at 10 ns and each moves the ring by about 1.7 ps. On vdd the ring settled within a few cycles. The kicks now start at 25 ns, and the same estimate (`python3 -m agaris.jitter --corner tt --extracted` with the model bench's parameters, band 12, trim 15) runs to its end with 4.641 ps of jitter, for 5.4 CPU-minutes in all.

**vmid on the rail alone traded the fold for a band whose tuning sat above its vmid point.** A scratch sweep of band 12 at ss on the extracted ring with vi and vp both moved below vmid showed the fold's dependence on the level: f(+0.3 V) and f(+0.4 V) read 0.9250 and 0.9209 GHz with the level 0.1 V down, 0.9379 and 0.9377 GHz at 0.15 V down and 0.9452 and 0.9524 GHz at 0.2 V down. The first copy of half a ring stage on vdd_ring (four ring loads, two input fingers, a tap of 49 kΩ at a quarter of the copy's gate-source voltage) put vmid at 0.812, 0.731 and 0.889 V at tt, ss and ff (0.767 V at ss_cold, 0.712 V at ff_hot), and no band folded at tt, ss and ff (least slope 52.5, 19.5 and 111.9 MHz/V, `python3 -m agaris.bench.vco --extracted` at each corner). But with the control pair's off side out of tail headroom, every band tuned only about 0.8 % from vi - vmid = -0.4 to -0.2 V, so each band's vmid point sat at about a third of its tuning, and the band rows on the search's own bands read 6.38, 4.00 and 1.80 % at ss, band 15 at 1 GHz having only 1.8 % below it. A third of a ring stage's load copy and a tap of 11 kΩ (below) gave 6.21, 3.71 and 8.71 % at ss with the near state's choice of 1 %, band 13 at 875 MHz being the one that a near tie can take. Moving the level up instead brought the fold back: at vmid 0.761 V band 12 at ss read 0.9359 and 0.9349 GHz at +0.3 and +0.4 V. A scratch sweep of the ring's schematic at ss showed that a shorter control device moves the fold up. With l = 0.5 µm band 12 folded above +0.2 V at vmid 0.928 V, with l = 0.25 µm it stayed rising to +0.4 V at 0.829 V (band 9 flat, 1.0107 GHz at both +0.3 and +0.4 V) and at 0.799 V (band 9 at +26 MHz/V), and with l = 0.18 µm the gates' contact heads would stand 0.2 µm apart against the poly's 0.21 µm. The control pair is now 5/0.25 in eight fingers, drawn on the old island origins, and the tap puts vmid near 0.25 V plus a third of the copy's gate-source voltage above the ring's common source, 0.886, 0.792 and 0.972 V at tt, ss and ff. On the extracted ring the band rows read 15.96, 13.54 and 14.46 % at tt, 8.55, 6.51 and 5.51 % at ss and 25.31, 20.74 and 18.69 % at ff on the search's own bands, and the least slope 98.1, 54.9 and 194.3 MHz/V (`python3 -m agaris.bench.vco --extracted` at a5b13fc's ring and vmid). The margins at ss stay below the 9.6 to 12.9 % that the ring had on vdd before the regulator.

**vmid no longer settled inside the bias start once it waited for the rail.** With the replica on vdd_ring, benches/vmid_start.sp (which now holds the regulator with 2.2 mA on the rail) read settled_in_32_cycles 0 at tt and ss: Iref settled 575 ns after en at tt and vpre_lo 698 ns at ss against 512 ns. The rail came up about 230 ns after en, and the replica's 49 kΩ tap charged the shorted 5.5 pF filter with a time constant near 90 ns. An 11 kΩ tap brought vmid to 344 ns at ss, but Iref still took 528 ns, because at vmid's new 0.73 V the Iref amplifier's tail sat in triode and slewed the iref line at about 5 V/µs. Its input pair doubled and its tail at 20 units settle Iref at 460 ns at ss. A pair of four rang (Iref 35.3, 28.6 and 33.0 µA in successive 12 ns steps), because its gates load rref_top. With the regulator's tail following its load, its rail came up about 300 ns after en in this deck, and Iref settled at 515 ns at ss, so the regulator's start boost went from four bias units to ten (rail up 164 ns after en in benches/ring_reg.sp at ss, 200 ns at ss_cold, and the phase margin with fast high and 0.1 mA of load 50 to 55° at tt, ss, ff and the two cold and hot crossings). benches/vmid_start.sp then reads 394, 451 and 303 ns at tt, ss and ff, 283, 442 and 304 ns at ff_hot, tt_rhigh and tt_rlow, and 641 ns at ss_cold, which missed before at 658 ns and stays on the pending list (the worst of vmid, the presets and Iref, `python3 -m agaris.spice` on a copy of the deck that also writes the waveforms).

## Supply ripple

**The supply-path deck lost its feedback edge on the regulated rail.** benches/jitter_supply.sp first ran 24 ns and timed the edges after 10 ns, but from the counter's preset state at N = 16 fb rises near 2.8 and 8.8 ns and then only at 24.8 ns, so it found no fb edge. Cut to 10.5 ns with the edges timed after 5 ns, it ran on vdd, but with the ring and the divider chain at the regulated rail (1.547 V in the low-rail case at tt) the counter's .ic levels of 1.8 V gave each case its own start (fb rose at 5.18 ns in one case, at 4.15 and 10.06 ns in another), and no dn edge came after 5 ns. The counter's .ic now takes the ring's rail level, and the run stops at 12 ns because the divider is about 0.4 ns slower on the lower rail.

**The supply budget read 2.8 times the whole transistor loop before the regulator.** With the ring and the divider chain on vdd, the budget at tt gave 105.1 ps peak to peak for 18 mV at 1 MHz (ring 124.1 ps, divider 37.1 ps, detector 21.6 ps, reference 16.0 ps, vmid 14.3 ps, tail 7.0 ps, outbuf 0.17 ps, 220.2 ps as a sum of magnitudes; `python3 -m agaris.jitter --corner tt --extracted --supply-only` with the parameters of `python3 -m agaris.bench.model --params-only --corner tt --extracted`, band 12, vi 0.9163 V, trim 14, schematic with the extracted ring). The whole transistor loop on the same codes (`python3 -m agaris.ripple --corner tt --case ripple` at 6493aad, extracted ring) read 38 ps peak to peak, of which the 1 MHz part is 13.7 ps in amplitude at -93° from the ripple, and the budget's sum is 52.3 ps at -150°. The open-loop part of the budget holds: a 1.25 µs run of the ring on the rippled vdd with its bias, vmid, the filter and the idle pumps (a scratch copy of the supply deck with the ring's control on the filter's nodes) moved the ring by 75.5 - 4.3j MHz/V at 1 MHz, against 70.7 - 3.6j MHz/V from the ring, vmid and tail paths together. The difference therefore lies in the loop's own transfer at 1 MHz (the model's |1/(1 + G)| is 0.34 there) or in a path that only the switching detector and pumps make, and neither was found in the time available. The estimate was not scaled to the transistor run, and the row's figure is the budget as measured. On the regulated rail the budget reads 13.5 ps, mostly vmid (11.9 ps) and the tail line (6.1 ps), while the detector's fb side (15.2 ps) and the reference side (15.6 ps) cancel (`python3 -m agaris.jitter --corner tt --extracted` at d78ebde, band 13, vi 0.8404 V, trim 15). The whole transistor loop there (`python3 -m agaris.ripple --corner tt --case ripple` at 39e8e06) read 11.26 ps over its window, but the 1 MHz part of that is 0.07 ps in amplitude, so the paths that the budget keeps after the regulator do not show in the loop either.

**The supply budget took the pumps' DC currents as the detector's gain at lock.** The budget's loop transfers at 1 MHz use G(s) with Ip and Ii from the pumps' operating points, but near the lock point the detector and the pumps deliver about three times that charge for each picosecond of phase error. A scratch deck of the bias, vmid, the detector and both pumps at code 14, tt, with ideal ref and fb edges a fixed error apart and vp and vi held at their lock levels, gave the charge per reference cycle below (four cycles after 36 ns, 100 ns runs of 164 to 192 s of CPU time each, one at a time). Ip·1 ps is 0.127 fC and Ii·1 ps is 0.024 fC there.

| fb - ref (ps) | Charge into vp (fC/cycle) | Charge into vi (fC/cycle) |
|---|---|---|
| -300 | +34.9 | -9.55 |
| -20 | -6.67 | -0.25 |
| -10 | -9.53 | +0.50 |
| -5 | -11.21 | +0.91 |
| 0 | -13.13 | +1.33 |
| +10 | -17.72 | +2.11 |

Within 20 ps of the lock point the proportional side moves by 0.29 to 0.46 fC/ps (2.3 to 3.6 times Ip) and the integral side by 0.075 to 0.084 fC/ps (3.1 to 3.4 times Ii). From -20 to -300 ps the slope is 0.148 and 0.033 fC/ps (1.17 times Ip and 1.36 times Ii). The whole transistor loop shows the same. After its 2 ns phase step the loop's error decays faster than the cycle model's (-60 against -179 ps twenty cycles on), and the model fits cycles 8 to 61 within 6.7 ps rms only with Kv·Ip raised 1.5 times and Ii 2.25 times. Its response to the ripple also holds a 2 MHz part of 4.2 ps in amplitude beside the 13.7 ps at 1 MHz, so the loop is not linear at this ripple. With the pumps 3.2 and 3.3 times stronger the model's |1/(1 + G)| at 1 MHz falls from 0.34 to 0.096, and the budget's paths, taken as the estimate's runs recorded them and added through model.noise.path_phasor (agaris.jitter was not run again), come to 22.6 ps peak to peak at -78° before the regulator, against the loop's 27.4 ps at -93°. On the regulated rail it comes to 4.2 ps against the loop's 0.15 ps, so the vmid and tail paths (3.4 and 1.7 ps) still do not show in the loop, and that part is not explained. The other candidates were checked against the records. The loop's record holds only clk_p, clk_n and vdd over the ripple, so vi - vp, vmid, the detector's edges and the supply current could not be compared with the paths. The ring's edges in the free-running run moved 11.83 ps/mV at +88°, which its own 74.2 - 3.4j MHz/V predicts within 0.2 % through j·Δf/(2π·fm·fc), so the time conversion holds. The loop deck's ripple is 18.0 mV in amplitude, as the budget assumes. The cycle model under the same frequency ripple gave |1/(1 + G)| = 0.336 against the linear 0.341. The ring's gain at the lock point, from the probe run's vp settling with the detector held, is 497 MHz/V against the curve's 463 MHz/V. No single path with its sign flipped or left out brings both runs within 30 %. The vmid path is not an artefact of the idle pumps either, because the same scratch deck with both pumps pulsing 166 ps a cycle on the rippled vdd carried 0.0189 - 0.0033j V/V to vi - vp, against 0.0159 V/V idle and in the supply run's .ac. The repair needs the detector's gain at the lock point measured by a bench at each corner and used in the loop transfers of the budget and of the noise estimate, which was not done, so the row's figure is still the budget with the pumps' DC currents.

## Ring regulator over its load range

The figures below come from benches/ring_reg.sp and scratch decks beside it, run with `python3 -m agaris.spice` on the schematic at the working tree, with scratch variants of circuits/ring_reg.sp.

**The voltage injection alone read the margin far too high.** With a zero-volt source between the divider and the amplifier's feedback gate and only that source driven, the first regulator read 108° at 4.3 mA and 83° at 1.8 mA at tt. The divider's side (about 19 kΩ beside the 0.2 pF feed-forward cap) and the gate are of similar impedance near the crossover, so the returned voltage holds a large share of plain divider action. A current injection at the same node, combined with the voltage injection as 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti), read 75° and 57° there, and 58.6° at 1.8 mA at ss, close to the design review's 61°. benches/ring_reg.sp takes both injections. On the final regulator the voltage injection alone still reads 142.6° at 4.3 mA against 95.3° (tt).

**The first regulator rang at light load.** With the bench's load moved to 1.8 and 4.3 mA and nothing else changed, the phase margin at 0.1 mA was 13.4° at tt and 16.4° at ss, and a 10 µA load step at 0.1 mA overshot by 67 % at tt and 69 % at ff (74 and 86 % at no load). The pass device's gm falls about 30 times from 4.3 to 0.1 mA, and with the 6 mm gate against the 20 pF rail the second pole at 0.1 mA sat near 2 to 3 MHz, while the loop still crossed near 10 MHz there.

**A larger Miller cap alone cost the rejection.** With the tail fixed at 100 µA, 3.2 pF of Miller cap gave 43.7° at 0.1 mA at ss (37.9° at tt) but 22.0 dB of rejection at ss, and 6.4 pF gave 62 to 69° with 16.4 dB. The loop gain at 1 MHz is the Miller integrator's, the same at every load, so a crossover low enough for 0.1 mA leaves too little gain at 1 MHz. A 3 mm pass device alone left 15 to 18° at 0.1 mA, because its smaller gate-drain capacitance raised the crossover as much as its smaller gate raised the pole.

**A tail that followed the load spread three times over the corners.** A replica of the pass device (3 of its 400 fingers) fed an nfet diode that mirrored into the tail. The replica's drain sat 1.2 V below vdd against the pass device's 0.2 V, so its share of the current was twice as large at ff as at ss (tail 244 against 114 µA at 1.8 mA), and the best sizes reached only 50.7° at 0.1 mA at ff with 25.5 dB at ss. A cascode whose gate sat on the reference cut off at tt, ss and ff (tail 4 to 13 µA, 3 to 7 dB), because the reference plus a pfet threshold came within the replica's headroom of vdd. The cascode now takes its gate from a diode one pfet drop below the rail, and with the same sizes the tail at 1.8 mA read 87 µA at ss and 102 µA at ff.

**A linear tail overshot at the highest load.** With the replica cascoded and no limit, the tail reached 272 µA at 4.3 mA at ff and the crossover 57 MHz, and the load step overshot by 13.2 % at tt and 15.8 to 27 % at ff (rejection 28.8 to 30.9 dB at ss, 55 to 60° at 0.1 mA). The tail node also moved 33 mV between the two loads and kicked the reference through the input device's gate capacitance by 2.8 mV, which its 2 MΩ filter returns only over microseconds. A pfet in the replica's source, a mirror of one bias unit, now limits it softly (7 to 12 µA from 1.8 to 4.3 mA), so the tail stays near 100 to 170 µA over the operating range. With one limit unit the tail stopped at 52 to 69 µA, and the rejection at ss fell to 19.4 to 25.2 dB.

**Without the feed-forward cap the load step rang.** Leaving out xfb_c with the adaptive tail gave 38 to 63 % overshoot at ff, and the margin at 4.3 mA fell to 52 to 69°. Its zero is most of the phase lead at the highest load, and it stays.

**The adaptive regulator could not start.** The pass device starts off, so the replica and the adaptive tail are at zero, and a 2.5 µA fixed tail slewed the 4 mm gate and the Miller cap so slowly that the rail was up 725 ns after en at tt against 512 ns. Two bias units switched into the tail by fast brought it to 234 to 246 ns at tt, but 482 ns at ss_cold, so there are four (316 ns at ss_cold).

**The start boost rang at no ring load.** With the boost on and no load but the divider, the margin was 20 to 23° at tt, ss and ff, which is the case in which the ring's tails come up inside the bias start. Thirty bias units on the same switched gate load the rail with 0.3 mA while fast is high, and the margin there is now 53 to 57° at tt, ss and ff.

**The bleeder's turn-off left the start window.** Switched off at once when fast fell, the 0.3 mA step took the rail outside 1 % of its level, so the start measure read 608 ns after en at tt and ss. A weak pull-down on the switched gate now turns both off over about 40 ns, and the rail moves by about 5 mV (tt and ss_cold). A w = 0.42, l = 20 µm pull-down left the operating point unsolved at ss (gmin and source stepping both failed), and l = 10 µm converges at every corner and crossing run.

**The second noise plot changed its name.** With the loop-gain runs added, `setplot noise3` named no plot, and the deck stopped. The deck now takes `setplot previous` after each noise run, the spectrum plot made just before the integrated one.

**The loop-gain handle was a source inside the block.** The zero-volt source that the bench injects through sat in circuits/ring_reg.sp between the divider tap and the amplifier's gate, so every deck and the product netlist carried an ideal element in the regulator. The devices now form the subcircuit ring_reg_core, whose divider tap (fb) and feedback input (fb_amp) are separate ports. ring_reg joins them with a wire, and benches/ring_reg.sp instantiates the core with its own zero-volt source between them. The bench read the same figures at tt, ss and ff (phase margin 58.2, 62.3 and 58.2°, overshoot 1.79, 1.95 and 2.29 %, rejection 33.1, 27.4 and 41.6 dB, `signoff sim signoff/agaris.toml ring_reg --corner C -j 1` at 4501014), vmid_start at tt read 394 ns as before, and the fault patch on a copy still overshoots by 78.1 % at tt.

## Datasheet and README generators

**The datasheet stopped importing.** The first preview, `python3 -m agaris.datasheet --signoff build/signoff --run "signoff run in build/signoff at 7e114ab (preview)" --output runs/docs/preview/datasheet.md` at the working tree, ended with "cannot import name 'TABLE_OFFSETS' from 'agaris.bench.vco'", because an edit of the vco bench in the working tree had replaced that constant with SWEEP_OFFSETS. The band section took the offsets of today's bench to describe a table recorded by an older run. The range of vi - vmid now comes from doc/bands.md, which the same make bands run wrote, and the datasheet fails when that page is missing, garbled or shows another run.

**The README preview was refused.** `python3 -m agaris.results build/signoff/agaris/spec/values.csv build/signoff/vco/spec/values.csv --run "signoff run in build/signoff at 7e114ab (preview)" --readme runs/docs/preview/README.md` on a copy of README.md exited with "the text around the results table names 2a7d985, which are not in its run", as it must: the results section still describes CI 2a7d985. The table alone went to runs/docs/preview/results_table.md instead, and its figures are the same as the README's table.

## Documents

**Bandwidth and phase margin were called met on a gain that the circuit does not have.** The datasheet's Characteristics table and the README's results table showed bandwidth, bandwidth_12, bandwidth_14 and the three phase-margin rows as met, although those figures come from the model with the pumps' DC currents, and the design review's LR-23 and LR-24 found that near lock the detector and pumps deliver 2.4 to 4.3 Ip and 3.2 to 3.5 Ii per picosecond. The rows now stand on the pending list, bandwidth at every rate and corner and phase margin at ss, and both tables mark pending rows unmet beside the model's figures.

**model_agreement did not say which step it holds for.** Its figures come from the loop bench's 2 ns step, and on a 30 ps step the model does not agree (LR-23). Both tables now name the step, and the small-step agreement stands on the pending list as failing.

**cal_fail was described as rising whenever no band reaches the target.** The end-band test estimates band 0's bottom on a straight line through the two presets, and the bands tune less below vmid than above it, so the estimate lies below the real bottom, and a ring too fast for band 0 that still passes the estimate keeps band 0 with cal_fail and locked low. The datasheet, the README and the control logic's description now say so.
