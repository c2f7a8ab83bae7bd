# Power bench

The `power` bench (`benches/power.py`) gives the supply power of `pll_core` at 640 MHz with every output loaded, on transistors. It first runs the DCO fit of the loop bench to find the band and lock code at the corner. It then runs `pll_core` once at those codes, with the phases loaded by 50 fF each and clk320 and clk160 by 200 fF each. The band and fine inputs and bias_enable come through kit inverters, ring_start is released at 0.5 ns and divider_reset_n at 1 ns, and ref has 300 ps edges through 100 Ω from 8 ns on.

The mean current of every supply is taken over one whole reference period, from the first ref edge (8.15 ns) to the next. The bench fails if phase0, clk320 or clk160 has not risen before that edge, if the DCO is more than 1% from 640 MHz over the window, or if the outputs do not run at half and a quarter of the DCO.

## Block groups

The bench reads `spice/pll_core.spice` when it runs and moves the supply pins of each instance onto a rail of its group, each fed by its own source at the supply voltage. Every instance must fall in exactly one group, so a block added to `pll_core` stops the bench until it is given a group. Wire capacitors keep their nets, so their charge is counted in the group that drives them. Anything still on `pll_core`'s own vdda and vddd pins is printed as `unassigned_mw` and must stay within 1% of the total.

| group | instances | figure |
|---|---|---|
| ring, DAC and bias | xbias, xdac, xring | `ring_dac_bias_mw` |
| phase buffers and taps, with the phase loads | xbuffer0 to xbuffer15 | `buffers_mw` |
| counter, output dividers and their buffers, with the clk320 and clk160 loads and the count3 wire | xdiv16, xdiv2, xdiv4, xout320, xout160, xcount3_buffer | `dividers_mw` |
| sampler with its ref tree | xsampler | `sampler_mw` |
| the logic's watchdog flops, an estimate left out of the total | xwatchdog0 to xwatchdog3 | `watchdog_load_mw` |

## Results

The figures below are from `signoff sim signoff/pll.toml power --corner tt` on the schematic, with the count3 buffer and the watchdog estimate in `pll_core` (note "count3: buffer for the reference watchdog") and the DCO fit choosing band 7 and code 145. The logic and the ring regulator are not part of this bench.

| figure | value | budget in the architecture |
|---|---|---|
| `ring_dac_bias_mw` | 3.684 | 10 |
| `buffers_mw` | 4.144 | 8 |
| `dividers_mw` | 0.683 | 3 |
| `sampler_mw` | 0.219 | 1 |
| `watchdog_load_mw`, not in the total | 0.003 | |
| `unassigned_mw` | 0.000 | |
| `total_mw` (vdda 3.684, vddd 5.046) | 8.730 | 35 (limit) |
| `f_dco_mhz` over the window | 639.16 | |
| `f_clk320_mhz`, `f_clk160_mhz` | 319.62, 159.75 | |

## Operating point with probes in series

The first form of the bench fed each group's rail from the shared supply through a 0 V source, so that the supply sources gave the total directly. Its operating point failed every way that ngspice tries (dynamic and true gmin stepping, source stepping and the transient operating point), and after about six minutes ngspice gave up with "Transient op failed, timestep too small". The same deck converged with the tap 6 retiming flop of the sampler clocked from tap 10 instead, and `pll_core` without the probes converged with dynamic gmin stepping. Tap 6 is high while the ring is held, so that flop's StrongARM stage is likely in evaluation with one input device off and one internal node held only by leakage. `rshunt=1e12` did not help, and a `.nodeset` on the flop's latch nodes let the operating point converge only after about three minutes.

Each rail now has its own source to ground, and the deck converges with dynamic gmin stepping as `pll_core` itself does.

## Run time

In the run above the bench took 199 CPU seconds at tt (DCO fit 118, `pll_core` 81), within its budget of 300, on two cores shared with other simulations. An earlier run took 724 (the fit 516, seven DCO points of about 70 CPU seconds each, and `pll_core` 208 for 34 ns), and the sign-off run of `.ci/run` on commit 194cb45, with every bench running at once, took 390. The CPU time follows the load on the machine, so the bench can still exceed its budget in CI.
