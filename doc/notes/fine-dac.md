# Fine DAC and bias generator

The fine DAC sets the current that starves the ring. It sums a fixed base of 256 units and a coded current of 0 to 255 units into the bias_p diode, and a mirror copies that sum into the bias_n diode. One unit is 0.25 uA at typical, so the sum runs from 64 to 127.75 uA. Every unit is a long nfet mirrored from nbias, which comes from the bias generator.

## Bias generator

`bias_gen` is a beta multiplier. The reference diode is an nfet_01v8 W=4 L=1, a four-times-wider nfet with a res_xhigh_po_1p41 resistor (L=3.08, about 4.4 kOhm) in its source sets the current, and a pfet_01v8 W=8 L=1 mirror closes the loop. The gate of the reference diode drives nbias through a 20 kOhm res_xhigh_po_0p35 resistor, and the DAC's mirror gates and a 0.8 pF cap_mim_m3_1 hold nbias on the far side.

When enable rises, an nfet shorts the filter resistor for about 1 us so that the DAC gates charge at full speed. The bypass is timed by a 1.3 MOhm resistor and a 1.25 pF MIM capacitor feeding a NOR gate, and the timer is cleared at once when enable falls. A weak long pfet pulls the start-up node high while the core carries no current, which pulls the pfet gates down. The core's own current then turns it off. With enable low the pfet gates are pulled to vdda and both the core gate and nbias are pulled to vssa.

| port | direction | use |
|---|---|---|
| vdda, vssa | supply | 1.8 V |
| enable | in | high runs the reference, low shuts it down and grounds nbias |
| nbias | out | gate voltage of a diode-connected nfet_01v8 W=4 L=1 at about 20 uA |

## DAC cells

Both leaf cells steer their current either to `out` or to `dump`, so the current source never turns off and nbias sees little of the switching. A local inverter makes the complement of `on`.

| cell | ports | content |
|---|---|---|
| `dac_binary` | vdda vssa nbias on out dump | one unit: nfet_01v8 W=0.42 L=9.8 mirror, two minimum nfet switches |
| `dac_unary` | vdda vssa nbias on out dump | the same devices with 16 in parallel, so it equals 16 unit cells |

The mirror is 9.8 um long for output resistance and to reach the 1/80 ratio to the reference diode.

## fine_dac

`fine_dac` contains 16 always-on `dac_unary` cells for the base, 15 `dac_unary` cells driven by a thermometer decode of fine[7:4], and 15 `dac_binary` cells in groups of 1, 2, 4 and 8 for fine[3:0]. The decode uses sky130_fd_sc_hd cells on vdda. The binary bits pass through two buffers, so they reach their cells at about the same time as the thermometer rows do. The output devices follow the interface exactly: a diode-connected pfet_01v8 W=8 L=0.5 at bias_p, a matching pfet mirror, and a diode-connected nfet_01v8 W=4 L=0.5 at bias_n.

The dumped current goes into a half-size replica of the bias_p diode (pfet_01v8 W=4 L=0.5) rather than into vdda, so a cell's tail sits near the same voltage whether it is steered or dumped. One more always-on `dac_unary` bleeds 4 uA into the dump node so that it does not float up when few cells are dumped. See "Fine DAC: code steps kicked nbias" for the reason.

| port | direction | use |
|---|---|---|
| vdda, vssa | supply | 1.8 V, also the decode logic |
| nbias | in | from `bias_gen` |
| fine0 to fine7 | in | fine code, higher code gives more current |
| bias_p, bias_n | out | gates of the ring's pfet and nfet starving devices |

## Results

All figures are from the schematic. The benches load bias_p and bias_n each with 1 pF and eight starving devices (pfet_01v8 W=8 L=0.5 and nfet_01v8 W=4 L=0.5) as an estimate of the ring, and drive every digital input through a sky130_fd_sc_hd__inv_1. The current is the drain current of the bias_n diode, which is what the ring copies. To run a corner, change the header include at the top of the deck (header_tt, header_ss_hot or header_ff_cold) and run ngspice in a folder that holds the project's spiceinit as `.spiceinit`.

Bias generator start-up (benches/bias_gen.sp, schematic, DAC at code 128 as the load). Start-up is the last time nbias leaves a 1% band around its final value, counted from the enable edge. The same figure is taken again after enable has been low for 1 us.

| corner | nbias | reference current | supply current | bypass | start-up to 1% | restart to 1% | nbias with enable low |
|---|---|---|---|---|---|---|---|
| tt | 0.781 V | 19.9 uA | 42.8 uA | 1.06 us | 0.74 us | 0.74 us | 3 uV |
| ss_hot | 0.785 V | 21.7 uA | 45.7 uA | 1.51 us | 1.04 us | 1.04 us | 5 uV |
| ff_cold | 0.785 V | 21.6 uA | 47.2 uA | 0.75 us | 0.54 us | 0.54 us | 3 uV |

DAC transfer (benches/fine_dac.sp, DC sweep of all 256 codes, schematic). DNL and INL are in end-point LSBs.

| corner | I(0) | I(127) | I(128) | I(255) | LSB | worst DNL | worst INL | monotonic | bias_p at code 255 |
|---|---|---|---|---|---|---|---|---|---|
| tt | 64.91 uA | 96.01 uA | 96.25 uA | 126.47 uA | 241.4 nA | -0.03 | 1.82 (code 137) | yes | 0.33 V |
| ss_hot | 59.78 uA | 88.03 uA | 88.25 uA | 115.07 uA | 216.8 nA | -0.07 | 3.34 (code 142) | yes | 0.35 V |
| ff_cold | 80.57 uA | 119.28 uA | 119.58 uA | 157.40 uA | 301.3 nA | -0.03 | 1.49 (code 134) | yes | 0.34 V |

The INL is a smooth bow, because bias_p falls as the current rises and every conducting unit loses a little current with it. Against typical, the LSB is 10% lower at ss_hot and 25% higher at ff_cold. bias_gen gives 8 to 9% more current at both of those corners, and the ratio of the 9.8 um unit to the 1 um reference diode moves by -17% at ss_hot and +15% at ff_cold.

Code steps (benches/fine_dac.sp, schematic). Each step starts from the operating point of the first code, and the code changes at 10 ns. Settling is the last time the current leaves half an LSB around its mean over 250 to 300 ns, so for full-scale steps it measures the slow drift described under Limits. The glitch is the largest excursion beyond the start and end values. The last column is the distance of that 300 ns mean from the DC value of the new code.

| corner | step | settling | glitch | nbias peak to peak | off DC at 300 ns |
|---|---|---|---|---|---|
| tt | 127 to 128 | 7.3 ns | 0.00 LSB | 0.16 mV | -0.01 LSB |
| tt | 128 to 127 | 11.8 ns | 0.98 LSB | 0.18 mV | 0.02 LSB |
| tt | 0 to 255 | 180 ns | 0.14 LSB | 2.8 mV | -3.1 LSB |
| tt | 255 to 0 | 118 ns | 20.5 LSB | 5.3 mV | 1.6 LSB |
| ss_hot | 127 to 128 | 13.0 ns | 0.41 LSB | 0.16 mV | -0.02 LSB |
| ss_hot | 128 to 127 | 11.8 ns | 0.39 LSB | 0.24 mV | 0.02 LSB |
| ss_hot | 0 to 255 | 187 ns | 0.15 LSB | 4.5 mV | -4.1 LSB |
| ss_hot | 255 to 0 | 138 ns | 11.0 LSB | 6.7 mV | 2.3 LSB |
| ff_cold | 127 to 128 | 11.6 ns | 1.91 LSB | 0.13 mV | -0.01 LSB |
| ff_cold | 128 to 127 | 10.0 ns | 1.32 LSB | 0.22 mV | 0.01 LSB |
| ff_cold | 0 to 255 | 176 ns | 0.13 LSB | 2.2 mV | -2.4 LSB |
| ff_cold | 255 to 0 | 110 ns | 31.7 LSB | 4.5 mV | 1.3 LSB |

Power from vdda for bias_gen and fine_dac together, without the ring (benches/fine_dac.sp, schematic):

| corner | code 0 | code 255 |
|---|---|---|
| tt | 0.44 mW | 0.55 mW |
| ss_hot | 0.39 mW | 0.49 mW |
| ff_cold | 0.56 mW | 0.71 mW |

## Limits

A full-scale code step moves nbias by 2 to 7 mV, because bias_p moves by 0.15 V and every conducting tail follows it through the gate charge of its mirror. The current is still 1 to 4 LSB off its DC value 300 ns after the step, while nbias recovers through the 20 kOhm filter resistor with a time constant of roughly 0.4 us. Steps of one or a few LSB, which is what the locked loop makes, settle in 7 to 13 ns. The band search and the calibration make large steps, and whether a few LSB of slow error disturbs their measurements has not been checked against the logic. A cascode on the unit cells would remove the kick, but bias_p is only 0.33 V at code 255 at typical, because the interface's pfet W=8 L=0.5 diode needs about 1.47 V of gate drive at 126 uA, and that leaves no room for one.
