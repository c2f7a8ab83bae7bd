# Ring bias: nref was still low at the end of the wait

With a single copy of the bias generator's reference diode on nref (MN6, nfet_01v8 W=4 L=1), the `supply` bench read the fixed current 0.27 to 1.22% below its final value at the end of the 2 µs wait (`signoff sim signoff/pll.toml supply --corner C` and `build/venv/bin/python benches/run_block.py benches/supply.py --corner C`, schematic, commit 29f0243).

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_cold_high | ff_hot_high |
|---|---|---|---|---|---|---|---|
| `fixed_error_2us_pct` | −0.4320 | −0.2965 | −0.5417 | −1.2168 | −0.2909 | −0.5867 | −0.2672 |
| bias_pf error at 2 µs (%) | −0.4320 | −0.2965 | −0.5417 | −1.2168 | −0.2909 | −0.5867 | −0.2259 |
| bias_nf error at 2 µs (%) | −0.3038 | −0.1808 | −0.4575 | −1.0541 | −0.2897 | −0.4971 | −0.2672 |
| `nbias_error_2us_pct` | −0.3448 | −0.4075 | −0.3262 | −0.9058 | −0.5383 | −0.3929 | −0.4606 |
| nref low at 2 µs (mV) | 0.25 | 0.30 | 0.24 | 0.69 | 0.38 | 0.30 | 0.32 |

The last row comes from copies of the bench's start-up deck that wrote nref. nbias carries the DAC's gates behind the bias generator's 100 kOhm and is still charging at the end of the wait. Its charging current is drawn out of the reference diode, so nref sits low by about a tenth of its difference to nbias at every corner (0.101 to 0.105). At tt nref held 0.25 mV low puts the single copy's fixed current 0.21% low, so even lines that followed their diodes exactly would have read 0.2 to 0.6% low. The bypass, which ended 1.25 µs after enable at tt, added the rest, since the lines then kept the larger error of that moment. At 2 µs bias_pf's source-gate voltage was 1.33 mV short, against 0.66 mV for the pfet diode's own.

No timing of the bypass, second bypass phase or dummy size can mend this, because the reference itself is wrong until nbias has settled, and a lead network that anticipated nref would pass the diodes' noise above the pole. The block now copies both branches of the bias generator's core, 2.5 degenerated branches (MN17 and XR4 to XR13) less 1.5 diodes (MN6 and the pfet units MP16 to MP20). For each nanoampere drawn from nref the diode's copy loses 1.66 to 1.67 times the current of the branch's copy at every corner, so the difference carries the final current while nref settles. The fixed current is now within 0.057% of its final value at the end of the wait at every corner and crossing (note "Ring bias").

A first cut took the 1.5 diodes as one nfet of W=6 L=1. It carries 3.1% more current per micrometre of width than the W=4 diode at tt, and the difference put the fixed current 4.5% below that of the single copy, although it settled within 0.04% (copies of the bench's start-up deck at tt and ss_cold). The 1.5 now comes from whole pfet units fed by one exact copy of the diode.
