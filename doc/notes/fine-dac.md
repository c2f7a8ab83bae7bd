# Fine DAC and bias generator

The fine DAC sets the tuning part of the ring's starving current. The fixed part reaches the ring on bias_pf and bias_nf from a filtered mirror of its own. The DAC sinks a standing current of 64 units plus a coded 0 to 255 units from a diode-connected pfet_01v8_lvt on vring, whose gate is bias_p, and a second pfet copies that current into an nfet diode, whose gate is bias_n. One unit is about 1 µA at tt. Every unit is a cascoded nfet mirrored from nbias, so the mirror's drain stays put when bias_p moves, and a code step leaves nbias where it was.

## Bias generator

`bias_gen` is a cascoded beta multiplier whose reference diode, an nfet_01v8 W=4 L=1, sets nbias at about 20 µA. nbias reaches the DAC's mirror gates through a 100 kOhm res_xhigh_po_0p35 resistor and a 0.8 pF cap_mim_m3_1, and the resistor is bypassed for about 1 µs after enable rises. The note "Bias generator" gives its circuit and its figures at every corner and crossing.

The DAC's mirror gates add up to 2200 µm² (383 units of 5.75 µm²), close to the 2170 µm² of the DAC on vdda, so the filter's pole should stay near the 83 kHz that the note "DCO: the bias lines set the phase noise" relies on. The pole has not been measured again.

## DAC cells

Both cells steer a cascoded current either to `out` or to `dump`, so the current source never turns off. A local inverter makes the complement of `on`.

| cell | ports | content |
|---|---|---|
| `dac_binary` | vdda vssa nbias ncasc on out dump | one unit: mirror, cascode with its gate at ncasc, two minimum nfet switches on the cascode's drain |
| `dac_unary` | vdda vssa nbias ncasc on out dump | the same devices with 16 in parallel, so it equals 16 unit cells |

| device | size | reason |
|---|---|---|
| mirror | nfet_01v8 W=1 L=5.75 | 1 µA from the W=4 L=1 reference at 20 µA. The 5.75 µm² gate is for flicker and for the nbias filter, and the overdrive is the reference's own, because every unit mirrors nbias |
| cascode | nfet_01v8 W=1 L=0.5 | weak inversion at 1 µA, so it needs about 0.1 V |
| switches | nfet_01v8 W=0.42 L=0.15 | least charge onto out and dump |

A wide unit tracks the reference better across the corners than a narrow one. With the reference diode at an ideal 20 µA and the drain at 0.3 V (operating points of a one-off deck that is not kept in the tree, schematic), a W=1 L=5 unit gives 6.4% less current than at tt at ss_hot and 6.3% more at ff_cold, while a W=0.42 L=2 unit of nearly the same ratio gives 14% less and 19% more.

## fine_dac

The decode is the first cut's, on vdda. Fifteen `dac_unary` cells are driven by a thermometer decode of fine[7:4] through sky130_fd_sc_hd cells, and fifteen `dac_binary` cells in groups of 1, 2, 4 and 8 by fine[3:0] through two buffers each, so that both arrive at about the same time.

Four more `dac_unary` cells have `on` at vdda and steer 64 units into bias_p at every code, so the output diodes never run below 64 µA and keep their speed at code 0 (design review DR-45). Four with `on` at vssa dump 64 units. The dump goes into a copy of the bias_p diode on vring, so the dump carries 319 − code units while bias_p carries 64 + code. A cascode's drain then sits in the same range of levels whether its cell is steered or dumped, and the two diodes together draw a fixed 383 units from vring at every code.

| device | size | use |
|---|---|---|
| `xpdiode` | pfet_01v8_lvt W=32 L=0.5 on vring | bias_p diode |
| `xpmirror` | pfet_01v8_lvt W=32 L=0.5 on vring | copy of the bias_p current into bias_n |
| `xndiode` | nfet_01v8 W=16 L=0.5 | bias_n diode |
| `xdump` | pfet_01v8_lvt W=32 L=0.5 on vring | dump diode |
| `xcasc_sink` | nfet_01v8 W=2 L=5.75 | two units from nbias for the cascode gate |
| `xcasc_ref`, `xcasc_source` | pfet_01v8 W=1 L=2 on vdda | mirror that feeds the cascode diode |
| `xcasc_diode` | nfet_01v8 W=0.42 L=6 | sets ncasc |
| `xcasc_hold` | nfet_01v8 W=10 L=10 | holds ncasc while the cells switch |

The output devices keep the length and the current density that the ring's tuning devices were sized against (a pfet_01v8_lvt W=48 L=0.5 on bias_p and an nfet_01v8 W=24 L=0.5 on bias_n in each of the eight stages), so the ring's copy ratio holds at every corner.

| port | direction | use |
|---|---|---|
| vdda, vssa | supply | 1.8 V, the decode, the cells' inverters and the cascode gate |
| vring | supply | about 1.49 V from the ring regulator, the output and dump diodes |
| nbias | in | from `bias_gen` |
| fine0 to fine7 | in | fine code, higher code gives more current |
| bias_p, bias_n | out | gates of the ring's tuning pfets and nfets |

## Time constant

The `dac` bench runs `fine_dac` with `bias_gen` (enable at vdda), vring from an ideal 1.49 V source and the ring's tuning gates as devices, eight pfets and eight nfets with their drains held at half of vring. Every fine bit is driven through a sky130_fd_sc_hd__inv_1. Each of three runs steps the code by 64 at 10 ns and back at 70 ns. A step's time is the time from the fine input's crossing of half the supply to 63% of the change in the drain current of the first tuning pfet and of the first tuning nfet, and the change is taken between the means over the 5 ns before each edge. The worse of the two devices is the step's figure, and `dac.tau_ns` is the worst of the six steps, which the row `dac_time_constant` holds to 5 ns. You run it with:

```
signoff sim signoff/pll.toml dac --corner tt
```

Time constants of the pfet and the nfet copy, in ns (`signoff sim signoff/pll.toml dac --corner C` at tt, ss_hot and ff_cold, and `make block-bench BENCH=dac CORNER=C` at the four crossings, schematic):

| corner | 0 to 64 | 64 to 0 | 255 to 191 | 191 to 255 | 128 to 192 | 192 to 128 | worst | bias_p at code 255 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.87 / 2.49 | 2.21 / 2.87 | 1.78 / 2.17 | 2.00 / 2.36 | 1.91 / 2.32 | 1.82 / 2.24 | 2.87 ns | 0.658 V |
| ss_hot | 2.14 / 2.87 | 2.57 / 3.33 | 2.12 / 2.60 | 2.40 / 2.83 | 2.22 / 2.70 | 2.11 / 2.62 | 3.33 ns | 0.679 V |
| ff_cold | 1.67 / 2.22 | 1.90 / 2.46 | 1.47 / 1.86 | 1.68 / 2.01 | 1.66 / 2.00 | 1.58 / 1.94 | 2.46 ns | 0.663 V |
| ss_cold | 1.57 / 2.17 | 1.99 / 2.59 | 1.69 / 2.05 | 1.96 / 2.29 | 1.79 / 2.16 | 1.65 / 2.07 | 2.59 ns | 0.522 V |
| ff_hot_low | 2.24 / 2.90 | 2.45 / 3.15 | 1.81 / 2.32 | 2.12 / 2.51 | 2.06 / 2.51 | 1.97 / 2.43 | 3.15 ns | 0.811 V |
| ss_cold_high | 1.56 / 2.15 | 1.95 / 2.57 | 1.74 / 2.08 | 1.96 / 2.28 | 1.79 / 2.16 | 1.71 / 2.12 | 2.57 ns | 0.521 V |
| ff_hot_high | 2.28 / 2.94 | 2.55 / 3.24 | 1.98 / 2.42 | 2.20 / 2.60 | 2.16 / 2.59 | 2.06 / 2.54 | 3.24 ns | 0.810 V |

The nfet copy is the slower at every step, because bias_n follows bias_p through a second diode. nbias moves by 0.08 to 0.33 mV over a run at every corner and crossing, which the bench prints.

## Results

All figures below are from the schematic, one run of `make block-bench BENCH=fine_dac CORNER=C` at each sign-off corner and of `make crossings DECKS=fine_dac.sp` at the crossings of the note "Corner crossings". The deck loads bias_p and bias_n with the ring's tuning gates, as in the `dac` bench, with their own 1.49 V supply so that the DAC's vring current can be read alone. The current is the drain current of the bias_n diode. Each run writes its log and the DC sweep (`fine_dac_sweep.txt`, one row per code with the columns `fine_code` and `current_ua`) to `build/blocks/fine_dac/C`, or to `build/crossings` for a crossing.

DAC transfer (DC sweep of all 256 codes). DNL and INL are in end-point LSBs.

| corner | I(0) | I(128) | I(255) | LSB | worst DNL | worst INL | monotonic | bias_p at code 255 |
|---|---|---|---|---|---|---|---|---|
| tt | 70.2 uA | 193.0 uA | 308.8 uA | 935.8 nA | 0.07 (code 1) | 3.30 (code 120) | yes | 0.658 V |
| ss_hot | 71.0 uA | 194.0 uA | 307.6 uA | 927.8 nA | 0.08 (code 1) | 4.57 (code 128) | yes | 0.679 V |
| ff_cold | 80.2 uA | 220.7 uA | 353.1 uA | 1070.2 nA | 0.07 (code 1) | 3.26 (code 119) | yes | 0.663 V |
| ss_cold | 69.5 uA | 196.2 uA | 317.3 uA | 971.9 nA | 0.05 (code 1) | 2.42 (code 122) | yes | 0.522 V |
| ff_hot_low | 81.7 uA | 216.7 uA | 339.2 uA | 1010.1 nA | 0.10 (code 1) | 5.73 (code 127) | yes | 0.811 V |
| ss_cold_high | 69.6 uA | 196.5 uA | 317.7 uA | 973.1 nA | 0.05 (code 1) | 2.42 (code 122) | yes | 0.521 V |
| ff_hot_high | 81.7 uA | 216.9 uA | 339.5 uA | 1010.8 nA | 0.10 (code 1) | 5.73 (code 127) | yes | 0.810 V |

The INL is a smooth bow with its peak near mid-code. The mirror drains sit at the same voltage at codes 0 and 255 (table below), so the units themselves add no bow. The bow comes from the pfet mirror into bias_n. As the code rises, that mirror's drain (bias_n) rises while the diode's drain (bias_p) falls, and at L=0.5 both currents follow their drain voltage, so the copy ratio falls across the code.

Cascode headroom at code 255, from the same sweep. The cell is `xunary15`, which steers into bias_p at code 255 and dumps at code 0, so at code 0 its cascode drain sits on the dump diode, whose level there equals bias_p's at code 255.

| corner | ncasc | mirror drain | cascode drain | bias_p at code 255 | bias_p at code 0 |
|---|---|---|---|---|---|
| tt | 1.133 V | 0.385 V | 0.651 V | 0.658 V | 0.894 V |
| ss_hot | 1.256 V | 0.508 V | 0.661 V | 0.679 V | 0.956 V |
| ff_cold | 1.084 V | 0.334 V | 0.659 V | 0.663 V | 0.893 V |
| ss_cold | 1.200 V | 0.390 V | 0.513 V | 0.522 V | 0.733 V |
| ff_hot_low | 1.123 V | 0.439 V | 0.796 V | 0.811 V | 1.111 V |
| ss_cold_high | 1.206 V | 0.394 V | 0.516 V | 0.521 V | 0.733 V |
| ff_hot_high | 1.127 V | 0.443 V | 0.803 V | 0.810 V | 1.111 V |

bias_p at code 255 stays at least 0.52 V above vssa at every corner and crossing, against the 0.45 V that design review DR-31 asks for. The mirror drains sit 0.33 V or more above vssa, and the cascodes keep 0.12 V or more at ss_cold and ss_cold_high, where bias_p is lowest.

Code steps (transients from the first code's operating point, the code changing at 10 ns). Settling is the last time the current leaves half an LSB around its mean over 250 to 300 ns. The glitch is the largest excursion beyond the start and end values.

| corner | step | settling | glitch | nbias peak to peak | off DC at 300 ns |
|---|---|---|---|---|---|
| tt | 127 to 128 | 3.4 ns | 0.94 LSB | 0.01 mV | 0.000 LSB |
| tt | 128 to 127 | 2.5 ns | 0.16 LSB | 0.02 mV | 0.000 LSB |
| tt | 0 to 255 | 9.3 ns | 0.98 LSB | 0.20 mV | -0.002 LSB |
| tt | 255 to 0 | 12.0 ns | 10.72 LSB | 0.22 mV | 0.000 LSB |
| ss_hot | 127 to 128 | 3.9 ns | 1.11 LSB | 0.00 mV | 0.000 LSB |
| ss_hot | 128 to 127 | 2.6 ns | 0.01 LSB | 0.02 mV | 0.000 LSB |
| ss_hot | 0 to 255 | 11.4 ns | 1.38 LSB | 0.19 mV | -0.002 LSB |
| ss_hot | 255 to 0 | 13.9 ns | 3.10 LSB | 0.33 mV | 0.000 LSB |
| ff_cold | 127 to 128 | 2.6 ns | 0.51 LSB | 0.01 mV | 0.000 LSB |
| ff_cold | 128 to 127 | 2.7 ns | 0.80 LSB | 0.03 mV | 0.000 LSB |
| ff_cold | 0 to 255 | 7.9 ns | 1.22 LSB | 0.29 mV | -0.002 LSB |
| ff_cold | 255 to 0 | 10.5 ns | 19.46 LSB | 0.30 mV | 0.000 LSB |
| ss_cold | 127 to 128 | 3.6 ns | 2.09 LSB | 0.01 mV | 0.000 LSB |
| ss_cold | 128 to 127 | 2.1 ns | 0.01 LSB | 0.05 mV | 0.000 LSB |
| ss_cold | 0 to 255 | 8.6 ns | 1.33 LSB | 0.22 mV | 0.000 LSB |
| ss_cold | 255 to 0 | 9.8 ns | 6.24 LSB | 0.53 mV | 0.000 LSB |
| ff_hot_low | 127 to 128 | 3.5 ns | 0.78 LSB | 0.01 mV | 0.000 LSB |
| ff_hot_low | 128 to 127 | 2.5 ns | 0.01 LSB | 0.02 mV | 0.000 LSB |
| ff_hot_low | 0 to 255 | 10.4 ns | 1.16 LSB | 0.21 mV | -0.002 LSB |
| ff_hot_low | 255 to 0 | 14.3 ns | 4.88 LSB | 0.21 mV | 0.000 LSB |
| ss_cold_high | 127 to 128 | 3.3 ns | 1.19 LSB | 0.01 mV | 0.000 LSB |
| ss_cold_high | 128 to 127 | 2.8 ns | 0.69 LSB | 0.03 mV | 0.000 LSB |
| ss_cold_high | 0 to 255 | 8.7 ns | 0.75 LSB | 0.23 mV | -0.002 LSB |
| ss_cold_high | 255 to 0 | 10.0 ns | 13.76 LSB | 0.49 mV | 0.000 LSB |
| ff_hot_high | 127 to 128 | 3.3 ns | 0.44 LSB | 0.01 mV | 0.000 LSB |
| ff_hot_high | 128 to 127 | 2.9 ns | 0.23 LSB | 0.02 mV | 0.000 LSB |
| ff_hot_high | 0 to 255 | 10.7 ns | 1.17 LSB | 0.26 mV | -0.002 LSB |
| ff_hot_high | 255 to 0 | 14.9 ns | 10.64 LSB | 0.21 mV | 0.000 LSB |

Single-code steps settle in 2.1 to 3.9 ns and full-scale steps in 7.9 to 14.9 ns. 300 ns after a full-scale step the current is within 0.002 LSB of its DC value at every corner and crossing, so the slow drift back through the nbias filter that the DAC on vdda showed is gone (note "Fine DAC: code steps kicked nbias"). A full-scale step down still overshoots, by 3.1 to 19.5 LSB.

Current from vdda (bias generator, decode and cascode gate) and from vring (the DAC's diodes, without the ring):

| corner | vdda, code 0 | vdda, code 255 | vring, code 0 | vring, code 255 |
|---|---|---|---|---|
| tt | 58.4 uA | 58.4 uA | 464 uA | 703 uA |
| ss_hot | 61.5 uA | 61.5 uA | 462 uA | 699 uA |
| ff_cold | 64.1 uA | 64.1 uA | 532 uA | 804 uA |
| ss_cold | 65.4 uA | 65.4 uA | 492 uA | 740 uA |
| ff_hot_low | 59.7 uA | 60.1 uA | 498 uA | 756 uA |
| ss_cold_high | 66.8 uA | 66.8 uA | 493 uA | 741 uA |
| ff_hot_high | 61.0 uA | 61.4 uA | 499 uA | 757 uA |

## Limits

The DAC's noise has not been estimated again. The output diodes on bias_p and bias_n, with 16 and 8 µm² of gate against the units' 2200 µm², are the likeliest seat of the DAC's own flicker, and a wider diode with a proportionally larger current, which keeps the ring's copy ratio, is the way to lower it at the cost of vring current.

`pll_core` and the benches that hold the DAC through it or through `dco_point` (`dco`, `loop`, `power`, `model`), as well as `bias_gen.sp`, which loads nbias with the DAC, still instantiate `fine_dac` on its earlier ports, so none of their figures come from this DAC.
