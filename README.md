# jurat-lock

jurat-lock is a clock-multiplier IP for the readout ASIC of a particle detector, on SKY130 at 1.8 V ±5% from −20 to 125 °C. It takes the 40 MHz bunch-crossing clock and delivers 640 MHz in 16 phases 97.7 ps apart for the serializer, with 320 and 160 MHz for the sampling ADC and the readout logic.

It is an all-digital PLL whose phase detector is the oscillator itself. At each reference edge, sense-amplifier flops sample the 16 phases of an eight-stage differential ring and the ring's own counter, which gives the phase over a whole reference period in steps of one sixteenth of a DCO period. A proportional-integral filter in SystemVerilog drives an 8-bit current DAC that tunes the ring, after a band of a 4-bit capacitor bank has been chosen. If the sampled codes go bad, the logic reads one of the same flops as a bang-bang detector.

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

Every figure below is from the schematic (the ring is not drawn yet) and names the run that made it. The sign-off rows and their limits are in `signoff/pll.limits.toml`, the project's own rows (the counter's, from the second review of the plan) in `signoff/pll.toml`, and what is not met or not built yet is listed in `signoff/pending`.

### Closed loop

The figures below are from the `loop` bench in the sign-off run of `.ci/run` on a clean clone with an empty HOME (`signoff run signoff/pll.toml`, which ended `SIGNOFF OPEN`). Two such runs on successive commits printed the same figures; the CPU times are the later run's. `loop.locked` is met at tt, which is the row `lock_typical`; at ss_hot and ff_cold it is 0, and the row `lock_every_corner` is on the pending list with the reasons below.

| figure | tt | ss_hot | ff_cold | source |
|---|---|---|---|---|
| `loop.locked`, the sign-off figure | 1 | 0 | 0 | schematic |
| band and lock code chosen by the DCO fit | 7, 145 | 3, 195 | 15, 128 | schematic |
| DCO gain near the lock code (kHz per code) and gain scale written | 332.13, 62 | 238.91, 86 | 375.91, 54 | schematic |
| settling run: locked, worst phase error over the last 40 references (LSB), frequency error (ppm) | 1, 0.523, 51.0 | 1, 0.786, 64.9 | 0, 4.587, 473.7 | schematic sampler, behavioural DCO and counter |
| sampling instant after ref_clock (ps) | 106.0 | 137.2 | 87.9 | schematic |
| largest model difference over the 24 LSB step (% of the step), row `model_agreement` | 6.6 | 10.3 | 19.2 | model against the settling run |
| transistor run: reference steps checked, count errors | 18, 0 | 18, 4 | 18, 0 | schematic, whole `pll_core` |
| transistor run: first error (LSB) and first correction (codes) | 1.0, −1 | −11.0, 5 | 9.0, −3 | schematic, whole `pll_core` |
| CPU time: DCO fit, settling run, transistor run (s) | 334, 1783, 3018 | 536, 1578, 2564 | 1431, 1735, 3837 | eight cores shared by every bench at three corners |

At ss_hot the settling run locks, but the transistor run reads the count one DCO period (16 LSB) wrong at 4 of its 18 reference steps, with the waveform's phase error within 0.81 LSB at each: the count correction is a race between flop 10 and the retiming flop (`doc/notes/phase_sampler-retiming.md`), aligned so far at tt only. At ff_cold, where 640 MHz falls in band 15, the settling run does not settle within ±2 LSB. `make loop` repeats the tt column on its own and writes the plot below.

![Phase error at each reference in the settling run at tt](doc/plots/lock_transient_tt.png)

### Blocks

| figure | tt | ss_hot | ff_cold | run | source |
|---|---|---|---|---|---|
| DCO lowest, band 15 at code 0 (MHz) | 385.5 | 281.1 | 574.9 | `dco` (sign-off run of `.ci/run`) | schematic |
| DCO highest, band 0 at code 255 (MHz) | 1019.4 | 790.6 | 1334.3 | `dco` (sign-off run of `.ci/run`) | schematic |
| worst overlap of adjacent bands, as a share of the wider span (%) | 37.7 | 23.9 (misses 25) | 44.9 | `dco` (sign-off run of `.ci/run`) | schematic |
| DCO CPU time, 32 runs (s) | 3673 | 2737 | 5782 | `dco` (sign-off run of `.ci/run`) | schematic |
| stage delay, band 0, code 255 (ps) | 57.4 | 76.4 | 43.9 | `benches/stage_delay.sp` | schematic |
| fine DAC current, code 0 to 255 (µA) | 64.9 to 126.5 | 59.8 to 115.1 | 80.6 to 157.4 | `benches/fine_dac.sp` | schematic |
| fine DAC worst DNL / INL (LSB) | −0.03 / 1.82 | −0.07 / 3.34 | −0.03 / 1.49 | `benches/fine_dac.sp` | schematic |
| fine DAC settling, code 127 to 128 (ns) | 7.3 | 13.0 | 11.6 | `benches/fine_dac.sp` | schematic |
| bias current / start-up to 1% (µA / µs) | 19.9 / 0.74 | 21.7 / 1.04 | 21.6 / 0.54 | `benches/bias_gen.sp` | schematic |
| sa_flop clock-to-q, full swing, q rising / falling (ps) | 111 / 159 | 146 / 214 | 90 / 125 | `benches/sa_flop.sp` | schematic |
| sa_flop aperture after the clock midpoint (ps) | 79 | 110 | 63 | `benches/sa_flop.sp` | schematic |
| count[5:0] settled after the tap 0 edge, over every count at 640 MHz (ns), row `count_settle` (at most 0.977) | 0.679 | 0.886 | 0.539 | `divider` (`signoff sim signoff/pll.toml divider`) | schematic |
| counts out of sequence or read wrong 1.1 ns after the edge, row `count_sequence` | 0 | 0 | 0 | `divider` (`signoff sim signoff/pll.toml divider`) | schematic |
| highest clock div16 counts (MHz), row `count_rate` (at least 1400) | ≥ 3003 | 2299 | ≥ 3003 | `divider` (`signoff sim signoff/pll.toml divider`) | schematic |
| clk320 into 200 fF, rise / fall (ps) | 138 / 92 | 160 / 124 | 117 / 75 | `benches/out_buffer.sp` | schematic |

### Loop model

| figure | value | run | source |
|---|---|---|---|
| bandwidth / peaking at K = 0.128 LSB per code, reset gains | 0.971 MHz / 1.04 dB | `tests/test_model.py` | model |
| bandwidth at −20% / +20% gain | 0.742 / 1.241 MHz | `tests/test_model.py` | model |

The bank's worst pair at ss_hot (bands 3 and 4) misses the overlap row. The bottom of the range at ff_cold (574.9 MHz) meets its 576 MHz limit by 1.1 MHz, and the top at ss_hot (790.6 MHz) leaves less than the 15% planned for extraction. The overlap and the top of the range are on the pending list with the rest of the specification that is not built yet: the power, spacing, model, logic and flow benches, the lock detection, band search and calibration, the layout and the datasheet.

### How the loop is judged

The `loop` bench runs in three steps at each corner. It first measures the transistor DCO (ring, band bank, DAC, bias generator and loaded buffers) in three parallel steps: the fastest, middle and slowest bands at code 128, then the band that the period, nearly linear in the bank's capacitance, predicts for 640 MHz and its neighbours, then two codes in the chosen band, from which it takes the gain and the lock code and sets the gain scale to 320 kHz over that gain. Two runs then go side by side. The settling run closes the loop in manual mode through the SystemVerilog controller in ngspice's d_cosim, with a behavioural DCO and counter fitted to those points, the transistor phase sampler, and a 24 LSB phase step. The behavioural DCO stands for the ring and its buffers, so its phases drive the sampler's inputs directly with 50 ps edges. The transistor run closes the same controller around the whole `pll_core` on transistors for eleven references. Its registers, band, fine code and gain scale are preset at the first instant with no reset sequence or register writes, the ring and counter start within the first nanosecond, and the second reference is placed so that the ring stands 3 to 4 LSB past the phase 2 boundary, which is the target (`doc/notes/loop-transistor-start.md`). The phase error is taken at the sampler's own sampling instant, which the bench finds from the sampler's decisions (`doc/notes/loop-phase-reference.md`). `loop.locked` is 1 only when the settling run keeps every phase error within ±2 LSB and the mean DCO frequency within 100 ppm over its last 40 references, and the transistor run starts at the planned error, shows the count that its waveform shows at every reference, corrects against the sign of the phase error, and turns the ring's phase step against the error.

The whole loop on transistors for the full settling time takes hours of CPU at typical (see `doc/notes/loop-run-time.md`), so sign-off uses the two-run form and `make loop-full` runs the whole deck on its own.

## Getting started

You need the machine's tools on `PATH` (ngspice 45 with d_cosim, xschem, Icarus Verilog 13, Yosys, Magic, Netgen) and the SKY130 kit under `$PDK_ROOT`. The project also needs `signoff`, the sign-off command installed on the machine, which judges every figure against the specification. Only its last line `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list (`signoff/pending`).

Two commands do the whole set-up. Each makes the Python packages of `requirements.txt` into `build/venv` on its first run, netlists the leaf cells from xschem and compiles the controller.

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
| `benches/` | ngspice decks of the blocks and the loop bench |
| `measure/` | waveform measurements (frequency, phase error, lock) |
| `model/` | the sampled z-domain model of the loop |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design review, register map and design notes |
| `tests/` | pytest cases, with the inputs they read in `tests/cases/` |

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
