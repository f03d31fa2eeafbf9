# Control logic

The control logic, agaris_ctrl, is SystemVerilog on sky130_fd_sc_hd and runs on the reference clock. It is not built yet, and it stands on the pending list. This page holds the rules that its design and its bench must keep, so that the RTL is written against them.

## Sequence

The sequencer starts the bias with bias_fast asserted, runs a binary band search with vi preset to vmid, steps to the nearer of the two bracketing bands, measures the band's gain with vi preset to vpre_lo and then vpre_hi, sets the pump trim, closes the loop and declares lock. The sequencer's cal_hold keeps the detector in reset from bias start until the loop is closed, so the proportional pump cannot pull the ring while it is being counted.

| State | Outputs | Leaves when |
|---|---|---|
| bias start | bias_en, bias_fast, cal_hold | 32 reference cycles |
| band search | bias_fast, cal_hold, preset to vmid | four steps of 8 settling and 16 counting cycles |
| nearer band | bias_fast, cal_hold | 24 cycles |
| gain | bias_fast, cal_hold, preset to vpre_lo then vpre_hi | two windows of 8 + 96 cycles |
| trim and close | trim written, cal_hold released | loop closed |
| lock detect | | 64 cycles with lock_win low and two 32-cycle counts of exactly 32 |
| locked | locked | loss of lock or hold |
| relock | band and trim kept | lock declared, or 160 cycles |

## Rules

- bias_fast stays asserted until the gain measurement ends. The tail-line filter recovers with a 4 µs time constant, and a band step lasts 0.38 µs, so a filter that is already in circuit during the search would carry a band change's droop into the gain count and bias the trim.
- The feedback counters that decide lock are sampled on the falling edge of fb. In lock the rising edges of fb and ref coincide, so a count taken on fb's rising edge would change at the instant ref samples it and read 31, 32 or 33 in perfect lock. The divider's fb duty keeps the falling edge clear of ref's rising edge.
- At an end band code the search sets cal_fail only if the target lies outside that band's tuning range less 4 %. An end band whose tuning still holds the target is kept, because coverage to the union's edge includes the band's ± 15 % of tuning and its centre can read high at vi = vmid.
- A reference-loss hold that occurs before calibration has finished sends the sequencer back to the band search when the reference returns. The relock state is entered only with a valid band and trim, because counts taken across a gap are wrong and a trim from them was never calculated.
- A target that no band reaches ends the search with cal_fail set, and locked stays low.
- A write of div_sel restarts the sequence.

## Bench cases the rules need

| Case | Shows |
|---|---|
| Cold start at 750 MHz with the fast-corner tuning curves, and at 1.0 GHz with the extracted slow-corner curves | an end band whose tuning holds the target locks without cal_fail |
| Jitter of ± 100 ps on fb against ref across the sampling instant | lock is declared within the cold-start budget in perfect lock |
| A 2 µs reference gap in each calibration state | the sequencer restarts the search, and locked never rises on an uncalculated trim |
| A band step on the transistor ring with bias_fast high and low | the ring settles within the 8 cycles allowed after a band change only with the filter bypassed |
