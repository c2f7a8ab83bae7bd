# Ring regulator

`ring_regulator` supplies the ring stages (vring) from vdda through a PMOS pass device. A single-stage error amplifier compares vring with a voltage made from the bias generator's current, and a Miller capacitor compensates the loop. The output capacitor is gate oxide.

| port | direction | use |
|---|---|---|
| vdda, vssa | supply | 1.8 V |
| enable | in | high runs the regulator, low turns the pass device off and pulls vring to vssa |
| nbias | in | from `bias_gen`, the gate of a diode-connected nfet_01v8 W=4 L=1 at about 20 uA |
| vring | out | ring supply |

## Circuit

An nfet_01v8 W=4 L=1 copies the bias current (20 uA) and draws it through R1 from vring, so the sense node x sits I·R1 below vring. A divider of R2 and R3 puts fb at 0.6 vring. The amplifier holds x equal to fb, so vring = 2.5·I·R1. All three resistors are res_xhigh_po_0p35, like the bias generator's, so vring is set by the product of the bias current and a kit resistor and does not depend on vdda.

The amplifier is an nfet pair (x on the diode side of a pfet mirror, fb on the output side) with an 80 uA tail mirrored from nbias. Its output drives the pass device's gate directly. The loop gain at DC is 47 to 56 dB (AC runs made during the design on a copy of the circuit, with the loop broken between vring and the sense resistors, which the testbench does not repeat). The Miller capacitor from the gate to vring splits the poles, so the gate sets the dominant pole and the output pole lies near the pass device's gm over the output capacitance. A resistor in series with the Miller capacitor moves its zero into the left half plane and adds a few degrees of phase margin. A larger resistor (12 kOhm) lowered the margin and raised the supply-rejection peak, so 6 kOhm was kept.

| device | size | reason |
|---|---|---|
| MN1 (reference copy) | nfet_01v8 W=4 L=1 | 1:1 copy of the bias generator's diode |
| R1 | res_xhigh_po_0p35 L=3.27, about 23 kOhm | sets vring, 0.4 vring across it |
| R2, R3 | res_xhigh_po_0p35 L=13.7 and 20.5 | fb = 0.6 vring at 5 uA, same width as R1 so the ratios track |
| MN2, MN3 (input pair) | nfet_01v8 W=16 L=1 | near weak inversion at 40 uA each |
| MP1, MP2 (mirror load) | pfet_01v8 W=32 L=1 | low VSG, so the pair stays saturated at 1.71 V, ss_hot |
| MN4 (tail) | nfet_01v8 W=16 L=1 | 80 uA, about 12 MHz unity gain with C1 |
| MN5 (start pull) | nfet_01v8 W=1 L=1 | 5 uA on the gate, see Start-up |
| MP3 (pass device) | pfet_01v8 W=800 L=0.25, nf=40 | over 4 mA with 0.2 V across it at ss_hot |
| C1 | cap_mim_m3_1 20 × 20 um, 0.8 pF | Miller capacitor |
| R4 | res_xhigh_po_0p69 L=1.85, about 6 kOhm | left-half-plane zero |
| MN6 (output capacitor) | nfet_01v8 W=20 L=20, mult=5, 15 pF | holds the ring's switching ripple to about 8 mV |
| MP4, MN7, MP5, MN8 | minimum and W=2 L=0.15 | enable inverter, gate pull-up and vring pull-down |

## Output voltage over the corners

vring follows the product of the bias current and a poly resistor, which rises from tt to ss_hot and falls at ff_cold. With a fixed supply the bias generator gives 0.733 V across a fixed xhigh_po resistor at tt, 0.902 V at ss_hot (+23%) and 0.677 V at ff_cold (−8%). R1 is sized so that vring at ss_hot leaves dropout margin at 1.71 V, which puts vring at 1.22 V at tt and 1.14 V at ff_cold. The spread works with the ring, because vring is highest at the slow corner and lowest at the fast one, so it narrows the ring's corner ratios. Note, however, that the band plan's speed targets then apply at 1.53 V (ss_hot) and at 1.14 V (ff_cold). The bias generator's nbias moves by under 5 mV across the corners, so a reference taken from nbias itself would give a nearly fixed vring if the spread proves too large.

## Start-up and enable

With enable low, MP5 holds the gate at vdda and MN8 pulls vring to vssa. The bias generator also grounds nbias, so the amplifier draws no current. When enable rises, the gate starts at vdda, where the pass device is off, and the nfet pair conducts only once fb nears its threshold, at a vring of roughly 0.8 V. MN5 therefore pulls the gate down with 5 uA until the pass device conducts and the pair takes over. It stays on in regulation and moves vring by a few tens of millivolts, a fixed offset that is included in every figure below. A pull-down gated by a vring detector was considered, but its threshold would have to fall between the pair's turn-on and the lowest final vring, which leaves too little room at ff_cold.

## Testbench

`benches/ring_regulator.sp` runs at one corner:

```
make block-bench BENCH=ring_regulator CORNER=ss_hot
```

The deck holds two copies of the regulator. The system copy shares vdda with its own `bias_gen`, so it shows what the ring sees. The other has its `bias_gen` on a fixed supply, so its rejection figures belong to the regulator alone. The load stands in for the ring at band 0, code 255, and draws the ring's full current at the corner, measured with `benches/dco_ring.sp` and the ring on its own supply source.

| corner | ring current | ring frequency | current at 1.5 V |
|---|---|---|---|
| tt | 1.94 mA | 1023 MHz | |
| ss_hot | 1.52 mA | 802 MHz | 1.09 mA |
| ff_cold | 2.52 mA | 1297 MHz | 1.37 mA |

The ring's current rises with its supply at 2 to 3 mS, more than a resistor's I/V, so the load is a resistor that draws the full current at vring. It is the lighter, harder load for the loop. The ring's supply current ripples by 0.5 mA peak to peak at 16 times its frequency. For 200 ns the system copy also carries that ripple as a 1 GHz square, where the output capacitor filters it less.

The figures are:

| figure | how it is measured |
|---|---|
| `vring_v`, `ring_current_ma`, `regulator_mw` | operating point at the corner's vdda. The power is the regulator's input less what the ring takes |
| `psrr_dc_db`, `vring_shift_mv` | DC sweep of vdda from 1.71 to 1.89 V, regulator alone |
| `psrr_dc_system_db`, `vring_shift_system_mv` | the same sweep, system copy |
| `dropout_margin_mv` | the corner's vdda less the vdda at which vring has fallen by 1% |
| `psrr_1mhz_db`, `psrr_worst_db` | AC rejection of the regulator alone (its bias generator on a fixed supply) at 1 MHz, and its worst value from 1 kHz to 1 GHz (negative when the supply ripple is amplified) |
| `startup_us`, `startup_overshoot_mv` | system copy, enable low for 0.5 us and then high, to the last exit from a 1% band around the final vring |
| `ripple_mv` | peak to peak of vring with the 1 GHz square |
| `phase_margin_deg` | a 0.1 uA step into the sense node x, a 5 mV reference step. The overshoot is converted to a damping factor and then to phase margin as for a second-order loop |
| `cpu_s` | printed by the runner |

The poly resistor model has spurious operating points with hundreds of volts across the divider, which the operating point found in early runs. The deck therefore sets node voltages near the real solution, and the dropout sweep turns the system copy off, because its bias generator also has a second solution at low supply.

## Results

From `make block-bench BENCH=ring_regulator` at each corner, on the schematic.

| figure | tt | ss_hot | ff_cold | target |
|---|---|---|---|---|
| vdda (V), temperature (°C) | 1.80, 27 | 1.71, 125 | 1.89, −20 | |
| `ring_current_ma` | 1.94 | 1.53 | 2.60 | |
| `vring_v` | 1.223 | 1.533 | 1.136 | below 1.71 V |
| `dropout_margin_mv` | 538 | 165 | 677 | > 0 at ss_hot |
| `psrr_dc_db` (regulator alone) | 55.3 | 48.9 | 52.2 | > 40 dB |
| `vring_shift_mv`, 1.71 to 1.89 V | 0.31 | 0.65 | 0.44 | < 1.8 mV |
| `psrr_dc_system_db` (with `bias_gen` on vdda) | 14.1 | 13.4 | 15.2 | > 40 dB, missed |
| `vring_shift_system_mv` | 35.7 | 38.5 | 31.3 | |
| `psrr_1mhz_db` | 26.3 | 24.8 | 26.9 | |
| `psrr_worst_db` (near 60 to 80 MHz) | −3.5 | −1.6 | −3.2 | |
| `phase_margin_deg` (step overshoot, %) | 60.3 (8.5) | 61.7 (7.4) | 63.5 (5.9) | stable |
| `startup_us` | 0.59 | 0.56 | 0.50 | < 2 us |
| `startup_overshoot_mv` | 9.9 | 22.9 | 18.1 | |
| vring with enable low (V) | < 0.1 mV | < 0.1 mV | < 0.1 mV | low |
| `ripple_mv` | 7.6 | 7.5 | 7.7 | |
| `regulator_mw` | 1.25 | 0.46 | 2.07 | 2 mW, typical |
| `cpu_s` | 9.1 | 8.9 | 14.9 | about 20 |

Two runs of the same deck at ss_hot with the current changed checked the design current and a light ring. At 4 mA the dropout margin is 129 mV and the phase margin 64°. At 0.4 mA the phase margin is 59° and the DC rejection 45 dB. With the load as an ideal current source (no conductance at all) the step overshoot at tt is 11.5% (57°), so the margin rests partly on the ring's own conductance.

## Limits

The regulator holds vring to 0.3 to 0.65 mV over the whole supply range, but the bias generator's current moves with vdda. At ss_hot its mirrored current rises from 22.80 to 23.54 uA between 1.71 and 1.89 V (3.2%), so vring moves 31 to 39 mV with it, and the ring's frequency would move several per cent. The DAC's current comes from the same nbias. The supply-drift target of the architecture (Budgets, drift) cannot be met until the bias generator's own supply rejection improves, for example by cascoding its mirror or by supplying its core from vring.

The supply rejection has a peak of up to 3.5 dB of gain near 60 to 80 MHz, above the loop's unity gain and below the frequency at which the output capacitor takes over. A larger output capacitor lowers it, at the cost of unity gain and therefore of rejection at 1 MHz.

The ring stages' starving pfets mirror bias_p, whose diode in `fine_dac` is on vdda. Once the stages move to vring, the pfet mirror loses vdda − vring of gate drive (0.18 to 0.75 V), so the DAC's output diodes must move to vring with them. The bank's off plates also need vring/2, as the architecture states.
