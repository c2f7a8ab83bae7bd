# Model bench: CPU with the ring's noise at every corner

The `model` bench's budget is 35 CPU minutes over the three corners (Architecture, Verification). With the kicks and `.noise` at every corner it took 755, 568 and 945 CPU seconds at tt, ss_hot and ff_cold, 37.8 minutes in all, run one corner at a time with `signoff sim signoff/pll.toml model --corner CORNER` on a machine shared with two other simulations.

| CPU seconds | tt | ss_hot | ff_cold |
|---|---|---|---|
| band search, 6 decks (8 points) | 209 | 149 | 262 |
| supply and temperature points, 5 or 3 decks | 137 | 65 | 132 |
| DAC step, 64 codes | 95 | 78 | 155 |
| DAC currents, 34 operating points | 9 | 16 | not logged |
| ring kicks, 59 ns at 200 steps a cycle | 230 | 190 | 193 |
| ring `.noise`, 35 analyses | 56 | 53 | 178 |
| cocotb, Python model and figures | about 20 | about 17 | about 25 |
| `bench_cpu_s` | 755 | 568 | 945 |

No deck measures a point twice, and no transient runs past what its fit needs: band search measures only what the logic asks for, every DCO point stops four periods after 10 ns of settling, the DAC step's tail fit uses its 32 ns, and the kick run needs its 0.5-period gaps of clean edges after each of its 20 kicks and 128 periods after the bias steps. Cutting any of these weakens a figure the rows judge.

Much of the CPU goes on no simulation at all. ngspice spends 16.6 s expanding the subcircuits and parameters of one DCO deck before its analysis starts (`rusage` on the tt noise deck: 16.9 s in all, 0.36 s loading and 16.6 s expanding, against 0.01 s for a single kit transistor with the same header). A corner runs 13 to 15 such decks, so about 210 to 250 CPU seconds a corner are expansion. Running the supply and temperature points as successive transients of one deck, and the DAC's operating points in the step's deck, would save about 130 CPU seconds over the three corners. Band search runs one deck a round because each round waits on the logic.

The `.noise` deck took 178 s at ff_cold against 53 to 56 s elsewhere, with the same 35 analyses. Its log was not kept, so the cause (an operating point that needs source or gmin stepping at each analysis is the likeliest) is not known yet.

The bench is therefore over its budget by about 3 minutes before CI's load is counted, and `bench_cpu_budget` stays on the pending list. The `minutes` of the `model` bench, the wall time a run may take, is set to 35 from the longest corner here, 12.4 minutes at ff_cold, which CI's load can stretch by up to 2.5 times.
