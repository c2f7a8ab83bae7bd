# Fine DAC and bias generator

The fine DAC sets the tuning part of the ring's starving current. The fixed part reaches the ring on bias_pf and bias_nf from a filtered mirror of its own. The DAC sinks a standing current of 64 units plus a coded 0 to 255 units from a diode-connected pfet_01v8_lvt on vring, whose gate is bias_p, and a second pfet copies that current into an nfet diode, whose gate is bias_n. A unit is two mirror devices of about 1 µA each, so about 2 µA at tt. Every device is a cascoded nfet mirrored from nbias, so the mirror's drain stays put when bias_p moves, and a code step leaves nbias where it was.

bias_p and bias_n drive the tuning pair of each of the eight ring stages, a pfet_01v8_lvt W=96 nf=12 L=0.5 and an nfet_01v8 W=48 nf=6 L=0.5. The DAC's currents and its diodes' widths are twice those of the first DAC on vring, which was sized when that pair was 48/24 µm. The current density in every diode is therefore unchanged, and so are bias_p, bias_n and the ring's tuning current at every code, while the diodes' transconductance against the ring's gates has doubled. The note "Fine DAC: the ring's wider tuning pair slowed the step" gives the failure that led to this.

## Bias generator

`bias_gen` is a cascoded beta multiplier whose reference diode, an nfet_01v8 W=4 L=1, sets nbias at about 20 µA. nbias reaches the DAC's mirror gates through a 100 kOhm res_xhigh_po_0p35 resistor and a 0.8 pF cap_mim_m3_1, and the resistor is bypassed for about 1 µs after enable rises. The note "Bias generator" gives its circuit and its figures at every corner and crossing.

The DAC's mirror gates add up to 4450 µm² (766 devices of 5.75 µm² and 46 µm² for the cascode gate), twice the load of the first DAC on vring. The filter's pole has moved from 97 kHz to 50 kHz at tt, and lies at 43 to 58 kHz over the corners and crossings (table "Pole and start-up"). The filter therefore takes out more of the reference diode's flicker than the 83 kHz pole that the note "DCO: the bias lines set the phase noise" took, and the label in the bias generator's schematic (a pole near 80 kHz) is out of date.

## DAC cells

Both cells steer a cascoded current either to `out` or to `dump`, so the current source never turns off. A local inverter makes the complement of `on`.

| cell | ports | content |
|---|---|---|
| `dac_binary` | vdda vssa nbias ncasc on out dump | one unit: two mirror devices, two cascodes with their gates at ncasc, and two minimum nfet switches to each side on the cascodes' drain |
| `dac_unary` | vdda vssa nbias ncasc on out dump | the same devices 32 times in parallel, so it equals 16 units |

| device | size | reason |
|---|---|---|
| mirror | nfet_01v8 W=1 L=5.75, two a unit | about 1 µA each from the W=4 L=1 reference at 20 µA. Flicker: 11.5 µm² of gate a unit, and the 766 devices make the nbias filter's capacitance. White noise: the overdrive, 0.24 V at tt, is the reference's own, because every unit mirrors nbias |
| cascode | nfet_01v8 W=1 L=0.5, two a unit | weak inversion at 1 µA a device, so it needs about 0.1 V |
| switches | nfet_01v8 W=0.42 L=0.15, two a unit to each side | least charge onto out and dump |

A unit is made of two of the first devices, because only identical devices double the current at every corner. A wide unit tracks the reference better across the corners than a narrow one. With the reference diode at an ideal 20 µA and the drain at 0.3 V (operating points of a one-off deck that is not kept in the tree, schematic), a W=1 L=5 unit gives 6.4% less current than at tt at ss_hot and 6.3% more at ff_cold, while a W=0.42 L=2 unit of nearly the same ratio gives 14% less and 19% more. A single W=1.41 L=4.07 device, which doubles the current in the same gate area, moved the ring's tuning current by −0.3% at ff_cold to +6.6% at ss_hot against the first DAC (one-off DC deck at 18 codes on a working copy with those units, not kept, schematic), far outside the 2% that the DCO's measured bands allow.

## fine_dac

The decode is the first cut's, on vdda. Fifteen `dac_unary` cells are driven by a thermometer decode of fine[7:4] through sky130_fd_sc_hd cells, and fifteen `dac_binary` cells in groups of 1, 2, 4 and 8 by fine[3:0] through two buffers each, so that both arrive at about the same time.

Four more `dac_unary` cells have `on` at vdda and steer 64 units into bias_p at every code, so the output diodes never run below 64 units and keep their speed at code 0 (design review DR-45). Four with `on` at vssa dump 64 units. The dump goes into a copy of the bias_p diode on vring, so the dump carries 319 − code units while bias_p carries 64 + code. A cascode's drain then sits in the same range of levels whether its cell is steered or dumped, and the two diodes together draw a fixed 383 units from vring at every code.

| device | size | use |
|---|---|---|
| `xpdiode` | pfet_01v8_lvt W=64 nf=2 L=0.5 on vring | bias_p diode |
| `xpmirror` | pfet_01v8_lvt W=64 nf=2 L=0.5 on vring | copy of the bias_p current into bias_n |
| `xndiode` | nfet_01v8 W=32 nf=2 L=0.5 | bias_n diode |
| `xdump` | pfet_01v8_lvt W=64 nf=2 L=0.5 on vring | dump diode |
| `xcasc_sink` | nfet_01v8 W=2 L=5.75, four in parallel | about 8 µA from nbias for the cascode gate |
| `xcasc_ref`, `xcasc_source` | pfet_01v8 W=1 L=2, four in parallel, on vdda | mirror that feeds the cascode diode |
| `xcasc_diode` | nfet_01v8 W=0.42 L=6, four in parallel | sets ncasc |
| `xcasc_hold` | nfet_01v8 W=10 L=10 | holds ncasc while the cells switch |

Each diode finger keeps the width of the first DAC on vring (32 µm, 16 µm in `xndiode`) and the length of the ring's tuning devices, so the model sees the same device at the same current a finger, and the ring's copy ratio of 1.5 for each tuning pfet and each tuning nfet holds at every corner. The diodes' gate area (32 µm² in `xpdiode` and `xpmirror`, 16 µm² in `xndiode`) sets their flicker. It can only grow with their current, because the length and the density belong to the copy, so doubling the current doubled the area. Their overdrive, which sets their white noise, comes from the same density, 0.17 V at code 0 to 0.40 V at code 255 in `xpdiode` and 0.11 to 0.26 V in `xndiode` at tt.

The cascode gate branch is four copies of the first 2 µA branch, so ncasc sits where it did. The larger current charges ncasc, which now carries 766 cascode gates, while the bias generator's bypass is still on, so the cells start before nbias goes behind its filter.

| port | direction | use |
|---|---|---|
| vdda, vssa | supply | 1.8 V, the decode, the cells' inverters and the cascode gate |
| vring | supply | about 1.49 V from the ring regulator, the output and dump diodes |
| nbias | in | from `bias_gen` |
| fine0 to fine7 | in | fine code, higher code gives more current |
| bias_p, bias_n | out | gates of the ring's tuning pfets and nfets |

## Time constant

The `dac` bench runs `fine_dac` with `bias_gen` (enable at vdda), vring from an ideal 1.49 V source and the ring's tuning pair as devices, eight pfet_01v8_lvt W=96 nf=12 L=0.5 and eight nfet_01v8 W=48 nf=6 L=0.5 with their drains held at half of vring. Every fine bit is driven through a sky130_fd_sc_hd__inv_1. Each of three runs steps the code by 64 at 10 ns and back at 70 ns. A step's time is the time from the fine input's crossing of half the supply to 63% of the change in the drain current of the first tuning pfet and of the first tuning nfet, and the change is taken between the means over the 5 ns before each edge. The worse of the two devices is the step's figure, and `dac.tau_ns` is the worst of the six steps, which the row `dac_time_constant` holds to 5 ns. You run it with:

```
signoff sim signoff/pll.toml dac --corner tt
```

and at a crossing with:

```
build/venv/bin/python benches/run_block.py benches/dac.py --corner ss_cold
```

Time constants of the pfet and the nfet copy, in ns, on commit 1824cee (`signoff sim signoff/pll.toml dac --corner C` at tt, ss_hot and ff_cold, and `benches/run_block.py benches/dac.py --corner C` at the four crossings, schematic):

| corner | 0 to 64 | 64 to 0 | 255 to 191 | 191 to 255 | 128 to 192 | 192 to 128 | worst | bias_p at code 255 | nbias move |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.87 / 2.49 | 2.19 / 2.82 | 1.76 / 2.17 | 2.04 / 2.40 | 1.94 / 2.34 | 1.83 / 2.25 | 2.823 ns | 0.658 V | 0.21 to 0.32 mV |
| ss_hot | 2.13 / 2.86 | 2.52 / 3.27 | 2.13 / 2.60 | 2.43 / 2.85 | 2.23 / 2.71 | 2.10 / 2.60 | 3.270 ns | 0.679 V | 0.27 to 0.43 mV |
| ff_cold | 1.70 / 2.22 | 1.89 / 2.44 | 1.57 / 1.88 | 1.74 / 2.05 | 1.68 / 2.03 | 1.58 / 1.93 | 2.435 ns | 0.663 V | 0.25 to 0.34 mV |
| ss_cold | 1.61 / 2.22 | 1.98 / 2.56 | 1.72 / 2.06 | 2.04 / 2.36 | 1.86 / 2.23 | 1.69 / 2.07 | 2.565 ns | 0.522 V | 0.45 to 0.65 mV |
| ff_hot_low | 2.23 / 2.88 | 2.41 / 3.10 | 1.89 / 2.33 | 2.14 / 2.52 | 2.07 / 2.51 | 1.94 / 2.42 | 3.095 ns | 0.810 V | 0.20 to 0.30 mV |
| ss_cold_high | 1.58 / 2.16 | 1.94 / 2.55 | 1.75 / 2.09 | 2.03 / 2.36 | 1.85 / 2.23 | 1.70 / 2.09 | 2.545 ns | 0.521 V | 0.32 to 0.51 mV |
| ff_hot_high | 2.27 / 2.91 | 2.50 / 3.20 | 1.91 / 2.41 | 2.24 / 2.62 | 2.16 / 2.60 | 2.03 / 2.52 | 3.195 ns | 0.810 V | 0.16 to 0.28 mV |

The worst step is 64 to 0 at every corner and crossing, where the diodes end at the standing current alone. The nfet copy is the slower at every step, because bias_n follows bias_p through a second diode. nbias moves by at most 0.65 mV over a run, which the bench prints. ss_hot, the slowest corner, leaves 1.73 ns of margin against the row.

## Results

All figures below are from the schematic, one run of `build/venv/bin/python benches/run_block.py benches/fine_dac.sp --corner C` on commit 1824cee at each sign-off corner and at each crossing of the note "Corner crossings". The "before" columns are the same deck run on a copy of commit 29f0243, whose DAC is the first one on vring, with the benches of 1824cee. The deck loads bias_p and bias_n with the ring's tuning pair, as in the `dac` bench, with their own 1.49 V supply so that the DAC's vring current can be read alone. The DAC's current is the drain current of the bias_n diode. Each run writes its log and the DC sweep to `build/blocks/fine_dac/C`. The sweep (`fine_dac_sweep.txt`, one row per code) holds the columns `fine_code`, `current_ua`, `ring_p_ua` and `ring_n_ua`, the last two being the summed drain currents of the eight tuning pfets and of the eight tuning nfets.

DAC transfer (DC sweep of all 256 codes). DNL and INL are in end-point LSBs.

| corner | I(0) | I(128) | I(255) | LSB | worst DNL | worst INL | monotonic | bias_p at code 255 |
|---|---|---|---|---|---|---|---|---|
| tt | 140.3 µA | 386.0 µA | 617.6 µA | 1.872 µA | 0.07 (code 1) | 3.30 (code 120) | yes | 0.658 V |
| ss_hot | 142.0 µA | 388.0 µA | 615.2 µA | 1.856 µA | 0.08 (code 1) | 4.57 (code 128) | yes | 0.679 V |
| ff_cold | 160.4 µA | 441.3 µA | 706.2 µA | 2.140 µA | 0.07 (code 1) | 3.26 (code 119) | yes | 0.663 V |
| ss_cold | 139.0 µA | 392.5 µA | 634.7 µA | 1.944 µA | 0.05 (code 1) | 2.42 (code 122) | yes | 0.522 V |
| ff_hot_low | 163.3 µA | 433.4 µA | 678.4 µA | 2.020 µA | 0.10 (code 1) | 5.73 (code 127) | yes | 0.811 V |
| ss_cold_high | 139.2 µA | 393.0 µA | 635.5 µA | 1.946 µA | 0.05 (code 1) | 2.42 (code 122) | yes | 0.522 V |
| ff_hot_high | 163.5 µA | 433.8 µA | 679.0 µA | 2.022 µA | 0.10 (code 1) | 5.74 (code 127) | yes | 0.810 V |

Every current is twice the first DAC's, and the DNL, the INL and the levels repeat its figures within 0.01. The INL is a smooth bow with its peak near mid-code. The mirror drains sit at the same voltage at codes 0 and 255 (table below), so the units themselves add no bow. The bow comes from the pfet mirror into bias_n. As the code rises, that mirror's drain (bias_n) rises while the diode's drain (bias_p) falls, and at L=0.5 both currents follow their drain voltage, so the copy ratio falls across the code. The ring's tuning nfets see the same bow.

Ring's tuning current against the first DAC, over all 256 codes of the same sweep:

| corner | pfet copy, codes 0 to 255 | largest change | nfet copy, codes 0 to 255 | largest change |
|---|---|---|---|---|
| tt | 1.70 to 7.90 mA | +0.00% (code 255) | 1.68 to 7.34 mA | +0.00% (code 255) |
| ss_hot | 1.70 to 7.85 mA | -0.11% (code 0) | 1.70 to 7.28 mA | -0.19% (code 0) |
| ff_cold | 1.96 to 9.12 mA | +0.14% (code 0) | 1.92 to 8.43 mA | +0.25% (code 0) |
| ss_cold | 1.70 to 8.17 mA | -0.16% (code 0) | 1.65 to 7.52 mA | -0.26% (code 0) |
| ff_hot_low | 1.97 to 8.72 mA | +0.09% (code 0) | 1.97 to 8.08 mA | +0.18% (code 0) |
| ss_cold_high | 1.70 to 8.18 mA | -0.16% (code 0) | 1.65 to 7.53 mA | -0.26% (code 0) |
| ff_hot_high | 1.97 to 8.72 mA | +0.09% (code 0) | 1.97 to 8.09 mA | +0.18% (code 0) |

The ring's tuning current stays within 0.26% of the first DAC's at every code, corner and crossing, against the 2% that the DCO's bands allow.

Cascode headroom at code 255, from the same sweep. The cell is `xunary15`, which steers into bias_p at code 255 and dumps at code 0, so at code 0 its cascode drain sits on the dump diode, whose level there equals bias_p's at code 255.

| corner | ncasc | mirror drain | cascode drain | bias_p at code 255 | bias_p at code 0 |
|---|---|---|---|---|---|
| tt | 1.133 V | 0.385 V | 0.651 V | 0.658 V | 0.894 V |
| ss_hot | 1.256 V | 0.508 V | 0.661 V | 0.679 V | 0.956 V |
| ff_cold | 1.084 V | 0.334 V | 0.659 V | 0.663 V | 0.893 V |
| ss_cold | 1.200 V | 0.390 V | 0.513 V | 0.522 V | 0.733 V |
| ff_hot_low | 1.123 V | 0.439 V | 0.796 V | 0.811 V | 1.111 V |
| ss_cold_high | 1.206 V | 0.394 V | 0.516 V | 0.522 V | 0.733 V |
| ff_hot_high | 1.127 V | 0.443 V | 0.803 V | 0.810 V | 1.111 V |

bias_p at code 255 stays at least 0.521 V above vssa at every corner and crossing, against the 0.45 V that design review DR-31 asks for. The mirror drains sit 0.33 V or more above vssa, and the cascodes keep 0.12 V or more at ss_cold and ss_cold_high, where bias_p is lowest. These levels are the first DAC's.

Code steps (transients from the first code's operating point, the code changing at 10 ns). Settling is the last time the current leaves half an LSB around its mean over 250 to 300 ns. The glitch is the largest excursion beyond the start and end values, in the LSB of the table above.

| corner | step | settling | glitch | nbias peak to peak | off DC at 300 ns |
|---|---|---|---|---|---|
| tt | 127 to 128 | 3.6 ns | 1.32 LSB | 0.01 mV | 0.000 LSB |
| tt | 128 to 127 | 2.8 ns | 0.30 LSB | 0.04 mV | 0.000 LSB |
| tt | 0 to 255 | 9.3 ns | 1.98 LSB | 0.28 mV | 0.000 LSB |
| tt | 255 to 0 | 11.8 ns | 10.68 LSB | 0.61 mV | 0.000 LSB |
| ss_hot | 127 to 128 | 4.1 ns | 1.80 LSB | 0.01 mV | 0.000 LSB |
| ss_hot | 128 to 127 | 2.9 ns | 0.01 LSB | 0.06 mV | 0.000 LSB |
| ss_hot | 0 to 255 | 11.3 ns | 2.42 LSB | 0.26 mV | 0.000 LSB |
| ss_hot | 255 to 0 | 13.6 ns | 2.87 LSB | 0.85 mV | 0.000 LSB |
| ff_cold | 127 to 128 | 3.0 ns | 0.94 LSB | 0.01 mV | 0.000 LSB |
| ff_cold | 128 to 127 | 2.5 ns | 0.80 LSB | 0.04 mV | 0.000 LSB |
| ff_cold | 0 to 255 | 7.9 ns | 2.26 LSB | 0.41 mV | 0.000 LSB |
| ff_cold | 255 to 0 | 10.2 ns | 22.92 LSB | 0.58 mV | 0.000 LSB |
| ss_cold | 127 to 128 | 3.9 ns | 3.10 LSB | 0.02 mV | 0.000 LSB |
| ss_cold | 128 to 127 | 2.2 ns | 0.01 LSB | 0.11 mV | 0.000 LSB |
| ss_cold | 0 to 255 | 8.7 ns | 2.89 LSB | 0.29 mV | 0.000 LSB |
| ss_cold | 255 to 0 | 9.6 ns | 6.38 LSB | 1.51 mV | 0.000 LSB |
| ff_hot_low | 127 to 128 | 3.6 ns | 1.15 LSB | 0.01 mV | 0.000 LSB |
| ff_hot_low | 128 to 127 | 2.6 ns | 0.01 LSB | 0.04 mV | 0.000 LSB |
| ff_hot_low | 0 to 255 | 10.3 ns | 2.15 LSB | 0.30 mV | 0.000 LSB |
| ff_hot_low | 255 to 0 | 14.0 ns | 4.65 LSB | 0.50 mV | 0.000 LSB |
| ss_cold_high | 127 to 128 | 3.8 ns | 2.15 LSB | 0.01 mV | 0.000 LSB |
| ss_cold_high | 128 to 127 | 2.8 ns | 0.93 LSB | 0.05 mV | 0.000 LSB |
| ss_cold_high | 0 to 255 | 8.7 ns | 1.86 LSB | 0.31 mV | 0.000 LSB |
| ss_cold_high | 255 to 0 | 9.8 ns | 14.49 LSB | 1.16 mV | 0.000 LSB |
| ff_hot_high | 127 to 128 | 3.4 ns | 0.53 LSB | 0.01 mV | 0.000 LSB |
| ff_hot_high | 128 to 127 | 3.3 ns | 0.53 LSB | 0.03 mV | 0.000 LSB |
| ff_hot_high | 0 to 255 | 10.6 ns | 1.78 LSB | 0.37 mV | -0.001 LSB |
| ff_hot_high | 255 to 0 | 14.6 ns | 11.42 LSB | 0.40 mV | 0.000 LSB |

Single-code steps settle in 2.2 to 4.1 ns and full-scale steps in 7.9 to 14.6 ns, against 2.8 to 5.4 ns and 12.2 to 25.2 ns for the first DAC under the same load. 300 ns after a full-scale step the current is within 0.001 LSB of its DC value at every corner and crossing. A full-scale step down overshoots by 2.9 to 22.9 LSB, against 1.2 to 8.3 of the first DAC's half-size LSB, and moves nbias by up to 1.51 mV, against 0.53 mV.

Current from vdda (bias generator, decode and cascode gate) and from vring (the DAC's diodes, without the ring):

| corner | vdda, before | vdda, after | vring at code 0, before | vring at code 0, after | vring at code 255, before | vring at code 255, after |
|---|---|---|---|---|---|---|
| tt | 58.4 µA | 72.2 µA | 464 µA | 928 µA | 703 µA | 1405 µA |
| ss_hot | 58.4 µA | 71.7 µA | 462 µA | 925 µA | 699 µA | 1398 µA |
| ff_cold | 67.3 µA | 83.5 µA | 532 µA | 1063 µA | 804 µA | 1609 µA |
| ss_cold | 65.4 µA | 80.9 µA | 492 µA | 985 µA | 740 µA | 1480 µA |
| ff_hot_low | 59.7 to 60.1 µA | 73.5 to 73.9 µA | 498 µA | 997 µA | 756 µA | 1512 µA |
| ss_cold_high | 66.8 µA | 82.6 µA | 493 µA | 986 µA | 741 µA | 1482 µA |
| ff_hot_high | 61.0 to 61.4 µA | 74.9 to 75.3 µA | 499 µA | 998 µA | 757 µA | 1513 µA |

The DAC draws twice its first current from vring, 0.46 to 0.81 mA more, which is about 0.7 to 1.2 mW at 1.49 V. The cascode gate branch adds 13 to 16 µA on vdda.

## Noise

The deck prints the noise of the ring's tuning currents (the eight pfets together and the eight nfets together) relative to their DC value, in dB/Hz at 100 kHz, 1 MHz and 10 MHz, at codes 0 and 255. The figures hold the DAC's and the bias generator's noise and the tuning devices' own.

| corner | pfet copy, code 0 | nfet copy, code 0 | pfet copy, code 255 | nfet copy, code 255 | before, code 0 at 1 MHz (pfet / nfet) |
|---|---|---|---|---|---|
| tt | -124.3 / -143.1 / -145.3 | -122.8 / -134.7 / -139.9 | -124.2 / -147.1 / -152.6 | -124.1 / -140.4 / -147.1 | -139.6 / -131.8 |
| ss_hot | -126.3 / -143.2 / -144.6 | -124.6 / -135.7 / -139.8 | -126.3 / -148.2 / -152.1 | -126.3 / -141.7 / -147.7 | -139.9 / -132.7 |
| ff_cold | -123.1 / -143.4 / -146.4 | -121.8 / -134.5 / -140.4 | -122.9 / -146.4 / -153.5 | -122.9 / -140.2 / -147.6 | -139.6 / -131.5 |
| ss_cold | -123.0 / -143.1 / -145.9 | -121.7 / -134.2 / -139.9 | -123.0 / -146.8 / -153.3 | -122.9 / -140.0 / -147.2 | -139.4 / -131.2 |
| ff_hot_low | -126.4 / -143.6 / -145.3 | -124.8 / -136.0 / -140.4 | -126.3 / -147.8 / -152.6 | -126.4 / -141.9 / -148.1 | -140.3 / -133.1 |
| ss_cold_high | -123.0 / -143.1 / -145.9 | -121.7 / -134.2 / -139.9 | -122.9 / -146.8 / -153.3 | -122.9 / -140.0 / -147.2 | -139.4 / -131.2 |
| ff_hot_high | -126.4 / -143.7 / -145.3 | -124.8 / -136.0 / -140.4 | -126.3 / -147.8 / -152.6 | -126.4 / -141.9 / -148.1 | -140.3 / -133.1 |

At 1 MHz the pfet copy is 3.3 to 3.8 dB quieter than with the first DAC and the nfet copy 2.9 to 3.0 dB, which is close to the 3 dB that doubling the diodes' area and current gives. At 100 kHz both copies are about 4 dB quieter, because the lower filter pole also takes more of the reference diode's flicker away. With bias_p and bias_n held by ideal sources at their code 0 levels, the tuning pfets alone give −153 dB/Hz at 100 kHz and −159 dB/Hz at 1 MHz and the nfets −138 and −146 dB/Hz (one-off deck, not kept, tt, schematic), so the DAC and the bias generator still set the figures. The nfet copy is the noisier by 6 to 9 dB at 1 MHz, which points at the copy into bias_n (`xpmirror` and `xndiode`).

## Pole and start-up

The deck measures the pole of the nbias filter with an `.ac` test current into the reference diode's node at code 74, and the start-up from enable at code 128, where it reads the ring's tuning currents 2.1, 4.1 and 8.1 µs after enable against their DC values and prints the larger of the pfet and nfet errors below. The `bias_gen.sp` column is that deck's `startup_1pct_us` (`build/venv/bin/python benches/run_block.py benches/bias_gen.sp --corner C`, same commits), the time after which nbias stays within 1%, with the DAC's gates on nbias.

| corner | nbias pole, before | nbias pole, after | tuning current at 2.1 µs, before | after | at 4.1 µs, before | after | `bias_gen.sp` start-up to 1%, before | after |
|---|---|---|---|---|---|---|---|---|
| tt | 96.9 kHz | 49.6 kHz | +6.8% | +2.6% | +2.2% | +1.5% | 2.11 µs | 0.79 µs |
| ss_hot | 84.4 kHz | 43.4 kHz | +3.6% | -0.7% | +1.4% | -0.4% | 1.39 µs | 0.76 µs |
| ff_cold | 113.8 kHz | 57.9 kHz | +10.4% | +5.1% | +2.8% | +2.6% | 2.64 µs | 1.11 µs |
| ss_cold | 112.3 kHz | 57.2 kHz | +19.8% | -0.2% | +5.4% | -0.1% | 3.56 µs | 0.56 µs |
| ff_hot_low | 85.2 kHz | 43.8 kHz | +4.9% | -0.8% | +1.8% | -0.5% | 1.99 µs | 0.73 µs |
| ss_cold_high | 112.6 kHz | 57.4 kHz | +9.4% | +3.6% | +2.5% | +1.8% | 2.39 µs | 0.66 µs |
| ff_hot_high | 85.2 kHz | 43.8 kHz | +3.3% | +0.1% | +1.2% | +0.0% | 1.27 µs | 0.53 µs |


The first DAC's tuning current was still 3.3 to 19.8% high at the end of the 2 µs bias wait. Twice the cells on the first 2 µA cascode branch made it worse, 41% high at tt (note "Fine DAC: the ring's wider tuning pair slowed the step"). With the 8 µA branch the tuning current is within 5.1% of its DC value at the end of the wait at ff_cold, its worst, and within 2.6% 4 µs after enable, and the bias generator's own bench now reaches 1% within 1.11 µs at every corner and crossing, against 1.27 to 3.56 µs before.

## Limits

The DAC now draws up to 1.61 mA from vring (ff_cold, code 255), against 0.80 mA before, and the ring regulator was designed for 3 mA with the ring. Neither the regulator with this load nor the `power`, `dco`, `loop` and `model` benches have been run with this DAC, and neither has the planted fault `fault_dac_unit`, which runs the `model` bench. The ring's tuning current is unchanged within 0.26%, so the DCO's points should not move, but the DAC step that the `model` bench measures with the ring running has not been taken again.

The larger overshoot of a full-scale step down has not been traced. The copy into bias_n is now the DAC's noisiest part, and a wider copy at a proportionally larger current would lower it at the cost of vring current. `bias_gen.sp` still loads bias_p with 64 µm pfets rather than the ring's tuning pair, which leaves its nbias figures as they are.
