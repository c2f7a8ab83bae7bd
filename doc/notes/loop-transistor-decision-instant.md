# Loop transistor run: the placed reference read 5 LSB at ss_hot

In the sign-off run on commit 5197630 the transistor run of the loop bench at ss_hot put its second ref_clock edge 2.82 LSB after a rise of phase 2, as planned, and the detector read 5 LSB past the target (e = 11) where the start check accepts 3 or 4 (e = 7 or 9). `lock_every_corner` missed at ss_hot. The placement assumed that the sampler decides 1.2 LSB after ref_clock, a figure from the settling runs, while on the whole core it decided about 2.2 LSB after ref_clock at that corner.

## Cause

The settling run drives the sampler with behavioural phases of exactly 50% duty that cross at mid-supply. There the sampler decides 1.32 LSB (128.9 ps) after ref_clock at ss_hot. On the whole core each flop compares two buffered phases instead, and these run at 45 to 46% duty while their rising edges stay evenly spaced. The complement (phase k+8) therefore falls about 65 ps before phase k rises, and this moves the decision in two ways:

- The pair crosses 34 ps before phase k's rising midpoint, so every boundary of the code lies that much earlier than the phase 2 edge the bench measures from.
- The pair crosses at 0.43 V, where both devices of the flop's NMOS input pair are nearly off, and on edges that rise in 98 ps (20 to 80%) against 31 ps for the behavioural phases. The flop then resolves later. Each flop decided 115 to 116 ps after the midpoint of its branch clock, against about 65 ps in the settling run (its 129 ps less the branch clock's 64 ps).

The branch clocks come 64 ps after ref_clock in both runs. The decision therefore came 180 ps after ref_clock against the pair crossings, or 214 ps (2.17 LSB of 98.4 ps) against the rises of phase 2, where the placement had assumed 118 ps. The placement aimed ref_clock 2.8 LSB past phase 2, so the decision fell near 5.0 LSB, on the detector's boundary between 4 and 5, and it read 5. These figures are from that transistor run, repeated on commit 5197630 with all sixteen phases, the codes, the four branch clocks and every flop's latch nodes saved (loop bench, ss_hot, schematic).

At tt the sampler decided 1.94 LSB after ref_clock on the whole core against 1.08 LSB in the settling run (loop bench, tt, commit c8f62a3, schematic). A placement aimed 2.8 LSB past phase 2 puts that decision at 4.74 LSB, only 0.26 LSB from the boundary between 4 and 5, so tt had little margin as well.

## Fix

The transistor run now takes the decision instant from its own first reference, which only timed the second and is sampled like every other. When ngspice stops before the second reference, the control script reads the sixteen code bits 5 ns after the first ref_clock edge and finds the code's boundary m, and it measures phase 2's phase φ at that edge. The ring lay within LSB m at the decision, so the decision came between m − 2 − φ and m − 1 − φ LSB after ref_clock, and the script takes the middle of that range. The second reference is placed so that the sampler decides 4 LSB past the phase 2 boundary. The decision then lands within half an LSB of that, plus the ring's drift over one reference, inside the window of 3 to 5 LSB. A first code with more than one boundary stops the run, because nothing can be placed from it.

After the run the bench finds the decision instant from every reference as the settling run does. Each valid code and phase 2's phase at ref_clock give a range one LSB wide, and the offset that the most references hold is printed as `core_sampling_offset_lsb`, with the spread of the offsets they all hold. The start window, the other checks and the run's length are unchanged.

The phase buffers' duty was left as it is. The shift is common to every flop, so it moves the lock point as a whole and no boundary against another.

## Results

Loop bench on commit c8f62a3 (`signoff sim signoff/pll.toml loop --corner CORNER`, schematic), one corner at a time. Every check of the transistor and settling runs passed at all three corners, with 0 count errors, the right sign and response, and vring within 0.4 mV. The three corners took 75 CPU minutes of the bench's 130.

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| decision estimated from the first reference (LSB after ref_clock) | 2.16 | 1.86 | 2.15 |
| decision over the run, `core_sampling_offset_lsb` (spread) | 1.94 (0.09) | 2.25 (0.21) | 1.80 (0.20) |
| the same in ps | 189.0 | 219.2 | 175.8 |
| settling run's `sampling_offset_lsb` | 1.08 | 1.32 | 0.87 |
| phase at the placed ref_clock edge (LSB past phase 2) | 1.99 | 2.18 | 1.86 |
| start error (e) | 7 | 9 | 7 |
| `loop.locked` | 1 | 1 | 1 |
| `loop.model_err_pct` | 0.5 | 1.1 | 0.7 |
| bench CPU (s) | 1485 | 1104 | 1924 |
