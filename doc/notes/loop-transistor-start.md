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

The first reference comes 30 ns after the ring's start, once vring's overshoot has mostly decayed (note "Ring on vring: the start's overshoot"), and only times the second. ngspice stops 20 ns later and measures the first ref_clock rise and the ring's period over eight phase 2 cycles from 4 ns after that reference. It also reads the sampler's code for the first reference 5 ns after its ref_clock edge and phase 2's phase at that edge. The code puts the ring within one LSB at the sampler's decision, so together they give the decision instant after ref_clock to within one LSB, and the run takes the middle of that LSB (`core_probe_offset_lsb`). It then alters the reference source's delay while the source is low, so that the sampler decides 4 LSB past the phase 2 boundary at the second reference, halfway between the detector's readings of 3 and 4 LSB (e = 7 and 9). The decision lands within half an LSB of that, plus the ring's drift over one reference. The first reference period is therefore longer or shorter than 25 ns by up to half a DCO period, and every later period is 25 ns. A first code with more than one boundary stops the run.

The decision instant is not taken from the settling run. On the whole core the buffered phases run at 45 to 46% duty, and the sampler decides about 0.9 LSB later against phase 2's rise than on the settling run's behavioural phases (note "Loop transistor run: the placed reference read 5 LSB at ss_hot").

The divider's count at the second reference depends on the ring's start, so the preset takes the target's count bits from the word captured there. The sequencer, started in its divider state, closes the loop itself at the third reference. The filter therefore first acts on the error of the second reference and moves the fine code at the fourth.

## What the run checks

| figure | meaning | pass |
|---|---|---|
| `core_start_error` | the detector's e at the placed reference | 7 or 9 in magnitude |
| `core_sampling_offset_lsb` | the sampler's decision instant after ref_clock, held by the most references, against phase 2's rise | printed, with the spread of the offsets that all of them hold |
| `core_steps_checked`, `core_count_errors` | the detector's phase step at each reference against the waveform's, within 1.5 LSB | at least 10, and 0 |
| `core_sign_ok` | the first move of the fine code opposes the error it acted on | 1 |
| `core_response_ok` | the slope of the waveform's phase step per reference against the fine code over that step (the mean of the codes logged at its start and at the reference before), from the placed reference on, within half and twice the fit's 16 × gain / 40 MHz LSB a code; the codes must span at least 2 | 1 |

The last check is the one that shows the DCO's tuning sign, because the filter moves the code the same way whichever way the ring responds. The code over a step is the mean of two logged codes because the logic moves fine just after a reference and the DAC then takes most of a reference to settle.

## Results

Each column is the transistor run of one loop bench run on commit c8f62a3 (`signoff sim signoff/pll.toml loop --corner CORNER`, schematic), one corner at a time, while other work shared the eight cores.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, preset code, gain scale | 6, 178, 69 | 3, 131, 67 | 12, 148, 55 |
| ring period at the preset code (ps) | 1567.0 | 1575.3 | 1564.4 |
| ring frequency against the fit (%) | −0.30 | −0.80 | −0.14 |
| delay from the reference source to ref_clock (ps) | 431.0 | 527.6 | 369.6 |
| first code's boundary, decision estimated from it (LSB after ref_clock) | 10, 2.16 | 7, 1.86 | 10, 2.15 |
| decision over the run, `core_sampling_offset_lsb` (spread) | 1.94 (0.09) | 2.25 (0.21) | 1.80 (0.20) |
| settling run's `sampling_offset_lsb` | 1.08 | 1.32 | 0.87 |
| waveform phase at the placed ref_clock edge (LSB) | 1.99 | 2.18 | 1.86 |
| start error (e) | 7 | 9 | 7 |
| steps checked, count errors | 10, 0 | 10, 0 | 10, 0 |
| first error, first correction (codes) | 7, −3 | 9, −4 | 7, −3 |
| response against the fit (LSB a code) | 0.121, 0.119 | 0.118, 0.122 | 0.138, 0.149 |
| vring departure (mV) | 0.32 | 0.40 | 0.26 |
| time points | 12129 | 9046 | 14721 |
| CPU (s) | 961 | 668 | 1248 |

Every reference of each run agreed with its decision instant. The estimate from the first reference was 0.22 LSB above the run's decision instant at tt, 0.39 LSB below it at ss_hot and 0.35 LSB above it at ff_cold, within the half LSB it allows, and the decision at the placed reference fell 3.93, 4.43 and 3.66 LSB past the phase 2 boundary.

## Run time

Each run costs about 105 CPU s before its operating point, almost all of it in ngspice's netlist front end. The runs above then took 0.06 to 0.08 CPU s a time point, or 2.3 to 4.2 CPU s for each of the 294.5 simulated nanoseconds, and ff_cold went over the 1100 CPU s planned for this run. Earlier runs took 0.11 to 0.12 CPU s a time point. The rate depends on what else the machine runs: an earlier tt run with one time point more took 2079 CPU s while all eight cores were busy. The run holds no reference it does not check: the first one is also the start of the first checked step, and the run ends 14.5 ns after the eleventh, once the logic has captured its word.

With `.options bypass=1` a 60 ns slice of the tt run took 305 CPU s (3.3 CPU s a nanosecond after the setup, against 4.9 in a whole tt run of that time) with the same number of time points. Its phase 2 edges, however, drifted 28 ps from those of the run without it within the 60 ns, a frequency shift of 0.07%, while two runs without it that differed only in the sampler's tap 6 delay stayed within 2.6 ps of each other over 270 ns. The bench therefore does not use it.

## Problems met on the way

- The first response check compared the phase step just before the first correction with the step at the last reference. In the sign-off run of `.ci/run` at ss_hot the ring drifted late at the lock code of the fit, the first move took fine from 196 to 191 and the integrator then climbed to 198, so the last step (−0.69 LSB) was less negative than the one before the move (−0.79 LSB) although the ring had followed every code: the check failed on the proportional term's decay, not on the ring. The check now fits the phase step against the code over each step. On the logs of that run it gives 0.122, 0.086 and 0.141 LSB a code at tt, ss_hot and ff_cold against 0.132, 0.097 and 0.150 from the fits (ratios 0.92, 0.89 and 0.94), so all three pass; regressed on the code logged at the step's start alone it gives ratios of 0.68, 0.77 and 0.85.

- The placement first took the sampler's decision instant from the settling runs, as 1.2 LSB after ref_clock. On the whole core the sampler decides about 0.9 LSB later against phase 2's rise, and at ss_hot the placed reference read e = 11 (note "Loop transistor run: the placed reference read 5 LSB at ss_hot"). The run now takes the instant from its own first reference.
- d_cosim drives zero on every output at the operating point, and its first values arrive 1 ps into the transient. The DAC would have started from code 0, which kicks nbias for about 0.4 µs (Fine DAC: code steps kicked nbias). The deck now holds band and fine at their preset levels through a behavioural source until 0.1 ns, when the logic already drives the same levels.
- A reset that fell at time zero raced the flops' `always` blocks in Icarus, so it was missed and the filter's output stayed unknown (a testbench of `core_top` on its own showed fine = x). The pulse now falls at 0.1 ps.
- Timing the reference from a separate short run before the long one would have cost another 105 CPU s of netlist setup, as much as 20 to 28 ns of simulation. The run times its own reference through `stop`, `alter` and `resume`.
