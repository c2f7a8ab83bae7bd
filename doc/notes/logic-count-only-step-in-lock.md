# Logic: a DCO step in bang-bang lock with every code invalid

With every code invalid, the decoder hands `lock_detect` the count-only word, whose e is −3 anywhere within 8 LSB of the lock point, while the filter reads the phase 2 flop alone. The rule of two references with |e| > 4 therefore sees a DCO step only once the phase is 8 LSB off, where the flop already reads the wrong sign and the loop slips a cycle. `lock_detect` now also brings back the acquisition gains in bang-bang mode at a reference with an invalid code once the phase 2 flop has read one level for 12 or more references in a row (`RUN_REFS`). The in-lock gains return by the lock-window rule as before, and the model's `LockDetect` carries the same rule.

Every figure below is from the model. The logic bench runs the RTL against the Python DCO on the tt tuning table with 0.2 LSB of sampler noise, and the loop model is the sampled model of the logic's arithmetic.

## Steps of 0.5 MHz in lock

Each case starts cold, either in automatic mode with bits 4 and 12 stuck high and 6 and 14 stuck low, so that every code is invalid and the loop falls back to bang-bang mode (count only), or in forced bang-bang mode with valid codes. The DCO's gain is scaled about the lock code 256 references before the step, with the gain scale left as calibration set it. A case passes only if lock holds. The columns give the references from the step to the acquisition gains and the largest phase from the lock point, "slip" where the loop slipped a cycle and lost lock.

| case | gain | without the run rule | with the run rule |
|---|---|---|---|
| count only, +0.5 MHz | 0.8 | 47, slip | 11, slip |
| count only, −0.5 MHz | 0.8 | 46, slip | 13, slip |
| count only, +0.5 MHz | 1.0 | 48, slip | 13, 6.97 LSB |
| count only, −0.5 MHz | 1.0 | 49, slip | 13, 7.19 LSB |
| count only, +0.5 MHz | 1.2 | 48, slip | 13, 5.63 LSB |
| count only, −0.5 MHz | 1.2 | 50, slip | 12, 5.23 LSB |
| forced bang-bang, +0.5 MHz | 0.8 | 13, slip | 13, slip |
| forced bang-bang, −0.5 MHz | 0.8 | 14, slip | 14, slip |
| forced bang-bang, +0.5 MHz | 1.2 | 15, 5.83 LSB | 15, 5.83 LSB |
| forced bang-bang, −0.5 MHz | 1.2 | 13, 5.60 LSB | 13, 5.60 LSB |

The column without the rule is the logic bench on 897b40e, except the two count-only cases at 1.0, which are the cases of d904de4 run with the lock detector of 5197630. The column with the rule is the logic bench on d904de4 (`lock_frequency_step_*`). Valid codes are unchanged, because the rule does not apply to them.

## Steps at 0.8 times the gain

At 0.8 times the calibrated gain the step slips in both modes, although the acquisition gains come back 11 to 14 references after it. The bang-bang acquisition gains cannot hold it. In the loop model with no noise, the acquisition gains in use throughout and the step placed at 16 points of the limit cycle, the phase peaks at 6.75 to 19.9 LSB and slips at 2 of the 16 at 0.8 times the gain, against 4.47 to 5.96 LSB at 1.0 and 3.32 to 4.12 LSB at 1.2. Starting from the in-lock gains, all 16 slip at 0.8 with either rule. With an acquisition Ki of 24 in place of 16, the count-only loop holds all 16 at 0.8 (6.13 to 7.41 LSB), but that changes the acquisition loop and is a choice for the gain registers, not for this rule (loop model on d904de4). The four cases at 0.8 stay listed as misses.

## Cost in a quiet lock

The run cannot tell a step from the loop's own wander. In 10 000 references of count-only lock with sampler noise, the flop held one level for up to 18 references (`locked_10k_noise_count_only`, the cases of d904de4 with the lock detector of 5197630), and with the rule the acquisition gains were in use on 1024 of the 10 000 references (logic bench on d904de4). That case fails on its check that the in-lock gains hold throughout and is listed as a miss. The loop model with a DCO noise of −102.5 dBc/Hz at 1 MHz and a 0.40 MHz flicker corner, the ring on vring's figures as a 1/f² and 1/f³ spectrum, puts the count-only loop on its acquisition gains for 59% of 2¹⁸ references and raises its random jitter from 6.43 to 9.91 ps (count-only bang-bang run, seed 1, on d904de4).

Valid codes are left out for this reason. The same model run with valid codes stays at 6.43 ps and never leaves the in-lock gains, and a forced bang-bang lock kept its in-lock gains through 10 000 references with runs of up to 17 (`locked_10k_noise_bang_bang`, logic bench on d904de4).

The run length trades the step's margin against that cost. The logic figures below are the logic bench on d904de4 with `RUN_REFS` set by hand, and the model figures the count-only run above.

| run | acquisition gains in the quiet lock, logic bench | model, share and jitter | count-only step at 1.0, peak | at 1.2, peak |
|---|---|---|---|---|
| 10 | 3072 of 10 000 | 73%, 10.54 ps | 6.67 and 7.02 LSB | 5.30 and 4.90 LSB |
| 12 | 1024 of 10 000 | 59%, 9.91 ps | 6.97 and 7.19 LSB | 5.63 and 5.23 LSB |
| 14 | 128 of 10 000 | 44%, 9.22 ps | 7.31 and 7.51 LSB | 5.88 and 5.52 LSB |
| 16 | 131 of 10 000 | | 7.59 LSB, and a slip at −0.5 MHz | 6.22 and 5.78 LSB |

A run of 12 keeps 0.8 LSB of margin at the calibrated gain, where 14 keeps 0.5 LSB.

## Order of the two rules

`gain_return_run_then_large_error` and `gain_return_large_error_then_run` hold the DCO at 16 times the reference in forced bang-bang mode with every code invalid and set the phase by hand. In either order each rule brings back the acquisition gains from the in-lock gains at its own edge, the run rule at the 12th reference of a run with e at −3 throughout and the other at the second reference 9.5 LSB early (e = −35). The in-lock gains return 128 references after the last reference that broke the lock window, and lock holds with no loss of lock (logic bench on d904de4). A count-only word 9.5 LSB early is a count away from the lock point, so the window restarts one reference after the large errors and the gains return 129 references after they left. `gain_return_run_valid_codes` holds the flop for 24 references with valid codes and keeps the in-lock gains.

## With calibration true to its chord

Calibration's first correction now interpolates on the half of the band that holds the target (note "Gain calibration's chord"), so on the tt tuning table it writes a scale of 46 in place of 50 to 51, and the loop runs at its nominal gain where it ran about 10% fast. At the acquisition Ki of 16 that took the margin the step cases had. The existing forced bang-bang case at 0.5 MHz slipped, as did the count-only steps at the calibrated gain and at 1.2 times it (nine of 73 cases failed, logic bench on be6e54f). The bang-bang acquisition Ki is therefore 24 (0x18, 3/128 of a code a reference at a scale of 1.0), which the loop model above had shown to hold the count-only step. The in-lock gains are registers of their own, so the jitter in lock does not move.

| case | gain | Ki 16 | Ki 24 |
|---|---|---|---|
| forced bang-bang, +0.5 MHz | 1.0 | slip | 13, 6.56 LSB |
| count only, +0.5 MHz | 1.0 | | 8, 5.67 LSB |
| count only, −0.5 MHz | 1.0 | slip | 13, 6.56 LSB |
| count only, +0.5 MHz | 0.8 | slip | 13, 7.82 LSB |
| count only, −0.5 MHz | 0.8 | slip | in-lock gains not yet back when the step came; peak 5.98 LSB, lock held |
| count only, ±0.5 MHz | 1.2 | +0.5 MHz: in-lock gains not yet back | 14, 5.35 and 5.27 LSB |
| forced bang-bang, ±0.5 MHz | 0.8 | slip | slip |
| forced bang-bang, ±0.5 MHz | 1.2 | | 13, 4.93 and 4.81 LSB |

Both columns are the logic bench with the new calibration, the Ki 24 column on dabcf8a. Five cases fail there: `no_band_ss_hot_18mhz` (the ring's range), `locked_10k_noise_count_only` (acquisition gains on 1309 of 10 000 references), `lock_frequency_step_count_only_minus_0p5mhz_gain_0p8` (its quiet lock had the acquisition gains in use when the step came, so the case's precondition fails, though lock held), and the forced bang-bang steps at 0.8 times the gain, which slip in both directions. Cold starts in bang-bang mode lock within 16.7 to 19.0 µs on the tt and ss_hot tables.
