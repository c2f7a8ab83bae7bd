# Loop settling run: a lost edge of the behavioural DCO

At ff_cold the settling run of the loop bench in the last CI run (behavioural DCO, schematic sampler) matched the model reference by reference for its first 30 references and then sat locked one LSB below the target, as the mid-rise quantizer should. At 5.24 µs the count read 41 where the DCO's own count was 55, the filter kicked the code to 107, and from 5.52 µs phase 0 stayed low in every sampled code (fe00, fc02, f806 and on). The last 40 references, which judge lock, held the kick and 20 invalid codes, and the run logged 2715 time reversals between ngspice and Icarus. The loop was not at fault.

## Cause

The behavioural DCO and counter ran in the Icarus image beside the controller, and their phases, taps and count reached the transistor sampler as d_cosim output events. d_cosim hands each output change to ngspice once. When ngspice then rejects the step that carried the change, it rolls its event queue back and the change is lost, while Icarus, which cannot go back, never sends it again. The DCO moved its outputs only in windows around each reference edge, so ngspice kept the stale level of that output, and the sampler read it, for as long as Icarus reported no further change of it.

## Fix

The behavioural DCO and counter now run in ngspice itself (`benches/loop/behavioural_dco.spice`). A 1 nF capacitor integrates a current equal to the DCO frequency, so its voltage is the DCO phase in cycles. The fine code reaches the current source through dac_bridges, and the phases, taps and count bits are smooth functions of that phase. ngspice restores the capacitor's state exactly when it rejects a step, so no edge of the DCO can be lost. Only the fine code and the ring start still cross d_cosim, and both change on ref_clock edges.

The outputs still move only near each reference edge. The phases and count are gated by smooth time windows (phases from 0.3 ns before the edge to 0.7 ns after, the count from 0.4 ns before to 3.3 ns after), which set no breakpoints, so ngspice takes its largest step of 600 ps between edges. That step is shorter than any tap or phase pulse, so no pulse can fall between two time points.

A tap window fixed in time cuts tap pulses at any point of the DCO cycle. With such a window the ff_cold run stalled in four runs, at reference 127 or 147, each time just after a runt on tap 6 (1.0 V and 1.8 V) clocked a retiming flop. ngspice then rejected every step above about 50 ps for some 60 ns (three references), while every saved node stayed still. The tap window now opens and closes 0.2 cycle into the DCO cycle, where both taps are low, so every tap pulse the retiming flops see is whole. Each edge of the window is the first such point after a nominal time (2.3 ns before and 2.1 ns after the reference edge), found from the DCO phase that a tracking node holds from that time on.

The bench now checks every reference against the DCO before it judges the loop. For each line of `reference.log` it takes the DCO's phase from the waveform at the sampling instant and requires the following:

| Field | Must agree with | Tolerance |
|---|---|---|
| code | the level of each phase | bits whose phase has an edge within 1 LSB of the instant are free |
| count_early, count_late | the count at the next tap 6 or tap 10 edge | 2 LSB about the retiming race |
| phase word (valid codes) | the LSB the DCO is in | 1 LSB |
| fine | the fine code at the DCO's current source | exact |
| ring_start (`controls.log`) | the ring start at the DCO | exact |

The sampling instant is the offset after ref_clock at which the most valid codes name exactly the LSB the DCO is in, so a fault in a few references cannot move it. Counts are checked from the first reference whose tap window saw the ring running. A mismatch ends the run with a BenchError that begins "tool fault:", and the figure `settle_state_mismatches` gives their number.

## Results

The settling run was first run alone through `run_settle` at each corner with the DCO fits of the sign-off run of `.ci/run` on commit 97ae019 (schematic sampler, behavioural DCO, 150 references after the loop closes, 172 in all). The machine was shared with other runs, so the CPU seconds vary with its load. The time points do not.

| Corner | band, lock code, gain scale | CPU (s) | Time points | Reversals | State mismatches | Sampling offset (LSB) | Locked | Phase error max (LSB) | Frequency error (ppm) | model_err_pct |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7, 145, 62 | 999 | 20446 | 0 | 0 | 1.10 | 1 | 1.084 | 12.3 | 0.6 |
| ss_hot | 3, 195, 86 | 843 | 18991 | 0 | 0 | 1.40 | 1 | 1.066 | 10.6 | 0.9 |
| ff_cold | 15, 128, 54 | 1583 | 24503 | 0 | 0 | 0.90 | 1 | 1.071 | 27.6 | 1.3 |

The same tt run took 1337 s and the ff_cold run 1789 s while the machine carried about twice as many runs as it has cores. Over the three corners the settling run takes 57 of the 130 CPU minutes that the plan gives the `loop` bench, and ff_cold alone 26. ff_cold needs more Newton iterations a time point than tt (7.4 against 5.5 in the first microsecond of the run). In that microsecond a tap window fixed in time cost ff_cold 10% more iterations than the one that follows the DCO cycle, and `rshunt` or a larger `itl4` did not reduce them.

The whole `loop` bench was then run at each corner with `signoff sim` (`--corner tt`, `ss_hot` and `ff_cold`, the three side by side on eight cores, schematic), with its own DCO fits:

| Corner | band, lock code | settling run CPU (s) | State mismatches | Sampling offset (LSB) | Locked | Phase error max (LSB) | Frequency error (ppm) | model_err_pct |
|---|---|---|---|---|---|---|---|---|
| tt | 7, 147 | 733 | 0 of 172 | 1.04 | 1 | 1.132 | 5.8 | 1.1 |
| ss_hot | 3, 196 | 695 | 0 of 172 | 1.31 | 1 | 1.025 | 40.9 | 1.3 |
| ff_cold | 15, 130 | 1096 | 0 of 172 | 0.90 | 1 | 1.035 | 10.9 | 1.3 |

With the DCO's edges no longer passing through d_cosim, `model_err_pct` at tt fell from 13.3 (sign-off run on commit 97ae019) to 1.1.

