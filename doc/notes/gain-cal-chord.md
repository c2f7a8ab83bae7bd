# Gain calibration's chord

Calibration measures the DCO's gain over 64 codes about the code that its first correction reaches, and scales the loop by 64 times 320 kHz over that chord. The first correction drew a line through band search's sums at codes 0 and 255. On the ring on vring the band bends strongly over the fine range: band 5 at tt runs 587.2, 658.7 and 694.0 MHz at codes 0, 128 and 255, so its slope falls from 559 to 277 kHz a code from the lower half to the upper. The line put 640 MHz at code 126 where the ring reaches it at code 88, and calibration measured codes 94 to 158, a chord of about 380 kHz a code, while the loop dithers across a step of 457 kHz. The scale came out 54 at tt against the 45 that the chord about the lock code asks for, and `loop_bandwidth` read 1.281 MHz (`model` bench, sign-off run on 5197630).

The `model` bench hid part of this. Its table held band search's points and the ends of the DAC step it took about the lock code (codes 63 and 127), so calibration read codes 94 and 158 by interpolation between those points and code 128 and 255, not as measured.

## Fix

Band search keeps the code-128 sum of the slowest band found fast and of the fastest band found slow, and hands calibration the one of the band it keeps. Calibration's first correction then interpolates on the half of the range that holds the target, between codes 0 and 128 or 128 and 255, and falls back to the line through the ends only where the kept band was not measured at code 128 (the search's clamp at band 14). In bang-bang mode the code-128 sum covers half as many references as the ends, so it is doubled. On band 5 at tt calibration now measures codes 62 to 126.

Both benches step the DAC over calibration's own two codes, so the table holds them as measured and the chord is the one calibration reads. The `gain` bench judges calibration against that chord (`gain_cal_error`) and the acquisition loop at the scale it writes, on the DAC's step at the lock code.

| corner | calibration's codes | chord (kHz a code) | scale written / exact | error | lock step (kHz a code) | bandwidth, peaking |
|---|---|---|---|---|---|---|
| tt | 62, 126 | 458.06 | 46 / 44.71 | +2.88% | 458.94 | 1.032 MHz, 1.03 dB |
| ss_hot | 25, 89 | 454.85 | 46 / 45.03 | +2.16% | 457.16 | 1.033 MHz, 1.04 dB |
| ff_cold | 58, 122 | 506.42 | 42 / 40.44 | +3.85% | 507.60 | 1.042 MHz, 1.02 dB |

The figures are from `signoff sim` runs of the `gain` bench on 4a14256 (model on the schematic DCO). Calibration still reads the gain 2 to 4% low, so its scale is that much high. Most of it is the Python DCO's 3% DAC tail of 300 ns, still settling from the step to the chord's lower code when the first window starts: on a copy of the tt table with the tail removed, the same run wrote 45 against the exact 44.86, and 46 with it. The integer scale adds up to 1.1%.
