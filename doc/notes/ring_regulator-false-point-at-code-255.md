# Ring regulator: a false operating point at code 255

On the tree of commit ded02e0 (the ring on vring, with the DAC and the fixed mirror as stand-ins), `signoff sim signoff/pll.toml model --corner tt` stops in band search. The sweep of bands 3 and 4 at code 255 counts no rise of phase0, and the bench ends with "band 0 of the sweep: 0 rises counted". The same sweep at code 0, and every sweep at code 128, runs normally (band 3 gives 610.94 MHz at code 0 and 663.49 MHz at code 128).

The deck's operating point is a false one. An `op` of that deck, run alone with the same header, took dynamic gmin stepping, which failed, and then true gmin stepping, which converged to vring at −0.637 V with the regulator's gate (`xregulator.gate`) at 0 V and 310 mA drawn from vdda. bias_n sat at −0.28 V, bias_nf at −0.31 V, `xregulator.fb` at −0.53 V, and the ring's nodes below ground, so the ring never starts. vref (1.240 V) and nbias (0.781 V) were at their normal values. No real circuit on a 1.8 V supply reaches that state, so it is a solution of the models alone, as in the bandgap's and bias generator's false points. The operating points at codes 0 and 128 also began with failed gmin stepping, so the regulator's solution is fragile at every code, and code 255 only happens to land on a false branch.

The fix belongs to the regulator and to the benches that start the ring supply, and it is not made here. One way is to start every ring deck's operating point from a node set near the loaded vring (about 1.49 V), as the bandgap bench does for its own nodes, and to check vring after the operating point, so that a deck on a false point fails with a line that names it. Until then the `model` bench cannot pass band search at tt, so the DCO's noise in the note "DCO: the bias lines set the phase noise" was measured by the ring noise bench alone at the lock point that the search had narrowed down to.
