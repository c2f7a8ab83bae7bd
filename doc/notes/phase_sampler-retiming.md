# Phase sampler: logic clock and retiming point

The first cut of `phase_sampler` gave the logic its clock from the retiming flop, so ref_clock was the first tap10 edge after ref. With the ring stopped, tap10 never moves, so the logic had no clock and the sequencer that starts the ring could never run. ref_clock is now a leaf of the ref tree, like the four branches that clock the phase flops. The retimed edges stay inside the sampler and clock only the count flops.

## Where each retiming flop decides

Each retiming flop must change its decision at the same ref position as the phase flop of its own tap. In the first cut ref reached the tap 10 retiming flop from the tree's root through two inverters, and `benches/phase_sampler.sp` (schematic, tt, with kit inverters as phase drivers) showed the count moving on two to three LSB after flop 10. Taking ref through a branch-like leaf and then two more inverters, the retiming sweep (a d_cosim script, schematic, tt, real `phase_buffer` on every node) showed it moving on about one LSB before flop 10, because the retiming flop then saw ref later than the phase flops did. With ref straight from its own leaf the count moved on about one LSB after flop 10. ref for each retiming flop therefore comes from its own leaf through two inv_4, the first of which gives the complement. The tap leads its phase by 61 ps at tt, 86 ps at ss_hot and 41 ps at ff_cold (one `phase_buffer` with 54 fF on its output and 20 fF on its tap, schematic).

The decision is still a race between two flops at one ref position. The sampler now captures the count on the retimed edges of taps 6 and 10, and the logic uses the tap 6 capture (less one) from fraction 8 on and the tap 10 capture below it, so the capture in use lies about two LSB from its own race (Architecture, Phase detector). "Where the races sit" gives the measured distances. The `count` bench replaces the retiming sweep. It steps ref across the whole DCO period in quarter-LSB steps, on the real counter and phase buffers, and checks every phase word. What the single capture did in that bench is in "Count sweep of the single capture".

## Count bench results

The figures below are from `signoff sim signoff/pll.toml count` (schematic) at each corner, one corner at a time, with the sampler as it is now and with the count3 buffer and the watchdog estimate on the counter (note "count3: buffer for the reference watchdog"). Setup is the retimed edge less the latest settling of count[5:0] after any ring edge of the run, and hold is the earliest first change of count[5:0] after the next ring edge less the retimed edge. Both are the worst over the references on which the logic uses that capture, and the count flop's own setup time still has to come out of them. For a falling D the kit's Liberty gives dfxtp_1 a setup time of 0.26 to 0.28 ns at ss (1.60 V, 100 °C, clock and D edges under 0.1 ns), and its hold time is negative.

| corner | frequency | wrong words of 64 | tap 6 setup / hold | tap 10 setup / hold | count settles / first change | bench CPU |
|---|---|---|---|---|---|---|
| ss_hot | 640 MHz | 0 | 419 / 506 ps | 521 / 406 ps | 1080 / 447 ps | 229 s |
| ss_hot | 775 MHz | 0 | 316 / 337 ps | 349 / 306 ps | 1079 / 447 ps | |
| tt | 640 MHz | 0 | 443 / 623 ps | 617 / 455 ps | 847 / 358 ps | 227 s |
| tt | 775 MHz | 0 | 341 / 454 ps | 446 / 352 ps | 847 / 358 ps | |
| ff_cold | 640 MHz | 0 | 464 / 698 ps | 687 / 482 ps | 687 / 298 ps | 342 s |
| ff_cold | 775 MHz | 0 | 363 / 529 ps | 517 / 381 ps | 687 / 298 ps | |

The count times are taken from the ring node's edge at the stand-in source. The bench CPU covers both frequencies and was measured with other simulations sharing the machine. Against the runs before the count3 buffer, count[5:0] settles up to 10 ps later and every setup figure is up to 10 ps smaller.

## Where the races sit

The bench also finds each race from its table of ref positions against the captured counts (`count_words.csv`). A capture holds the count of the ring edge before ref until its retiming flop loses the race to ref, and one count more after it. Phase flop k decides where code bit k changes. Near its race a retiming flop can miss ref altogether (see "Reading the bench") and the capture then keeps the previous reference's count. That flop has lost the race on its first tap edge, so the bench takes the kept count as past the race. Every position has the resolution of the sweep, a quarter LSB. The distance is that of the race from the nearest fraction boundary at which the logic uses the capture, and it is negative if the race lies inside those fractions.

| corner | frequency | tap 6 race after flop 6 | tap 10 race after flop 10 | tap 6 capture to its race | tap 10 capture to its race |
|---|---|---|---|---|---|
| ss_hot | 640 MHz | 0.50 LSB | 0.50 LSB | 1.50 LSB (146 ps) | 2.50 LSB (244 ps) |
| ss_hot | 775 MHz | 0.75 LSB | 0.75 LSB | 1.25 LSB (101 ps) | 2.75 LSB (222 ps) |
| tt | 640 MHz | 0 | 0 | 2.00 LSB (195 ps) | 2.00 LSB (195 ps) |
| tt | 775 MHz | 0.25 LSB | 0.25 LSB | 1.75 LSB (141 ps) | 2.25 LSB (181 ps) |
| ff_cold | 640 MHz | 0 | 0 | 2.00 LSB (195 ps) | 2.00 LSB (195 ps) |
| ff_cold | 775 MHz | 0 | 0 | 2.00 LSB (161 ps) | 2.00 LSB (161 ps) |

At ss_hot and 775 MHz one reading of each capture fell on the wrong side of its race, and the race is placed at the mean of the two steps that fit equally well.

Both races sit at or after the decisions of their phase flops, by the same amount at each point, so the point midway between them lies between fractions 8.0 and 8.75. The switch between the captures can only fall on a fraction boundary. With the tap 6 capture from fraction 8 on, the capture in use keeps at least 1.25 LSB from its race (tap 6, ss_hot, 775 MHz). From fraction 9 on, the tap 10 capture would come within 1.0 LSB of its race at tt and ff_cold at 640 MHz, so the switch stays at fraction 8. The race of tap 10 does not lie one LSB before phase flop 10, as design review DR-34 assumed.

The capture in use is thus less than the two LSB of the architecture (Phase detector) from its race at ss_hot, where both retiming flops decide 0.5 to 0.75 LSB (50 to 60 ps) after their phase flops. No wrong word was read at any corner. To keep two LSB at every corner, the retiming flops would have to decide 50 to 60 ps earlier at ss_hot and no earlier at tt and ff_cold, which moving the switch cannot do.

## Tap 6 capture too early at 775 MHz

With the tap 6 retiming flop driving its clkbuf_4 directly, the `count` bench at ss_hot (schematic) read 2 of 64 words wrong at 775 MHz, each 128 LSB low. The tap 6 capture had read 40 for 48 and 56 for 0, so count3 and the upper bits had not yet changed. Its setup was 35 ps at 775 MHz and 139 ps at 640 MHz. Tap 6 lies 484 ps after ring node 0 at 775 MHz, and the phase buffer, the retiming flop and its clkbuf_4 add about 620 ps at ss_hot, so the edge came 1.105 ns after the ring edge. count3 ripples through four TSPC stages and settles 1.07 ns after it with the twelve count flops on the counter. The tap 10 capture sat well inside its window (358 ps setup, 306 ps hold).

A clkdlybuf4s25_1 and a clkbuf_1 now follow the tap 6 retiming flop, ahead of its clkbuf_4. They move the tap 6 edge 290 ps later at ss_hot and leave the tap 10 path alone. The delay sits after the retiming flop, so the race with phase flop 6 and the decode rule do not move. A clkdlybuf4s25_1 alone gave 251 ps of setup and 412 ps of hold at 775 MHz and ss_hot with no wrong word, but that setup is below the flop's Liberty figure, so the clkbuf_1 was added to centre the edge.

## Reading the bench

With two DCO periods a reference the count moves on by two, so a capture would read counts of one parity only. In the first runs the tap 6 capture read only odd counts, never met the slow carry into count3, and passed at ss_hot with 35 ps of setup. The bench therefore adds one DCO period every 16 references, so that each capture reads odd and even counts, and it takes the worst settling of the whole run against every retimed edge in use.

ref is high for one DCO period and a 128th, so near a tap's race its falling edge meets the same tap one period later, and the retiming flop of that tap can miss the reference altogether. Only the capture that the logic does not use is affected. With a real 40 MHz reference the flop would instead take ref one period later.

The bench's CPU budget is 25 minutes for three corners. The runs above took 229, 227 and 342 CPU seconds (13 minutes in all), one corner at a time with other simulations sharing the machine. In the sign-off run of `.ci/run` on commit 194cb45, with every bench running at once, it took 26 minutes. Sixteen pulse sources as the ring doubled the time points, because each of their corners breaks the time step, so the ring nodes are shaped from sines. Device bypass saved about 30%, and a capacitor of the same charge stands in for the clock pins of div2 and div4. Two DCO periods a reference is the least at which every retiming flop sees ref both high and low, so the 128 references need about 400 ns of simulation a corner, at 1.3 to 2.3 CPU seconds a nanosecond.
