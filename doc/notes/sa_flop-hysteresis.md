# sa_flop holds its state at 1 mV at ff_cold

In `benches/sa_flop.sp` at ff_cold (schematic), the flop driven with ±1 mV about vdd/2 never changed its output, while ±10 mV toggled it every cycle. At every other sign-off corner and crossing ±1 mV toggles it, and ±0.1 mV is held at all seven. The flop therefore has a few millivolts of hysteresis at ff_cold.

The likely cause is the set-reset latch. Each StrongARM output drives one NAND, and the gate capacitance that NAND presents depends on whether its own output is high or low, so the two latch nodes are loaded unequally according to the previous decision. This was not confirmed by a separate run.

No change was made. At the phase crossings the differential input slews at about 70 mV/ps, so a few millivolts amount to well under 0.1 ps of sampling error, which is small beside the 10 to 20 mV random offset expected from mismatch. If the flop is ever used on slow inputs, you can buffer both latch nodes with equal inverters before the set-reset latch so that the load no longer depends on the state.

## Runs under the block runner

The deck used to fail under `benches/run_block.py` at tt, ff_cold, ff_hot_low and ff_hot_high, although every decision was right. In each case a `meas` found no event and ngspice printed an error line, which fails the run.

The 1.7 GHz part timed each decision as the first fall of either latch node after the clock edge and kept the earlier one. Only the winning node falls at an edge, so the measure on the other node ran on to a later edge. For the ninth edge that is the tenth and last clock edge of the 40 ns run, which the deck does not evaluate. Wherever the tenth edge went the same way as the ninth, the losing node had no fall left and its measure failed. The same rule also took a dip of the losing node as the decision. At the fourth edge at ff_hot_high, where the inputs cross within the aperture window, latch_n dipped to 0.90 V (crossing mid-supply 131 ps after the clock) before latch_p fell at 278 ps, and the deck reported 131 ps. A separate run of the generated deck with four more measures showed that q stayed above 1.84 V through that edge and q_n rose to 0.43 V. The deck now picks the latch node with the deeper minimum within 1.5 ns of the edge and times its fall inside that window. A fall that is not found there prints an error line from ngspice and one from the deck, so the run still fails.

At ff_cold the ±1 mV clock-to-q measures failed as well, because q had no edge to time. The deck now reads q 3.2 ns after the third and fourth edges, and it times the 1 mV edges only when q followed the input. Otherwise it prints `sa_flop: holds its state at 1 mV`.

The figures below are from the schematic, one run of `benches/run_block.py benches/sa_flop.sp` at each corner. Every run passed, and every figure the deck prints at tt, ss_hot and ff_cold equals the one in the note "Phase sampler".

| figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_cold_high | ff_hot_high |
|---|---|---|---|---|---|---|---|
| clock-to-q at ±1 mV, rising / falling (ps) | 415 / 468 | 521 / 597 | holds its state | 825 / 900 | 380 / 436 | 442 / 495 | 284 / 330 |
| ±0.1 mV | holds | holds | holds | holds | holds | holds | holds |
| slowest latch decision, 1.7 GHz, 9 edges (ps) | 162 | 228 | 117 | 254 | 140 | 175 | 278 |
| edges whose inputs cross within 80 ps after the clock | 3 | 3 | 2 | 3 | 3 | 2 | 2 |
| wrong decisions at the other edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| CPU per run (s) | 30 | 29 | 30 | 30 | 30 | 29 | 34 |

The slowest decision at ff_hot_high is that of the fourth edge described above, where the inputs cross inside the aperture. Its 278 ps is above the 228 ps of ss_hot. The phase sampler's bench reads the codes 0.6 ns after the flop clock and the controller reads them half a reference period later, so the slower decision still leaves time to spare.
