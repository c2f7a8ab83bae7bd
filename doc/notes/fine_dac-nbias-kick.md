# Fine DAC: code steps kicked nbias

In the first cut the DAC cells dumped their current into vdda. A dumped cell's tail then sat near 1.1 V, while a cell steered to bias_p sat at 0.35 to 0.5 V, so every code step swung the drains of the long mirror devices by several hundred millivolts. Their gate charge moved nbias by up to 6 mV, and the 100 kOhm filter resistor in bias_gen let it drift back over about 2 us. The output current was then 2% off its DC value 200 ns after a step, and a 127 to 128 step that followed a large step came out at a quarter of an LSB.

The dump now goes to a half-size replica of the bias_p diode (pfet_01v8 W=4 L=0.5) with one always-on 16-unit bleed cell, so a tail sits near the same voltage in both states, and the filter resistor is 20 kOhm, so the remaining kick decays in about 0.4 us. Single-LSB steps now settle in about 10 ns. A full-scale step still moves nbias by 3 to 5 mV, because bias_p itself moves by 0.15 V and every conducting tail follows it. Only a cascode on the unit cells would remove that, and the 0.3 V left under bias_p at code 255 leaves no room for one.

The filter resistor later went back up to 100 kOhm, because the bias generator's flicker noise through the 20 kOhm filter set the DCO's phase noise (`doc/notes/dco-bias-line-noise.md`). The full-scale kick now decays over a few microseconds again: at tt the current is 4.2 LSB off 300 ns after a 0 to 255 step and 2.3 LSB off after 255 to 0 (`make block-bench BENCH=fine_dac`, schematic), while single-LSB steps still settle in 7 to 12 ns. The cascode that the DAC's cells on vring get is the fix for both.

The DAC on vring has a cascode on every unit cell, with its gate at a node of its own (`ncasc`), and the mirror drains no longer follow bias_p. A full-scale step now moves nbias by 0.19 to 0.33 mV at the sign-off corners, and the current is within 0.002 LSB of its DC value 300 ns after the step (`make block-bench BENCH=fine_dac`, schematic, note "Fine DAC and bias generator").
