# Loop gain twice the budget

The first cut of `registers` reset the TDC gains to 0x0C and 0x0C, read as Kp = 3/4 and Ki = 3/256. The loop filter applies them to e = 2(p − target) + 1, which moves by two for each LSB of phase, so the loop ran at Kp = 3/2 and Ki = 3/128 per LSB. The linear model gave 2.80 MHz and 0.68 dB at the nominal gain, far outside the 0.7 to 1.3 MHz of the specification.

The reset values are now 0x06 and 0x06. The linear model then gives 0.971 MHz and 1.04 dB at K = 0.128, and 0.742 and 1.241 MHz at −20% and +20% gain, as Architecture, Budgets expects. `tests/test_model.py` holds the reset registers to these figures.
