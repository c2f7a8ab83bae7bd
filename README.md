# jurat-lock

jurat-lock is a clock-multiplier IP for the readout ASIC of a particle detector, on SKY130 at 1.8 V ±5% from −20 to 125 °C. It takes the 40 MHz bunch-crossing clock and delivers 640 MHz in 16 phases 97.7 ps apart for the serializer, with 320 and 160 MHz for the sampling ADC and the readout logic.

It is an all-digital PLL whose phase detector is the oscillator itself. At each reference edge, sense-amplifier flops sample the 16 phases of an eight-stage differential ring and the ring's own counter, which gives the phase over a whole reference period in steps of one sixteenth of a DCO period. A proportional-integral filter in SystemVerilog drives an 8-bit current DAC that tunes the ring, after a band of a 4-bit capacitor bank has been chosen. If the sampled codes go bad, the logic reads one of the same flops as a bang-bang detector. From reset the logic brings the PLL to lock by itself: it waits for the bias, searches the bands, calibrates the DAC's gain, closes the loop at the nearest phase 2 boundary and asserts lock (`doc/registers.md`).

```
 ref ──┬──────────────────────────────────────────► phase_sampler ─ code[15:0], count_early/late[5:0] ─► pll_ctrl
       │                                             ▲ phase[15:0]   ▲ count[5:0]                     │ band[3:0], fine[7:0]
       │  bias_gen ─► fine_dac ─ bias_p, bias_n ─► dco_ring ─ ring[15:0] ─► phase_buffer ×16 ─► phase[15:0]
       │                                             ▲ band[3:0]    │ one tap on every node (3 used, 13 dummy)
       │                                             └── pll_ctrl   ├─ tap 0 ─► div16 + 2 stages ─► count[5:0]
       │                                                            ├─ tap 0 ─► div2 ─► out_buffer ─► clk320
       │                                                            ├─ tap 0 ─► div4 ─► out_buffer ─► clk160
       └────────────────────────────────────────────────────────────└─ taps 6, 10 ─► retiming flops (in phase_sampler)
```

## Results

Every figure below is from the schematic (the ring is not drawn yet), from the sign-off run of `.ci/run` on a clean clone of commit a4359af with an empty HOME (`signoff run signoff/pll.toml`, which ended `SIGNOFF OPEN`), unless a row names another run. The sign-off rows and their limits are in `signoff/pll.limits.toml`, the project's own rows in `signoff/pll.toml`, and what is not met or not built yet is listed in `signoff/pending`. `.ci/run` took 24 minutes on eight cores, with nothing else running on the machine.

### Closed loop

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| `loop.locked`, the sign-off figure | 1 | 1 | 1 | schematic |
| band and lock code chosen by the DCO fit | 7, 147 | 3, 196 | 15, 130 | schematic |
| DCO gain near the lock code (kHz per code) and gain scale written | 330.51, 62 | 243.09, 84 | 375.30, 55 | schematic |
| settling run: locked, worst phase error over the last 40 references (LSB), frequency error (ppm) | 1, 1.065, −7.5 | 1, 1.042, 22.6 | 1, 1.045, 37.3 | schematic sampler, behavioural DCO and counter |
| settling run: references whose code, counts, fine code and ring start differ from the behavioural DCO's state, of those checked | 0 of 172 | 0 of 172 | 0 of 172 | schematic sampler, behavioural DCO |
| sampling instant after ref_clock (ps) | 105.0 | 129.9 | 87.4 | schematic |
| largest model difference over the 24 LSB step (% of the step), row `model_agreement` | 1.1 | 0.9 | 1.3 | model against the settling run |
| transistor run: error at the placed reference, steps checked, count errors | 9, 10, 0 | 9, 10, 0 | 9, 10, 0 | schematic, whole `pll_core` |
| transistor run: first error acted on, first correction (codes), sign and response right | 9, -4, 1, 1 | 9, -5, 1, 1 | 9, -3, 1, 1 | schematic, whole `pll_core` |
| transistor run: ring's phase step against the fine code, measured / from the fit (LSB a code) | 0.1234 / 0.1322 | 0.0863 / 0.0972 | 0.1399 / 0.1501 | schematic, whole `pll_core` |
| CPU time: DCO fit, settling run, transistor run, whole bench (s) | 226, 264, 741, 1231 | 190, 221, 637, 1048 | 250, 323, 970, 1544 | eight cores shared by every bench |

`loop.locked` is 1 at every corner: both runs pass at tt (row `lock_typical`), ss_hot and ff_cold (row `lock_every_corner`). In every settling run all 172 references agreed with the behavioural DCO's state. The settling run skips the sampler's devices while they idle (device bypass, `doc/notes/loop-run-time.md`). The transistor run's response check fits the ring's phase step against the fine code (`doc/notes/loop-transistor-start.md`). The loop filter's integrator now carries 16 fraction bits, so its steps are exact and the model follows it bit for bit (`tests/test_model.py` runs both on the same start).

![Phase error at each reference in the settling run at tt](doc/plots/lock_transient_tt.png)

The plot is from the settling run at tt of the same sign-off run (`python3 -m measure.plot` on its `settle_errors.csv`), taken at the sampler's own sampling instant.

### Logic

The `logic` bench runs `pll_ctrl` in Icarus under cocotb, closed around a Python DCO, counter and sampler (`benches/logic/`). The DCO takes its frequency from a tuning table of the corner, five fine codes in every band measured on the schematic ring with its bank, DAC, bias generator and loaded buffers (`tests/cases/tuning_*.csv`, made by `make tuning-tables` on commit 1276946, whose ring is the one in `pll_core`). Its DAC answers a code step with a 5 ns lag and a 300 ns tail of 3% of the step, and the sampler gives the code and both count captures with the timing of the transistor sampler. Every case runs with fixed seeds. The figures below are from the `logic` bench in the same sign-off run, and they are model figures, since the DCO is the Python one.

| cold start, reset to lock (µs) | tt, 40.000 MHz | tt, 40.079 MHz | ss_hot, 40.000 MHz | ss_hot, 40.079 MHz |
|---|---|---|---|---|
| TDC mode | 13.06 | 12.79 | 12.41 | 11.37 |
| forced bang-bang mode | 17.74 | 17.20 | 17.44 | 18.08 |
| automatic mode with every code invalid (count only) | 19.61 | 19.30 | 15.29 | 17.65 |

Band search kept band 6 at tt and band 2 at ss_hot, and calibration wrote a gain scale of 50 to 51 at tt and 61 to 66 at ss_hot. At lock the DCO was within 22 ppm of 16 times the reference in every case.

| case | result |
|---|---|
| every case, row `logic_bench` | 41 of 42 pass (`logic.failures` = 1) |
| every output known after reset, row `logic_reset` | 0 bits X or Z |
| target stepped from band 2 to band 0 in sixteenths of a band step (tt, 61 targets; ss_hot, 58) | no `band_fail`, and the band of most room in the table kept every time |
| reference of 20 MHz (tt, ff_cold), 15 MHz (ff_cold), 10 MHz (tt), ring stopped | `band_fail` held and no lock |
| reference of 18 MHz on the ss_hot table | fails: locks at 288.0 MHz in band 15, code 25, because the first-cut ring reaches down to 281.15 MHz there |
| codes garbled in lock | bang-bang mode after 48 references, lock again after 4.4 µs, no loss of lock |
| mode forced from TDC to bang-bang in lock | mean phase moved by −0.11 ps |
| DCO gain 0.3 and 3 times the table's | `cal_fail` and the gain scale kept at 64 |
| DCO held 110 ppm off, phase ramping through the lock point | no lock (71 references in the window) |
| bang-bang mode, DCO held 1000 ppm off / started 150 ppm off | no lock / lock 5.3 µs after the loop closed |
| count-only calibration at ±3, ±5 and ±10 LSB a reference | right sign, gain within −3.6% to +2.3% |
| fine code clamped by a 2% slip | loss of lock 2.19 µs into the slip, band search again, lock after 11.7 µs |
| reference stopped for 2 µs | lock falls after 0.15 µs, lock again 10.4 µs after the reference returns |
| ring latched after start | one start pulse, then lock |
| 10⁴ locked references with 0.2 LSB of sampler noise | no loss of lock, no mode change |
| integrator step for e = ±1 at gain scales 62, 84 and 55 | ∓372, ∓504 and ∓330, exactly ki·s |

The one failing case stays in and is listed in `signoff/pending` under `logic_bench`. The planted fault `fault_lock_window` (a lock window of 16 references) is caught by the 110 ppm case. The faults met in the first runs of the bench are in the notes "Band search let go of its band", "Watchdog read a slow ring as too fast" and "A ring that never ran got start pulses forever".

### Blocks

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| DCO lowest, band 15 at code 0 (MHz), row `dco_low` (at most 576) | 384.78 | 281.15 | 572.93 | schematic |
| DCO highest, band 0 at code 255 (MHz), row `dco_high` (at least 704) | 1017.98 | 790.14 | 1333.01 | schematic |
| worst overlap of adjacent bands, share of the wider span (%), row `band_overlap` (at least 25) | 38.9 | 25.2 | 46.6 | schematic |
| band bank: largest departure of a bit's step from its binary weight (%), row `bank_weights` (at most 5) | 24.38 | 30.36 | 36.84 | schematic |
| count[5:0] settled after the tap 0 edge at 640 MHz (ns), row `count_settle` (at most 0.977) | 0.705 | 0.923 | 0.560 | schematic |
| counts out of sequence at 640 MHz, row `count_sequence` | 0 | 0 | 0 | schematic |
| count errors at 1400 MHz, row `count_rate` | 0 | 0 | 0 | schematic |
| wrong phase words at 640 / 775 MHz, 64 ref positions each, row `count_capture` (total) | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 | schematic |
| tap 6 capture setup / hold at 640 MHz (ps) | 443 / 623 | 419 / 506 | 464 / 698 | schematic |
| tap 10 capture setup / hold at 640 MHz (ps) | 617 / 455 | 521 / 406 | 687 / 482 | schematic |
| tap 6 capture setup / hold at 775 MHz (ps) | 341 / 454 | 316 / 337 | 363 / 529 | schematic |
| tap 10 capture setup / hold at 775 MHz (ps) | 446 / 352 | 349 / 306 | 517 / 381 | schematic |
| capture in use to its race, tap 6 / tap 10, at 640 MHz (LSB) | 2.00 / 2.00 | 1.50 / 2.50 | 2.00 / 2.00 | schematic |
| capture in use to its race, tap 6 / tap 10, at 775 MHz (LSB) | 1.75 / 2.25 | 1.25 / 2.75 | 2.00 / 2.00 | schematic |

The DCO points end four measured periods after the ring has settled: each run starts the ring once, waits 30 ns, and visits every band in Gray-code order with 6 ns after each switch (`doc/notes/dco-bench-run-time.md`). The older 46 ns points read up to 0.69% fast, which is why `band_overlap` at ss_hot moved from 23.9% to 25.2%.

| figure | tt | ss_hot | ff_cold | run | source |
|---|---|---|---|---|---|
| stage delay, band 0, code 255 (ps) | 57.4 | 76.4 | 43.9 | `benches/stage_delay.sp` | schematic |
| fine DAC current, code 0 to 255 (µA) | 64.9 to 126.5 | 59.8 to 115.1 | 80.6 to 157.4 | `benches/fine_dac.sp` | schematic |
| fine DAC worst DNL / INL (LSB) | −0.03 / 1.82 | −0.07 / 3.34 | −0.03 / 1.49 | `benches/fine_dac.sp` | schematic |
| fine DAC settling, code 127 to 128 (ns) | 7.3 | 13.0 | 11.6 | `benches/fine_dac.sp` | schematic |
| bias current / start-up to 1% (µA / µs) | 19.9 / 0.74 | 21.7 / 1.04 | 21.6 / 0.54 | `benches/bias_gen.sp` | schematic |
| sa_flop clock-to-q, full swing, q rising / falling (ps) | 111 / 159 | 146 / 214 | 90 / 125 | `benches/sa_flop.sp` | schematic |
| sa_flop aperture after the clock midpoint (ps) | 79 | 110 | 63 | `benches/sa_flop.sp` | schematic |
| highest clock div16 counts (MHz) | 2600 | 2000 | ≥ 3000 | `make divider-sweep` | schematic |
| clk320 into 200 fF, rise / fall (ps) | 138 / 92 | 160 / 124 | 117 / 75 | `benches/out_buffer.sp` | schematic |
| ring regulator: vring (V), dropout margin at the ring's full current (mV) | 1.223, 538 | 1.533, 165 | 1.136, 677 | `benches/ring_regulator.sp` | schematic |
| ring regulator: DC supply rejection alone / with the bias generator on the same supply (dB) | 55.3 / 14.1 | 48.9 / 13.4 | 52.2 / 15.2 | `benches/ring_regulator.sp` | schematic |
| ring regulator: phase margin (°), start-up to 1% (µs) | 60.3, 0.59 | 61.7, 0.56 | 63.5, 0.50 | `benches/ring_regulator.sp` | schematic |

count3 reaches the logic's watchdog through a sky130_fd_sc_hd__clkbuf_1 in `pll_core`, which drives an estimate of the watchdog's 19 clock pins and 200 µm of wire, so the counter's settling above is measured with it (note "count3: buffer for the reference watchdog"). Both races of the count captures fall 0 to 0.75 LSB after their own phase flops, so the switch between the captures stays at fraction 8 (note "Phase sampler: logic clock and retiming point"). At ss_hot the capture in use comes within 1.25 LSB of its race at 775 MHz, with no wrong word read.

The ring regulator is not yet in `pll_core`, so every other figure is for the ring on vdda. Its rejection with the bias generator on the same supply falls short because the generator's current rises 3.2% from 1.71 to 1.89 V (note "Ring regulator"). The band bank's bits are weighted by unit count, and their steps depart from binary by 24 to 37% (note "Band bank bit steps"), which the ring's second cut corrects.

### Power

`pll_core` at 640 MHz at its lock code, every output loaded, mean supply current over one reference period (`power` bench, tt). The logic's power comes with the flow.

| figure | tt | budget | source |
|---|---|---|---|
| ring, DAC and bias (mW) | 3.684 | 10 | schematic |
| phase buffers and taps (mW) | 4.144 | 8 | schematic |
| counter, output dividers, their buffers and the count3 buffer (mW) | 0.686 | 3 | schematic |
| sampler and ref tree (mW) | 0.219 | 1 | schematic |
| total, row `power` (mW) | 8.734 | 35 (limit) | schematic |

The four kit flops that stand for the watchdog's load draw 0.003 mW, which belongs to the logic and is left out of the total.

### CPU time of each bench

The CPU seconds each bench printed (`bench_cpu_s`), against the budgets of the architecture. The benches over budget are listed in `signoff/pending` as `bench_cpu_budget`.

| bench | tt | ss_hot | ff_cold | total (CPU min) | budget (CPU min) |
|---|---|---|---|---|---|
| `dco` | 589 | 480 | 747 | 30 | 60 |
| `bank` | 1 | 1 | 1 | 0 | 1 |
| `loop` | 1231 | 1048 | 1544 | 64 | 130 |
| `divider` | 92 | 93 | 113 | 5 | 15 |
| `count` | 358 | 310 | 390 | 18 | 25 |
| `power` | 263 | – | – | 4 | 5 |
| `logic` (no corner) | 28 | – | – | 0.5 | 20, with the flow |

The same decks take different CPU time from run to run with the load on the machine. In six sign-off runs of `.ci/run` with nothing else running (commits 0540953, 2ad5906, 859999e, f6c1413, 194cb45 and this one), the `loop` bench took 131, 140, 159, 112, 96 and 64 CPU minutes, `count` 33, 37, 44, 29, 26 and 18, and `.ci/run` 43, 45, 51, 39, 34 and 24 minutes. In this run every bench kept within its budget. Two more clean-clone runs of `.ci/run` with the same bench decks (commits f129122 and 5402718) gave `count` 16 and 20, `power` 4.0 and 5.2, and `loop` 64 and 78 CPU minutes, and `.ci/run` took 24 and 29 minutes. `power` is therefore still over its budget in some runs, and `bench_cpu_budget` stays on the pending list with every run's figures. About two thirds of the power bench is its own DCO fit.

### Loop model

| figure | value | run | source |
|---|---|---|---|
| bandwidth / peaking at K = 0.128 LSB per code, reset gains | 0.971 MHz / 1.04 dB | `tests/test_model.py` | model |
| bandwidth at −20% / +20% gain | 0.742 / 1.241 MHz | `tests/test_model.py` | model |

### How the loop is judged

The `loop` bench runs in three steps at each corner. It first measures the transistor DCO (ring, band bank, DAC, bias generator and loaded buffers) in three parallel steps: the fastest, middle and slowest bands at code 128, then the band that the period, nearly linear in the bank's capacitance, predicts for 640 MHz and its neighbours, then two codes in the chosen band, from which it takes the gain and the lock code and sets the gain scale to 320 kHz over that gain. Two runs then go side by side. The settling run closes the loop in manual mode through the SystemVerilog controller in ngspice's d_cosim, with a behavioural DCO and counter fitted to those points, the transistor phase sampler, and a 24 LSB phase step. The behavioural DCO (`benches/loop/behavioural_dco.spice`) runs in ngspice itself: a capacitor integrates its frequency into its phase, and its phases, taps and count are smooth functions of that phase, so a step that ngspice rejects cannot lose one of its edges. Only the fine code and the ring start cross d_cosim. It stands for the ring and its buffers, so its phases drive the sampler's inputs directly. Before the loop is judged, every reference's code, counts, phase word, fine code and ring start are compared with the DCO's own state at the sampling instant, and a mismatch fails the run as a tool fault (`doc/notes/loop-settle-lost-edge.md`). The transistor run closes the same controller around the whole `pll_core` on transistors for eleven references. Its registers, band, fine code and gain scale are preset at the first instant with no reset sequence or register writes, the ring and counter start within the first nanosecond, and the second reference is placed so that the ring stands 3 to 4 LSB past the phase 2 boundary, which is the target (`doc/notes/loop-transistor-start.md`). The phase error is taken at the sampler's own sampling instant, which the bench finds from the sampler's decisions (`doc/notes/loop-phase-reference.md`). `loop.locked` is 1 only when the settling run keeps every phase error within ±2 LSB and the mean DCO frequency within 100 ppm over its last 40 references, and the transistor run starts at the planned error, shows the count that its waveform shows at every reference, corrects against the sign of the phase error, and moves the ring's phase step with the fine code at between half and twice the gain of the fit.

The whole loop on transistors for the full settling time takes hours of CPU at typical (see `doc/notes/loop-run-time.md`), so sign-off uses the two-run form and `make loop-full` runs the whole deck on its own.

## Getting started

You need the machine's tools on `PATH` (ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Yosys, Magic, Netgen) and the SKY130 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine, which judges every figure against the specification. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

Two commands do the whole set-up. Each makes the Python packages of `requirements.txt` (numpy, matplotlib, pytest and cocotb) into `build/venv` on its first run, netlists the leaf cells from xschem and compiles the controller.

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
| `benches/` | ngspice decks of the blocks, the loop bench, and the logic bench with its Python DCO (`benches/logic/`) |
| `measure/` | waveform measurements (frequency, phase error, lock) |
| `model/` | the sampled z-domain model of the loop |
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
| `make crossings` | each block's shortest deck at the crossings of the ranges in `benches/crossings.toml` (slow and cold, fast and hot), three runs at a time, logs in `build/crossings/` (note "Corner crossings") |
