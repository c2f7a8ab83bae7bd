# Loop bench run time

The whole `pll_core` on transistors (about 1,500 devices with the ring, bank, DAC, bias, 16 loaded buffers, sampler and dividers) runs at about 3.4 to 3.9 CPU seconds for each nanosecond at tt, on one ngspice thread with KLU and a 25 ps largest step (a 20 ns slice with the ring running, schematic). The 4 µs that a 24 LSB step needs to settle and then show 40 locked references would take about four hours, far over the 30 minutes a corner that CI allows (DR-11). Sign-off therefore uses the two-run form, and `make loop-full` keeps the whole settling run on transistors as a target of its own. It has not been run to the end yet. Every run of the whole core also spends about 105 CPU s in ngspice's netlist front end before its operating point, and the whole core then took 3.8 to 5.0 CPU s a nanosecond with half the machine's cores busy, and 7.3 at tt with all of them busy (Loop bench: start of the transistor run).

Four changes brought the two runs within reach:

- Every deck saves only the vectors it writes (`.save`). Without it the transistor run held every node's waveform and grew past 1.7 GB.
- ngspice lowers TRTOL to 1 when XSPICE devices are present, which multiplies the time points of the transistor run. The decks set `xtrtol=7`, the usual SPICE value, which took a reference period with the ring running from about four minutes to about two on a loaded machine.
- The largest step is 200 ps, so the idle parts of a reference period, before the ring starts and between reference edges in the settling run, cost little.
- In the settling run the behavioural DCO moves its outputs only in windows around each reference edge (the phases from 0.9 ns before it to 0.4 ns after, tap 10 from 2 ns before to 2.3 ns after, the count from 0.3 ns before to 2.3 ns after). The transistor sampler sees every edge that it samples, and the simulator no longer follows 32 ring edges a DCO period. Its phase error is then measured from the edge times the behavioural DCO writes, against the transistor ref_clock.

ngspice can reject a time step after Icarus has already run ahead, and Icarus cannot go back, so it prints a time reversal. The bench accepts reversals up to one largest step (200 ps) and fails above it, because the logic samples its inputs on ref_clock, 25 ns apart, and the behavioural DCO times its edges from its own clock.

## CI time

`.ci/run` on a clean clone with an empty HOME took 105 minutes on eight cores, 102 of them in `signoff run`, which runs the `dco`, `divider` and `loop` benches at three corners at once (89 minutes before the `divider` bench was added). The CPU times are in the README's results. The `loop` bench at each corner takes 78 to 117 CPU minutes on the loaded machine, most of it the ten transistor references, `dco` takes 46 to 96 and `divider` 11 to 21 (run alone), against the 25 minutes of CI that the architecture plans. The transistor references of the loop bench set the wall time, because each is one ngspice thread.

The transistor run then spent 23 of its 35 references on reset, register writes, ring start and a phase read. It now starts next to lock with its registers preset and its reference timed against the running ring, and holds 11 references (269.5 ns). Run alone at each corner with the fits of that CI run, it took 1421 CPU s at tt, 1141 at ss_hot and 1456 at ff_cold (schematic), against 2564 to 3837 before. tt and ff_cold are still over the 1100 CPU s a corner that the plan sets for it.

## Solver settings

Only the settling run skips devices whose terminals have not moved (`.options bypass=1`). Its DCO is behavioural, so bypass reaches only the sampler, which idles between its windows. On a 30-reference slice at tt it took 27% less CPU than the same deck without it, and every logged code and count agreed except one count capture at the ring's first reference, where the count still races the capture. The transistor run evaluates every device, because bypass moved its ring's period by 0.04 to 0.07% (Loop bench: start of the transistor run).

The transistor run was also tried with looser solver settings on the first 60 ns of the tt deck (the placement and the first reference and a half). Runs that shared the machine with four others are compared by their counts only.

| settings | Newton iterations | time points (rejected) | CPU (s) | ring period at placement (ps) |
|---|---|---|---|---|
| trap, reltol 1e-3, trtol 7 (in use) | 15757 | 3369 (941) | 306 | 1563.4 |
| the same with bypass | 15825 | 3380 (955) | 264 | 1562.8 |
| reltol 2e-3 | 12769 | 2491 (709) | shared | 1568.1 |
| trtol 15 | 12509 | 2392 (656) | 259 | 1567.8 |
| abstol 1e-10, vntol 1e-5 | 15389 | 3375 (946) | shared | 1563.4 |
| gear, second order | not finished after nine minutes, stopped | | shared | |

Loosening reltol or trtol saves about a fifth of the iterations but moves the ring's period by 0.3%, which is about six fine codes of the DCO's gain, so the fit and the run would both be that far off the converged answer. The current tolerances are kept, and the transistor run stays the longest single run of CI.
