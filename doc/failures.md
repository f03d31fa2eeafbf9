# Design failures

Each entry gives what was seen, its cause and the fix. Entries are in the order they were met.

## Behavioural loop

**Detector flops never left reset.** The first behavioural loop stopped at time zero with "too many iteration passes" on the reset net. The flops' set pins were tied to the logic-one net, so set and reset fought through the AND gate with no delay at the operating point. The set pins now go to a pull-down.

**Loop ran away from lock.** The phase error grew from 2 ns to a cycle slip within five reference cycles. The feedback phase subtracted the ring's phase deviation, so a faster ring moved the feedback edge later and the loop had positive feedback. The deviation is now added, and the loop settles from 2 ns with a 265 ps overshoot.
