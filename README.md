# jurat-lock

jurat-lock is a clock-multiplier IP for the readout ASIC of a particle detector, on SKY130 at 1.8 V ±5% from −20 to 125 °C. It takes the 40 MHz bunch-crossing clock and delivers 640 MHz in 16 phases 97.7 ps apart for the serializer, with 320 and 160 MHz for the sampling ADC and the readout logic.

It is an all-digital PLL whose phase detector is the oscillator itself. At each reference edge, sense-amplifier flops sample the 16 phases of an eight-stage differential ring and the ring's own counter, which gives the phase over a whole reference period in steps of one sixteenth of a DCO period. A proportional-integral filter in SystemVerilog drives an 8-bit current DAC that tunes the ring, after a band of a 4-bit capacitor bank has been chosen. If the sampled codes go bad, the logic reads one of the same flops as a bang-bang detector. From reset the logic brings the PLL to lock by itself: it waits for the bias, searches the bands, calibrates the DAC's gain, closes the loop at the nearest phase 2 boundary and asserts lock (`doc/registers.md`).

```
 ref ──┬──────────────────────────────────────────► phase_sampler ─ code[15:0], count_early/late[5:0] ─► pll_ctrl
       │                                             ▲ phase[15:0]   ▲ count[5:0]                     │ band[3:0], fine[7:0]
       │  bandgap ─► ring_regulator ─ vring ─────────┐  ring, bank and the DAC's output diodes on vring
       │  bias_gen ─► fine_dac ─ bias_p/n ───────────┤
       │  bias_gen ─► ring_bias ─ bias_pf/nf ────────┤  fixed current, filtered near 10 kHz
       │                                             ▼
       │                                         dco_ring ─ ring[15:0] ─► phase_buffer ×16 ─► phase[15:0]
       │                                             ▲ band[3:0]    │ one tap on every node (3 used, 13 dummy)
       │                                             └── pll_ctrl   ├─ tap 0 ─► div16 + 2 stages ─► count[5:0]
       │                                                            ├─ tap 0 ─► div2 ─► out_buffer ─► clk320
       │                                                            ├─ tap 0 ─► div4 ─► out_buffer ─► clk160
       └────────────────────────────────────────────────────────────└─ taps 6, 10 ─► retiming flops (in phase_sampler)
```

## Results

Every figure below is from the schematic (the ring is not drawn yet), from the sign-off run of `.ci/run` on a clean clone of commit 731a527 with an empty HOME (`signoff run signoff/pll.toml`), unless a row names another run. That run ended `SIGNOFF OPEN` after 68.9 minutes (53.4 in the rows, 14.6 in the planted faults): 27 of 33 rows met, and 3 of 4 planted faults caught, with every miss on the pending list. The sign-off run on a clean clone of commit d74d8f3 ended `SIGNOFF OPEN` after 61.0 minutes (47.7 in the rows, 12.2 in the planted faults), with 28 of 34 rows met (the new row `lock_held_bb` among them) and 3 of 4 faults caught. It gave the same value as the run on 731a527 for every row at every corner that this README lists, and its CPU times are in the table of CPU time below. The sign-off rows and their limits are in `signoff/pll.limits.toml`, the project's own rows in `signoff/pll.toml`, and what is not met or not built yet is listed in `signoff/pending`.

### Closed loop

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| `loop.locked`, the sign-off figure | 1 | 1 | 1 | schematic |
| band and lock code chosen by the DCO fit | 6, 178 | 3, 131 | 12, 148 | schematic |
| DCO gain near the lock code (kHz per code) and gain scale written | 297.64, 69 | 305.14, 67 | 371.30, 55 | schematic |
| settling run: locked, worst phase error over the last 40 references (LSB), frequency error (ppm) | 1, 0.966, 13.8 | 1, 1.064, 28.7 | 1, 1.050, 12.3 | schematic sampler, behavioural DCO and counter |
| settling run: references whose code, counts, fine code and ring start differ from the behavioural DCO's state, of those checked | 0 of 172 | 0 of 172 | 0 of 172 | schematic sampler, behavioural DCO |
| settling run: sampling instant after ref_clock (ps) | 105.0 | 128.9 | 85.0 | schematic sampler |
| largest model difference over the 24 LSB step (% of the step), row `model_agreement` | 0.5 | 1.1 | 0.7 | model against the settling run |
| transistor run: sampling instant from the first reference's code / over the run (LSB after ref_clock) | 2.16 / 1.94 | 1.86 / 2.25 | 2.15 / 1.80 | schematic, whole `pll_core` |
| transistor run: sampling instant over the run (ps), its spread (LSB) | 189.0, 0.09 | 219.2, 0.21 | 175.8, 0.20 | schematic, whole `pll_core` |
| transistor run: error at the placed reference, steps checked, count errors | 7, 10, 0 | 9, 10, 0 | 7, 10, 0 | schematic, whole `pll_core` |
| transistor run: first error acted on, first correction (codes), sign and response right | 7, -3, 1, 1 | 9, -4, 1, 1 | 7, -3, 1, 1 | schematic, whole `pll_core` |
| transistor run: ring's phase step against the fine code, measured / from the fit (LSB a code) | 0.1211 / 0.1191 | 0.1184 / 0.1221 | 0.1379 / 0.1485 | schematic, whole `pll_core` |
| transistor run: vring's largest departure from its mean over the checked references, averaged over a DCO period (mV, at most 2) | 0.315 | 0.400 | 0.256 | schematic, whole `pll_core` |
| CPU time: DCO fit, settling run, transistor run, whole bench (s) | 468, 296, 1228, 1994 | 224, 266, 831, 1324 | 640, 468, 1767, 2877 | eight cores shared by every bench |

`loop.locked` is 1 at every corner (rows `lock_typical` and `lock_every_corner`). The buffered phases run at 45 to 46% duty, so each flop's pair crosses low and early, and on the whole core the sampler decides about 190 to 220 ps after ref_clock, twice as late as on the settling run's ideal phases. The transistor run therefore reads the first reference's code and phase 2's phase at its ref_clock edge, takes the sampler's decision instant from them, and places the second reference so that the sampler decides 3 to 4 LSB past the phase 2 boundary (note "Loop transistor run: the placed reference read 5 LSB at ss_hot"). Before, it assumed 1.2 LSB and started at error 11 at ss_hot. The ring starts 30 ns before its first reference, so that vring's overshoot at the ring's start has mostly decayed (note "Ring on vring: the start's overshoot"). In every settling run all 172 references agreed with the behavioural DCO's state. The settling run skips the sampler's devices while they idle (device bypass, `doc/notes/loop-run-time.md`). The loop filter's integrator carries 19 fraction bits, so its steps are exact and the model follows it bit for bit (`tests/test_model.py` runs both on the same start).

![Phase error at each reference in the settling run at tt](doc/plots/lock_transient_tt.png)

The plot is from the settling run at tt of the sign-off run on commit 731a527 (`python3 -m measure.plot` on its `settle_errors.csv`), taken at the sampler's own sampling instant.

### Logic

The `logic` bench runs `pll_ctrl` in Icarus under cocotb, closed around a Python DCO, counter and sampler (`benches/logic/`). The DCO takes its frequency from a tuning table of the corner, five fine codes in every band measured on the schematic ring with its bank, DAC, bias generator and loaded buffers (`tests/cases/tuning_*.csv`, made by `make tuning-tables` on commit 1276946 from the first-cut ring on vdda). The tables are made again from the ring on vring with its band plan, so until then the logic runs against the older ring's tuning curves. Its DAC answers a code step with a 5 ns lag and a 300 ns tail of 3% of the step, and the sampler gives the code and both count captures with the timing of the transistor sampler. Every case runs with fixed seeds. The figures below are from the `logic` bench run alone on commit c918ee3 (`python3 benches/logic.py`, 191 CPU s), and they are model figures, since the DCO is the Python one.

| cold start, reset to lock (µs) | tt, 40.000 MHz | tt, 40.079 MHz | ss_hot, 40.000 MHz | ss_hot, 40.079 MHz |
|---|---|---|---|---|
| TDC mode | 14.81 | 14.88 | 14.59 | 13.96 |
| forced bang-bang mode | 16.66 | 18.95 | 16.96 | 17.23 |
| automatic mode with every code invalid (count only) | 17.96 | 18.45 | 17.91 | 17.30 |

Band search kept band 6 at tt and band 2 at ss_hot, and calibration wrote a gain scale of 46 to 48 at tt and 55 to 58 at ss_hot. At lock the DCO was within 22 ppm of 16 times the reference in every case.

| case | result |
|---|---|
| every case, row `logic_bench` | 158 of 163 pass (`logic.failures` = 5) |
| every output known after reset, row `logic_reset` | 0 bits X or Z |
| 90 cold starts in forced bang-bang mode and with every code invalid, on the tt, ss_hot and ff_cold tables, references of −60, 0 and +60 ppm, DCO shifted by −0.4 to +0.4% in 0.2% steps, each watched for 40 µs, row `lock_held_bb` | 0 miss (`logic.held_lock_misses`), the lock that held rose 16.04 to 22.89 µs after reset, one lock each and no loss of lock |
| target stepped from band 2 to band 0 in sixteenths of a band step (tt, 61 targets; ss_hot, 58) | no `band_fail`, and the band of most room in the table kept every time |
| reference stopped for 1 µs from each of 64 samples in the eight windows of band search (tt, ss_hot) | the band of most room kept every time (band 6, 5.59%; band 2, 4.46%), window measured again in 63 of 64, lock at most 15.7 and 16.0 µs after the reference returns |
| reference stopped for 1 µs in calibration's windows (tt, 32 placements) | restart, band 6 kept, lock at most 13.2 µs after the reference returns |
| reference of 20 MHz (tt, ff_cold), 15 MHz (ff_cold), 10, 5 and 2 MHz (tt), ring stopped | `band_fail` held to the end of the watch, no restart after it and no lock, ended by no band with room, too fast, a second gap or the stopped ring |
| reference of 18 MHz on the ss_hot table | fails: locks at 288.0 MHz in band 15, code 25, because the first-cut ring reaches down to 281.15 MHz there |
| codes garbled in lock | bang-bang mode after 31 references, lock again after 4.0 µs, no loss of lock |
| mode forced from TDC to bang-bang in lock | mean phase moved by 2.26 ps |
| DCO gain 0.3 and 3 times the table's | `cal_fail` and the gain scale kept at 64 |
| DCO held 110 ppm off, phase ramping through the lock point | no lock (71 references in the window) |
| bang-bang mode, DCO held 1000 ppm off / started 150 ppm off | no lock / lock 5.1 µs after the loop closed |
| count-only calibration at ±3, ±5 and ±10 LSB a reference | right sign, gain within −6.4% to +0.2% |
| fine code clamped by a 2% slip | loss of lock 2.16 µs into the slip, band search again, lock after 9.7 µs |
| reference stopped for 2 µs in lock | lock falls after 0.22 µs, lock again 12.9 µs after the reference returns |
| ring latched after start | one start pulse, then lock |
| 10⁴ locked references with 0.2 LSB of sampler noise | all at the in-lock gains, no loss of lock, no mode change, worst phase 0.28 LSB |
| integrator step for e = ±1 at gain scales 62, 84 and 55 (acquisition gains) | ∓2976, ∓4032 and ∓2640 in 2⁻¹⁹ of a code, exactly 8·ki·s |
| integrator step before and after lock, TDC and bang-bang mode (scale 61, in-lock gains written as 11/3 and 19/7) | exactly the acquisition and the in-lock gains times the scale in both modes (2928 and 183, 11712 and 427) |
| mean phase across the gain step at lock, TDC / bang-bang | moved by −1.7 / +1.8 ps |
| loss of lock, and a forced mode change, in lock | acquisition gains from the same edge, in-lock gains again when lock returns |
| one reference 2.5 LSB off, two 1.5 LSB off, then two 2.5 LSB off, TDC and bang-bang | in-lock gains kept, then the acquisition gains at the edge of the second, and the in-lock gains again after exactly 128 references, lock held |
| DCO step of 1.5 MHz in lock, TDC mode | acquisition gains after 7 references, in-lock gains again after 6.9 µs, worst phase 5.1 LSB, no loss of lock |
| DCO step of 0.5 MHz in lock, forced bang-bang mode | acquisition gains after 13 references, in-lock gains again after 7.7 µs, worst phase 6.6 LSB, no loss of lock |
| DCO step of ±0.5 MHz in lock, every code invalid (count only), at 1.0 / 1.2 / 0.8 times the calibrated gain | acquisition gains after 8 to 14 references, worst phase 5.7 and 6.6 / 5.3 and 5.3 / 7.8 LSB, no loss of lock; at 0.8 times and −0.5 MHz the case fails because its quiet lock was already on the acquisition gains when the step came, though lock held (5.98 LSB) |
| DCO step of ±0.5 MHz in lock, forced bang-bang mode, at 1.2 / 0.8 times the calibrated gain | acquisition gains after 13 references, worst phase 4.9 and 4.8 LSB, no loss of lock / fails: slips a cycle and loses lock in both directions |
| phase 2 flop held one level for 12 references with every code invalid, before and after two references more than 2 LSB off | acquisition gains at each rule's own edge, in-lock gains again 128 references after the last bad reference, lock held; with valid codes a run of 24 keeps the in-lock gains |
| 10⁴ locked references with every code invalid (count only) / forced bang-bang | fails: acquisition gains in use on 1280 of them, since a quiet lock holds the flop at one level for 12 references or more / all at the in-lock gains |
| reference phase step of 5 ns in lock, TDC mode | acquisition gains after 3 references, in-lock gains again after 7.1 µs, worst phase 51.4 LSB, no loss of lock |

The five failing cases stay in and are listed in `signoff/pending` under `logic_bench`, with their reasons. The planted fault `fault_lock_window` (a lock window of 16 references) is caught by the 110 ppm case, and `fault_gain_shift` (acquisition gains left in use in lock) by the integrator-step cases at lock. The gain sets and their return rule are in `doc/registers.md`, and the reference-gap handling in the note "A reference gap spoiled a band search window". The faults met in the first runs of the bench are in the notes "Band search let go of its band", "Watchdog read a slow ring as too fast" and "A ring that never ran got start pulses forever".

### Blocks

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| DCO lowest, band 15 at code 0 (MHz), row `dco_low` (at most 576) | 381.23 | 316.25 | 512.81 | schematic |
| DCO highest, band 0 at code 255 (MHz), row `dco_high` (at least 704) | 907.60 | 787.99 | 1105.67 | schematic |
| worst overlap of adjacent bands, share of the wider span (%), row `band_overlap` (at least 25) | 55.8 | 41.2 | 62.3 | schematic |
| fine DAC time constant, worst 64-code step at codes 0, 128 and 255 (ns), row `dac_time_constant` (at most 5) | 2.823 | 3.270 | 2.435 | schematic |
| band bank: largest departure of a bit's step from its binary weight (%), row `bank_weights` (at most 5) | 24.38 | 30.36 | 36.84 | schematic |
| count[5:0] settled after the tap 0 edge at 640 MHz (ns), row `count_settle` (at most 0.977) | 0.705 | 0.923 | 0.560 | schematic |
| counts out of sequence at 640 MHz, row `count_sequence` | 0 | 0 | 0 | schematic |
| count errors at 1400 MHz, row `count_rate` | 0 | 0 | 0 | schematic |
| wrong phase words at 640 / 775 MHz, 64 ref positions each, row `count_capture` (total) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | schematic |
| tap 6 capture setup / hold at 640 MHz (ps) | 443 / 622 | 420 / 506 | 464 / 700 | schematic |
| tap 10 capture setup / hold at 640 MHz (ps) | 617 / 454 | 521 / 407 | 688 / 482 | schematic |
| tap 6 capture setup / hold at 775 MHz (ps) | 341 / 453 | 316 / 336 | 361 / 528 | schematic |
| tap 10 capture setup / hold at 775 MHz (ps) | 447 / 352 | 350 / 306 | 517 / 381 | schematic |
| capture in use to its race, tap 6 / tap 10, at 640 MHz (LSB) | 1.50 / 2.50 | 1.25 / 2.75 | 1.75 / 2.25 | schematic |
| capture in use to its race, tap 6 / tap 10, at 775 MHz (LSB) | 1.50 / 2.50 | 1.00 / 3.00 | 1.75 / 2.25 | schematic |

The DCO points end four measured periods after the ring has settled: each run starts the ring once, waits 30 ns, and visits every band in Gray-code order with 6 ns after each switch (`doc/notes/dco-bench-run-time.md`). The older 46 ns points read up to 0.69% fast, which is why `band_overlap` at ss_hot moved from 23.9% to 25.2%. It read 25.1% once the bias generator's filter resistor went to 100 kOhm, most likely through the slower settling of the bias lines after the ring's start, and 25.3% with the cascoded bias generator.

| figure | tt | ss_hot | ff_cold | run | source |
|---|---|---|---|---|---|
| stage delay, band 0, code 255 (ps) | 57.4 | 76.4 | 43.9 | `benches/stage_delay.sp` | schematic |
| fine DAC current, code 0 to 255 (µA) | 140.3 to 617.6 | 142.0 to 615.2 | 160.4 to 706.2 | `benches/fine_dac.sp` | schematic |
| fine DAC worst DNL / INL (LSB), bias_p at code 255 (V) | 0.07 / 3.30, 0.658 | 0.08 / 4.57, 0.679 | 0.07 / 3.26, 0.663 | `benches/fine_dac.sp` | schematic |
| fixed mirror: error 2 µs after enable (%), pole (kHz), bias_pf / bias_nf noise at 1 MHz (nV/√Hz) | −0.017, 9.7, 1.32 / 1.17 | 0.037, 8.5, 1.26 / 1.15 | −0.027, 11.3, 1.45 / 1.27 | `supply` bench | schematic |
| bias current / start-up to 1% (µA / µs) | 20.03 / 0.66 | 21.56 / 0.97 | 21.62 / 0.46 | `benches/bias_gen.sp` | schematic |
| bias current's move over 1.71 to 1.89 V (%) | 0.090 | 0.072 | 0.104 | `benches/bias_gen.sp` | schematic |
| bandgap: vref (V), its move over 40 °C / over 1.71 to 1.89 V (mV) | 1.2404, 1.10 / 1.64 | 1.2389, 3.67 / 2.95 | 1.2345, 2.93 / 1.24 | `benches/bandgap.sp` | schematic |
| sa_flop clock-to-q, full swing, q rising / falling (ps) | 111 / 159 | 146 / 214 | 90 / 125 | `benches/sa_flop.sp` | schematic |
| sa_flop aperture after the clock midpoint (ps) | 79 | 110 | 63 | `benches/sa_flop.sp` | schematic |
| highest clock div16 counts (MHz) | 2600 | 2000 | ≥ 3000 | `make divider-sweep` | schematic |
| clk320 into 200 fF, rise / fall (ps) | 138 / 92 | 160 / 124 | 117 / 75 | `benches/out_buffer.sp` | schematic |
| ring supply: vring (V), dropout margin at 3 mA and 1.71 V (mV) | 1.4986, 147 | 1.4978, 168 | 1.4912, 128 | `supply` bench | schematic |
| ring supply: vring's move over 1.71 to 1.89 V / over 40 °C (mV) | 2.15 / 1.69 | 3.41 / 4.09 | 1.92 / 3.89 | `supply` bench | schematic |
| ring supply: vring's noise at 100 kHz / 1 MHz / 10 MHz (nV/√Hz) | 15.1 / 10.5 / 9.7 | 18.2 / 13.7 / 11.8 | 13.9 / 8.9 / 8.4 | `supply` bench | schematic |
| ring supply: rejection at DC / 1 MHz (dB), phase margin at 3 mA / 0.3 mA (°) | 38.5 / 21.6, 77 / 64 | 34.5 / 19.1, 83 / 71 | 39.4 / 23.9, 72 / 58 | `supply` bench | schematic |
| ring supply: vring's error 2 µs after enable (%), bandgap and regulator power without the ring (mW) | 0.015, 1.98 | −0.033, 1.55 | 0.011, 2.48 | `supply` bench | schematic |

The stage, flop, divider and buffer rows above were run with `make block-bench` on the first-cut ring on vdda and were not run again on vring. The fine DAC rows come from `make block-bench BENCH=fine_dac` on the doubled DAC of commit 1824cee (note "Fine DAC"), where every code step settles within 0.001 LSB in 300 ns. The bias generator and bandgap rows come from `make block-bench` on the final design, the ring supply and fixed mirror rows from `signoff sim signoff/pll.toml supply` at each corner, and the DAC's time constant from the `dac` bench of the sign-off run.

count3 reaches the logic's watchdog through a sky130_fd_sc_hd__clkbuf_1 in `pll_core`, which drives an estimate of the watchdog's 19 clock pins and 200 µm of wire, so the counter's settling above is measured with it (note "count3: buffer for the reference watchdog"). Both races of the count captures fall 0 to 0.75 LSB after their own phase flops, so the switch between the captures stays at fraction 8 (note "Phase sampler: logic clock and retiming point"). At ss_hot the capture in use comes within 1.00 LSB of its race at 775 MHz, with no wrong word read. The stand-in ring of the `count` bench now swings within vring, which moved the races by a quarter LSB.

The ring, its band bank and the DAC's output diodes run on vring from the ring regulator and the bandgap (notes "Bandgap" and "Ring regulator"), and the ring's fixed starving current comes from the filtered mirror `ring_bias` (note "Ring bias"). Each stage's rails have a tuning part of 96 and 48 µm on the DAC and a fixed part of 48 and 24 µm on the mirror (note "DCO: the fine span on vring"). The band bank's bits are weighted by unit count, and their steps depart from binary by 24 to 37% (note "Band bank bit steps"), which the band plan corrects.

### Power

`pll_core` at 640 MHz at its lock code, every output loaded, mean supply current over one reference period (`power` bench, tt). The logic's power comes with the flow.

| figure | tt | budget | source |
|---|---|---|---|
| bandgap and regulator, with the ring and the DAC's output diodes that vring feeds (mW) | 6.570 | – | schematic |
| bias generator, fixed mirror and the DAC's cells and decode on vdda (mW) | 0.662 | – | schematic |
| ring, DAC and bias together (mW) | 7.232 | 10 | schematic |
| phase buffers and taps (mW) | 4.117 | 8 | schematic |
| counter, output dividers, their buffers and the count3 buffer (mW) | 0.684 | 3 | schematic |
| sampler and ref tree (mW) | 0.220 | 1 | schematic |
| total, row `power` (mW) | 12.254 | 35 (limit) | schematic |

The ring has no supply pin of its own, so its power is drawn through the regulator and shows in the regulator's group. The doubled DAC and the regulator's own 2 mW took the total from 8.75 to 12.25 mW. The four kit flops that stand for the watchdog's load draw 0.003 mW, which belongs to the logic and is left out of the total.

### CPU time of each bench

The CPU seconds each bench printed (`bench_cpu_s`), against the budgets of the architecture. The benches over budget are listed in `signoff/pending` as `bench_cpu_budget`.

| bench | tt | ss_hot | ff_cold | total (CPU min) | budget (CPU min) |
|---|---|---|---|---|---|
| `dco` | 922 | 707 | 1243 | 48 | 60 |
| `bank` | 1 | 1 | 1 | 0.1 | 1 |
| `loop` | 1877 | 1324 | 2512 | 95 | 130 |
| `divider` | 91 | 90 | 99 | 4.7 | 15 |
| `count` | 338 | 303 | 419 | 18 | 25 |
| `power` | 534 | – | – | 8.9 | 5 |
| `model` | 1615 | 1172 | 2115 | 82 | 45 |
| `gain` | 560 | 312 | 680 | 26 | 24 |
| `supply` | 19 | 15 | 22 | 0.9 | 1 |
| `dac` | 40 | 34 | 30 | 1.7 | 5 |
| `logic` (no corner) | 227 | – | – | 3.8 | 20, with the flow |

The figures above are from the sign-off run on commit d74d8f3, whose benches all ran at once on eight cores. The same decks take more CPU time under that load: in a `signoff sim` run of the `model` bench at tt alone, on commit c918ee3, it took 1231 CPU s, against 1615 here. `model`, `gain` and `power` are over their budgets in this run. The `logic` bench grew from 129 to 227 CPU s with the 90 held-lock starts. The `model` bench also measures more points than before, because each mode's calibration now reads measured codes. `bench_cpu_budget` stays on the pending list with this run's figures and one line a recorded attempt.

### Loop model

The `model` bench (`benches/loop_model.py`, described in `model/README.md`) measures the blocks at each corner and runs the loop model on them. Band search and calibration run in the RTL under cocotb against the DCO points that the logic asks for, each measured in ngspice on the schematic ring with its bank, DAC, bias generator and loaded buffers. The bench then measures the DAC's step over calibration's two codes with the ring running, the DAC's DC currents near the lock code, the supply and temperature points, and the ring's impulse sensitivity and device noise at every corner. Every figure in these tables is a model figure on those measured points. The random jitter is an estimate from simulated sensitivities and device noise, since ngspice has no periodic noise analysis and no noisy transient was run.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band and lock code found by the logic on band search's points | 5, 95 | 2, 57 | 11, 90 |
| DCO gain at the lock step / over calibration's 64-code chord (kHz a code) | 458.94 / 458.06 | 457.16 / 454.85 | 507.60 / 506.42 |
| DAC step with the ring running, 63% / 90% of a 64-code step (ns) | 3.63 / 7.24 | 4.00 / 8.97 | 3.11 / 6.47 |
| gain scale set by calibration | 46 | 46 | 42 |
| lock time from reset, TDC mode, row `lock_time_tdc` (at most 25 µs) | 11.11 | 11.29 | 13.59 |
| lock time from reset, count-only bang-bang start, row `lock_time_bb` (at most 25 µs) | 16.39 | 20.04 | 18.39 |
| lock time from reset, forced bang-bang with valid codes (µs) | 17.24 | 17.84 | 17.99 |
| DCO phase noise at 1 MHz (dBc/Hz), row `dco_phase_noise` at tt (at most −100), and its 1/f³ corner (MHz) | −102.5, 0.40 | −101.7, 0.23 | −103.4, 0.53 |
| ring frequency per volt of vdda at the lock code (MHz/V) | 10.3 | 16.4 | 10.7 |
| jitter from 20 mV at 1 MHz on vdda, row `supply_jitter` (stretch, at most 60 ps peak to peak) | 116.8 | 193.6 | 118.1 |
| DCO moved by vdda at 1.71 / 1.89 V from the lock code (%), lock held | −0.14, yes / +0.17, yes | – / +0.45, yes | −0.30, yes / – |
| DCO moved by the 40 °C span's ends from the lock code (%), lock held | −3.13, yes (7 °C) / +2.44, yes (47 °C) | −3.01, yes (85 °C) | +5.97, yes (20 °C) |

Each lock time is that of the lock that holds: the cold starts run to 40 µs after reset, and a lock that falls again before then does not count. At tt the three figures are the same as those of the bench's run on commit c918ee3 (`signoff sim signoff/pll.toml model --corner tt`), in which every lock held to the end.

The loop runs with two gain sets in each mode (`doc/registers.md`). The acquisition gains hold until lock is asserted, and they are what gain calibration sets and the bandwidth rows judge, with the loop linearised at the TDC's 2 per LSB. In lock the phase at the detector is a fraction of an LSB, so both detectors act as two-level detectors whose gain the jitter sets, and the in-lock figures take the loop linearised at that gain, with the DAC's measured step. The random jitter comes from the time-domain run, which closes the loop at the acquisition gains, steps to the in-lock gains when the lock window completes, and is judged once they are in use.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| acquisition, TDC mode: bandwidth, row `loop_bandwidth` (0.7 to 1.3 MHz) | 1.032 | 1.033 | 1.042 |
| acquisition, TDC mode: peaking, row `loop_peaking` (at most 1.5 dB) | 1.03 | 1.04 | 1.02 |
| acquisition, TDC mode: bandwidth / peaking at 0.8 times the gain (MHz, dB) | 0.781 / 1.20 | 0.781 / 1.21 | 0.788 / 1.19 |
| acquisition, TDC mode: bandwidth / peaking at 1.2 times the gain (MHz, dB) | 1.334 / 0.91 | 1.336 / 0.92 | 1.348 / 0.90 |
| in lock, TDC mode: detector gain (per LSB) | 10.57 | 10.99 | 9.70 |
| in lock, TDC mode: bandwidth (MHz) / peaking, row `loop_peaking_in_lock_tdc` (at most 1.5 dB) | 2.498 / 1.10 | 2.634 / 1.10 | 2.217 / 1.12 |
| in lock, TDC mode: at 0.8 / 1.2 times the gain (MHz, dB) | 1.883, 1.18 / 2.842, 1.09 | 2.115, 1.15 / 2.934, 1.14 | 1.609, 1.25 / 2.558, 1.09 |
| in lock, bang-bang mode: detector gain (per LSB) | 10.57 | 10.99 | 9.70 |
| in lock, bang-bang mode: bandwidth (MHz) / peaking, row `loop_peaking_in_lock_bb` (at most 1.5 dB) | 2.498 / 1.10 | 2.634 / 1.10 | 2.217 / 1.12 |
| in lock, bang-bang mode: at 0.8 / 1.2 times the gain (MHz, dB) | 1.883, 1.18 / 2.842, 1.09 | 2.115, 1.15 / 2.934, 1.14 | 1.609, 1.25 / 2.558, 1.09 |
| random jitter 10 kHz to 20 MHz, TDC mode, row `jitter_tdc` at tt (at most 15 ps, stretch 12) | 7.67 | 7.37 | 8.85 |
| random jitter 10 kHz to 20 MHz, bang-bang mode, row `jitter_bb` at tt (at most 25 ps) | 7.67 | 7.37 | 8.85 |

Both tables are from the sign-off run of `.ci/run` on a clean clone of commit 731a527. Calibration now measures its 64 codes about the lock code (section "Gain calibration" below), so it writes 46, 46 and 42 where it wrote 54, 49 and 49 on the chord that a line through the band's ends placed some 38 codes too high, and the acquisition loop sits at 1.03 to 1.04 MHz at every corner with the ±20% of the plan inside the row. The loop in lock runs at that lower scale too, so its bandwidth fell from about 3 MHz to 2.2 to 2.6 MHz and the jitter at tt rose from 6.85 to 7.67 ps. The in-lock gains are still 16/24 eighths in both modes (`make in-lock-gains`, note "Loop: in-lock gains"), and in lock both detectors read the sign of a phase within an LSB, so both modes give the same figures. The in-lock bandwidth is still above the specification's 1 MHz, which the DCO's quieter lines bring in (`loop_bandwidth_in_lock` on the pending list, design review DR-50). The ring's temperature drift of 2.4 to 6.0% over the 40 °C spans is followed by the locked loop within the fine range at each corner, and vdda moves the ring by under 0.5% over 1.71 to 1.89 V.

The lock-time runs stop wherever calibration would read a code that the table holds no point near and have it measured, so every mode's calibration reads a measured chord. Without that, the count-only start at ss_hot kept band 3, whose table then held codes 0, 128 and 255 alone with the lock code just past the kink at 128, and it did not lock within 40 µs.

The DAC now settles within the 5 ns the plan allows at every corner (row `dac_time_constant` in the Blocks table, note "Fine DAC"), and the ring's own step follows it with 3.1 to 4.0 ns to 63%. The count-only start takes up to 20.0 µs, because calibration leaves the DCO up to 1000 ppm off and the bang-bang loop pulls that in slowly (note "Logic: the count-only start pulls in slowly"). The ring still moves with vdda by 10 to 17 MHz a volt at the lock code, against 490 to 540 MHz a volt on vdda before, and a 20 mV ripple at 1 MHz still gives 110 to 198 ps peak to peak against the stretch row's 60 ps, since the regulator's rejection at 1 MHz is 19 to 24 dB. In manual mode at the gain scale measured, the model settles within 160 references at 0.7 to 1.4 times the measured gain and not at 0.5 times, which is why the `loop` bench takes the scale from its own DCO measurement (design review DR-17).

![Output phase noise at tt by source](doc/plots/phase_noise_tt.png)

The plot is from the `model` bench at tt in the sign-off run on commit 731a527, written by `model/plots.py` into the bench's run folder and copied here. It is drawn at the in-lock gains. Each source is drawn through the loop linearised at the detector's gain where it runs, beside the time-domain run's spectrum.

### Gain calibration

The `gain` bench (`benches/gain.py`) holds calibration to the chord it measures and judges the acquisition loop at the scale it writes, in under ten CPU minutes a corner. Band search runs in the RTL under cocotb on DCO points measured as the logic asks for them, each after 10 ns of settling, since those points only choose the band and place calibration's chord. The DAC is then stepped between calibration's own two codes with the ring running, which gives the chord and the DAC's step response, calibration runs again on those two points, and the DAC's DC currents about the lock code give the step that the loop dithers across. Row `gain_cal_error` judges calibration's scale against 64 times 320 kHz over that chord (at most 5%), and rows `calibrated_bandwidth` and `calibrated_peaking` hold the loop linearised at the written scale to the specification's limits. They judge the same loop as `loop_bandwidth` and `loop_peaking`, which the locked limits read from the `model` bench, on the `gain` bench's own measurement.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| band, calibration's codes | 5, 58 and 122 | 3, 90 and 154 | 11, 57 and 121 |
| chord / step at the lock point (kHz a code), lock point (code) | 466.96 / 467.09, 88.52 | 282.89 / 280.85, 136.32 | 508.68 / 509.45, 84.02 |
| gain scale written / exact for the chord | 45 / 43.86 | 74 / 72.40 | 41 / 40.26 |
| calibration's error, row `gain_cal_error` (at most 5%) | +2.60% | +2.22% | +1.84% |
| bandwidth, row `calibrated_bandwidth` (0.7 to 1.3 MHz) / peaking, row `calibrated_peaking` (at most 1.5 dB) | 1.025 / 1.03 | 1.019 / 1.05 | 1.014 / 1.04 |
| bandwidth at 0.8 / 1.2 times the gain (MHz) | 0.777 / 1.324 | 0.772 / 1.317 | 0.769 / 1.308 |
| CPU time (s) | 554 | 321 | 805 |

The figures are model figures on the schematic DCO, from the same sign-off run on 731a527. Band search's first correction used to draw a line through the band's sums at codes 0 and 255. The band bends, its slope halving from code 0 to 255, so calibration measured 64 codes centred some 38 codes above the lock code and read the gain up to 20% low. Band search now hands calibration its code-128 sum as well, and the first correction interpolates on the half of the band that holds the target (note "Gain calibration's chord"). The remaining 2 to 3% is mostly the Python DCO's 3% DAC tail of 300 ns, which is still settling when calibration's first window starts. At ss_hot the bench's quick points read the ring a little fast, so band search kept band 3 with the target at code 136, where the band is flatter, and calibration followed it.

`fault_dac_unit` (unary DAC cells of 8 units instead of 16) is judged on `calibrated_bandwidth`, because a planted fault reruns its row's whole bench at every corner and the `gain` bench is the short one. The half-weight cells halve the chord that calibration measures, so calibration doubles the scale, while the loop dithers across a step of the binary cells, which keep their full weight. The bench runs on the faulted curve as measured (the tuning table keeps a dip at a carry and refuses only a band that does not rise from end to end). In the sign-off run on 731a527 the faulted copy wrote scales of 65, 86 and 53 and read 2.93, 2.88 and 2.92 MHz at tt, ss_hot and ff_cold, so the fault is caught at every corner, and its rerun of the `gain` bench took 14.6 minutes of CI with the other faults beside it.

### How the loop is judged

The `loop` bench runs in three steps at each corner. It first measures the transistor DCO (ring, band bank, DAC, bias generator and loaded buffers) in three parallel steps: the fastest, middle and slowest bands at code 128, then the band that the period, nearly linear in the bank's capacitance, predicts for 640 MHz and its neighbours, then two codes in the chosen band, from which it takes the gain and the lock code and sets the gain scale to 320 kHz over that gain. Two runs then go side by side. The settling run closes the loop in manual mode through the SystemVerilog controller in ngspice's d_cosim, with a behavioural DCO and counter fitted to those points, the transistor phase sampler, and a 24 LSB phase step. The behavioural DCO (`benches/loop/behavioural_dco.spice`) runs in ngspice itself: a capacitor integrates its frequency into its phase, and its phases, taps and count are smooth functions of that phase, so a step that ngspice rejects cannot lose one of its edges. Only the fine code and the ring start cross d_cosim. It stands for the ring and its buffers, so its phases drive the sampler's inputs directly. Before the loop is judged, every reference's code, counts, phase word, fine code and ring start are compared with the DCO's own state at the sampling instant, and a mismatch fails the run as a tool fault (`doc/notes/loop-settle-lost-edge.md`). The transistor run closes the same controller around the whole `pll_core` on transistors for eleven references. Its registers, band, fine code and gain scale are preset at the first instant with no reset sequence or register writes, the ring and counter start within the first nanosecond, and the second reference is placed so that the sampler decides 3 to 4 LSB past the phase 2 boundary, which is the target. The run takes the sampler's decision instant from the first reference's code and phase 2's phase at its ref_clock edge (`doc/notes/loop-transistor-start.md`). The phase error is taken at the sampler's own sampling instant, which the bench finds from the sampler's decisions (`doc/notes/loop-phase-reference.md`). `loop.locked` is 1 only when the settling run keeps every phase error within ±2 LSB and the mean DCO frequency within 100 ppm over its last 40 references, and the transistor run starts at the planned error, shows the count that its waveform shows at every reference, corrects against the sign of the phase error, and moves the ring's phase step with the fine code at between half and twice the gain of the fit.

The whole loop on transistors for the full settling time takes hours of CPU at typical (see `doc/notes/loop-run-time.md`), so sign-off uses the two-run form and `make loop-full` runs the whole deck on its own.

## Getting started

You need the machine's tools on `PATH` (ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Yosys, Magic, Netgen) and the SKY130 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine, which judges every figure against the specification. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

Two commands do the whole set-up. Each makes the Python packages of `requirements.txt` (numpy, scipy, python-control, matplotlib, pytest and cocotb) into `build/venv` on its first run, netlists the leaf cells from xschem and compiles the controller.

Run the closed loop at typical, which prints the lock figures and writes the lock-transient plot:

```
make loop
```

Run the tests, which end in the sign-off run:

```
make test
```

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one schematic each |
| `spice/` | hand-written SPICE above the leaf cells, up to `pll_core` |
| `rtl/` | `pll_ctrl` and its modules in SystemVerilog |
| `benches/` | ngspice decks of the blocks, the loop and model benches, the logic bench with its Python DCO (`benches/logic/`) and the model bench's lock-time cases (`benches/lock/`) |
| `measure/` | waveform measurements (frequency, phase error, lock) |
| `model/` | the loop model: sampled and linear loop, noise and plots |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review, register map and design notes |
| `tests/` | pytest cases, with the inputs they read in `tests/cases/` (the DCO tuning tables among them) and the planted faults in `tests/faults/` |

## Make targets

| target | what it does |
|---|---|
| `make venv` | makes the Python packages of `requirements.txt` into `build/venv` |
| `make netlists` | netlists the leaf cells from xschem into `build/netlist/` |
| `make rtl` | compiles `pll_ctrl` in Icarus |
| `make block-bench BENCH=stage_delay CORNER=ss_hot` | runs one block bench deck at one corner |
| `make bench BENCH=loop CORNER=tt` | runs one sign-off bench at one corner |
| `make loop` | the closed loop at typical, with the lock-transient plot |
| `make loop-full` | the whole loop on transistors for the full settling time (long) |
| `make divider-sweep CORNER=ss_hot` | the clock sweep of the divider chain up to 3 GHz, which finds the highest counting clock (`doc/notes/dividers.md`) |
| `make test` | pytest, then `signoff run signoff/pll.toml` |
| `make logic-bench` | the logic bench, every case (`LOGIC_CASES='regex'` runs a subset), logs in `build/logic/` |
| `make logic-check CASES='reset\|ramp_110ppm'` | the named logic cases, failing unless every one passes |
| `make tuning-tables` | the DCO tuning tables of the logic bench at tt, ss_hot and ff_cold, about 20 CPU minutes a corner |
| `make in-lock-gains` | the `model` bench at tt, ss_hot and ff_cold, then the study that chooses the in-lock gains on their lock points and noise (`GAIN_RUNS=folder` reuses earlier run folders; note "Loop: in-lock gains") |
| `make crossings` | each block's shortest deck at the crossings of the ranges in `benches/crossings.toml` (slow and cold, fast and hot), three runs at a time, logs in `build/crossings/` (note "Corner crossings") |
