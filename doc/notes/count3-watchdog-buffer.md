# count3: buffer for the reference watchdog

count3 leaves `pll_core` to clock the logic's reference watchdog (design review DR-26), a few kit flops clocked by count[3] beside the logic. The watchdog as built clocks 19 flops on count3. Until the logic is placed, its load is estimated as four sky130_fd_sc_hd__dfrtp_1 flops (the kit's SPICE cells, D held low and reset released), the other 15 clock pins at 1.79 fF each (the kit's typical liberty) and 200 µm of met1/met2 wire at about 0.2 fF/µm, which with those pins is 67 fF. The same estimate sits in `pll_core` and in the `divider` and `count` benches, which instance `div16` on its own.

## Cause

With four flop pins and 40 fF of wire straight on count3, `signoff sim signoff/pll.toml divider --corner ss_hot` (schematic) gave the following at 640 MHz.

| figure | count3 loaded directly | before the load |
|---|---|---|
| count[5:0] settled after the tap 0 edge, row `count_settle` (at most 0.977 ns) | 1.21 ns | 0.914 ns |
| counts out of sequence or read wrong at 1.1 ns, row `count_sequence` | 9 | 0 |
| errors at 1400 MHz, row `count_rate` | 0 | 0 |

count3 is the q of the last TSPC ripple stage. It already carries 16 fF of route and count flop pins and the carry gates of count[5:4], and that estimate adds about 47 fF more. count3 then settled 0.3 ns later, past the tap 10 capture. The "before" column is from the sign-off run of `.ci/run` on commit 194cb45.

## Fix

A sky130_fd_sc_hd__clkbuf_1 beside the counter now takes count3 (net `count3_local` inside `pll_core`) and drives the watchdog's wire and pins through the `count3` port. The counter sees only the buffer's input. The watchdog's clock lags count3 by the buffer's delay, which does not matter to a count of count3 periods.

| 640 MHz, `signoff sim signoff/pll.toml divider`, schematic, with 40 fF of wire and pins beyond the buffer | tt | ss_hot |
|---|---|---|
| count[3:0] settled after the tap 0 edge | 0.705 ns | 0.923 ns |
| count[5:4] settled after the tap 0 edge | 0.681 ns | 0.893 ns |
| counts out of sequence or read wrong | 0 | 0 |
| errors at 1400 MHz | 0 | 0 |

In the `power` bench the buffer belongs to the dividers' group. The four flops stand for the logic, so their own supply current is printed as `watchdog_load_mw` and left out of the total.

The 67 fF estimate was raised from 40 fF after the runs above, when the watchdog's flops were counted. The counter sees only the buffer's input, so its settling does not move with it, and the sign-off runs measure it again. If the logic's watchdog ends up further than about 200 µm from the counter, you can size the buffer up without loading the counter further.
