# sa_flop holds its state at 1 mV at ff_cold

In `benches/sa_flop.sp` at ff_cold (schematic), the flop driven with ±1 mV about vdd/2 never changed its output, while ±10 mV toggled it every cycle. At tt and ss_hot ±1 mV toggles it and only ±0.1 mV is held. The flop therefore has a few millivolts of hysteresis at ff_cold.

The likely cause is the set-reset latch. Each StrongARM output drives one NAND, and the gate capacitance that NAND presents depends on whether its own output is high or low, so the two latch nodes are loaded unequally according to the previous decision. This was not confirmed by a separate run.

No change was made. At the phase crossings the differential input slews at about 70 mV/ps, so a few millivolts amount to well under 0.1 ps of sampling error, which is small beside the 10 to 20 mV random offset expected from mismatch. If the flop is ever used on slow inputs, you can buffer both latch nodes with equal inverters before the set-reset latch so that the load no longer depends on the state.
