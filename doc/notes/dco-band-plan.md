# DCO band plan

The oscillator is eight `dco_cell` stages in a ring with the last stage crossed, so it gives 16 phases. Each stage is a pair of inverters (pfet_01v8 10 µm, nfet_01v8_lvt 5 µm) with a cross-coupled keeper at a quarter of their width, fed from two rails that are shared by both halves. The top rail is a pfet_01v8 64 µm by 0.5 µm that mirrors bias_p eight times, in parallel with an always-on pfet of 8 µm. The bottom rail is the same on the n side (32 µm on bias_n, 4 µm always on). The always-on devices carry most of the current, so the starving is light and the fine span stays near 15% of f. A `band_bank` on every stage switches 1, 2, 4 and 8 unit pairs of 4.2 fF cap_mim_m3_1 across the two outputs.

All figures below are from the schematic, with junction areas and the wire estimates of the cells, every phase loaded with 54 fF and every tap with 3 fF. The bias comes from a bench current of 64 µA + code × 0.25 µA into the two interface diodes, which stands in for `fine_dac`.

## Phase mapping

Stage s takes ring<s> and ring<s+8> and drives ring<s+1> (out_p) and ring<s+9> (out_n), with indices modulo 16, so ring<k> rises k/16 of a period after ring0. The `phase_buffer` is non-inverting on both outputs, so phase<k> and the tap follow ring<k>. In every run of `benches/dco_ring.sp` phase1 rose between 0.0615 and 0.0625 of a period after phase0, and phase8 half a period after it.

## Stage delay

`benches/stage_delay.sp` drives one stage through a shaping stage and loads it with the next stage, the band bank at band 0, two loaded buffers and the start-hold devices, at code 255.

| corner | delay (ps) | 1/(16 × delay) (MHz) |
|---|---|---|
| ss_hot | 76.4 | 818 |
| tt | 57.4 | 1090 |
| ff_cold | 43.9 | 1423 |

The ring runs about 2% slower than the stage bench predicts, because the real waveforms are softer than the bench's shaped input.

## Corner ratios

These are ring frequencies from `benches/dco_ring.sp` divided by the tt figure at the same band and code.

| point | ss_hot | ff_cold |
|---|---|---|
| band 0, code 255 | 0.783 | 1.267 |
| band 15, code 0 | 0.748 | 1.386 |

## Range at the corners

From `benches/dco_ring.sp` (schematic), in MHz.

| corner | band 0, code 0 | band 0, code 255 | band 15, code 0 | band 15, code 255 |
|---|---|---|---|---|
| tt | 911.1 | 1023.3 | 379.7 | 454.9 |
| ss_hot | 722.0 | 801.6 | 284.1 | 332.4 |
| ff_cold | 1147.0 | 1296.7 | 526.3 | 643.6 |

The top of the range misses its targets. At ss_hot the ring reaches 801.6 MHz against the 830 MHz needed, and at tt it reaches 1023 MHz rather than about 1300 MHz. The bottom of the range meets its limits at every corner.

## Bands at tt

From `benches/dco_ring.sp` at tt (schematic). The step is from a band's code 0 to the next band's code 0, and the overlap is the intersection of the two bands' intervals as a share of the lower-numbered band's span.

| band | code 0 (MHz) | code 255 (MHz) | span (MHz) | span (% of f) | step (MHz) | step (% of f) | span / step | overlap (%) |
|---|---|---|---|---|---|---|---|---|
| 0 | 911.1 | 1023.3 | 112.2 | 12.3 | 57.9 | 6.4 | 1.94 | 47 |
| 1 | 853.2 | 964.4 | 111.2 | 13.0 | 64.0 | 7.5 | 1.74 | 41 |
| 2 | 789.2 | 898.4 | 109.2 | 13.8 | 47.6 | 6.0 | 2.29 | 55 |
| 3 | 741.6 | 848.9 | 107.3 | 14.5 | 62.2 | 8.4 | 1.72 | 39 |
| 4 | 679.4 | 782.9 | 103.5 | 15.2 | 37.4 | 5.5 | 2.77 | 62 |
| 5 | 642.1 | 743.2 | 101.1 | 15.7 | 41.2 | 6.4 | 2.46 | 56 |
| 6 | 600.9 | 699.1 | 98.3 | 16.4 | 30.3 | 5.0 | 3.24 | 67 |
| 7 | 570.6 | 666.3 | 95.7 | 16.8 | 44.7 | 7.8 | 2.14 | 49 |
| 8 | 525.8 | 617.1 | 91.3 | 17.4 | 23.7 | 4.5 | 3.85 | 71 |
| 9 | 502.1 | 591.0 | 88.9 | 17.7 | 27.0 | 5.4 | 3.30 | 67 |
| 10 | 475.1 | 561.6 | 86.4 | 18.2 | 19.7 | 4.1 | 4.39 | 75 |
| 11 | 455.5 | 539.6 | 84.2 | 18.5 | 26.8 | 5.9 | 3.14 | 65 |
| 12 | 428.6 | 510.1 | 81.4 | 19.0 | 16.2 | 3.8 | 5.03 | 78 |
| 13 | 412.4 | 491.8 | 79.3 | 19.2 | 19.1 | 4.6 | 4.16 | 73 |
| 14 | 393.4 | 470.5 | 77.2 | 19.6 | 13.7 | 3.5 | 5.64 | 80 |
| 15 | 379.7 | 454.9 | 75.2 | 19.8 | | | | |

Every span is at least 1.72 times the step to the next band, and every pair overlaps by at least 39% at tt. The odd steps (1 to 2, 3 to 4, 7 to 8) are larger because the off-state capacitance of the bank does not scale exactly with the bit weight. At ss_hot and ff_cold only bands 0 and 15 were run, so the overlap there has not been measured. Band 0 spans 11.0% of f at ss_hot, and 640 MHz falls in bands 6 and 7 at tt (39 MHz above code 0 of band 6).

The tuning curve compresses towards code 255. At code 128 the ring runs at 980.5 MHz in band 0, 630.2 MHz in band 7 and 427.0 MHz in band 15 (tt), so the lower half of the code range gives about 1.6 times the frequency change of the upper half. Near 640 MHz in band 7 the mean gain is 0.375 MHz a code, 0.47 MHz a code below code 128 and 0.28 MHz a code above it.

## Bias lines

The ring loads bias_p with 1.98 pF and bias_n with 1.04 pF, including 20 fF of wire estimate on each (small-signal at 10 MHz, ring held, tt, schematic). The figures at ss_hot and ff_cold are within 2% of these. At code 255 the interface diode sets bias_p to 0.35 V at tt and 0.34 V at ss_hot, which is the headroom left for the DAC's current sinks.

## Plate voltages

The off plates of the bank are held at vdda/2 through 147 kΩ xhigh_po resistors from a divider inside each bank. The worst voltage between any two terminals of a device in the first bank, with the ring running at ff_cold and 1.89 V, is 1.87 V over the last 10 ns of `benches/dco_ring.sp` (schematic, band 0 at codes 0 and 255, band 5 at code 255 and band 10 at code 0), below the 1.95 V limit. The plates then stay above 0.07 V.

During the first few nanoseconds after `start` rises the limit is exceeded, because the hold parks every ring node at a rail and the plates start up to 0.9 V away from their running level. The worst figure over the whole run is 2.46 V at ff_cold and 2.43 V at tt, with the plates briefly at -0.23 V. The plates settle with the 5 ns time constant of the pull resistors and the 8-unit capacitors.

## Power

At tt in band 7, code 128 (630.2 MHz), the ring with the bench's interface diodes draws 3.47 mW from vdda, and the 16 loaded phase buffers draw 3.24 mW from vddd (`benches/dco_ring.sp`, schematic). The DAC and bias generator are not included.

## Run time

One 30 ns transient of `benches/dco_ring.sp` takes 58 to 117 s of CPU on one thread, about 75 s at tt.

## On vring

The ring, its bank and the DAC's output diodes now run on vring (1.49 to 1.50 V). Each stage's top rail is a tuning pfet_01v8_lvt of 96 µm by 0.5 µm on bias_p, from the DAC, in parallel with a fixed pfet_01v8_lvt of 48 µm on bias_pf, from the filtered mirror `ring_bias`. The bottom rail is the same on the n side (nfet_01v8 48 µm on bias_n, 24 µm on bias_nf). The inverters are pfet_01v8 14 µm and nfet_01v8_lvt 7 µm at minimum length, which at ss_hot on 1.49 V still reach 830 MHz. The bank's off plates follow vring/2.

Every band at codes 0 and 255, from the `dco` bench of the sign-off run of `.ci/run` on commit 27300ab (schematic):

| corner | band 0, code 255 (MHz) | band 15, code 0 (MHz) | least overlap of adjacent bands | CPU (s) |
|---|---|---|---|---|
| tt | 907.6 | 381.2 | 55.8% | 709 |
| ss_hot | 788.0 | 316.3 | 41.2% | 565 |
| ff_cold | 1105.7 | 512.8 | 62.3% | 935 |

The CPU figures are from the run on commit 6743ec8, whose DCO decks are the same. The band bank's start-up stress is 1.84 V at ff_cold, below the 1.95 V rating, and 1.52 V in steady running (`make block-bench BENCH=dco_ring CORNER=ff_cold`, schematic, commit c1c1d40), since every node now swings within vring.

The split between the tuning and the fixed part was found in three tries, each a `dco` bench run (note "DCO: the fine span on vring").
