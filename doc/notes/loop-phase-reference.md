# Loop bench: where the phase error is measured

The loop holds the sampler's own sampling instant on the phase 2 boundary. That instant lies after the edge of ref_clock by the aperture of the sense-amplifier flops (79 ps at tt and 110 ps at ss_hot in `benches/sa_flop.sp`) and the small differences of the ref tree. The first cut of the loop bench measured the phase error at the ref_clock edge, so a locked loop showed a fixed offset of about one LSB on top of its limit cycle. At ss_hot the settling run then read 2.19 LSB at its worst against the ±2 LSB of the lock criterion, with every code and count right (loop bench, ss_hot, schematic).

The bench now finds the sampling instant from the sampler's own decisions. Each valid code pins the DCO's phase at that instant to one LSB, while the behavioural DCO's edge times give the phase at ref_clock, and the offset that the most references agree with is taken. It was 1.09 LSB (106 ps) at tt with 214 of 215 references agreeing, and 1.40 LSB (137 ps) at ss_hot with 188 of 212 (settling runs of the loop bench, schematic). The references that disagree at ss_hot are detector errors of up to 4 LSB, and the bench prints their number.

The transistor run cannot place its second reference from this figure. On the whole core the sampler compares buffered phases of 45 to 46% duty, and it decided 1.94 LSB after ref_clock at tt and 2.25 LSB at ss_hot, against 1.08 and 1.32 LSB in the settling runs beside them (loop bench, commit c8f62a3, schematic). The transistor run therefore takes the decision instant from its own first reference, and prints the one its references agree with as `core_sampling_offset_lsb` (note "Loop transistor run: the placed reference read 5 LSB at ss_hot").
