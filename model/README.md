# Loop model

The model is the TDC-mode loop sampled once per reference. It shares the control logic's filter arithmetic, latency and sigma-delta bit for bit, and it closes them around a DCO whose frequency is linear in the fine code. You can compare its phase error, reference by reference, with a transistor or mixed-signal run of the same start. A linearised version of the same loop gives the closed-loop bandwidth and peaking.

It needs only numpy (`model/loop.py`, `model/linear.py`).

## Time-domain loop

All phases are in TDC LSB, 1/16 of a DCO period and 1/256 of a reference period. φ[n] is the DCO phase less the lock point at reference edge n, positive when the DCO is ahead (the reference comes late). G is the DCO gain in Hz per code, and f₀ the DCO frequency extrapolated to code 0.

| step | equation |
|---|---|
| DCO | φ[n+1] = φ[n] + 256 (f₀ + G·fine[n] − 16 f_ref) / (16 f_ref) |
| phase word | p[n] = ⌊target + φ[n]⌋ mod 256 |
| detector | e[n] = 2 w(p[n] − target) + 1, with w wrapping to −128..127 |
| proportional term | P = 64·kp·s·e |
| integral step | I = ki·s·e |
| integrator | A ← clamp(A − I) |
| output level | Y ← clamp(A − P), using the new A |
| sigma-delta | c = D + Y[15:12], D ← c mod 16 |
| fine code | fine[n+2] = Y[23:16] + ⌊c / 16⌋ |

P, I, A and Y are in 1/65536 of a code, and clamp limits a value to 0..0xFF0000. Both terms are exact, because kp is in 1/16 and ki in 1/1024 of a code per unit of e and s in 1/64, so the integrator steps alike for e = +1 and −1 at every gain scale. kp, ki and s are the register values (s = 64 is a gain scale of 1.0). At closure A = Y = 256·preset and D = 0.

Index 0 is the first sample the closed loop acts on, which is the reference edge before the one that closes the loop in manual mode. fine[n] is the code registered at edge n and held until edge n+1. fine[0] and fine[1] are therefore the preset, the sample at edge n sets fine[n+2], and the phase first shows it at edge n+3 (a z⁻³ loop). A positive e lowers the code.

## Linear loop

The linearised loop replaces the detector by its gain g = 2 (two steps of e per LSB) and the filter by its gains in codes per unit of e, Kp = kp·s/1024 and Ki = ki·s/65536. K = 16 G / f_ref is the phase moved per reference by one code.

L(z) = g K (Kp + Ki / (1 − z⁻¹)) z⁻² · z⁻¹ / (1 − z⁻¹)

T(z) = L(z) / (1 + L(z))

The bandwidth is the first frequency at which |T| falls to 1/√2, and the peaking is the maximum of |T| in dB. An unstable loop, or one that stays above −3 dB up to Nyquist, raises an error.

| loop at K = 0.128 (320 kHz per code) | 0.8 K | K | 1.2 K |
|---|---|---|---|
| Kp = 3/4, Ki = 3/256 per LSB (Architecture, Budgets) | 0.742 MHz, 1.22 dB | 0.971 MHz, 1.04 dB | 1.241 MHz, 0.92 dB |
| reset registers, kp = ki = 6, s = 64 | 0.742 MHz, 1.22 dB | 0.971 MHz, 1.04 dB | 1.241 MHz, 0.92 dB |
| kp = ki = 12, s = 64 | 1.945 MHz, 0.76 dB | 2.805 MHz, 0.68 dB | 3.596 MHz, 1.02 dB |

The gain registers act on e, which moves by two for each LSB, so the reset values of 6 give the per-LSB gains of Architecture, Budgets. Values of 12 double the loop gain, as the last row shows.

## Running it

```
python3 -m model.loop --f-code0-hz 599.04e6 --gain-hz 320e3 --preset-code 128 \
    --scale 64 --start-error-lsb 24 --refs 200 --out step.csv
```

| option | meaning |
|---|---|
| `--f-code0-hz` | DCO frequency at code 0, from a straight line through the tuning curve at the lock code |
| `--gain-hz` | DCO gain in Hz per code at the lock code |
| `--preset-code` | fine register at closure |
| `--scale` | gain scale register, 64 is 1.0 |
| `--start-error-lsb` | φ at index 0 |
| `--refs` | number of reference edges |
| `--target` | target phase word (default 2) |
| `--kp`, `--ki` | TDC gain registers (default 12 and 12) |
| `--ref-hz` | reference frequency (default 40 MHz) |
| `--out` | per-reference CSV |

The CSV has the columns `index`, `err_unwrapped_lsb` (φ before quantization), `e` and `fine`. The first two carry the same names and units as the per-reference phase-error tables of the measurement scripts, which read this file as it is. A measured table must be indexed from the same edge before you compare the two.

The run prints its figures as `name = value`:

| figure | meaning |
|---|---|
| `settled` | 1 if the last error lies within ±2 LSB |
| `settle_refs` | first index from which every error stays within ±2 LSB (the run length if none) |
| `final_err_lsb` | φ at the last edge |
| `final_fine` | fine code at the last edge |
| `freq_err_ppm` | DCO mean frequency against 16 f_ref over the last 40 references |
| `bw_mhz`, `peaking_db` | linear loop at the same K, scale and gains |

A bad input (a DCO gain that is not positive, no references, a register value out of range) stops the run with an error and exit status 1.

## What the model leaves out

The DCO is a straight line in the fine code, with no noise, and its frequency changes exactly at the reference edge, so DAC settling and the clock-to-output delay of the fine register are not modelled. The TDC is an ideal floor with equal phase spacing and never returns an invalid code. The gain scale and gains are held for the whole run. Bang-bang mode, the count-only detector, band search, calibration, lock detection and the mode switch are not modelled.
