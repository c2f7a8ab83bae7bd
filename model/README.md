# Loop model

The model is the loop sampled once per reference. It shares the control logic's filter arithmetic, latency, sigma-delta and gain-set select bit for bit, and it closes them around a DCO whose frequency is linear in the fine code. You can compare its phase error, reference by reference, with a transistor or mixed-signal run of the same start. A linearised version of the same loop gives the closed-loop bandwidth and peaking. Both forms carry the DAC's measured step response, and the time-domain form also runs bang-bang mode and the DCO's free-running phase noise, from which it estimates the random jitter.

| file | contents |
|---|---|
| `model/loop.py` | the filter with both gain sets, lock_detect, and the TDC-mode loop from a manual-mode start, with a command line |
| `model/registers.py` | reset values of the eight gain registers, the one place the bench takes them from |
| `model/linear.py` | linearised loop (python-control), DAC taps, bandwidth and peaking |
| `model/sampled.py` | locked loop in both modes with noise, supply ripple and drift, and the loop linearised where it runs in lock |
| `model/gain_study.py` | choice of the in-lock gains on the `model` bench's lock points and noise |
| `model/noise.py` | the free-running DCO's phase noise by source, from the ring's impulse sensitivity and device noise |
| `model/plots.py` | output phase noise by source |

The `model` sign-off bench (`benches/loop_model.py`) measures the blocks at each corner and runs the model on them, as the section at the end describes.

It needs numpy, scipy, python-control and matplotlib, all in `build/venv`.

## Time-domain loop

All phases are in TDC LSB, 1/16 of a DCO period and 1/256 of a reference period. φ[n] is the DCO phase less the lock point at reference edge n, positive when the DCO is ahead (the reference comes late). G is the DCO gain in Hz per code, and f₀ the DCO frequency extrapolated to code 0.

| step | equation |
|---|---|
| DCO | φ[n+1] = φ[n] + 256 (f₀ + G·fine[n] − 16 f_ref) / (16 f_ref) |
| phase word | p[n] = ⌊target + φ[n]⌋ mod 256 |
| detector | e[n] = 2 w(p[n] − target) + 1, with w wrapping to −128..127 |
| proportional term | P = 512·kp·s·e with the acquisition gains, 64·kp_lock·s·e with the in-lock gains |
| integral step | I = 8·ki·s·e, or ki_lock·s·e |
| integrator | A ← clamp(A − I) |
| output level | Y ← clamp(A − P), using the new A |
| sigma-delta | c = D + Y[18:15], D ← c mod 16 |
| fine code | fine[n+2] = Y[26:19] + ⌊c / 16⌋ |

P, I, A and Y are in 2⁻¹⁹ of a code, and clamp limits a value to 0..0x7F80000. Both terms are exact, because kp is in 1/16 and ki in 1/1024 of a code per unit of e, the in-lock registers in eighths of those units, and s in 1/64, so the integrator steps alike for e = +1 and −1 at every gain scale. kp, ki, kp_lock, ki_lock and s are the register values (s = 64 is a gain scale of 1.0), so an in-lock register of 8 acts as an acquisition register of 1. At closure A = Y = 2¹⁹·preset and D = 0. A change of gain set touches neither A, Y nor D, so only the next P and I use the other set.

Index 0 is the first sample the closed loop acts on, which is the reference edge before the one that closes the loop in manual mode. fine[n] is the code registered at edge n and held until edge n+1. fine[0] and fine[1] are therefore the preset, the sample at edge n sets fine[n+2], and the phase first shows it at edge n+3 (a z⁻³ loop). A positive e lowers the code.

### Gain sets

`loop.LockDetect` is lock_detect with the loop closed and the mode held. It registers lock and `lock_gains` at each edge, and the filter's update at edge n uses the `lock_gains` registered at edge n − 1, so both see the same sample. The loop closes at the first call. In bang-bang mode the phase 2 flop is taken to have held its level for 31 references before then.

| rule | effect |
|---|---|
| 128 references in a row pass the lock window (TDC mode: e = ±1 on a valid code; bang-bang mode: the count part of p held and the phase 2 flop toggling within 16 references) | lock and `lock_gains` set at the 128th, and the lock point taken: the target in TDC mode, the phase 2 boundary nearest p in bang-bang mode |
| two references in a row more than 2 LSB from the lock point (\|2(p − lock point) + 1\| > 4), while lock is held | `lock_gains` cleared at the second, lock held |
| in bang-bang mode, a reference with an invalid code at which the phase 2 flop has held one level for 12 references or more, while lock is held | `lock_gains` cleared at that reference, lock held |
| 128 references in a row that pass the lock window, while lock is held and `lock_gains` is clear | `lock_gains` set at the 128th |
| 64 bad references (\|p − lock point\| > 8 or a step of 16 LSB), cleared only by 16 good ones in a row | lock and `lock_gains` cleared |

`loop.simulate` runs the gain sets (`--kp-lock` and `--ki-lock` on the command line, the CSV's `lock_gains` column) and prints `lock_refs`, the first index with lock asserted. Its `phase_steps` adds a phase jump before chosen edges, which is how the closure test brings back the acquisition gains.

## Linear loop

The linearised loop replaces the detector by its gain g = 2 (two steps of e per LSB) and the filter by its gains in codes per unit of e, Kp = kp·s/1024 and Ki = ki·s/65536. K = 16 G / f_ref is the phase moved per reference by one code, and H(z) = Σ h_k z⁻ᵏ carries the DAC's step (below).

L(z) = g K (Kp + Ki / (1 − z⁻¹)) z⁻² · H(z) · z⁻¹ / (1 − z⁻¹)

T(z) = L(z) / (1 + L(z))

The bandwidth is the first frequency at which |T| falls to 1/√2, and the peaking is the maximum of |T| in dB. An unstable loop, or one that stays above −3 dB up to Nyquist, raises an error. `linear.loop_figures(gain_hz, scale, kp, ki, ref_hz, taps)` takes the register values the logic runs with, so the gain scale that gain_cal set brings its own 1/64 quantization.

| loop at K = 0.128 (320 kHz per code) | 0.8 K | K | 1.2 K |
|---|---|---|---|
| Kp = 3/4, Ki = 3/256 per LSB (Architecture, Budgets) | 0.742 MHz, 1.22 dB | 0.971 MHz, 1.04 dB | 1.241 MHz, 0.92 dB |
| reset registers, kp = ki = 6, s = 64 | 0.742 MHz, 1.22 dB | 0.971 MHz, 1.04 dB | 1.241 MHz, 0.92 dB |
| kp = ki = 12, s = 64 | 1.945 MHz, 0.76 dB | 2.805 MHz, 0.68 dB | 3.596 MHz, 1.02 dB |

The gain registers act on e, which moves by two for each LSB, so the reset values of 6 give the per-LSB gains of Architecture, Budgets. Values of 12 double the loop gain, as the last row shows.

### DAC taps

A code registered at edge m does not move the ring at once. The DAC settles over some nanoseconds, so the phase gained in the reference periods after edge m carries only part of the step. If r(t) is the DAC's normalized step response (0 before the step, 1 settled) and r_k its mean over reference period k after the step, the taps are h_k = r_k − r_(k−1). They add up to 1, and an instant DAC gives H(z) = 1. `linear.dac_taps(step, ref_hz)` takes the measured mid-period times and response of `benches/dac_step.py` and rises linearly from 0 at the step to the first period. After the last period it follows the step's fitted tail (`tail_s`), or holds 1 for a step that has none, which must then end within 5% of settled.

A first-order lag of 10, 15 and 20 ns at +20% gain (reset registers, s = 64) gives 1.337, 1.382 and 1.421 MHz, as Architecture, Budgets states.

### The loop in lock

The figures above are those of the acquisition loop, in which the phase error spans many LSB and the TDC has its linear gain of 2 per LSB. In lock the phase at the detector is a fraction of an LSB, so both detectors act as two-level detectors whose gain is set by the jitter at their input (design review DR-41). `sampled.lock_figures(mode, lock, noise, factor)` finds that gain where the loop runs in lock with the in-lock gains, as described under Random jitter, and returns it with the bandwidth and peaking of the loop linearised there, with the DAC's taps. factor moves the DCO's gain away from the lock point's with the gain scale held, as the 0.8 and 1.2 of calibration's allowance do. `sampled.LinearLoop` holds the loop's response less the detector's gain, so that the search for the operating point takes about 0.1 CPU seconds.

## Locked loop with noise

`model/sampled.py` runs the loop from its lock point, one step a reference, in either mode. The filter is `model/loop.py`'s `LoopFilter`, so it matches `loop_filter` bit for bit. The DCO advances through the DAC taps:

φ[n+1] = φ[n] + 256 (f₀ + G Σ h_k fine[n−k] − 16 f_ref) / (16 f_ref) + φ_x[n]

where φ_x holds any supply or drift term. The free-running DCO's phase φ_free[n] adds to φ[n] at the detector and at the output.

| mode | detector output e[n] |
|---|---|
| `tdc` | 2 w(p[n] − target) + 1, as in the time-domain table above |
| `bang_bang` | +1 when the phase 2 flop reads high, −1 when it reads low |

The phase 2 flop is bit 2 of the thermometer code. It is high for p mod 16 from 2 to 9, so its edge is the p = 2 boundary, the lock point of both modes. Bang-bang mode updates the filter on every reference, so P = ±512·kp·s and I = ±8·ki·s with the bang-bang acquisition registers, and ±64·kp_lock·s and ±ki_lock·s in lock.

A `LockPoint` describes the loop at the lock point:

| field | meaning |
|---|---|
| `f_code0_hz`, `gain_hz` | straight line through the DCO's tuning near the lock code |
| `scale` | gain scale register as calibration left it |
| `kp`, `ki` | acquisition gain registers of the mode |
| `kp_lock`, `ki_lock` | in-lock gain registers of the mode, in eighths |
| `target` | target phase word (default 2) |
| `taps` | DAC taps (default the instant DAC) |
| `ref_hz` | reference frequency (default 40 MHz) |

`sampled.mode_lock_point(mode, f_code0_hz, gain_hz, scale)` fills the gain registers from `model/registers.py`.

The run starts as the logic would after closing the loop at the lock code with its fraction, so `LockDetect` starts with the acquisition gains and steps to the in-lock gains once its lock window completes, and at every later edge as its rules say (`Run.lock`, `Run.lock_gains`, `Run.losses`). With `count_only`, `LockDetect` gets the count-only word of an invalid code at every reference, as in bang-bang mode with every code invalid, while the filter still reads the phase 2 flop. Every figure discards the first 4096 references. A jitter or drift run in which the in-lock gains are not in use before then, or that then loses lock or clamps its code, raises an error.

### Random jitter

`sampled.jitter(mode, lock, noise, seed, refs)` synthesises the free-running DCO's phase from `noise.total()` (single-sided S_φ in rad²/Hz). Each DFT bin of the run's length gets a complex Gaussian amplitude from numpy's `default_rng(seed)` whose mean power matches S_φ, interpolated log-log on the noise's grid. The sequence therefore holds the DCO's noise up to the reference's Nyquist frequency, which is also the top of the jitter band. Bins below the noise's grid get none.

The output is the DCO's phase at each reference edge less the lock point, in seconds (`phase_s`). Its PSD is a Welch estimate with Hann segments of 32768 references (1.2 kHz bins), and the rms jitter is its integral from 10 kHz to 20 MHz. The figure is an estimate from the simulated phase noise, both quantizers, the sigma-delta and the logic's arithmetic. It leaves out the phase between reference edges. A run of 2²⁰ references takes about 5 CPU seconds a mode, and the function refuses fewer than 65536 references or a noise that is zero everywhere.

Each figure comes with a linearised cross-check, per source:

| source | path |
|---|---|
| `dco` | S_φ of the free-running DCO through 1 − T |
| `detector` | the detector's error, white, through T |
| `fine_code` | the sigma-delta's K·u[n], u uniform over one code, through H and 1 − T |

In lock the phase at the detector is a fraction of an LSB, so the TDC mostly reads e = ±1 and acts much like the bang-bang flop. Its gain is then far above 2 per LSB. The cross-check therefore linearises each detector at its gain for a Gaussian input, E[x Q(x)]/σ², with the error that Q leaves beyond that gain, and solves for the σ that the loop then leaves at the detector over the whole band. A TDC with σ of an LSB or more returns to 2 per LSB and 1/12 LSB². In TDC mode the result also carries `budget_s`, the fixed gain of 2 per LSB with 1/12 LSB² of Architecture, Budgets, which reads high in lock.

The table gives the figures for a synthetic DCO noise of −100 dBc/Hz at 1 MHz (1/f²) with a 1/f³ part that meets it at 1 MHz, so L(1 MHz) is −97 dBc/Hz in all. The loop has the gain and DAC taps of an early DAC step run at tt, a 32-code step in band 7 (328 kHz a code, taps 0.648, 0.344 and 0.008, gain scale 62, the acquisition registers with in-lock gains of 24/15 and 44/32 eighths and the acquisition gains brought back at 4 LSB, an earlier register set than today's), and runs for 2²⁰ references with seed 640. These are model figures for a made-up noise. The figures for the measured noise are in the README's results.

| | TDC mode | bang-bang mode |
|---|---|---|
| run | 10.2 ps | 10.4 ps |
| linearised, sum | 8.8 ps | 9.7 ps |
| linearised, DCO, detector, fine code | 7.6, 3.0, 3.2 ps | 6.9, 5.6, 3.9 ps |
| detector gain at the operating point | 8.9 per LSB | 8.0 per LSB |
| in lock, linearised there | 3.18 MHz, 1.09 dB | 4.67 MHz, 7.55 dB |
| Budgets' fixed-gain figure (acquisition gains) | 14.1 ps | |

At these detector gains the loop is far wider than its 1 MHz linear bandwidth, which the hump near 3 MHz in the PSD shows. On this made-up noise the loop stays on its two levels, unlike the measured noise of the sign-off corners (notes "Loop: a third of Kp with a ninth of Ki lets the locked loop fall back to the TDC's linear gain" and "Loop: in-lock gains"). `model/plots.py` draws the run's PSD and each source in both modes (`plots.phase_noise_plot(path, runs, noise)`).

| `Jitter` field | contents |
|---|---|
| `rms_s` | the run's rms jitter, 10 kHz to 20 MHz |
| `phase_s` | output phase at each reference edge after the settling references |
| `f_hz`, `psd` | the run's PSD, single-sided S_φ in rad²/Hz |
| `linear_s`, `budget_s` | linearised rms jitter by source and `total` |
| `components_s` | linearised rms jitter of each of the DCO's noise components through 1 − T |
| `linear_f_hz`, `linear_psd` | linearised PSD by source |
| `detector_gain` | detector gain per LSB at the operating point |
| `refs`, `seed`, `cpu_s` | run length, seed and CPU seconds |

### Supply ripple and drift

`sampled.supply_jitter_pp_s(lock, hz_per_volt, ripple_v, ripple_hz)` moves the DCO by hz_per_volt times a sine on the supply (20 mV at 1 MHz by default) and runs the loop with both quantizers and no random noise. The figure is twice the amplitude of the output phase's component at the ripple frequency, fitted over 64 ripple periods, in seconds, and the run reports how many of those references used the in-lock gains. The figure of the acquisition loop at 2 per LSB, through 1 − T, is printed beside it. Below about an LSB of phase the TDC's higher gain in lock rejects more than that linear figure says. A ripple that drives the phase out of the detector's range raises `RippleRangeError`, and the bench then takes the linear figure, since phase errors of more than 2 LSB bring back the acquisition gains.

`sampled.drift_holds(lock, shift_ppm_end, refs)` ramps the DCO's frequency from the lock point to a shift of shift_ppm_end over refs references. The ramp starts once the in-lock gains are in use. The result gives the codes the loop visits, the code's furthest distance from the lock code, and whether lock held. Lock is lost when lock_detect drops it (64 bad references judged on p, cleared only by 16 good ones in a row) or when the code clamps at 0 or 255.

## DAC step

`benches/dac_step.py` runs the DCO deck of `benches/dco_point.py` (bias generator, fine DAC, ring with its bank, loaded phase buffers) with the ring running. The fine code is held at code_low for 25 ns after the ring's start and for 8 more periods, which give f_low. The bits that change are then switched together at the inputs of the same kit inverters that drive the fine bits, and the run goes on for 32 ns. f_high and the tail's time constant come from f = f_high − b·exp(−t/τ) fitted to the periods from 12 ns after the step. The response is (f − f_low)/(f_high − f_low) for each period after the step, at its mid-period time, and `dac_taps` runs it on along the fitted tail.

The ring's start disturbs its bias lines for tens of nanoseconds. At tt the ring still ran 0.5 MHz fast 10 ns after the start, so the step waits 25 ns. The simulated period also scatters by up to 0.1% from one period to the next, so f_low averages 8 periods and f_high is fitted rather than read from the last periods, which read 1 to 5% of the step low in a run of this length. The `model` bench steps the 64 codes of calibration's chord, so the start's drift is about 1% of its step. `dac_step.dac_currents` reads the DAC's DC current at a list of codes from operating points, which is how the bench finds the step the loop dithers across.

## Ring noise

`model/noise.py` turns the ring's measured impulse sensitivity and device noise into the free-running DCO's phase noise, S_φ(f) = (2π f₀)² S_τ(f), where τ is the excess time of the ring's edges.

| component | how it reaches τ |
|---|---|
| `ring_white` | each node's white noise current through the rms over the cycle of the ISF (s/C) times the noise's envelope, 16 nodes independent |
| `ring_flicker` | each node's flicker current through the dc value over the cycle of the ISF times the envelope, pfets and nfets as two sources |
| `bias_lines_white`, `bias_lines_flicker` | the noise voltages of bias_p and bias_n, with their cross spectrum, through the ring's sensitivity to each (S_φ = K² S_v / f²) |

`benches/ring_noise.py` measures these at the lock point at tt. One transient with the time step held to 1/200 of a period puts 20 charge kicks of 10 fC into ring node 0, spread over the cycle, and fits every crossing of all 16 nodes by least squares, so the shift of each kick needs no second, unkicked run. The same transient steps bench sources in series with bias_p and bias_n by 20 mV to read the ring's sensitivity to each. Every node of a differential ring with identical taps sees the same ISF a sixteenth of a period apart. A second deck, without KLU, freezes the ring at two instants of the cycle, holds each node through a noiseless 1 Ω resistor and runs `.noise` for the short-circuit current into it, which with the 16 nodes gives 32 phases. The same deck gives the noise of bias_p, bias_n and their difference from the DAC and bias generator, with the ring as their load. The ring's own devices and the DAC's and bias generator's are kept apart, so no device is counted twice. Two kick sizes (5 and 10 fC) gave ISF rms values 2.1% apart (one recorded run). Once the ring runs on vring, the regulator's output joins as one more line with its own sensitivity.

The figures are estimates from simulated sensitivities and device noise. ngspice has no periodic noise analysis, and no noisy transient is run.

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
| `--kp`, `--ki` | TDC gain registers (default 6 and 6, the reset values) |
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

## The model bench

`benches/loop_model.py` is the `model` sign-off bench, run at tt, ss_hot and ff_cold. At each corner it

1. runs the logic from reset in Icarus under cocotb (`benches/lock/`) around the Python DCO of the `logic` bench in TDC mode, and measures each DCO point (band and code, 10 ns of settling) in ngspice when the logic first asks for it, until the loop locks, which takes the four bisection points at code 128 and the two candidates' ends (`benches/tuning_points.py`),
2. steps the DAC over the 64 codes about the lock code that calibration measures, which gives both points of that chord and the DAC's step response, reads the DAC's DC current at each code within 16 of the lock code, and measures the lock code at the ends of the supply range and of the corner's 40 °C span,
3. runs the cold starts in TDC mode, in bang-bang mode with every code invalid (count only) and in forced bang-bang mode on the points measured, for the lock times and the gain scale that calibration sets,
4. measures the ring's noise at the lock point alongside the cold starts (`benches/ring_noise.py`),
5. finds where the DCO crosses 640 MHz on a rising step, taking the frequency at each code near the lock code from the chord scaled by the DAC's DC current, and takes that step as the gain the loop sees, then gives the acquisition bandwidth and peaking with the DAC's taps and calibration's gain scale, the same at 0.8 and 1.2 times the gain, and manual mode at 0.5 to 1.4 times the gain,
6. gives the detector's gain, bandwidth and peaking in lock in both modes at 1, 0.8 and 1.2 times the gain, with the in-lock gains of `model/registers.py`,
7. runs the supply ripple and the drift ramps, and the locked loop with the ring's noise in both modes for the random jitter, and writes the phase-noise plot (`phase_noise_CORNER.png`) and the lock point with the noise (`loop_inputs.json`) into its run folder.

| figure | meaning |
|---|---|
| `bw_mhz`, `peaking_db` and their `_gain_0p8` and `_gain_1p2` forms | acquisition loop, linear TDC |
| `detector_gain_lock_tdc`, `detector_gain_lock_bb` | detector's gain per LSB where the loop runs in lock |
| `bw_lock_tdc_mhz`, `peaking_lock_tdc_db`, `bw_lock_bb_mhz`, `peaking_lock_bb_db` and their `_gain_0p8` and `_gain_1p2` forms | the loop in lock, linearised at that gain |
| `rj_tdc_ps`, `rj_bb_ps` | random jitter from the time-domain run in lock |
| `lock_tdc_us`, `lock_bb_us`, `lock_bb_forced_us` | lock times from reset |
| `bench_cpu_s` | CPU seconds of the bench and every process it ran |

A loop that is unstable where it runs in lock prints a peaking of 99 dB with the reason in the log. Nothing is kept between runs. The logic's table is only ever as detailed as the points measured, and the DCO between measured codes is a straight line, so the lock times carry that approximation.

## Choosing the in-lock gains

`make in-lock-gains` runs the `model` bench at tt, ss_hot and ff_cold, copies each corner's `loop_inputs.json` to `build/in-lock-gains/CORNER/`, and runs `python3 -m model.gain_study` on them (`GAIN_RUNS=folder` reads inputs already copied). The study takes every in-lock register pair of the mode in eighths (TDC mode kp_lock 8 to 48 in steps of 2 and ki_lock 1 to 16, bang-bang mode kp_lock 12 to 64 in steps of 4 and ki_lock 2 to 32 in steps of 2) and linearises the loop where it runs in lock at every corner and at 0.8, 1 and 1.2 times the calibrated gain. Among the pairs that peak at most 1.5 dB everywhere, the ten of lowest linearised jitter at tt run in the time domain with the measured noise (2¹⁷ references, seed 640), and the lowest jitter is chosen. Where no pair peaks at most 1.5 dB everywhere, every stable pair runs at tt, and of those whose jitter is within 80% of the mode's jitter row (15 ps in TDC mode, 25 ps in bang-bang mode) the least worst peaking is chosen. It prints the chosen registers as `MODE_proportional_lock` and `MODE_integral_lock` and writes its tables to `build/in-lock-gains.md`. The study takes about 10 CPU minutes a mode and is not part of CI. The chosen values go into `model/registers.py`, which `tests/test_in_lock_gains.py` holds to the reset values in `rtl/registers.sv`.

## What the model leaves out

The DCO is a straight line in the fine code. `model/loop.py` changes its frequency exactly at the reference edge, while `model/sampled.py` spreads each step over the DAC's taps. The TDC is an ideal floor with equal phase spacing and never returns an invalid code, and the phase 2 flop switches exactly at its boundary. The gain scale is held for the whole run. The count-only detector, band search, calibration, lock acquisition from a cold start and the mode switch are not modelled. lock_detect is modelled with the loop closed and the mode held, and the time-domain runs start at the lock point, so the gain sets change only as the lock window, the large-error rule and the loss rule say.
