# Loop: in-lock gains

The in-lock gains are chosen with `make in-lock-gains GAIN_RUNS=folder` on the lock points and DCO noise that the `model` bench measured at tt, ss_hot and ff_cold (`signoff sim signoff/pll.toml model --corner CORNER`, schematic blocks). For each register pair the loop is linearised where it runs in lock, at every corner and at 0.8, 1 and 1.2 times the calibrated gain, with the DAC's measured step, and the jitter at tt comes from the time-domain run with the measured noise (2¹⁷ references, seed 640), with the acquisition gains brought back beyond 2 LSB. All figures are from the model.

## On the ring on vring

With the ring, its bank and the DAC's output diodes on vring, the fixed current from the filtered mirror and the doubled DAC, the DCO's L(1 MHz) is −101.6 to −103.1 dBc/Hz with its 1/f³ corner at 0.2 to 0.6 MHz (`signoff sim signoff/pll.toml model` at each corner on commit 6236324, schematic). The study now starts at a sixth of the acquisition gains (Kp from 8, Ki from 4 eighths). Pairs that peak at most 1.5 dB at every corner and gain factor and keep the jitter at tt within 90% of the row exist in both modes, so the pair of least jitter among them is taken. In lock both detectors read the sign of a phase within an LSB, so both modes end on the same registers and the same figures.

| register | reset value, eighths | against the acquisition reset value |
|---|---|---|
| `tdc_proportional_lock` | 16 | 1/3 of 6 |
| `tdc_integral_lock` | 24 | 1/2 of 6 |
| `bang_proportional_lock` | 16 | 1/4 of 8 |
| `bang_integral_lock` | 24 | 3/16 of 16 |

Eight TDC pairs and four bang-bang pairs peak at most 1.5 dB everywhere. The four of least jitter in TDC mode:

| kp_lock | ki_lock | rj at tt, run (ps) | rj at tt, linearised (ps) | bw at tt (MHz) | worst peaking (dB) | detector gain at tt |
|---|---|---|---|---|---|---|
| 16 | 24 | 6.85 | 7.22 | 3.17 | 1.48 | 10.78 |
| 16 | 20 | 7.12 | 7.32 | 3.10 | 1.27 | 10.63 |
| 16 | 16 | 7.71 | 7.49 | 2.99 | 1.04 | 10.38 |
| 16 | 12 | 10.84 | 7.84 | 2.78 | 0.76 | 9.89 |

The chosen pair in lock at each corner (bandwidth, peaking, detector gain):

| corner | 0.8 K | K | 1.2 K |
|---|---|---|---|
| tt | 2.65 MHz, 1.09 dB, 11.78/LSB | 3.17 MHz, 1.20 dB, 10.78/LSB | 3.43 MHz, 1.48 dB, 9.63/LSB |
| ss_hot | 2.32 MHz, 1.12 dB, 11.95/LSB | 2.84 MHz, 1.11 dB, 11.00/LSB | 3.13 MHz, 1.23 dB, 9.90/LSB |
| ff_cold | 2.32 MHz, 1.11 dB, 10.77/LSB | 2.87 MHz, 1.08 dB, 9.97/LSB | 3.15 MHz, 1.17 dB, 8.92/LSB |

The worst peaking, 1.48 dB at 1.2 times the gain at tt, leaves little room, while the rows judge the calibrated gain. The in-lock bandwidth of about 3 MHz is still above the 1 MHz that the loop's bandwidth in lock is meant to reach, which comes with the band plan.

## On the ring on vdda

The choice below was made on the first-cut ring, whose bias lines' flicker set its noise.

With this DCO no pair meets both the random-jitter row and the in-lock peaking row of its mode. The jitter rows are the specification's, so the study keeps only the pairs whose jitter at tt stays within 90% of the row, and of those takes the one of least worst peaking. A pair that also peaks at most 1.5 dB everywhere would be taken for the least jitter instead.

| register | reset value, eighths | against the acquisition reset value |
|---|---|---|
| `tdc_proportional_lock` | 36 | 3/4 of 6 |
| `tdc_integral_lock` | 48 | equal to 6 |
| `bang_proportional_lock` | 24 | 3/8 of 8 |
| `bang_integral_lock` | 52 | about 2/5 of 16 |

### TDC mode

Kp from 24 to 48 and Ki from 8 to 48 eighths, in steps of 4. Three pairs peak at most 1.5 dB at every corner and gain factor, and every one of them lets the loop fall back to the TDC's linear 2 per LSB at tt, with over 40 ps of jitter against the 15 ps of `jitter_tdc`. Eight pairs keep the jitter within 13.5 ps:

| kp_lock | ki_lock | rj at tt, run (ps) | rj at tt, linearised (ps) | bw at tt (MHz) | worst peaking (dB) | detector gain at tt |
|---|---|---|---|---|---|---|
| 36 | 48 | 13.24 | 10.19 | 4.20 | 7.83 | 7.64 |
| 40 | 44 | 13.16 | 10.52 | 4.41 | 8.71 | 7.40 |
| 40 | 48 | 12.53 | 10.43 | 4.43 | 8.79 | 7.46 |
| 44 | 44 | 13.00 | 10.84 | 4.59 | 9.54 | 7.18 |
| 44 | 48 | 12.42 | 10.77 | 4.60 | 9.61 | 7.23 |
| 48 | 40 | 13.23 | 11.29 | 4.70 | 10.19 | 6.89 |
| 48 | 44 | 12.91 | 11.23 | 4.72 | 10.26 | 6.93 |
| 48 | 48 | 12.67 | 11.18 | 4.73 | 10.31 | 6.97 |

The chosen pair in lock at each corner (bandwidth, peaking, detector gain):

| corner | 0.8 K | K | 1.2 K |
|---|---|---|---|
| tt | 3.49 MHz, 2.00 dB, 7.59/LSB | 4.20 MHz, 4.43 dB, 7.64/LSB | 4.47 MHz, 5.88 dB, 7.01/LSB |
| ss_hot | 4.07 MHz, 4.43 dB, 9.22/LSB | 4.43 MHz, 6.54 dB, 8.45/LSB | 4.60 MHz, 7.83 dB, 7.53/LSB |
| ff_cold | 3.84 MHz, 2.69 dB, 7.80/LSB | 4.45 MHz, 5.20 dB, 7.63/LSB | 4.67 MHz, 6.51 dB, 6.88/LSB |

### Bang-bang mode

Kp from 16 to 64 and Ki from 8 to 64 eighths, in steps of 4. No pair peaks at most 1.5 dB at every corner and gain factor. The ten of least worst peaking among the 103 within 22.5 ps:

| kp_lock | ki_lock | rj at tt, run (ps) | rj at tt, linearised (ps) | bw at tt (MHz) | worst peaking (dB) | detector gain at tt |
|---|---|---|---|---|---|---|
| 24 | 52 | 19.63 | 10.66 | 2.77 | 4.14 | 7.31 |
| 24 | 56 | 17.97 | 10.39 | 2.87 | 4.27 | 7.49 |
| 24 | 60 | 16.44 | 10.19 | 2.94 | 4.40 | 7.64 |
| 24 | 64 | 15.39 | 10.04 | 3.00 | 4.51 | 7.76 |
| 28 | 44 | 20.72 | 10.56 | 3.31 | 5.31 | 7.37 |
| 28 | 48 | 17.94 | 10.29 | 3.40 | 5.43 | 7.56 |
| 28 | 52 | 15.90 | 10.09 | 3.47 | 5.55 | 7.72 |
| 28 | 56 | 14.35 | 9.93 | 3.52 | 5.65 | 7.84 |
| 28 | 60 | 13.54 | 9.81 | 3.57 | 5.74 | 7.94 |
| 28 | 64 | 12.86 | 9.72 | 3.60 | 5.83 | 8.02 |

The chosen pair in lock at each corner:

| corner | 0.8 K | K | 1.2 K |
|---|---|---|---|
| tt | 1.18 MHz, 2.10 dB, 4.87/LSB | 2.77 MHz, 1.70 dB, 7.31/LSB | 3.47 MHz, 2.48 dB, 7.48/LSB |
| ss_hot | 2.58 MHz, 1.73 dB, 8.51/LSB | 3.49 MHz, 2.82 dB, 9.03/LSB | 3.89 MHz, 4.14 dB, 8.60/LSB |
| ff_cold | 1.28 MHz, 2.01 dB, 4.86/LSB | 3.20 MHz, 1.89 dB, 7.68/LSB | 3.78 MHz, 3.03 dB, 7.62/LSB |

### Earlier choices

| in-lock registers, TDC and bang-bang | return threshold | TDC at tt | bang-bang at tt | worst peaking, TDC / bang-bang |
|---|---|---|---|---|
| 16/5 and 21/14 (Kp/3, about Ki/9) | 4 LSB | 78.0 ps, 0.86 dB | 106.6 ps, 8.11 dB | 0.86 / 8.46 dB (bench, K only) |
| 24/15 and 44/32 (peaking first) | 4 LSB | 42.15 ps | 18.83 ps | 1.46 / 9.29 dB |
| 36/48 and 24/52 (jitter first) | 2 LSB | 13.24 ps | 19.63 ps | 7.83 / 4.14 dB |

### Why those attempts fell short

On the first-cut ring no pair met both rows of its mode. The cause was the DCO's noise, mostly the bias lines' flicker (L(1 MHz) of −97.8 to −99.3 dBc/Hz): a loop narrow enough to peak little let the phase spread over several LSB, and a loop wide enough to hold it within an LSB ran at 7 to 9 per LSB, where the z⁻³ delay and the DAC's lag peak. The filtered fixed mirror, the regulator and the faster DAC removed that cause.
