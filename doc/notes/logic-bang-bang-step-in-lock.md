# Logic: a 0.5 MHz DCO step loses bang-bang lock

In bang-bang mode the filter sees only the phase 2 flop, so it pulls the phase back only while it stays within half a DCO period (8 LSB) of the lock point. Beyond that the flop reads the wrong sign and the loop slips a cycle. In lock the filter runs at the in-lock gains, and design review DR-44 brings the acquisition gains back after two references with |e| > 8. A 0.5 MHz step of the DCO at tt takes 24 to 26 references to carry the phase 4 LSB off, and the acquisition gains then let it run on past 8 LSB before they stop it. Lock fell and loss of lock was set in every run (logic bench, case `lock_frequency_step_bang_bang_0p5mhz` and the same step of −0.5 MHz, seeds 122, 131 and 132, Python DCO on the tt table, in-lock gains at their reset values).

Smaller steps hold. With seed 122, steps of 0.20 to 0.45 MHz kept lock, with the phase peaking at 4.2 to 7.7 LSB. Two changes made the 0.5 MHz step hold in scratch runs of the same case, neither of which is in the RTL:

| change | largest phase offset after the step |
|---|---|
| acquisition gains kept in lock (in-lock gains written as 8 times the acquisition gains) | 5.6 LSB |
| return threshold lowered to \|e\| > 4 (2 LSB) in both modes | 7.2 LSB, and `locked_10k_noise` still ran at the in-lock gains throughout |

In TDC mode the 1.5 MHz step and the 5 ns step of the reference's phase held lock in every run (the case's own seed, and seeds 122, 131 and 132 with both signs), the acquisition gains coming back after 10 and 3 references.

The return rule stays at 4 LSB in both modes, as the model has it, so the case fails and is listed. A lower threshold in bang-bang mode, or in-lock bang-bang gains that give up less of the pull-in, must be chosen on the model and changed in the model and the RTL together.
