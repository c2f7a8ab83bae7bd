# Loop: in-lock gains

The in-lock gains were chosen with `make in-lock-gains GAIN_RUNS=folder` on the lock points and ring noise that the `model` bench measured at tt, ss_hot and ff_cold (`signoff sim signoff/pll.toml model --corner CORNER` on this branch, schematic block benches). For each register pair the loop is linearised where it runs in lock, at every corner and at 0.8, 1 and 1.2 times the calibrated gain, with the DAC's measured step, and the jitter at tt comes from the time-domain run with the measured noise (2¹⁷ references, seed 640). All figures are from the model.

| register | reset value, eighths | acquisition unit |
|---|---|---|
| `tdc_proportional_lock` | 24 | half of the acquisition 6 |
| `tdc_integral_lock` | 15 | 0.31 of the acquisition 6 |
| `bang_proportional_lock` | 44 | 0.69 of the acquisition 8 |
| `bang_integral_lock` | 32 | a quarter of the acquisition 16 |

## TDC mode

105 pairs peak at most 1.5 dB at every corner and gain factor. Every one of them lets the loop fall back to the TDC's linear 2 per LSB at tt, so the jitter at tt stays above 42 ps against the 15 ps of `jitter_tdc`. The ten of lowest linearised jitter, run in the time domain at tt:

| kp_lock | ki_lock | rj at tt, run (ps) | rj at tt, linearised (ps) | bw at tt (MHz) | worst peaking (dB) | detector gain at tt |
|---|---|---|---|---|---|---|
| 24 | 15 | 42.15 | 43.72 | 0.47 | 1.46 | 2.07 |
| 24 | 14 | 43.19 | 44.97 | 0.46 | 1.26 | 2.06 |
| 26 | 11 | 44.43 | 45.86 | 0.48 | 1.47 | 2.05 |
| 24 | 13 | 44.65 | 46.25 | 0.45 | 1.18 | 2.05 |
| 28 | 8 | 45.64 | 47.31 | 0.50 | 1.48 | 2.03 |
| 26 | 10 | 45.77 | 47.27 | 0.47 | 1.18 | 2.04 |
| 24 | 12 | 46.01 | 47.56 | 0.44 | 1.10 | 2.03 |
| 36 | 1 | 46.06 | 46.61 | 0.64 | 0.34 | 2.01 |
| 22 | 14 | 46.08 | 48.20 | 0.42 | 1.43 | 2.03 |
| 32 | 4 | 47.40 | 48.18 | 0.56 | 1.50 | 2.02 |

The chosen pair in lock at each corner (bandwidth, peaking, detector gain):

| corner | 0.8 K | K | 1.2 K |
|---|---|---|---|
| tt | 0.36 MHz, 1.32 dB, 2.01/LSB | 0.47 MHz, 1.10 dB, 2.07/LSB | 0.79 MHz, 0.78 dB, 2.74/LSB |
| ss_hot | 0.40 MHz, 1.23 dB, 2.20/LSB | 1.90 MHz, 0.53 dB, 5.75/LSB | 3.33 MHz, 1.46 dB, 7.25/LSB |
| ff_cold | 0.39 MHz, 1.25 dB, 2.00/LSB | 0.49 MHz, 1.05 dB, 2.04/LSB | 0.71 MHz, 0.83 dB, 2.34/LSB |

Pairs on the two-level side of the threshold keep the jitter low but peak far more with the DAC's lag. Run at tt on the same inputs, 48/48 (the acquisition gains) gave 12.67 ps and 10.3 dB of worst peaking, 44/32 gave 15.8 ps and 9.3 dB, 40/32 gave 16.9 ps and 8.4 dB, and 32/16 gave 32.0 ps and 5.1 dB. With this DCO no pair meets both `jitter_tdc` and `loop_peaking_in_lock_tdc`.

## Bang-bang mode

No pair peaks at most 1.5 dB at every corner and gain factor. The pairs of least worst peaking (2.9 dB for 36/2) leave the flop's gain near 0.1 per LSB at tt, a loop of some tens of kHz and over 100 ps of jitter. The study therefore ran every stable pair at tt and ranks those within 80% of the 25 ps of `jitter_bb` by their worst peaking:

| kp_lock | ki_lock | rj at tt, run (ps) | rj at tt, linearised (ps) | bw at tt (MHz) | worst peaking (dB) | detector gain at tt |
|---|---|---|---|---|---|---|
| 44 | 32 | 18.83 | 11.18 | 4.50 | 9.29 | 6.96 |
| 48 | 28 | 19.45 | 11.65 | 4.62 | 9.93 | 6.68 |
| 48 | 30 | 18.15 | 11.56 | 4.64 | 9.98 | 6.73 |
| 48 | 32 | 16.43 | 11.49 | 4.66 | 10.03 | 6.77 |
| 52 | 26 | 19.29 | 12.07 | 4.73 | 10.53 | 6.44 |
| 52 | 28 | 17.65 | 12.00 | 4.75 | 10.58 | 6.48 |
| 52 | 30 | 16.09 | 11.94 | 4.76 | 10.63 | 6.52 |
| 52 | 32 | 15.21 | 11.88 | 4.78 | 10.67 | 6.55 |
| 56 | 24 | 19.58 | 12.55 | 4.82 | 11.05 | 6.19 |
| 56 | 26 | 17.14 | 12.48 | 4.84 | 11.10 | 6.23 |

The chosen pair in lock at each corner:

| corner | 0.8 K | K | 1.2 K |
|---|---|---|---|
| tt | 3.86 MHz, 2.70 dB, 6.99/LSB | 4.50 MHz, 5.64 dB, 6.96/LSB | 4.73 MHz, 7.21 dB, 6.32/LSB |
| ss_hot | 4.40 MHz, 5.89 dB, 8.54/LSB | 4.68 MHz, 8.04 dB, 7.64/LSB | 4.81 MHz, 9.29 dB, 6.72/LSB |
| ff_cold | 4.09 MHz, 3.18 dB, 6.91/LSB | 4.69 MHz, 6.22 dB, 6.81/LSB | 4.89 MHz, 7.68 dB, 6.12/LSB |

## What follows

With these registers the `model` bench at tt meets `loop_peaking_in_lock_tdc` (1.10 dB) and misses `jitter_tdc` (42.15 ps), and meets `jitter_bb` (18.83 ps) and misses `loop_peaking_in_lock_bb` (5.64 dB at tt, up to 9.3 dB over the corners and gain factors). The cause is the DCO's noise, mostly the bias lines' flicker (L(1 MHz) of −97.8 to −99.3 dBc/Hz): a loop narrow enough to peak little lets the phase spread over several LSB, and a loop wide enough to hold it within an LSB runs at 6 to 9 per LSB, where the DAC's lag peaks. The gains are to be chosen again once the ring's fixed current comes from the filtered mirror and the DAC's time constant meets 5 ns (design review DR-45), since both move this trade.
