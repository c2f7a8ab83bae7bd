# Ring bias

`ring_bias` supplies the quiet, fixed part of the ring's starving current. It copies nbias from `bias_gen` into two diodes that match the ring's own bias devices, and filters each diode's gate onto a line of its own, bias_pf for the ring's pfets on vring and bias_nf for its nfets on vssa. The tuning part of the current stays on bias_p and bias_n from `fine_dac`, which are fast and unfiltered (Architecture, Budgets, and design review DR-45). The filter's pole lies near 10 kHz, far below the loop bandwidth, so the loop sees the fixed lines as constant and their noise above the pole is that of the filter resistor. The filter is bypassed for the first 0.5 to 1 µs after enable, so that the fixed current is within 0.1% of its final value at the end of the sequencer's 2 µs bias wait (design review DR-46).

| port | direction | use |
|---|---|---|
| vdda, vssa | supply | 1.71 to 1.89 V |
| vring | supply | from `ring_regulator`, about 1.49 V. The pfet diode, the bias_pf filter capacitors and the off pull sit on it |
| enable | in | high runs the mirror, low pulls bias_pf to vring and bias_nf to vssa |
| nbias | in | from `bias_gen`. One more gate of W=4 L=1 |
| bias_pf | out | gates of the ring's eight pfet_01v8_lvt W=32 L=0.5 loads, sources on vring |
| bias_nf | out | gates of the ring's eight nfet_01v8 W=16 L=0.5 loads, sources on vssa |

## Current path

MN6 is a copy of the bias generator's reference diode (nfet_01v8 W=4 L=1), so it carries about 20 µA and adds only 4 µm² of gate to nbias. Its current enters an lvt pfet mirror on vdda, MP5 with MP6 and MP7, with ratios of 1 to 10 and 1 to 1.

MP6 feeds 200 µA into the nfet diode MN7, which is the ring's reference diode exactly (nfet_01v8 W=4 L=0.5). MP7 feeds 20 µA into MN8, and MN9 mirrors it ten times into the pfet diode MP8 on vring, again the ring's own size (pfet_01v8_lvt W=8 L=0.5). Both diodes thus carry the current density that the ring was sized with. A diode of half the width at the same density sits 10 to 14 mV off because of its width alone, which would move the ring's current by about 4%.

The nfet diode is fed from vdda and not from a copy of the pfet diode on vring, because a pfet on vring has only 0.34 V left above bias_nf at ss_hot and would leave saturation. MN8 and MN9 are long (L=4), because pd moves with vring during start-up and a short mirror carries that into the pfet diode's current (note "Ring bias: the pfet diode followed vring").

| device | size | reason |
|---|---|---|
| MN6 | nfet_01v8 W=4 L=1 | copy of `bias_gen`'s reference diode, about 20 µA |
| MP5, MP6, MP7 | pfet_01v8_lvt L=1, W=8, 80 and 8 | 1 to 10 into MN7, about 0.2 V of overdrive under bias_nf at 1.71 V |
| MN7 | nfet_01v8 W=4 L=0.5 | the ring's nfet diode at 200 µA |
| MN8, MN9 | nfet_01v8 L=4, W=16 and 160 | 1 to 10 into MP8, wide for the 0.43 V left under pd at ss_hot, long so that pd's moves change little |
| MP8 | pfet_01v8_lvt W=8 L=0.5 | the ring's pfet diode at 200 µA |
| XR2, XR3 | res_xhigh_po_0p35 L=175, about 1 MOhm | filter resistor, its noise current into the line's capacitance |
| MP9 to MP12 | pfet_01v8_lvt W=20 L=20, gate on bias_pf, channel on vring | about 13.6 pF of filter capacitance, referred to vring so that the pfets' source-gate voltage holds when vring moves |
| MN10 to MN13 | nfet_01v8 W=20 L=20, gate on bias_nf | about 13.6 pF on vssa |
| MN14, MN16 | nfet_01v8 L=0.15, W=2 and a dummy of W=1 | bias_pf bypass, its dummy takes back the channel charge at turn-off |
| MP13, MP15 | pfet_01v8_lvt L=0.35, W=8 and a dummy of W=4, in a well on nd | bias_nf bypass. A standard pfet with its well on vdda barely conducts at 1.1 V (note "Ring bias: the bias_nf bypass lagged") |
| XR1, XC1 | res_xhigh_po_0p35 L=175, cap_mim_m3_1 20 × 20 µm | bypass delay, the bias generator's resistor with two thirds of its capacitor |
| MP14, MN15 | pfet_01v8 and nfet_01v8 W=0.5 L=1 | off pulls. A short device leaks across the filter resistor when hot (note "Ring bias: the off pull leaked at ff and 125 °C") |
| MP1 to MP4, MN1 to MN5 | minimum logic | enable inverter, NOR for bypass, inverter for bypass_b |

## Filter and noise

Each line is the diode's gate through 1 MOhm, with about 13.6 pF of gate oxide and the ring's gates on it. The pole is 8.6 to 11.6 kHz over the corners. Above it the line's noise is the resistor's noise current into the capacitance, about 2 nV/√Hz at 1 MHz, and the diode's own noise and that of the mirror are filtered by the same pole. The bias_pf capacitors sit between the line and vring, as the ring's pfet loads do, so the line follows vring above the pole and the loads see the source-gate voltage of the diode.

Note that 1 MOhm makes the line sensitive to leakage. A nanoampere into the line shifts it by a millivolt, which moves the ring's fixed current by about 0.3%, and the line then settles with a time constant of about 15 µs. Every device on the lines is therefore off by a wide margin or long.

## Enable and start-up

With enable low, MP14 holds bias_pf at vring and MN15 holds bias_nf at vssa, and with nbias at vssa the mirror carries no current. With vring held at 1.49 V at tt, the ring's loads then carry 0.8 nA on bias_pf and 2 pA on bias_nf, and the block draws under 1 nA.

When enable rises, the bypass switches short both filter resistors until the delay node crosses the NOR's threshold. The bypass ends 0.49 to 0.98 µs after enable, at about 0.65 of the time at which `bias_gen` ends its own bypass.

| | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_cold_high | ff_hot_high |
|---|---|---|---|---|---|---|---|
| `ring_bias` bypass ends (µs) | 0.69 | 0.98 | 0.49 | 0.52 | 0.94 | 0.51 | 0.91 |
| `bias_gen` bypass ends (µs) | 1.07 | 1.51 | 0.76 | 0.80 | 1.44 | 0.79 | 1.39 |

These times come from copies of the bench's start-up deck at commit 0b66dc3 that wrote both bypass nodes, read where each falls through 0.9 V. At that moment nbias is driven by the bias generator's diode and is close to its final value in this bench, while the dip that the bias generator's bypass switch leaves on nbias when it opens reaches the lines through the 1 MOhm filter only (note "Ring bias: the bypass ended in nbias's dip").

Each bypass switch has a half-size dummy on the line side, driven by the opposite phase. With the bias_nf switch alone at W=8 the charge it left on the line put the current 0.19% high at tt and ff_cold.

## Testbench

`ring_bias` is a SPICE block (`spice/ring_bias.spice`), and `benches/supply.py` includes it in both of its decks. It is not in the bench's cell list in `signoff/pll.toml`, since the bench reads the file itself. The bench puts the block on the same vdda and vring as the other three blocks, each supply through a 0 V meter, with the ring's gate load as devices. The eight pfet loads have their sources on an ideal copy of vring, and both sets of loads have their drains at an ideal half of vring, so they carry their real current without loading the regulator. One load of each line carries a meter, which gives the current that is judged.

| figure | how it is measured |
|---|---|
| `fixed_pf_ua`, `fixed_nf_ua` | current of one load device of each line at the operating point |
| `fixed_error_2us_pct` | the start-up transient from cold, each load current 2 µs after enable against its operating point. The figure is the larger of the two in size, with its sign, and the bench's log gives both |
| `bias_pf_noise_1mhz_nv`, `bias_nf_noise_1mhz_nv` | `.noise` at 1 MHz of vring less bias_pf and of bias_nf |
| `fixed_pole_khz` | AC run with a current injected at each diode, the line over the diode's node, its 3 dB point. The higher of the two, and the log gives both |
| `ring_bias_mw` | operating point, vdda times the block's vdda current plus vring times its vring current |

`regulator_mw` now subtracts the block's vring current from the regulator's delivered power, so it remains the regulator's own dissipation. `tests/test_supply_bench.py` checks the pole reading, the choice of the worse error in both orders, the error read at the end of the wait and the nets that the start-up holds at 0 V.

## Results

From `signoff sim signoff/pll.toml supply --corner C` at the sign-off corners and `make crossings DECKS=supply.py CROSSINGS=C` at each crossing, one crossing at a time, on the schematic, at commit 0b66dc3. The crossings of `benches/crossings.toml` set their own supply, temperature, and resistor and capacitor corners.

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_cold_high | ff_hot_high | target |
|---|---|---|---|---|---|---|---|---|
| `fixed_error_2us_pct` | −0.031 | −0.024 | −0.040 | −0.037 | +0.027 | −0.056 | −0.034 | within ±0.1 |
| bias_pf error at 2 µs (%) | −0.031 | −0.024 | −0.040 | −0.024 | +0.027 | −0.056 | +0.016 | |
| `bias_pf_noise_1mhz_nv` | 1.96 | 1.75 | 2.29 | 2.30 | 1.85 | 2.31 | 1.86 | ≤ 5 at tt |
| `bias_nf_noise_1mhz_nv` | 1.73 | 1.61 | 2.01 | 2.04 | 1.64 | 2.08 | 1.69 | ≤ 5 at tt |
| `fixed_pole_khz` | 9.92 | 8.67 | 11.54 | 11.58 | 8.64 | 11.56 | 8.63 | ≤ 100 |
| `fixed_pf_ua` | 778.1 | 822.3 | 846.8 | 842.1 | 810.6 | 866.4 | 827.5 | |
| `fixed_nf_ua` | 840.1 | 875.0 | 911.2 | 951.9 | 828.1 | 982.8 | 851.0 | |
| `ring_bias_mw` | 0.757 | 0.779 | 0.849 | 0.812 | 0.756 | 0.889 | 0.823 | |
| `nbias_error_2us_pct` | −0.0013 | −0.0300 | −0.0001 | −0.0000 | −0.0279 | −0.0000 | −0.0222 | |
| `cpu_s` | 24.8 | 19.3 | 31.0 | 29.9 | 21.8 | 36.1 | 22.0 | |

The bias_nf pole is within 0.13 kHz of the bias_pf pole in every run. At ss_hot nbias is still 0.030% (0.23 mV) low at the end of the wait, while the fixed current is only 0.024% low, because the lines were cut off from the diodes before that dip.

The block's 0.2 mA on vring is a load on the regulator, so the bench's other figures move a little against the runs without it. At tt the dropout margin goes from 150.2 to 147.0 mV and `regulator_mw` from 1.793 to 1.856 mW. The light-load loop, nominally 0.3 mA, now carries 0.5 mA, and its phase margin rises from 64.3 to 68.4° at tt, from 71.1 to 74.9° at ss_hot and from 57.8 to 62.5° at ff_cold. The three sign-off corners take 75 CPU seconds together, against 57 before.

## Limits

The bench has no DAC on nbias. In the chip `fine_dac`'s unit gates load nbias behind the bias generator's 100 kOhm filter, and nbias then settles far more slowly. A copy of the tt, ss_cold, ff_hot_low and ss_cold_high start-up decks with 320 unit gates (nfet_01v8 W=0.42 L=9.8, drains at 0.4 V) on nbias put the fixed current 1.1 to 4.6% low at the end of the wait. The block therefore meets design review DR-46 only once nbias itself settles with its load (note "Ring bias: nbias with the DAC's load").

Mismatch was not simulated. The fixed current follows the bias generator's reference current, which moves about 15% over the corners, and the per-load current of 778 to 866 µA on bias_pf and 828 to 983 µA on bias_nf includes that spread.
