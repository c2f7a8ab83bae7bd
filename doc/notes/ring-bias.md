# Ring bias

`ring_bias` supplies the quiet, fixed part of the ring's starving current. It copies the bias generator's reference current into two diodes that match the ring's own bias devices, and filters each diode's gate onto a line of its own, bias_pf for the ring's pfets on vring and bias_nf for its nfets on vssa. The tuning part of the current stays on bias_p and bias_n from `fine_dac`, which are fast and unfiltered (Architecture, Budgets, and design review DR-45). The filter's pole lies near 10 kHz, far below the loop bandwidth, so the loop sees the fixed lines as constant and their noise above the pole is that of the filter resistor. The filter is bypassed for the first 0.9 to 1.8 µs after enable, so that the fixed current is within 0.1% of its final value at the end of the sequencer's 2 µs bias wait (design review DR-46).

| port | direction | use |
|---|---|---|
| vdda, vssa | supply | 1.71 to 1.89 V |
| vring | supply | from `ring_regulator`, about 1.49 V. The pfet diode, the bias_pf filter capacitors and the off pull sit on it |
| enable | in | high runs the mirror, low pulls bias_pf to vring and bias_nf to vssa |
| nref | in | from `bias_gen`, the node of its reference diode. Two more gates, nfet_01v8 W=4 L=1 and W=40 L=1 |
| bias_pf | out | gates of the ring's fixed pfet_01v8_lvt loads, sources on vring |
| bias_nf | out | gates of the ring's fixed nfet_01v8 loads, sources on vssa |

## Current path

The block copies both branches of the bias generator's core from nref. MN6 is a copy of the reference diode (nfet_01v8 W=4 L=1), and MN17 over XR4 to XR13 is the core's degenerated branch (nfet_01v8 W=16 L=1 over four res_xhigh_po_1p41 L=12.51) taken 2.5 times. Five lvt pfet units take 1.5 times MN6's current out of pm, so the lvt pfet diode MP5 carries 2.5 branch currents less 1.5 diode currents, about 20 µA. At the operating point each copy carries about the bias generator's reference current, so their difference does too, at every corner and temperature.

The difference does not follow nref. While nbias charges, its current through the bias generator's 100 kOhm is drawn out of the reference diode, and nref sits below its final value. For each nanoampere so drawn the diode's copy loses 1.66 to 1.67 times the current that the branch's copy loses, at every sign-off corner and crossing (DC runs of `bias_gen` with 100 nA drawn from nref), so 2.5 branches less 1.5 diodes cancel the shortfall (note "Ring bias: nref was still low at the end of the wait"). In a copy of the bench's deck at tt, nref held 1 mV low moves the fixed current by −0.024%, against −0.84% for the single diode copy that the block had before.

MP5 mirrors into MP6 and MP7 with ratios of 1 to 10 and 1 to 1. MP6 feeds 200 µA into the nfet diode MN7, which is the ring's reference diode exactly (nfet_01v8 W=4 L=0.5). MP7 feeds 20 µA into MN8, and MN9 mirrors it ten times into the pfet diode MP8 on vring, again the ring's own size (pfet_01v8_lvt W=8 L=0.5). Both diodes thus carry the current density that the ring was sized with. A diode of half the width at the same density sits 10 to 14 mV off because of its width alone, which would move the ring's current by about 4%.

The nfet diode is fed from vdda and not from a copy of the pfet diode on vring, because a pfet on vring has only 0.34 V left above bias_nf at ss_hot and would leave saturation. MN8 and MN9 are long (L=4), because pd moves with vring during start-up and a short mirror carries that into the pfet diode's current (note "Ring bias: the pfet diode followed vring").

| device | size | reason |
|---|---|---|
| MN6 | nfet_01v8 W=4 L=1 | copy of `bias_gen`'s reference diode, about 20 µA |
| MN17, XR4 to XR13 | nfet_01v8 W=40 L=1 over ten res_xhigh_po_1p41 L=12.51 | `bias_gen`'s degenerated branch 2.5 times, about 50 µA |
| MP16 to MP20 | pfet_01v8_lvt W=4 L=1, two as the diode and three out to pm | 1.5 times MN6's current. Whole units, because the difference carries 1.5 times any error of this ratio |
| MP5, MP6, MP7 | pfet_01v8_lvt L=1, W=8, 80 and 8 | 1 to 10 into MN7, about 0.2 V of overdrive under bias_nf at 1.71 V |
| MN7 | nfet_01v8 W=4 L=0.5 | the ring's nfet diode at 200 µA |
| MN8, MN9 | nfet_01v8 L=4, W=16 and 160 | 1 to 10 into MP8, wide for the 0.43 V left under pd at ss_hot, long so that pd's moves change little |
| MP8 | pfet_01v8_lvt W=8 L=0.5 | the ring's pfet diode at 200 µA |
| XR2, XR3 | res_xhigh_po_0p35 L=175, about 1 MOhm | filter resistor, its noise current into the line's capacitance |
| MP9 to MP12 | pfet_01v8_lvt W=20 L=20, gate on bias_pf, channel on vring | about 13.6 pF of filter capacitance, referred to vring so that the pfets' source-gate voltage holds when vring moves |
| MN10 to MN13 | nfet_01v8 W=20 L=20, gate on bias_nf | about 13.6 pF on vssa |
| MN14, MN16 | nfet_01v8 L=0.15, W=2 and a dummy of W=1 | bias_pf bypass, its dummy takes back the channel charge at turn-off |
| MP13, MP15 | pfet_01v8_lvt L=0.35, W=8 and a dummy of W=4, in a well on nd | bias_nf bypass. A standard pfet with its well on vdda barely conducts at 1.1 V (note "Ring bias: the bias_nf bypass lagged") |
| XR1, XC1 | res_xhigh_po_0p35 L=175, cap_mim_m3_1 27 × 27 µm | bypass delay, the bias generator's resistor with 1.17 times its capacitor |
| MP14, MN15 | pfet_01v8 and nfet_01v8 W=0.5 L=1 | off pulls. A short device leaks across the filter resistor when hot (note "Ring bias: the off pull leaked at ff and 125 °C") |
| MP1 to MP4, MN1 to MN5 | minimum logic | enable inverter, NOR for bypass, inverter for bypass_b |

## Filter and noise

Each line is the diode's gate through 1 MOhm, with about 13.6 pF of gate oxide and the ring's gates on it. The pole is 8.6 to 11.6 kHz over the corners. Above it the line's noise is mostly the resistor's noise current into the capacitance, 1.1 to 1.5 nV/√Hz at 1 MHz, and the noise of the diodes and the mirrors is filtered by the same pole. The bias generator's noise on nref does not reach the lines, since the difference of the two copies does not follow nref. With a single diode copy the lines read 1.9 to 2.4 nV/√Hz at 1 MHz. The bias_pf capacitors sit between the line and vring, as the ring's pfet loads do, so the line follows vring above the pole and the loads see the source-gate voltage of the diode.

Note that 1 MOhm makes the line sensitive to leakage. A nanoampere into the line shifts it by a millivolt, which moves the ring's fixed current by about 0.3%, and the line then settles with a time constant of about 15 µs. Every device on the lines is therefore off by a wide margin or long.

## Enable and start-up

With enable low, MP14 holds bias_pf at vring and MN15 holds bias_nf at vssa, and with nref at vssa the copies carry no current. With vring held at 1.49 V at tt, the ring's loads then carry 0.8 nA on bias_pf and 2 pA on bias_nf, and the block draws 0.6 nA from vdda and 0.4 nA from vring (a copy of the bench's deck at commit e1566d7 with enable low).

When enable rises, the bypass switches short both filter resistors until the delay node crosses the NOR's threshold. The bypass ends 0.89 to 1.77 µs after enable, 0.13 to 0.26 µs after `bias_gen` ends its own bypass.

| | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_cold_high | ff_hot_high |
|---|---|---|---|---|---|---|---|
| `ring_bias` bypass ends (µs) | 1.25 | 1.77 | 0.89 | 0.93 | 1.68 | 0.92 | 1.63 |
| `bias_gen` bypass ends (µs) | 1.07 | 1.51 | 0.76 | 0.80 | 1.44 | 0.79 | 1.39 |

These times come from copies of the bench's start-up deck at commit e1566d7 that wrote both bypass nodes, read where each falls through 0.9 V. By then the kick that the bias generator's bypass switch leaves on nref has passed, and nref is held by the bias generator's diode. nref is still 0.24 to 0.70 mV low at the end of the wait, because nbias is still charging, and the two copies cancel that.

Each bypass switch has a half-size dummy on the line side, driven by the opposite phase. With the bias_nf switch alone at W=8 the charge it left on the line put the current 0.19% high at tt and ff_cold.

## Testbench

`ring_bias` is a SPICE block (`spice/ring_bias.spice`), and `benches/supply.py` includes it in both of its decks. It is not in the bench's cell list in `signoff/pll.toml`, since the bench reads the file itself. The bench puts the block on the same vdda and vring as the other three blocks, each supply through a 0 V meter, with the ring's gate load as devices. Each line carries eight loads (pfet_01v8_lvt W=32 L=0.5 on bias_pf, nfet_01v8 W=16 L=0.5 on bias_nf). The pfet loads have their sources on an ideal copy of vring, and both sets of loads have their drains at an ideal half of vring, so they carry their real current without loading the regulator. One load of each line carries a meter, which gives the current that is judged.

| figure | how it is measured |
|---|---|
| `fixed_pf_ua`, `fixed_nf_ua` | current of one load device of each line at the operating point |
| `fixed_error_2us_pct` | the start-up transient from cold, each load current 2 µs after enable against its operating point. The figure is the larger of the two in size, with its sign, and the bench's log gives both |
| `bias_pf_noise_1mhz_nv`, `bias_nf_noise_1mhz_nv` | `.noise` at 1 MHz of vring less bias_pf and of bias_nf |
| `fixed_pole_khz` | AC run with a current injected at each diode, the line over the diode's node, its 3 dB point. The higher of the two, and the log gives both |
| `ring_bias_mw` | operating point, vdda times the block's vdda current plus vring times its vring current |

`regulator_mw` now subtracts the block's vring current from the regulator's delivered power, so it remains the regulator's own dissipation. `tests/test_supply_bench.py` checks the pole reading, the choice of the worse error in both orders, the error read at the end of the wait and the nets that the start-up holds at 0 V.

## Results

From `signoff sim signoff/pll.toml supply --corner C` at the sign-off corners and `build/venv/bin/python benches/run_block.py benches/supply.py --corner C` at each crossing, one run at a time, on the schematic, at commit e1566d7. The crossings of `benches/crossings.toml` set their own supply, temperature, and resistor and capacitor corners. The bench carries the DAC's gates on nbias (nfet_01v8 W=220 L=10).

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_cold_high | ff_hot_high |
|---|---|---|---|---|---|---|---|
| `fixed_error_2us_pct` | −0.0186 | 0.0382 | 0.0024 | −0.0568 | −0.0367 | −0.0325 | −0.0282 |
| bias_pf error at 2 µs (%) | −0.0186 | −0.0357 | −0.0024 | −0.0568 | −0.0367 | −0.0325 | −0.0282 |
| bias_nf error at 2 µs (%) | +0.0117 | +0.0382 | +0.0024 | −0.0241 | +0.0219 | +0.0234 | +0.0094 |
| `bias_pf_noise_1mhz_nv` | 1.36 | 1.30 | 1.50 | 1.47 | 1.31 | 1.50 | 1.32 |
| `bias_nf_noise_1mhz_nv` | 1.19 | 1.17 | 1.29 | 1.29 | 1.13 | 1.33 | 1.16 |
| `fixed_pole_khz` | 9.92 | 8.66 | 11.55 | 11.57 | 8.65 | 11.56 | 8.64 |
| `fixed_pf_ua` | 772.6 | 826.2 | 830.1 | 859.1 | 788.7 | 869.8 | 796.7 |
| `fixed_nf_ua` | 834.1 | 879.2 | 892.9 | 971.2 | 804.8 | 986.7 | 817.4 |
| `ring_bias_mw` | 0.843 | 0.877 | 0.936 | 0.928 | 0.823 | 1.003 | 0.889 |
| `nbias_error_2us_pct` | −0.3545 | −0.4214 | −0.3343 | −0.9241 | −0.5562 | −0.4030 | −0.4747 |
| `vring_v` | 1.49859 | 1.49775 | 1.49115 | 1.49957 | 1.48278 | 1.50145 | 1.48676 |
| `vref_v` | 1.24039 | 1.23889 | 1.23452 | 1.24147 | 1.22708 | 1.24270 | 1.23031 |
| `vring_error_pct` | −0.094 | −0.150 | −0.590 | −0.029 | −1.148 | 0.097 | −0.882 |
| `regulator_mw` | 1.855 | 1.425 | 2.356 | 1.638 | 1.466 | 2.322 | 2.113 |
| `bandgap_mw` | 0.120 | 0.127 | 0.125 | 0.119 | 0.119 | 0.133 | 0.134 |
| `power_mw` | 1.976 | 1.552 | 2.481 | 1.757 | 1.585 | 2.456 | 2.246 |
| `vring_shift_mv` | 2.148 | 3.408 | 1.923 | 1.873 | 3.862 | 1.868 | 3.961 |
| `vref_shift_mv` | 1.636 | 2.950 | 1.245 | 1.224 | 3.234 | 1.224 | 3.234 |
| `psrr_dc_db` | 38.5 | 34.5 | 39.4 | 39.7 | 33.4 | 39.7 | 33.2 |
| `vring_temp_shift_mv` | 1.685 | 4.085 | 3.886 | 4.090 | 6.696 | 4.051 | 5.720 |
| `vref_temp_shift_mv` | 1.097 | 3.666 | 2.933 | 2.611 | 5.800 | 3.051 | 4.960 |
| `dropout_margin_mv` | 147.0 | 168.3 | 128.0 | 102.9 | 166.2 | 103.0 | 166.2 |
| `psrr_1mhz_db` | 21.6 | 19.1 | 23.9 | 12.9 | 19.0 | 23.7 | 19.4 |
| `vring_noise_100khz_nv` | 15.10 | 18.20 | 13.89 | 12.49 | 18.26 | 13.88 | 18.50 |
| `vring_noise_1mhz_nv` | 10.50 | 13.65 | 8.86 | 8.34 | 13.63 | 8.89 | 13.68 |
| `vring_noise_10mhz_nv` | 9.67 | 11.78 | 8.43 | 8.46 | 11.75 | 8.44 | 11.82 |
| `vring_noise_max_nv` | 15.10 | 18.20 | 13.89 | 12.49 | 18.26 | 13.88 | 18.50 |
| `vref_noise_100khz_nv` | 7.77 | 8.84 | 7.55 | 6.43 | 8.94 | 7.54 | 9.20 |
| `vref_noise_1mhz_nv` | 2.81 | 3.57 | 2.45 | 2.00 | 3.59 | 2.45 | 3.63 |
| `vref_noise_10mhz_nv` | 2.38 | 2.94 | 2.10 | 1.75 | 2.96 | 2.10 | 2.99 |
| `vref_noise_max_nv` | 7.77 | 8.84 | 7.55 | 6.43 | 8.94 | 7.54 | 9.20 |
| `loop_gain_db` | 49.0 | 46.0 | 51.1 | 36.5 | 46.1 | 52.0 | 49.0 |
| `unity_gain_mhz` | 15.24 | 9.94 | 19.54 | 15.98 | 10.40 | 19.33 | 10.86 |
| `phase_margin_deg` | 77.4 | 82.7 | 72.1 | 71.6 | 83.2 | 72.5 | 83.3 |
| `loop_gain_light_db` | 53.5 | 51.7 | 54.0 | 49.1 | 49.0 | 56.4 | 50.4 |
| `unity_gain_light_mhz` | 14.18 | 9.45 | 18.26 | 15.07 | 9.68 | 18.17 | 9.99 |
| `phase_margin_light_deg` | 68.3 | 74.9 | 62.4 | 62.4 | 75.6 | 63.1 | 75.6 |
| `vring_error_2us_pct` | 0.0148 | −0.0329 | 0.0110 | 0.0082 | −0.0349 | 0.0069 | −0.0145 |
| `vref_error_2us_pct` | 0.0148 | −0.0328 | 0.0109 | 0.0082 | −0.0341 | 0.0069 | −0.0141 |
| `startup_us` | 0.735 | 0.957 | 0.392 | 0.535 | 1.043 | 0.570 | 0.935 |
| `ripple_mv` | 7.085 | 7.034 | 7.122 | 6.992 | 7.093 | 7.087 | 7.176 |
| `cpu_s` | 22.7 | 15.1 | 23.6 | 19.5 | 15.5 | 29.0 | 18.4 |

The targets are within ±0.1% for `fixed_error_2us_pct`, at most 5 nV/√Hz at tt for the lines' noise and at most 100 kHz for `fixed_pole_khz`. The bias_nf pole is within 0.12 kHz of the bias_pf pole in every run. nbias is still 0.33 to 0.92% low at the end of the wait, while the fixed current is within 0.057%.

Against the single diode copy at commit 29f0243, the fixed current moves by −0.7% at tt and by −4.0 to +2.0% over the seven runs. Each copy differs a little from the device it copies, by its drain voltage and, for MN17, its width, and the difference carries those errors 1.5 and 2.5 times. At the operating point MP5 carries 0.8% less to 2.5% more than the bias generator's diode, against 0.2 to 3.7% more for the single copy (copies of the bench's deck at each corner). The block draws 66 to 116 µW more, and nbias is 0.008 to 0.018% further from its final value at the end of the wait, with 40 µm² more gate on nref. Over the supply range at tt the bias_pf current moves by 1.2% against 2.6% before, and over 7 to 47 °C by 11.6% as before (copies of the bench's deck at tt with DC sweeps of vdda and of the temperature). The bench's other figures are within 0.004 mW, 0.1 dB, 0.1°, 0.1 mV and 0.08 nV/√Hz of those of the single copy.

## Limits

nbias itself is not settled at the end of the wait. The fixed lines no longer depend on it, but the DAC's bias_p and bias_n do.

Mismatch was not simulated. The fixed current follows the bias generator's reference current, which moves about 15% over the corners, and the per-load current of 773 to 870 µA on bias_pf and 805 to 987 µA on bias_nf includes that spread. The mismatch of each copy against its device in `bias_gen`, and that between the bias generator's own branches, reaches the fixed current 1.5 or 2.5 times, so its random spread is wider than with a single diode copy.
