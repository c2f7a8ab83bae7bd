# Band bank bit steps

The `bank` bench measures the on-to-off capacitance step of each bit of one `band_bank`, so that the bit weights can be judged at every corner in seconds rather than through the band overlap of the `dco` bench. It runs five instances of the bank in one deck: one with every bit off and one with each bit alone on. Each bit's band input is driven through a kit inverter from vddd, as the logic drives it, and vdda and vssa sit at the corner's supply.

## Measurement

Each instance is driven from two AC sources of 0.5 V in opposite phase, one on out_p and one on out_n, both around a common level of half the supply. This is the balanced drive the ring gives the bank, and the common level is the mean of the ring's outputs. The MIM capacitors block DC, so the plates stay at vmid (vdda/2) whatever that level is.

The capacitance between the outputs is half the difference of the two sources' imaginary currents divided by ω, at 1 V differential. A capacitance from each output to ground therefore counts as the two in series, and twice the differential figure is the load on each ring node. A bit's step is the capacitance with that bit alone on, less the capacitance with every bit off. `weight_err_pct` is the largest |step_k / (2^k × step_0) − 1| over bits 1 to 3.

The single AC point is at 640 MHz, the lock frequency. The 147 kΩ plate pulls are only a few times the reactance of the plates there, so the off state depends on frequency and the figure must be taken where the ring runs. Each switch's on-resistance (1.0 kΩ for bit 3 at tt) gives a time constant of about 17 ps with its bit's capacitors. It lowers every step by about 0.5% at 640 MHz, the same share for every bit, so it does not bias the weights. At tt the figure moves with the frequency as follows.

| frequency | off (fF) | bit 0 (fF) | bit 1 (fF) | bit 2 (fF) | bit 3 (fF) | weight error (%) |
|---|---|---|---|---|---|---|
| 400 MHz | 4.52 | 1.45 | 3.61 | 7.85 | 16.22 | 39.4 |
| 640 MHz | 4.06 | 1.63 | 3.73 | 7.90 | 16.20 | 24.4 |
| 1 GHz | 3.86 | 1.68 | 3.73 | 7.84 | 16.05 | 19.8 |
| 1.3 GHz | 3.81 | 1.66 | 3.68 | 7.74 | 15.88 | 19.6 |

At 640 MHz the bank loads each ring node with 8.1 fF with every bit off and 67 fF with every bit on, the same figures as the small-signal run recorded for the final schematic in the note "Band bank: off-state capacitance".

## Limit

The row `bank_weights` allows 5%. Bit 3 switches on at the band 7 to 8 edge while bits 0 to 2 switch off, so errors of x on bits 1 to 3 change that step by up to 14x of a band step. With bands about 6% of f apart and a fine span of about 15% of f, the nominal overlap is 60%, and it stays at the 30% target of the architecture's Budgets for x up to 5.4%.

## Results

From `signoff sim signoff/pll.toml bank` at each corner (schematic).

| corner | off (fF) | bit 0 (fF) | bit 1 (fF) | bit 2 (fF) | bit 3 (fF) | weight error (%) |
|---|---|---|---|---|---|---|
| tt | 4.057 | 1.628 | 3.726 | 7.897 | 16.196 | 24.38 |
| ss_hot | 4.311 | 1.923 | 4.532 | 9.730 | 20.059 | 30.36 |
| ff_cold | 3.880 | 1.140 | 2.784 | 6.038 | 12.476 | 36.84 |

The bank misses the row at every corner. Its bits are weighted by unit count, and bit 0 loses the largest share of its step to the off state, which does not scale with the bit. Every higher bit is therefore heavy against bit 0 (at tt by 14%, 21% and 24% for bits 1, 2 and 3). The band step from band 7 to band 8 is then 2.95 fF against 1.63 fF from band 0 to band 1, which is the large odd step seen in the band plan. The row stays on the pending list until the ring's second cut weights the bits by their measured step.

The bench takes under one CPU second a corner (`bench_cpu_s` reads 1), about 2 s of wall time with `signoff sim`.

## Planted fault

`tests/faults/band_weight.patch` gives bit 3 four unit capacitors on each side, with the switch width and plate wire estimate of bit 2. The patch was applied in a copy of the project, the netlist was made again with xschem, and the bench was run at each corner with `signoff sim`.

| corner | bit 2 (fF) | bit 3 (fF) | weight error (%) |
|---|---|---|---|
| tt | 7.897 | 7.897 | 39.36 |
| ss_hot | 9.730 | 9.730 | 36.77 |
| ff_cold | 6.038 | 6.038 | 33.78 |

The faulted bank fails the row at every corner, but so does the real one, so the `faults` check cannot count it as caught. At ff_cold the fault even reads lower than the real bank, because it turns bit 3's error from +37% to −34%. The fault is on the pending list until the real bank passes, and it should then read near 50%. Note that `signoff run --only faults` first runs every row of the configuration without the fault, every bench at every corner. It was started once and stopped after three minutes, so the fault has not yet been judged by the `faults` check itself. In a whole sign-off run the check reuses the rows already run, and the fault adds three short runs of this bench.
