# Fine DAC: the ring's wider tuning pair slowed the step

The ring's tuning pair in every stage grew from 48/24 µm to a pfet_01v8_lvt W=96 nf=12 and an nfet_01v8 W=48 nf=6 (commit c1c1d40), which doubled the gate load on bias_p and bias_n. The DAC's output diodes stayed at W=32 and W=16 with the same currents, so their transconductance against that load did not change, and the step slowed. The nfet copy, which follows bias_p through the second diode, was the slower at every step. With the load carried at its real size, the DAC of commit 29f0243 reads (`build/venv/bin/python benches/run_block.py benches/dac.py --corner C` on a copy of 29f0243 with the benches of 1824cee, schematic, pfet / nfet copy in ns):

| corner | 0 to 64 | 64 to 0 | 255 to 191 | 191 to 255 | 128 to 192 | 192 to 128 | worst |
|---|---|---|---|---|---|---|---|
| tt | 3.04 / 4.23 | 3.31 / 4.55 | 2.50 / 3.25 | 2.73 / 3.44 | 2.72 / 3.52 | 2.62 / 3.43 | 4.553 ns |
| ss_hot | 3.55 / 4.94 | 3.88 / 5.32 | 2.97 / 3.86 | 3.26 / 4.09 | 3.18 / 4.11 | 3.04 / 4.02 | 5.325 ns |
| ff_cold | 2.73 / 3.72 | 2.88 / 3.92 | 2.15 / 2.79 | 2.35 / 2.94 | 2.37 / 3.04 | 2.28 / 2.97 | 3.921 ns |
| ss_cold | 2.48 / 3.61 | 2.83 / 3.97 | 2.29 / 2.97 | 2.56 / 3.21 | 2.46 / 3.19 | 2.33 / 3.08 | 3.972 ns |
| ff_hot_low | 3.78 / 5.03 | 3.89 / 5.22 | 2.71 / 3.59 | 3.01 / 3.78 | 3.08 / 3.94 | 2.92 / 3.86 | 5.222 ns |
| ss_cold_high | 2.47 / 3.58 | 2.83 / 3.96 | 2.34 / 3.01 | 2.57 / 3.21 | 2.46 / 3.18 | 2.39 / 3.13 | 3.963 ns |
| ff_hot_high | 3.84 / 5.07 | 3.99 / 5.31 | 2.87 / 3.70 | 3.10 / 3.87 | 3.17 / 4.02 | 3.06 / 3.97 | 5.314 ns |

So `dac_time_constant` was missed at ss_hot (5.325 ns) and at the crossings ff_hot_low (5.222 ns) and ff_hot_high (5.314 ns), with 64 to 0 the worst step everywhere.

## The bench hid it

In commit c1c1d40 the `dac` bench and `fine_dac.sp` were given tuning loads of W=64 and W=32 L=0.5, the size of the ring's fixed pair rather than of its tuning pair. On that load the `dac` bench read 3.438, 4.000 and 2.952 ns at tt, ss_hot and ff_cold on commit 29f0243 (`signoff sim signoff/pll.toml dac --corner C`, schematic), inside the row. Both decks now carry the tuning pair as drawn in `dco_cell`, pfet_01v8_lvt W=96 nf=12 L=0.5 and nfet_01v8 W=48 nf=6 L=0.5.

## Fix

The DAC now runs at twice its current with diodes of twice the width. A unit is two of the first mirror devices, the unary cell holds 32 devices, and each output and dump diode is two fingers of the first width (W=64 nf=2, and W=32 nf=2 for the bias_n diode). The density in every diode, and with it the ring's tuning current, is unchanged within 0.26% at every code, corner and crossing, and the worst step is now 2.823, 3.270 and 2.435 ns at tt, ss_hot and ff_cold and at most 3.195 ns at the crossings (note "Fine DAC and bias generator", commit 1824cee). The cost is 0.46 to 0.81 mA more from vring.

Other ways were run at ss_hot on variants of the DAC (`build/venv/bin/python benches/run_block.py benches/dac.py --corner ss_hot` on working copies, not kept, schematic):

| variant | worst step at ss_hot |
|---|---|
| first units and diode on bias_p, copy into bias_n at 2, 3, 4 and 5 times its width and current | 4.729, 4.619, 4.617 and 4.667 ns |
| units and diodes doubled, copy into bias_n at its first current | 3.896 ns |
| units and diodes doubled, copy into bias_n doubled (chosen) | 3.271 ns |
| units and diodes doubled, copy into bias_n at four times its first current | 3.034 ns |

The bias_n copy alone cannot reach 4.5 ns, because the pfet copy itself takes 3.9 to 4.3 ns at ss_hot with the first diode and the wider copy loads bias_p. A single unit device of twice the ratio in the same area (W=1.41 L=4.07) was also rejected, because it moved the ring's tuning current by up to 6.6% (note "Fine DAC and bias generator").

## Start-up with the doubled cells

The first run with the doubled cells kept the 2 µA branch that sets ncasc. ncasc then had to charge twice the cascode gates, and it took about 1.5 µs at tt, so the cells started only after the bias generator's bypass had ended at about 1 µs. As their mirror drains rose under the gates they lifted nbias about 55 mV above the reference diode's node, and the 100 kOhm filter, now with twice the gate capacitance, let it back only slowly. The ring's tuning current at code 128 was 41% high 2.1 µs after enable and 21% high at 4.1 µs (one-off start-up deck on the working copy with the 2 µA branch, not kept, tt, schematic). The branch is now four copies of the first one, 8 µA, which keeps ncasc's level and charges it within the bypass, and the current is 2.6% high at 2.1 µs at tt and at most 5.1% high at any corner or crossing (`fine_dac.sp`, commit 1824cee).
