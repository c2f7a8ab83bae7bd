# Ring on vring: the held ring's operating point

With the regulator in the deck and the ring held by start, the operating point of the DCO decks was unreliable. Dynamic gmin, true gmin and source stepping all failed, and ngspice fell back to a pseudo-transient operating point that at tt put vring at 2.55 V, above vdda, with the bias lines near vdda and a ring that never started (`dco` bench at tt, schematic, commit c1c1d40 with only a node set on vref and vring). The `model` bench met the same point at code 255 in band search (note "Ring regulator: a false operating point at code 255").

Cause: the hold on vring is weaker than the stage it fights. The hold pfet (12 µm) has 1.49 V of gate drive on vring, and the stage's lvt pull-down wins, so ring1, ring9 and ring10 sit between the rails in the held state (0.35, 0.37 and 0.31 V at ff_cold, 0.42 and 0.48 V for ring1 and ring9 at tt). With no guess for the ring's nodes, the solver wandered among these partial levels and the regulator's false branch.

First fix: initial conditions that park every ring node at the rails, ring1 to ring8 high. That worked at tt and ss_hot, but at ff_cold ring1, ring9 and ring10 flipped to their held levels at the first step, and the transient stopped with "Timestep too small, trouble with node band0" before the ring was released. Setting vring alone by an initial condition, with node sets on the ring, gave the 2.5 V point again at tt.

Fix: initial conditions on the ring's nodes that the hold does hold (ring0, ring2 to ring8 and ring11 to ring15), and node sets only on ring1, ring9 and ring10 (`parked_ring` in `benches/simulation.py`). Every stepping method then converges at the first try at tt and ff_cold, vring comes out at its own value (1.4986 V at tt, 1.4911 V at ff_cold), and the ring runs after release. Decks whose ring runs from the first instant take none of this.

The held state is static at every corner tried, so the ring is stopped while start is low, as the start-up sequence needs. It is not the intended pattern with ring1 high and ring9 low. A stronger hold belongs to the ring's band plan, whose layout redraws the stage.

In `pll_core`, under the loop bench's mixed-mode transient, the same guesses did not serve. The operating point failed every stepping method and fell back to a pseudo-transient solution at each of the event loop's iterations, 27 times in 43 CPU minutes before the run was stopped (loop bench at tt, commit e25db05). With every ring node forced, ring1 to ring8 high, the operating point converged at the first try at tt, ss_hot and ff_cold, so the `pll_core` decks of the loop and power benches force all sixteen. At tt the forced ring1 then falls to its held level within 0.3 ns and vring sags by 12 mV before the ring is released.
