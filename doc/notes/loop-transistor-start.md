# Loop bench: start of the transistor run

The transistor run closes the controller around the whole `pll_core` for eleven references, and it starts next to lock instead of from reset. Nothing is written over the register bus. `benches/loop/core_preset.sv` pulses the controller's asynchronous reset for 1 ps, releases the reset synchroniser, and sets the registers and state through hierarchical references before the first reference edge.

| preset | value |
|---|---|
| registers | enabled, manual, TDC mode, band and fine code from the DCO fit, gain scale from the fit |
| loop filter | integrator and output at the fine code |
| sequencer | divider state with its wait count at 0 |
| target | the phase 2 boundary nearest to 4 LSB behind the word of the second reference |

The deck holds band and fine at their preset levels until 0.1 ns, starts the ring at 0.2 ns, releases the divider at 0.5 ns and keeps the bias enabled from the operating point.

## Placing the ring against the reference

The first reference comes at 5 ns and only times the second. ngspice stops at 25 ns and measures the first ref_clock rise and the ring's period over eight phase 2 cycles from 9 ns. It then alters the reference source's delay while the source is low, so that the second ref_clock edge falls 2.8 LSB after a phase 2 rise. The sampler decides about 1.2 LSB after ref_clock, so it finds the ring 4 LSB past the phase 2 boundary, halfway between the detector's readings of 3 and 4 LSB (e = 7 and 9). The first reference period is therefore longer or shorter than 25 ns by up to half a DCO period, and every later period is 25 ns.

The divider's count at the second reference depends on the ring's start, so the preset takes the target's count bits from the word captured there. The sequencer, started in its divider state, closes the loop itself at the third reference. The filter therefore first acts on the error of the second reference and moves the fine code at the fourth.

## What the run checks

| figure | meaning | pass |
|---|---|---|
| `core_start_error` | the detector's e at the placed reference | 7 or 9 in magnitude |
| `core_steps_checked`, `core_count_errors` | the detector's phase step at each reference against the waveform's, within 1.5 LSB | at least 10, and 0 |
| `core_sign_ok` | the first move of the fine code opposes the error it acted on | 1 |
| `core_response_ok` | the slope of the waveform's phase step per reference against the fine code over that step (the mean of the codes logged at its start and at the reference before), from the placed reference on, within half and twice the fit's 16 × gain / 40 MHz LSB a code; the codes must span at least 2 | 1 |

The last check is the one that shows the DCO's tuning sign, because the filter moves the code the same way whichever way the ring responds. The code over a step is the mean of two logged codes because the logic moves fine just after a reference and the DAC then takes most of a reference to settle.

## Results

Each column is one transistor run of the loop bench (schematic), started with the DCO fits of the last CI run: band 7 and code 145 at tt, band 3 and code 195 at ss_hot, band 15 and code 128 at ff_cold. Four to five other runs shared the eight cores.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ring period at the preset code (ps) | 1549.0 | 1551.7 | 1559.5 |
| ring frequency above the fit (%) | 0.87 | 0.70 | 0.19 |
| delay from the reference source to ref_clock (ps) | 432.4 | 526.7 | 371.0 |
| waveform phase at the placed ref_clock edge (LSB) | 2.77 | 2.92 | 2.74 |
| start error (e) | 9 | 9 | 7 |
| steps checked, count errors | 10, 0 | 10, 0 | 10, 0 |
| first error, first correction (codes) | 9, −4 | 9, −5 | 7, −3 |
| phase step before and after the correction (LSB) | 2.21, 0.74 | 1.91, 0.77 | 0.32, −0.13 |
| time points | 11058 | 8668 | 12533 |
| CPU (s) | 1421 | 1141 | 1456 |

The ring ran faster than the fits predict at every corner, so its phase kept moving away from the target over the first references until the loop's correction turned it. The detector read 4 LSB at tt and ss_hot and 3 LSB at ff_cold, so the sampler decided at least 1.23 LSB after ref_clock at tt and at most 1.26 LSB after it at ff_cold.

## Run time

Each run costs about 105 CPU s before its operating point, almost all of it in ngspice's netlist front end, and then 0.11 to 0.12 CPU s a time point. That is 3.8 to 5.0 CPU s for each simulated nanosecond, and it puts tt and ff_cold over the 1100 CPU s planned for this run. The rate depends on what else the machine runs: an earlier tt run with one time point more took 2079 CPU s while all eight cores were busy. The run holds no reference it does not check: the first one is also the start of the first checked step, and the run ends 14.5 ns after the eleventh, once the logic has captured its word.

With `.options bypass=1` a 60 ns slice of the tt run took 305 CPU s (3.3 CPU s a nanosecond after the setup, against 4.9 in the whole tt run above) with the same number of time points. Its phase 2 edges, however, drifted 28 ps from those of the run without it within the 60 ns, a frequency shift of 0.07%, while two runs without it that differed only in the sampler's tap 6 delay stayed within 2.6 ps of each other over 270 ns. The bench therefore does not use it.

## Problems met on the way

- The first response check compared the phase step just before the first correction with the step at the last reference. In the sign-off run of `.ci/run` at ss_hot the ring drifted late at the lock code of the fit, the first move took fine from 196 to 191 and the integrator then climbed to 198, so the last step (−0.69 LSB) was less negative than the one before the move (−0.79 LSB) although the ring had followed every code: the check failed on the proportional term's decay, not on the ring. The check now fits the phase step against the code over each step. On the logs of that run it gives 0.122, 0.086 and 0.141 LSB a code at tt, ss_hot and ff_cold against 0.132, 0.097 and 0.150 from the fits (ratios 0.92, 0.89 and 0.94), so all three pass; regressed on the code logged at the step's start alone it gives ratios of 0.68, 0.77 and 0.85.

- d_cosim drives zero on every output at the operating point, and its first values arrive 1 ps into the transient. The DAC would have started from code 0, which kicks nbias for about 0.4 µs (Fine DAC: code steps kicked nbias). The deck now holds band and fine at their preset levels through a behavioural source until 0.1 ns, when the logic already drives the same levels.
- A reset that fell at time zero raced the flops' `always` blocks in Icarus, so it was missed and the filter's output stayed unknown (a testbench of `core_top` on its own showed fine = x). The pulse now falls at 0.1 ps.
- Timing the reference from a separate short run before the long one would have cost another 105 CPU s of netlist setup, as much as 20 to 28 ns of simulation. The run times its own reference through `stop`, `alter` and `resume`.
