# Fine DAC: the step is slower than the loop allows

The loop's figures assume a DAC whose time constant is 5 ns or less, because a slower DAC adds lag to the z⁻³ loop and raises its bandwidth when the DCO's gain is high. The `model` bench now measures the ring's frequency period by period after a 64-code step with the ring running, and the DAC misses that target at every corner.

| corner | band, codes | 63% of the step | 90% of the step | taps |
|---|---|---|---|---|
| tt | 6, 42 to 106 | 8.0 ns | 16.6 ns | 0.70, 0.29, 0.01 |
| ss_hot | 2, 40 to 104 | 10.0 ns | 20.4 ns | 0.63, 0.35, 0.02 |
| ff_cold | 14, 58 to 122 | 6.5 ns | 13.5 ns | 0.75, 0.25, 0.00 |

With these taps the loop meets `loop_bandwidth` and `loop_peaking` at the gain scale that calibration sets (1.09 to 1.19 MHz, at most 1.03 dB). With the DCO's gain 20% above the calibrated gain it reaches 1.42, 1.46 and 1.57 MHz, over the 1.3 MHz limit, so calibration has less margin than the plan's ±20%. The DAC's output diode on bias_p drives the gates of every starving pfet in the ring, which is the likeliest seat of the lag (no bench has yet split it by node). At code 255 bias_p sits only about 0.33 V above ground at tt (`fine_dac` bench), which leaves no room for a cascode on the unit cells. The cascoded DAC on vring, with the starving pfets and the diode widened for headroom, is where the time constant is mended, and `dac_time_constant` stays on the pending list until then.

Figures are from the sign-off run of `.ci/run` on commit 82f896d (model bench, schematic).

The DAC on vring, with its cascoded cells and a standing current of 64 units in its output diodes, reaches 63% of a 64-code step within 2.5 ns at ff_cold, 2.9 ns at tt and 3.3 ns at ss_hot, taken on the ring's tuning devices with their drains held still (`dac` bench, schematic, note "Fine DAC and bias generator"). The `model` bench has not been run with it, because the ring still takes the DAC on its earlier ports there.
