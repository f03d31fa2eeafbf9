Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, and again in a second reading of the plan against the specification. Each finding below gives the failing case, its severity, the fix that was taken and the test or run that covers it. A finding whose test needs a part that is not built yet says "open" and names the part that will cover it, and that part stands on the pending list (signoff/pending).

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
     - Open. The control logic and its bench around the model cover it (logic bench with a live proportional path, and a short transistor run in the calibration state).
   * - DR-02
     - A 2 µs reference gap while locked leaves locked high, and the count window across the gap restarts the band search, so relock takes 7.4 µs.
     - Breaks relock and the lock flag
     - locked is the lock state AND NOT hold, and hold enters a relock state that keeps band and trim.
     - Open. Logic-bench relock cases and the model's relock time cover it.
   * - DR-03
     - A 64-cycle count of fb's rising edges measures the gain to ± 26 %, so the trimmed crossover reaches 1.9 or 4.5 MHz.
     - Breaks bandwidth
     - Both fb edges are counted over 96-cycle windows, the trim target is scaled by the secant-to-slope ratio, and the search ends on the nearer band.
     - Open. Logic-bench gain cases and the model's bandwidth at every corner with the RTL's trim cover it.
   * - DR-04
     - At ss and 125 °C the reset pulse, skew, leakage and a switched-source cp_int add up to 91 to 107 ps of static phase error.
     - Breaks static phase error at ss
     - cp_int is current steering with its idle branch held at vi by a unity-gain buffer, and up and down match to 2 % at the actual vi.
     - pump bench rows integral_charge (net cp_int charge a cycle at vi = vmid and vmid ± 0.3 V, at most 0.3 fC) and pump_dead_zone (no dead zone down to 10 ps), and static_phase_error on the transistor loop. The charge row is not met yet (0.74 fC at worst) and stands on the pending list.
   * - DR-05
     - A sourcing cp_prop puts a right-half-plane pole in the loop.
     - Breaks lock
     - cp_prop sinks on up, so vp falls when vi rises.
     - pump bench sign case (10 up-only pulses raise vi and lower vp), the own check agaris.bench.pump_sign, and the fault that makes cp_prop source on up.
   * - DR-06
     - Calibrated cold and heated while locked, the ring slows about 9 % and vi runs out of range.
     - Breaks holding lock over temperature
     - The ring's tail line has a compensating temperature coefficient, and the search ends on the nearer band.
     - Open. The ring's drift at fixed codes is measured on the schematic (see the datasheet), and the model's temperature-ramp case comes with the model.
   * - DR-07
     - The extracted ring runs at 0.45 to 0.8 of the schematic, so a union sized to 1.09 GHz tops out near 0.96 GHz at ss.
     - Breaks the band rows and bandwidth after layout
     - The schematic union with wire loads reaches 1.25 GHz at ss, and the trim DAC has 6 bits.
     - vco bench rows band_union_top (at least 1.25 GHz) and band_union_bottom (at most 0.68 GHz) at every corner. The extracted view comes with the layout.
   * - DR-08
     - nbias straight from the beta multiplier gives L(1 MHz) of -84 to -78 dBc/Hz from bias alone.
     - Breaks jitter
     - RC filter on the tail line (200 kΩ, 20 pF) with a start bypass.
     - bias_noise bench and its row bias_phase_noise at tt: the bias path's L(1 MHz) from .noise and the ring's simulated sensitivity, at most -100 dBc/Hz. The model adds bias as a listed jitter source.
   * - DR-09
     - Lock declared 32 cycles after lock_win falls leaves up to 188 ps of error after the flag.
     - Breaks cold start and relock as defined
     - 64 cycles with lock_win low and two 32-cycle counts of exactly 32.
     - Open. Model cold start and relock with forced trims and static offsets cover it.
   * - DR-10
     - The loop has about 460 devices and the monitor bench as first written needs 810 transients, which costs the 30-minute CI aim.
     - Costs CI time
     - A monitor decision is two comparator clocks with the filter preset, and each bench prints its wall time.
     - .ci/run prints wall time per bench and corner. The monitor bench's unit case compares one decision with the 16-sample majority at 44, 47, 53 and 56 %.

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
     - Open. Cold-start cases at 750 MHz on fast-corner curves and at 1.0 GHz on extracted slow-corner curves come with the logic and the model.
   * - R2-2
     - Lock counts sampled on fb's rising edge change just as ref samples them, so a 32-cycle window reads 31, 32 or 33 in perfect lock.
     - Delays or prevents lock declaration
     - The lock windows are counted on fb's falling edge, and the divider's fb duty keeps that edge clear of ref's rising edge.
     - The divider bench prints fb's duty (50 % for 6 and 8, 57 % for 7, the falling edge at least three d cycles from the rising edge). The logic case with jitter across the sampling instant is open and comes with the logic.
   * - R2-3
     - A reference gap during the gain count leaves a trim from a wrong count, and the loop still locks.
     - Breaks bandwidth silently
     - A hold before calibration has finished restarts the band search, and relock needs valid codes (control logic description).
     - Open. A logic case with a gap in each calibration state comes with the logic.
   * - R2-4
     - No bench starts the transistor bias from off, so a beta multiplier that stays off or starts slowly passes every row.
     - Breaks cold start
     - The bias bench starts the bias from zero supply at tt, ss and ff and prints whether it started and how long it took.
     - bias_start bench rows bias_starts and bias_settles at every corner. The model's plant with the measured frequency against time is open and comes with the model.
   * - R2-5
     - With the tail filter in circuit during the search, a band step droops the tail line and the ring needs 4 µs to recover, which biases the gain count by about 12 %.
     - Breaks bandwidth
     - bias_fast stays asserted until the gain measurement ends (control logic description).
     - benches/band_step.sp on transistors: a band step from code 7 to 8 droops the tail line by 1.76 mV and the ring settles to 0.5 % in 6.8 ns with the filter in circuit, because the band switches sit on the tail drains and add no gate charge to the line. The case does not hold for this ring, and the rule is kept in the logic description.
