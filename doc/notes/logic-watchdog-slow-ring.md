# Watchdog read a slow ring as too fast

The first `ref_watchdog` passed each reference edge to the count[3] clock as a toggle. A ring slower than the target clocks count[3] less often than the reference comes, so two toggles could fall between two count[3] edges and the watchdog saw no reference at all. Below about 0.6 of the target it counted more than three count[3] periods between the references it did see, set too fast and ended band search with `band_fail`. The logic bench's band-step case raised `band_fail` for 6 of 61 targets on the tt table and 18 of 58 on the ss_hot table, each a target at which band 8, where the search begins, runs at 0.59 of the target or less.

The reference now advances a 3-bit Gray count, which the count[3] clock samples through two flops. Any change of the count means at least one reference edge, so a slow ring reads one period between references. Both band-step cases now pass with no `band_fail` and the band of most room kept for every target.

The same bench then showed that a reference stopped for 2 µs never relocked. The first interval after the gap is long, so the watchdog set too fast as the sequence restarted band search, and the search failed. The watchdog now needs two long intervals in a row before it reads too fast. A ring three or more times too fast gives long intervals at every reference, while a gap gives one.
