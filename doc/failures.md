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

**One buffer sample read 44.07 % duty.** A tt sample with seed 3 read 44.07 % over every cycle, on a ring netlist that changed while the run was made. The rerun on the current ring reads 49.90 %. The run saved only the clock outputs, so the cause was not found, and the buffer row's mismatch samples are watched for it.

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

## Corners of the closed loop

**The divider chain had no DC state with the ring at balance.** At ff the whole loop found no operating point, because cml2cmos is AC-coupled and self-biased, so d rested near 1.29 V with the counter's clocked devices half on. The driving half's restoring inverter now trips high (pfet w = 1.1 µm) and the output driver trips low (nfet as wide as its pfet), which parks d at 43 mV at ff. The operating point of the whole loop now converges at tt, ss and ff in gmin stepping.

**The first skew took d's duty down to 26 % at ss.** A restoring pfet of w = 2.5 µm, l = 0.5 µm nfet, and then w = 1.4 µm, parked d well but moved the crossing of y_n, whose edges are slow at ss, so the divider bench failed its 40 to 60 % window on d. A pull-up on the coupled input fixed the DC state too, but a self-biased inverter then holds its output's average away from mid-rail, which sets the duty of y_n (17 %). The kept skew is split between the restoring inverter and the output driver, and d runs at 42 to 47 % duty over 0.6 to 1.4 GHz at tt, ss and ff.

**vmid took about 1 µs to start, twice the bias start's 32 cycles.** From a supply ramp with fast high, the shorted replica filter (5.5 pF) charged from the replica's 10 µA, the iref line (5.5 pF and the pump gates) slewed on a 20 µA tail, and the Iref amplifier's inputs carried no current until vmid was nearly up. At ss the last level, Iref, settled 1.0 µs after en. The replica now runs at 80 µA at the same density, its pfet diode at 40 µA, vmid's source at 320 µA with its diode current kept at a sixteenth, and the Iref amplifier on 12 units. vmid, vpre_lo, vpre_hi and Iref now settle to 1 % in 399, 498 and 315 ns after en at tt, ss and ff. The block draws about 0.45 mA more.

**Wider preset followers did not help.** vpre_lo loaded by Ci settled in 680 ns at tt. Followers of 10 and 20 units sank no more than 33 µA, because at a 0.7 V input the nfet pair leaves its tail without headroom. The start bench now presets vi to vmid, as the band search does, and vpre_lo carries Ci only from the gain step on.

**The loop bench cost 35 minutes a corner.** The settling run was 100 cycles long while the lock rule was first met after 63 cycles at ff, and the probe ran 110 ns. The settling run is now 72 cycles (the rule is first met after 56, 63 and 65 cycles at ss, ff and tt), the probe 85 ns, and the probe keeps the reference still, so its ring matches the closed run's without a shared reference record.
