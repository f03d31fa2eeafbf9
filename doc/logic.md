# Control logic

The control logic, agaris_ctrl in rtl/agaris_ctrl.sv, is synthesisable SystemVerilog for sky130_fd_sc_hd. It starts the bias, finds the band, measures the band's gain, sets the pump trim, closes the loop and watches it. The sequencer, the register port and the monitors run on ref_clk. Two parts run on fb_clk, because they must work while the reference is missing: the feedback edge counters and the reference-loss detector. Each clock domain has its own reset synchroniser on rst_n.

## Ports

| Port | Dir | Meaning |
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

Every output except hold and locked comes from a flop on ref_clk. hold and locked are combinational, so that a lost reference drops locked from the fb domain while the ref domain is frozen.

reference_lost, the fb-domain loss flag, enters the ref domain only through reference_lost_sync[1:0], a plain two-flop synchroniser. The sequencer and the STATUS register read its output, and only the hold and locked ports carry reference_lost itself. A timing constraint that excludes this crossing can therefore name it by those two flops.

## Sequence

The sequence starts when rst_n is released and again after any write of the CTRL register (div_sel). The new div_sel reaches the divider one cycle after the write, and in that same cycle cal_hold rises and locked falls, so the detector never compares edges across a ratio change under a lock flag. Counts are taken on both edges of fb, so a band on target reads 2 per reference cycle whatever N is.

| State | Outputs | Leaves when |
|---|---|---|
| bias | bias_en, bias_fast, cal_hold, preset to vmid | 32 cycles |
| search | bias_fast, cal_hold, preset to vmid, then vpre_hi, trial band | three steps of 8 settling and 16 counting cycles, 8 at vmid and 8 at vpre_hi |
| near | bias_fast, cal_hold, preset to vmid, then vpre_hi on each band, first band, then its neighbour | 8 settling cycles and one 96-cycle count, 24 cycles at vmid and 24 at vpre_hi on each band, then the nearer band is taken |
| gain_lo, gain_hi | bias_fast, cal_hold, preset to vpre_lo, then vpre_hi | 8 + 96 cycles each |
| divide | cal_hold, preset to vpre_hi | 20 cycles of division, or cal_fail |
| close | cal_hold, preset to vmid, new trim | 8 cycles, then the codes are valid |
| acquire | loop closed | lock, or 1023 cycles (back to search) |
| locked | locked | loss of lock (search) or a lost reference (hold) |
| hold | cal_hold if the codes are not valid | the reference returns: relock with valid codes, search without |
| relock | loop closed, band and trim kept | lock, or a fifth lock window that fails (back to search) |
| fail | cal_hold, preset to vmid, cal_fail | a CTRL write |

Every count of the search and the near state is taken for its first three quarters with vi preset to vmid and for its last quarter at vpre_hi, so it compares the band's frequency about 0.05 V above vmid with the target. Every band tunes further above its vmid point than below it, most at ss, so this measure, unlike the vmid frequency, sits near the middle of the band's useful tuning, and the band nearest the target by it leaves the loop margin on both sides. At ss and 1 GHz a search at vmid alone takes band 15, whose lock point lies at vi - vmid = -0.083 V, where vp's gain is 1.78 times vi's, and the transistor loop on that band slipped cycles and did not lock (failure log, Control logic). A quarter at vpre_hi gave the band rows the largest margins at tt, ss and ff together, where half would take bands that sit too low at tt and ff (vco bench curves on the extracted ring at a5b13fc).

preset_sel is registered like band, so each preset change is issued three cycles (BAND_LATENCY) before its part of the count ends and reaches the counts exactly at the boundary, as the band change does. The settling cycles at the start of each search window run at vmid, because the preset returns to vmid with the band change.

The search is a successive approximation over the upper three band bits. A trial band is kept when its 16-cycle count is at most 32, so the search ends on an even band B whose count was at most 32, while B + 2 counted 33 or more and is certainly fast. A 16-cycle count cannot always tell a band up to 1/32 (3.1 %) fast from the target, and such a band may read exactly 32.

The near state then chooses between the two bands that bracket the target. It starts on B when B read exactly 32, and on B + 1 otherwise. After 45 counting cycles it reads that first band's count. With a count of at most 90 the window goes on with the band above it, and with a higher count with the band below it. That count holds 36 cycles at vmid and only 9 at vpre_hi, so it reads a little low against the target of 90, by 2.25 cycles' worth of a twentieth of the band's rise between the presets. The band changes exactly 48 cycles into the window, because a count sample is two cycles old and the band output adds one, so the first band's count is read three cycles early. The window is not restarted at the change, so the sum of the two bands' counts over the 96 cycles carries one count of quantisation rather than two. The preset goes back to vmid with the band change, so each band is counted for 36 cycles at vmid and 12 at vpre_hi. The sum reads 192 when both bands' measures lie equally far from the target. At 192 or above the lower band is taken, and below 192 the upper one.

At 50 % duty the choice therefore takes the lower band whenever it is nearer, and the upper band when it is nearer by more than one count in 96 (1.04 %). Off 50 % duty the sum can miss by a little more than a count (1.14 counts at the duty of 0.57 that the model bench measured at N = 14 and tt in the sign-off run of 2a7d985), so the choice may go either way within 1.2 %. A tie goes to the lower band, because it locks with vi above the midpoint of the two presets. With vmid's replica on the ring's rail (the design review, LR-26) every band tunes about twice as far above its vmid point as below it, where the control pair's off side runs out of tail headroom, so at a near tie the lower band leaves the larger margin (vco bench at tt, ss and ff on the extracted ring at the working tree). The ring settles within 6.7 to 7.1 ns of a band change with bias_fast high (band_step bench at tt, ss and ff in the sign-off run of 2a7d985), which moves the sum by less than 0.1 count.

Only a fast band can be misread by the search, and then it reads exactly 32 and is kept. Starting the near state on that band covers the case, because its own count finds it fast and the window moves to the band below. A band that read 32 and is not fast moves the window to the band above, which is fast as long as bands lie more than 3.2 % apart by the search's measure (about 4.3 % at the closest, at tt, in the model bench's curves at a5b13fc). The two bands of the near state therefore always bracket the target, and a first count that misreads a band within about 1.5 % of the target (one count in 90 and the first count's lean towards vmid) pairs that band, the nearest, with one that is farther away. At band 15 a first count of 90 or less keeps the window on band 15, and band 15 is taken. Band 0 is counted only when band 1 is fast.

From the release of rst_n to the lock flag a cold start at N = 16 takes 543 reference cycles (8.69 µs): 2 for the reset synchroniser, 32 of bias, 72 of search, 104 in the near state, 208 of gain measurement, 20 of division, 8 to close the loop and 96 from closing to the end of the third lock window, the earliest that can flag lock, and one to the flag. At N = 12 and 14 the CTRL write adds 3 cycles. Each lock window that the loop misses adds 32 cycles. The near state costs 56 cycles more than the four-step search and the 24-cycle recount of the lower band that it replaced, which told the nearer band only to about 3 %.

From bias start to the release in the close state, cal_hold keeps the detector in reset, so the proportional pump cannot pull the ring while it is counted. bias_fast stays high until the gain measurement ends. The tail-line filter recovers with a 4 µs time constant, and a filter already in circuit during the search would carry a band change's droop into the gain count.

## Trim

The gain windows give Δ, the difference of the two both-edge counts over W = 96 cycles with vi at vpre_lo and vpre_hi. With vpre_hi - vpre_lo = 14/32·Vmid and Ip·R = Vmid·(8 + code)/32, N and Vmid cancel from Kv·Ip·R = 2π·N·3 MHz, and

8 + code = 2π·3 MHz·2W·14 / (fref·Δ·s) = 810.68 / (Δ·s)

where s is the ratio of the local slope at the lock point to the measured secant. s is the SLOPE register in units of 1/128 (reset value 128, that is 1.0). A chip has one value of s for every corner and rate, so the logic testbench and the model bench leave SLOPE at its reset value everywhere, and never write a corner's own ratio.

The value was chosen at tt. The parameter files that the model bench wrote in `signoff run signoff/agaris.toml` on commit 5faa041 (blocks on the schematic with the extracted ring) give s = 0.972, 1.033 and 0.998 at N = 12, 14 and 16 at tt. Their geometric mean is 1.001 (code 128.1), so the reset value stands. Over ss, tt and ff in the same run s lies between 0.972 and 1.040. The RTL's cold start on each of those files with SLOPE at 128, through `agaris.logic.run.simulate`, gives the codes at which model.linear finds these crossovers and phase margins (model, with the pump currents of each file's fit rather than measured at the code):

| Corner | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| tt | 3.01 MHz, 59.6° | 3.02 MHz, 59.5° | 3.10 MHz, 59.3° |
| ss | 3.19 MHz, 58.0° | 3.09 MHz, 58.5° | 3.09 MHz, 58.6° |
| ff | 3.09 MHz, 58.4° | 3.16 MHz, 58.3° | 3.18 MHz, 58.3° |

The value was chosen again once the ring moved to its regulated rail, whose lower level compresses the upper tuning. The model bench's parameter files of CI 3d3507a (the whole .ci/run, schematic with the extracted ring) give s = 1.007, 1.006 and 0.976 at N = 12, 14 and 16 at tt, whose geometric mean is 0.996 (code 127.5), so the reset value still stands. Over ss, tt and ff s now lies between 0.973 and 1.085, the highest at ss, where the compressed tuning steepens the local slope against the secant. With SLOPE at 128 the model bench reads crossovers of 2.48 to 3.34 MHz and phase margins of 57.4 to 61.4° at every corner and rate in that run.

The RTL rounds 103767/(Δ·SLOPE) to the nearest integer by restoring division, one quotient bit a cycle, and holds the code to 0 to 63. A Δ of zero or less, or a SLOPE of zero, ends in cal_fail.

## Lock and loss of lock

Lock is declared at the end of a 32-cycle window when that window and the one before it each counted exactly 32 fb falling edges and lock_win has been low for the last 64 cycles. The windows count falling edges because in lock the rising edges of fb and ref coincide, so a rising-edge count could read 31, 32 or 33 in perfect lock.

The count of quiet cycles restarts when the loop closes and when relock starts, because lock_win stays low while the detector is held. A loop that closes with an error just under lock_win's threshold is therefore flagged no earlier than the third window, 96 cycles after closing, and never on two exact windows alone.

In the locked state, lock_win high in 4 of the last 8 cycles, or a window count off by two or more, restarts the band search. The decision is taken two cycles late. A returning reference is seen through the hold synchroniser first, so a window that spans a gap is never taken as a loss of lock.

## Reference loss and relock

The reference domain runs a 3-bit Gray ticker that fb samples through two flops on its falling edge. A single toggle flag would not do, because fb slower than half the reference would alias it to a standing value. After three fb cycles with no change, hold is asserted, which resets the detector and freezes both pumps. In lock this is 5 fb cycles after the last reference edge. Hold is released after two changes are seen again. The detector arms on its first tick after reset, so a reference domain still in reset is not taken as lost.

A hold that starts before the loop has closed sends the sequencer back to the band search when the reference returns, because counts taken across the gap are wrong and a trim from them was never calculated. With valid codes the sequencer enters relock, which keeps band and trim, restarts the lock windows when hold falls and masks loss of lock. The relock limit is 160 cycles, five lock windows, and the window that ends on the limit's last cycle is judged first. Only when that window fails does the search run.

The limit comes from the relock budget of 3 µs, which is 187 reference cycles. The flag of a lock earned in a window that ends at relock age A rises A + 8 cycles after the first reference edge, because the loss synchroniser and the hold state take 6 cycles and the decision and the flag one each. The fifth window (A = 159) flags lock at 2.67 µs, and a sixth (A = 191) would flag it at 3.18 µs, past the budget.

## End bands and cal_fail

At band 0 or 15 the gain counts also decide whether the target lies inside the band's tuning less 4 %. The presets sit at vmid ± 0.2 V and the band tunes over vmid ± 0.4 V, so its ends are estimated as (3·hi - lo)/2 and (3·lo - hi)/2 in 96-cycle counts, where the target reads 192. The target is inside when 3·hi - lo ≥ 400 and 3·lo - hi ≤ 369. An end band whose tuning holds the target is kept, and one that does not ends in the fail state with cal_fail set. locked never rises there. The bands tune less below vmid than above it, so the straight line through the two presets puts band 0's estimated bottom below its real one. A ring too fast for band 0 whose estimate still holds the target keeps band 0 and passes between acquire and search without flagging cal_fail, and locked stays low.

## Monitors

The duty flags count duty_hi and duty_lo over 64 reference cycles and are set when more than 32 samples were high. The frequency monitor counts fb falling edges over the same 64 cycles and flags a count outside 62 to 66.

## Registers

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
| 0xC to 0xF | | | | unmapped, read 0 |

A write to a read-only or unmapped address changes nothing and sets the sticky access error bit. STATUS's hold and locked bits follow a reference loss two cycles after the ports do, because they pass through reference_lost_sync. The state numbers are idle 0, bias 1, search 2, near 3, gain_lo 4, gain_hi 5, divide 6, close 7, acquire 8, locked 9, hold 10, relock 11 and fail 12.

## Testbench

The logic bench runs the RTL in Icarus under cocotb, with model.cycle.Loop as the plant: tuning curves, both pumps, the filter, the divider, the detector's dead band and the proportional path live whenever the detector is out of reset. Reference edges come every 16 ns. At each reference edge the bench reads the RTL's outputs, sets the plant's band, trim, preset and bias, runs the plant to the next edge and schedules its fb edges and lock_win into the simulator. During a reference gap the plant is stepped in 4 ns pieces with no reference edge, so the hold that the fb domain asserts reaches the plant within 4 ns. Unless a case says otherwise, the plant has straight tuning curves with band 8 at 1 GHz, Kv = 600 MHz/V at band 8 and bands 6 % apart.

You run it with

```
signoff sim signoff/agaris.toml logic -j 1
python3 -m agaris.bench.logic --cases cold_start_n16,dr01_counts
```

The model bench runs the same RTL from a Params file of one corner:

```
python3 -m agaris.logic.run --params P.json --case cold_start --out DIR
python3 -m agaris.logic.run --params P.json --case relock --out DIR
```

cold_start prints cold_lock_us, band, trim, cal_fail and final_error_ps (the largest error after the lock flag). relock locks, then drops the reference for 2 µs at lock-window cycles 1, 16 and 31 in turn, and prints the slowest relock_us with band and trim. Either exits non-zero when the run fails or does not lock. A figure beyond the specification's limit is still printed.

| Case | Shows |
|---|---|
| cold_start_n12, _n14, _n16 | lock within 10 µs, no cal_fail, error within 100 ps after the flag |
| dr01_counts | each search count, the near state's first count and its two-band count within 1.5 of the plant's bands over their cycles at vmid and vpre_hi, the preset at vmid for the first three quarters of every count, at vpre_hi for the last quarter and at vmid while settling, and the gain count within 2 of the plant's Kv, with the proportional path live outside reset |
| lr26_nearer_above_b9, _b10, lr26_nearer_below_b9, _b10, three window phases | at N = 12, bands 9 and 10 (or 10 and 11) whose search measures lie 3.2 and 1.3 % below and above the target, or 1.3 and 3.2 %: the nearer band chosen, BAND reads it, and the near state counts exactly those two bands, unless it starts on the nearer band and the plant puts that band's first count within one count of 90 |
| lr26_mean_picks_lower_b9, _b10 | at N = 12, bands that tune half as fast below vmid as above it, band 9 (or 10) 1.3 % below the target by the search's measure and the band above it the nearest at vmid: the lower band chosen, BAND reads it, and the preset as in dr01_counts |
| dr02_gap_cycle1, 16, 31 | a 2 µs gap in lock: locked low within 6 fb cycles of the last reference edge, band and trim kept, no search, relock within 3 µs |
| dr03_kv300, 350, 900 at N = 12 and 16, three window phases | crossover from model.linear with the RTL's trim within 3 MHz ± 25 % |
| dr09_2mhz, 3mhz, ±61 ps | trim forced for 2 and 3 MHz, static offset planted by leakage: error within 100 ps after the flag |
| r21_fast_750, r21_slow_1000 | band 0 centred at 800 MHz for 750 MHz, and band 15 at 0.95 GHz (slow curves scaled by 0.6) for 1.0 GHz: lock without cal_fail |
| r22_fb_jitter | ±100 ps of seeded jitter on fb at the RTL: lock within the cold-start budget, and 20 lock windows in lock that each read exactly 32 |
| r23_gap_bias to r23_gap_close | a 2 µs gap in each calibration state: the search restarts, no relock, locked never high before a new trim |
| r25_bias_fast | bias_fast high to the end of the gain measurement and low after |
| cal_fail_too_slow, cal_fail_too_fast | bands ±15 % that cannot reach 1 GHz (N = 16) or 750 MHz (N = 12): cal_fail, locked never high |
| div_sel_write | CTRL written in lock at N = 16 to N = 14: restart, locked low, lock at 875 MHz |
| lr15_relock_acquire75, _acquire90 | lock_win held high for 75 or 90 cycles after a 2 µs gap: relock in the fifth window with band and trim kept, the search never entered, relock within 3 µs |
| lr18_close_900ps | trim forced for a 2 MHz crossover, fb moved towards 900 ps behind ref in steps of a fifth of its period during the close state and set to it as the loop closes (plant reset pulse 50 ps, so lock_win stays low): locked no earlier than 67 cycles after closing (64 quiet cycles and lock_win's synchroniser), error within 100 ps after the flag. Bands lie 8 % apart, so the search takes band 8, which is on the target at vmid and does not drift in the close state |
| lr19_div_sel_status | STATUS read every cycle through a lock, a 2 µs gap, relock and a div_sel write: STATUS hold and locked equal the synchronised loss flag of the cycle before each read, locked low and hold high in the cycle div_sel changes |
| bad_addresses | writes to read-only and unmapped addresses change nothing and set the error bit, unmapped reads are 0 |

`make chain` runs the same RTL a third way, through agaris.logic.table_search: no loop, only fb at the rate that the divider chain gave on the transistors at each band and vi preset, at one divide ratio, with fb stopped where the chain gave no edge. The run ends when the sequencer closes the loop or fails, and gives the band, cal_fail, the gain count, the trim and every band and level driven while counting (doc/chain.md).

The reset test drives every input but the clocks unknown, releases rst_n, and counts the outputs that are X or Z at any of 700 reference cycles, first with fb_clk unknown and then with fb_clk running.

The bench prints each case by name with its misses, then failures (failed checks and limit misses together), cal_fail_detected (cal_fail cases that passed), reset_unknown_outputs, cases_run, cold_lock_us_mean and relock_us_max.

## Results

From `python3 -m agaris.bench.logic` on this RTL, with a quarter of each search count at vpre_hi, before its commit, the RTL around the model at nominal parameters (source: model):

| Figure | Value |
|---|---|
| failures | 0 of 62 cases |
| cal_fail_detected | 2 |
| reset_unknown_outputs | 0 |
| cold_lock_us_mean | 8.72 µs (N = 12, 14 and 16) |
| relock_us_max | 1.66 µs (gaps at window cycles 1, 16 and 31) |
| trimmed crossover, DR-03 cases | 2.95 to 3.26 MHz |
| error after the flag, DR-09 cases | 62.3 ps at most, with ±61 ps planted |
| cold start, R2-1 cases | 9.25 µs (750 MHz on band 0), 8.69 µs (1.0 GHz on band 15) |
| relock, LR-15 cases | 2.69 µs with lock_win held high for 75 and for 90 cycles |
| LR-18 case | closed with 899 ps, flagged 96 cycles later with 0.0 ps of error |
| LR-19 case | 855 STATUS reads, 4 of them where the raw and synchronised loss flags differ |
| LR-26 cases | the nearer band in 14 of 14. With the nearer band above the target the two-band counts were 190 on the bracketing pair in two cases, and 199 in the four cases whose first band, 1.3 % fast, read 90 and turned the window away. With it below they were 193 and 194, and 195 in both lr26_mean_picks_lower cases |

The run took 39 s on one core. With the logic fault applied (tests/faults/cal_hold_only_in_bias_start.patch, `python3 -m agaris.bench.logic` on a patched copy of this tree) the same cases reported 38 failures in 27 cases, among them dr01_counts, every DR-03 case and five of the fourteen LR-26 cases. The RTL that counted at vmid alone took band 10 and band 11 in the two lr26_mean_picks_lower cases.

The RTL's cold start on the parameter files of the model bench at a5b13fc (`python3 -m agaris.logic.run --params P.json --case cold_start` on this RTL, blocks on the schematic with the extracted ring, source: model) gives these lock times and bands, with the lock point vi - vmid read from the band's curve:

| Corner | N = 12 | N = 14 | N = 16 |
|---|---|---|---|
| tt | 8.74 µs, band 6, +0.068 V | 8.74 µs, band 9, +0.091 V | 8.69 µs, band 12, +0.042 V |
| ss | 8.74 µs, band 9, +0.080 V | 8.74 µs, band 12, +0.085 V | 8.69 µs, band 14, +0.102 V |
| ff | 8.74 µs, band 3, +0.084 V | 8.74 µs, band 6, +0.065 V | 8.69 µs, band 9, +0.043 V |

Every lock is flagged at the earliest window. On the same files the RTL that counted at vmid alone took a band one higher at every corner and rate except tt and ff at N = 16, with lock points down to -0.083 V (ss, N = 16, band 15), and flagged lock one window later at ss at every rate.

## Limits of the bench

The plant's loop settles within 30 ps by the time lock_win stays low, so no case tells a lock flag on one 32-cycle window from the rule above. For the same reason the error at the flag of lr18_close_900ps would pass with the quiet count left standing through calibration (2.7 ps at a flag 64 cycles after closing, on the RTL before the count restarted), and only its count of cycles from closure to the flag catches that. Lock windows counted on fb's rising edge are caught only by the jitter case, which holds the lock for 20 more windows and requires each to read exactly 32 (5 of 20 read 31 or 33 with that slip). The corner cases use straight curves set by hand. The model bench runs cold start and relock on the curves measured at each corner.

## OpenROAD flow

agaris_ctrl is placed and routed by the stock OpenROAD flow of the kit (ORFS in $FLOW_HOME, platform sky130hd), with flow/config.mk and flow/constraint.sdc. Synthesis reads the SystemVerilog with slang and leaves the adders to ABC, because the kit's full-adder map built the trim divisor's multiply as a ripple of fa_1 cells that missed the slow corner. The flow repairs the slow and fast corners together (CORNERS = slow fast, with 0.1 ns of setup and hold margin), repairs timing again once the clock tree is built with the SDC read afresh, pads every cell by two sites on either side (the tie cell by one) before every legalisation, and adds antenna diodes with a 30 % ratio margin once the global routes are repaired. Detailed routing reuses the access points that global routing found and kept in the block (flow/pre_drt.tcl), and does its own pin access only when it has to route again after a post-route diode. The flow's own metrics and IR drop reports are skipped, because no figure reads them. Everything it writes goes to build/flow.

You run it with

```
make flow
python3 -m agaris.bench.flow --reuse
signoff sim signoff/agaris.toml flow -j 1
```

`make flow` runs flow/run.sh, then the sign-off reports and the reset test on the routed netlist, and prints the figures. `--reuse` reads the reports of the last run without running the flow again.

| Setting | Value |
|---|---|
| Core utilisation | 40 % (about 23,000 µm² of cells after synthesis) |
| Placement density | 0.70 |
| Cell padding | 2 sites on either side, in global and detailed placement |
| Slow Liberty | sky130_fd_sc_hd__ss_100C_1v60 |
| Fast Liberty | sky130_fd_sc_hd__ff_n40C_1v95 |
| Derate | 5 %, early and late, on cells and nets (in the SDC) |
| Threads | 1 |

### Clocks and exceptions

| Clock | Period | Source |
|---|---|---|
| ref_clk | 16 ns | 62.5 MHz reference |
| fb_clk | 5.5 ns | the band union's top at ff, 2.164 GHz on the schematic with its wire loads (CI 8690429), over 12, rounded down. The extracted ring's top band runs at 1.413 GHz at vmid in the same run, so fb stays below this rate |

Both edges of fb_clk clock registers. Every data input and output has 3.2 ns of budget on ref_clk, inputs are driven by buf_4 and outputs load 10 fF. The setup and hold uncertainty is 0.2 and 0.05 ns.

The two domains meet only at the first stages of the synchronisers, which the SDC names by their leaf flops. Each of these paths keeps a bound instead of its clock relation, and loses its hold check:

| From | To | Bound | Reason |
|---|---|---|---|
| ref_clk (ticker_gray) | ticker_sync1 | 2 ns | Gray count, every bit within one fb period |
| fb_clk (rise_gray, fall_gray, reference_lost) | rise_sync1, fall_sync1, reference_lost_sync[0] | 2 ns | Gray counts and one flag |
| rst_n | fb_reset_sync | 8.7 ns | asynchronous reset, released through the fb reset synchroniser |
| reference_lost | hold, locked | 5.5 ns | the loss flag reaches the detector's asynchronous reset without the ref domain |

### Sign-off reports

After the flow, flow/run.sh opens the routed block in a fresh OpenROAD session for each corner with that corner's Liberty alone, extracts it with the kit's OpenRCX rules (max at slow, min at fast, nominal at typical), reads the SDC with propagated clocks and writes build/flow/signoff/CORNER.rpt. The setup figure is the worst slack of every setup, recovery and bounded path, and the hold figure that of every hold and removal check. Power is taken at the typical corner in lock, where fb runs at the reference rate, with every net but the clocks toggling in 10 % of the reference cycles. The route and antenna counts are the last that the flow's detailed routing logged, and the route count must agree with its DRC report.

The reset test of the logic bench then runs on the routed netlist (6_final.v) with the kit's functional cell models, flops given one time unit of delay. In gates an unknown write strobe is a possible write and an unknown clock a possible edge, so the test holds the inputs that the RTL leaves unknown low and then high, with fb stopped low and then running. Run by hand on a copy of the synthesised netlist in which one state flop had lost its reset, this test found nine outputs unknown. The RTL's own stimulus, with those inputs unknown, is run as well and printed as gate_reset_unknown_inputs_unknown_outputs, which no row judges.

### Results

From the flow bench in CI 6f8eaf6 (`python3 -m agaris.bench.flow` under `signoff run signoff/agaris.toml`, routed layout, extracted as above):

| Figure | Value |
|---|---|
| route_violations | 0 |
| antenna_violations | 0 |
| setup_slack_ss_ns | 0.175 ns |
| hold_slack_ss_ns | 0.291 ns |
| setup_slack_ff_ns | 1.555 ns |
| hold_slack_ff_ns | 0.105 ns |
| power_mw | 2.34 mW |
| gate_reset_unknown_outputs | 0 |

The same RTL with half of each search count at vpre_hi, which differs only in two tick constants, gave 0.274, 0.287, 1.52 and 0.097 ns and 2.47 mW in `python3 -m agaris.bench.flow --work runs/logic2/flow_work --run runs/logic2/flow_run` at the working tree, with the worst setup path reference_lost to the hold port (a bounded path) and the worst hold path ref_reset_sync[1] to age[3] (a removal check), and 11 unknown outputs with the inputs unknown. In that run synthesis gave 2,802 cells and 24,200 µm², and the routed block held 27,200 µm² of cells at 45 % of its core. The worst setup path within the ref domain, gain_high[0] to divisor[14], has 3.37 ns of slack at the slow corner. The flow took 8.2 minutes on one thread and 8.2 CPU-minutes, beside a logic bench. On the RTL before the searches counted at vpre_hi, synthesis gave 2,616 cells and 22,900 µm², the routed block held 25,600 µm² of cells at 45 % of its core, and the run took 10.7 minutes on one thread and 10.6 CPU-minutes for flow/run.sh, children included, on a host that ran other simulations beside it. On the RTL before the near state, with 2,573 cells and 22,700 µm² after synthesis, the flow took 15.3 minutes on one thread and 13.4 CPU-minutes for flow/run.sh on a host that ran four ngspice jobs and a second flow beside it. Global routing took 206 CPU-seconds, 166 of them in pin access, and detailed routing 450, of which its first three iterations took 136, 124 and 112 with 732, 205 and 160 violations. An equivalent trial on a less busy host, with the pin access skipped through DETAILED_ROUTE_ARGS and the IR drop report kept, took 11.8 CPU-minutes and gave the same figures. On two threads (NUM_CORES=2) the same flow took 9.7 minutes and 13.7 CPU-minutes on the same busy host, with the same figures, so the flow keeps one thread. Before the padding and the reuse of pin access, the flow took 26.3 CPU-minutes on two threads.
