# Band bank: plate overshoot at start

While `start` is low the ring is parked with every node at a rail, and the off plates of the bank settle to vdda/2 against that. When the ring starts, each node's mean moves to mid-rail within a cycle, and the plates follow through their capacitors, so they start up to 0.9 V away from vdda/2. In `benches/dco_ring.sp` (schematic) this puts 2.46 V across a bank device at ff_cold and 2.43 V at tt for the first few nanoseconds, and takes the plates to -0.23 V, before the 147 kΩ pull resistors bring them back with a time constant of about 5 ns. Once settled the worst figure is 1.87 V at ff_cold with a 1.89 V supply.

This is not fixed yet. A likely fix is to tie each off plate to its own ring node through a weak switch while `start` is low, so the capacitor holds no charge and the plate moves to mid-rail together with the node when the ring starts. Until then, treat the start transient as a known overstress of a few nanoseconds for each start.
