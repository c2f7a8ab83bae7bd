# Gain calibration's chord

Calibration measures the DCO's gain over 64 codes about the code that its first correction reaches, and scales the loop by 64 times 320 kHz over that chord. The first correction drew a line through band search's sums at codes 0 and 255. On the ring on vring the band bends strongly over the fine range: band 5 at tt runs 587.2, 658.7 and 694.0 MHz at codes 0, 128 and 255, so its slope falls from 559 to 277 kHz a code from the lower half to the upper. The line put 640 MHz at code 126 where the ring reaches it at code 88, and calibration measured codes 94 to 158, a chord of about 380 kHz a code, while the loop dithers across a step of 457 kHz. The scale came out 54 at tt against the 45 that the chord about the lock code asks for, and `loop_bandwidth` read 1.281 MHz (`model` bench, sign-off run on 5197630).

The `model` bench hid part of this. Its table held band search's points and the ends of the DAC step it took about the lock code (codes 63 and 127), so calibration read codes 94 and 158 by interpolation between those points and code 128 and 255, not as measured.

## Fix

Band search keeps the code-128 sum of the slowest band found fast and of the fastest band found slow, and hands calibration the one of the band it keeps. Calibration's first correction then interpolates on the half of the range that holds the target, between codes 0 and 128 or 128 and 255, and falls back to the line through the ends only where the kept band was not measured at code 128 (the search's clamp at band 14). In bang-bang mode the code-128 sum covers half as many references as the ends, so it is doubled. On band 5 at tt calibration now measures codes 62 to 126 on the `model` bench's points and 58 to 122 on the `gain` bench's quicker ones.

Both benches step the DAC over calibration's own two codes, so the table holds them as measured and the chord is the one calibration reads. The `gain` bench judges calibration against that chord (`gain_cal_error`) and the acquisition loop at the scale it writes, on the DAC's step at the lock code.

| corner | band, calibration's codes | chord (kHz a code) | scale written / exact | error | lock step (kHz a code) | bandwidth, peaking |
|---|---|---|---|---|---|---|
| tt | 5, 58 and 122 | 466.96 | 45 / 43.86 | +2.60% | 467.09 | 1.025 MHz, 1.03 dB |
| ss_hot | 3, 90 and 154 | 282.89 | 74 / 72.40 | +2.22% | 280.85 | 1.019 MHz, 1.05 dB |
| ff_cold | 11, 57 and 121 | 508.68 | 41 / 40.26 | +1.84% | 509.45 | 1.014 MHz, 1.04 dB |

The figures are from the `gain` bench in the sign-off run of `.ci/run` on 731a527 (model on the schematic DCO). At ss_hot band search's quick points, 10 ns after the ring's start, read band 3 at code 128 just above 640 MHz, so the search kept band 3 with the target at code 136, where the band is flat, and calibration followed it. With 30 ns points the same bench kept band 2 (scale 46, +2.16%, 1.033 MHz on 4a14256), as the `model` bench does. Calibration still reads the gain 2 to 4% low, so its scale is that much high. Most of it is the Python DCO's 3% DAC tail of 300 ns, still settling from the step to the chord's lower code when the first window starts: on a copy of the tt table with the tail removed, the same run wrote 45 against the exact 44.86, and 46 with it. The integer scale adds up to 1.1%.
