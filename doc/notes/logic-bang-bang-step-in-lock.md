# Logic: a 0.5 MHz DCO step lost bang-bang lock

In bang-bang mode the filter sees only the phase 2 flop, so it pulls the phase back only while it stays within half a DCO period (8 LSB) of the lock point. Beyond that the flop reads the wrong sign and the loop slips a cycle. In lock the filter runs at the in-lock gains, and the first return rule brought the acquisition gains back after two references with |e| > 8, the phase 4 LSB off (design review DR-44). A 0.5 MHz step of the DCO at tt took 24 to 30 references to carry the phase 4 LSB off, and the acquisition gains then let it run on past 8 LSB before they stopped it. Lock fell and loss of lock was set in every run (logic bench, case `lock_frequency_step_bang_bang_0p5mhz` and the same step of −0.5 MHz, seeds 122, 131, 132 and 133, Python DCO on the tt table), with the in-lock bang-bang gains at 21/14 eighths and again at 44/32. With seed 122, steps of 0.20 to 0.45 MHz held, the phase peaking at 4.2 to 7.7 LSB.

The return threshold is now |e| > 4, the phase more than 2 LSB off, in both modes and in the RTL and the model alike. With the bang-bang in-lock gains at their reset values of 24/52 eighths, the same step held lock in all seven runs (seeds 122, 131, 132 and 133, both signs), the phase peaking at 6.6 to 7.2 LSB and the acquisition gains coming back 12 to 16 references after the step. With 44/32 it also held, peaking at 6.7 to 7.1 LSB. The threshold stays above the count-only word's e = −3 at the lock point, so a count-only bang-bang loop still runs at its in-lock gains. A threshold of |e| > 2 peaked lower (6.2 to 7.0 LSB with 21/14) but would read every count-only reference as large.

In TDC mode the 1.5 MHz step and the 5 ns step of the reference's phase held lock with both thresholds, the acquisition gains coming back after 6 and 3 references with the new one, and `locked_10k_noise` stayed at the in-lock gains throughout.
