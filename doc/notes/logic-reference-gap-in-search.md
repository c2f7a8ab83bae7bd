# A reference gap spoiled a band search window

Band search judges each band from the mean frequency word over a window of eight references. When the reference stops, the first word after its return spans the gap, and `tdc_decode` marks it valid because the codes on both sides of it are valid. `frequency_meter` added that word to the window in progress. The sequencer ignored a lost reference during search, so the loss was never acted on.

The logic cases `gap_in_search_tt` and `gap_in_search_ss_hot` stop the reference for 1 µs from each sample of each of the eight windows of a cold start, 64 placements a corner. On the RTL before the fix (commit c05c006, logic bench, Python DCO with the schematic tuning tables), no placement restarted the search, and the search kept a band with less room in these placements:

| Table | Placements | Band kept | Room | Band of most room | Room |
|---|---|---|---|---|---|
| tt | 2 (first two samples of the faster candidate's code 0 window) | 7 | 4.61% | 6 | 5.59% |
| ss_hot | 12 (first six samples of both code 255 windows) | 3 | 1.97% | 2 | 4.46% |

The loop still locked in every placement, in the band that the search had kept.

## Fix

The watchdog now gives each count of count[3] periods one verdict. An interval that reaches eight periods with no reference edge is a gap, which sets the missing flag and turns a gap toggle once. An interval of four to seven periods that ends at an edge is long, and two long intervals in a row read as too fast. A gap never counts as long, so a slow reference gives one verdict or the other at each edge. Before, five periods set the missing flag and the same count then read as long at the edge that ended it, so in band 8 on the tt table, where the search begins, a reference below about 7.3 MHz gave both verdicts on every reference.

The gap toggle reaches the reference clock through two flops as a pulse of one reference (`reference_gap`). It arrives on the edge at which the meter would add the word that spans the gap. In band search that pulse restarts the window in progress at the same band and code, with its settling wait. A result that arrives with the pulse is dropped too, because a gap that only just reaches eight periods can bring the pulse one reference late. A second gap in one search ends it in `band_fail`.

`frequency_meter` restarts its window when start comes during one. It used to ignore that start and finish the old window, which a restart in the middle of a search would then have handed to the new search as its first result.

The sequencer now restarts on each gap pulse rather than on the rise of the missing flag, so a second gap that comes before the flag has cleared (eight returned edges) still restarts the sequence. A gap during band search is kept, and the sequence restarts from band search once the search has found its band. A search that ends in `band_fail`, from a too-fast verdict, a second gap or no band with room, stays in the failed state, and no kept gap clears it.

## Results

After the fix, every placement at both corners keeps the band of most room, both in the search that saw the gap and after the restart (logic bench, Python DCO):

| Table | Placements | Window dropped and measured again | Band kept | Room | Latest lock after the reference returned |
|---|---|---|---|---|---|
| tt | 64 | 63 | 6 | 5.59% | 13.9 µs |
| ss_hot | 64 | 63 | 2 | 4.46% | 14.2 µs |

In the remaining placement the gap begins at the last sample of the last window, so that window is complete before the gap and only the restart follows.

Calibration needs no window of its own dropped, because a gap during calibration restarts the sequence on the edge at which the word across the gap reaches its meter. `gap_in_calibration_tt` stops the reference for 1 µs from each of the 32 samples of calibration's two windows, and every placement restarts before the loop closes and locks in band 6, at most 11.9 µs after the reference returns.

Note that the longer missing count drops lock later when the reference stops in lock: 0.225 µs after the first missing edge in `reference_stop_2us`, against 0.150 µs with five periods. A gap shorter than about eight count[3] periods (200 ns in lock) is not seen, and the word across it stays in its window.
