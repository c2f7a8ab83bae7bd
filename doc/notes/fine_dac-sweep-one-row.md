# Fine DAC: the sweep file held one row

`fine_dac_sweep.txt` held a single row, with 1 as its scale and the current at code 0. This happened at the sign-off corners as well as at the crossings. The deck fills the sweep vectors in the constants plot, after `destroy all` has removed the operating-point plots. The only scale of that plot is the one-point constant `yes`, and `wrdata` writes one row for each point of the scale, so the other 255 codes were dropped without any message. The deck now writes the sweep from a plot of its own whose scale is the code (`fine_code`, 0 to 255), so the file holds 256 rows with a header line. Each of the seven runs of the DAC on vdda wrote 256 rows, and so did each of the seven on vring (note "Fine DAC and bias generator"). No figure that the deck prints depended on the file.
