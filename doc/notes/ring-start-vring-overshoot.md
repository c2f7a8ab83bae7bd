# Ring on vring: the start's overshoot

The held ring draws more current from vring than the running ring, because the start hold fights the stage's pull-down through the fixed starving devices. When start releases the ring, the load falls at once, and the regulator, which can only source current, lets vring overshoot. In a DCO deck at ss_hot (band 3, code 128, schematic, the model bench's search deck on commit 28ed5bb run for 150 ns), vring dipped 29 mV in the first nanosecond as the held ring settled from its initial conditions, rose to 1.535 V 3 ns after the release, and came back to its running level of 1.4986 V with a tail of several tens of nanoseconds: 1.5075 V at 10 ns, 1.5009 V at 30 ns and 1.4996 V at 50 ns. The ring's frequency followed, 641.1 MHz at 13 ns, 639.3 MHz at 26 ns and 638.1 MHz after 100 ns.

With only node sets on the ring's nodes the held state was consistent from the start, and the release alone sent vring to 1.594 V. A release ramped over 40 ns instead of 50 ps still left 15 mV of overshoot and the same tail.

The model bench's search points waited 10 ns after the start and read 0.5 to 0.8% fast, while the DAC step's points, taken after 25 ns, did not. The logic's DCO interpolates both, so at ss_hot its table had a kink at code 128 (642.94 MHz at code 128 against 644.99 MHz at code 153), calibration measured too little gain and set the gain scale to 98 to 105 instead of about 77, the acquisition bandwidth came out at 1.78 MHz against `loop_bandwidth`'s 1.3 MHz, and both bang-bang starts failed to lock within 40 µs (`signoff sim signoff/pll.toml model --corner ss_hot`, commit 28ed5bb with the fixed mirror's node sets).

Fix in the benches: the search points now wait the DCO fit's 30 ns, the same as the DAC step, so every point of the table is taken with vring within about 2 mV of its running level. The loop bench's transistor run takes vring's departure on its mean over one DCO period, so the ring's ripple at 640 MHz, which repeats every cycle, is not read as a departure.

On the chip the ring is started once, after the 2 µs bias wait, and band search's first window begins well after the tail has died away. A hold that does not fight the stage, or a regulator that can sink current, would remove the overshoot; both belong to the ring's band plan and its layout.
