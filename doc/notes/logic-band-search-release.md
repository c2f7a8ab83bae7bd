# Band search let go of its band

In the first cut of the sequenced start, `band_search` ran only while the sequencer sat in band search. When calibration began, the search returned to idle and drove its starting band (8) and code 128 again, so calibration and the closed loop ran in band 8 whatever band the search had kept. A run on the tt tuning table with a 40 MHz reference kept band 8 and held the fine code at its clamp (a behavioural DCO in Icarus, not kept). The same release also cleared `band_fail` about two references after the sequencer had stopped on it, which the logic bench's cases at 20, 15 and 10 MHz showed as a fault that did not stay set.

The search now runs from band search until the loop is closed, and in the failed state, so it holds the chosen band through calibration and lock and holds `band_fail` until you clear enable. A restart passes through a state in which the search is idle, so it always begins again at band 8.
