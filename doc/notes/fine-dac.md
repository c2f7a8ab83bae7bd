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

A wide unit tracks the reference better across the corners than a narrow one. With the reference diode at an ideal 20 µA and the drain at 0.3 V (operating points, schematic), a W=1 L=5 unit gives 6.4% less current than at tt at ss_hot and 6.3% more at ff_cold, while a W=0.42 L=2 unit of nearly the same ratio gives 14% less and 19% more.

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

Time constants (`signoff sim signoff/pll.toml dac --corner C`, schematic):

TABLE_TAU

The bench prints nbias's move over each run, which stays at 0.1 mV or less.

## Results

All figures below are from the schematic, one run of `make block-bench BENCH=fine_dac CORNER=C` at each sign-off corner and of `make crossings DECKS=fine_dac.sp` at the crossings of the note "Corner crossings". The deck loads bias_p and bias_n with the ring's tuning gates, as in the `dac` bench, with their own 1.49 V supply so that the DAC's vring current can be read alone. The current is the drain current of the bias_n diode. Each run writes its log and the DC sweep (`fine_dac_sweep.txt`, one row per code with the columns `fine_code` and `current_ua`) to `build/blocks/fine_dac/C`, or to `build/crossings` for a crossing.

DAC transfer (DC sweep of all 256 codes). DNL and INL are in end-point LSBs.

TABLE_TRANSFER

The INL is a smooth bow with its peak near mid-code. The units' current is linear in the code, because the cascodes hold every mirror drain still. The bow comes from the pfet mirror into bias_n, whose drain moves from 0.73 to 0.89 V at tt while the diode's moves from 0.89 to 0.66 V, and L=0.5 gives both a short device's output conductance.

Cascode headroom at code 255, from the same sweep. The cell is `xunary15`, which steers into bias_p at code 255 and dumps at code 0, so at code 0 its cascode drain sits on the dump diode, whose level there equals bias_p's at code 255.

TABLE_HEADROOM

Code steps (transients from the first code's operating point, the code changing at 10 ns). Settling is the last time the current leaves half an LSB around its mean over 250 to 300 ns. The glitch is the largest excursion beyond the start and end values.

TABLE_STEPS

Current from vdda (bias generator, decode and cascode gate) and from vring (the DAC's diodes, without the ring):

TABLE_SUPPLY

## Limits

The DAC's noise has not been estimated again. The output diodes on bias_p and bias_n, with 16 and 8 µm² of gate, carry the largest share of the DAC's own flicker, and a wider diode with a proportionally larger current, which keeps the ring's copy ratio, is the way to lower it at the cost of vring current.

The other benches that hold the ring or the DAC (`dco`, `loop`, `power`, `model` and the settling run) still instantiate `fine_dac` on its earlier ports, so none of their figures come from this DAC.
