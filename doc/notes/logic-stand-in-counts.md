# Stand-in benches with a count that never moved

Two Icarus benches of the control logic (`tests/rtl/test_latency.sv` and `tests/cases/loop_closure_bench.sv`) present the sampler's outputs for a phase relative to the lock point, so their count repeated from one reference to the next. A ring at 16 times the reference moves the count by 16 every reference. Once the sequencer watched for a stopped ring, both benches read as a stopped ring after four references, and the loop opened for a start pulse. The loop closure bench also toggled count[3] sixteen times a reference, so the watchdog read a missing reference.

Both benches now turn the count by 16 a reference, which moves only count[5:4] and leaves the phase word as before, and the closure bench toggles count[3] once a reference, as the counter does at 640 MHz.
