# Band bank: off-state capacitance

The first bank used 1 µm of switch width per unit capacitor and an allowance of 0.3 fF per unit on each floating plate. With every bit off the bank still loaded each ring node with 14.6 fF against 62.5 fF with every bit on (small-signal, differential drive at tt, schematic), because the switch junctions and the plate allowance put a large capacitance in series with each off capacitor. In an early prototype of the ring (tt, schematic) band 0 then ran at about 550 MHz against 970 MHz without the bank.

The switch width was cut to the lvt minimum of 0.42 µm per unit, which still gives a switch time constant of a few picoseconds with the unit capacitor, and the plate allowance was set from the plate and resistor wiring alone (0.5 to 1.2 fF per plate). The off-state load fell to 8.1 fF per node against 67 fF with every bit on (same small-signal run at 640 MHz, final schematic).
