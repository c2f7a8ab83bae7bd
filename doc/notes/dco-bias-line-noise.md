# DCO: the bias lines set the phase noise

The first model run at tt (`signoff sim signoff/pll.toml model --corner tt` on the tree just before commit 82f896d, with the filter at 20 kOhm) gave 27.1 ps of random jitter in TDC mode against the 15 ps limit, and 17.9 ps in bang-bang mode. The DCO's phase noise was estimated at −93.1 dBc/Hz at 1 MHz with its 1/f³ corner at 2.2 MHz, against the plan's −100 dBc/Hz and 1 MHz. The ring's own devices gave only −111.9 dBc/Hz. Almost all of it came from noise on bias_p and bias_n, which the ring turns into frequency at −436 and +342 MHz/V (band 6, code 73). At 1 MHz bias_p carried 41 nV/√Hz and bias_n 48 nV/√Hz, anticorrelated, so the two add through sensitivities of opposite sign.

The largest source was the flicker noise of the bias generator's reference diode (`MN1`, W=4 L=1), which the DAC mirrors. It gave 59% of the bias lines' frequency noise at 1 MHz and 83% below 100 kHz. The filter between the generator and the DAC (20 kOhm against the DAC's gates and 0.8 pF, a pole at 304 kHz) passed it into the loop band, where the loop suppresses DCO noise least. With that much low-frequency noise the TDC in lock no longer sits within one LSB of the lock point, and the detector's gain falls, which is why TDC mode did worse than bang-bang mode here.

The filter resistor is now 100 kOhm, which puts the pole at 83 kHz. Both poles are from an `.ac` run of the bias generator and DAC at tt, code 74, with a test current into nbias. The sign-off run of `.ci/run` on commit 82f896d gives −97.8 dBc/Hz at 1 MHz, a corner of 1.95 MHz, and 12.7 ps in TDC mode and 14.1 ps in bang-bang mode, so `jitter_tdc` and `jitter_bb` are met at the first change (the stretch figure of 12 ps is not). Before the change the model was run with the bias lines' noise scaled down, on the noise of the first run: 3 dB less gave 15.7 ps and 6 dB less gave 11.4 ps in TDC mode. The cost is in the DAC's large steps. A full-scale step kicks nbias by 3 to 5 mV through the mirror devices' gates, and that kick now decays over a few microseconds, so the `fine_dac` bench reads the current 4.2 LSB off 300 ns after a 0 to 255 step and 2.3 LSB after 255 to 0 (3.1 and 1.6 LSB with 20 kOhm). Steps of one code are unchanged (7.3 and 11.7 ns to settle). Band search and calibration wait eight references after each code step, and calibration steps 64 codes, which kicks nbias by about a quarter as much.

The rest of the bias lines' noise is the DAC's own output diodes (`xndiode`, `xpdiode`, L=0.5). The cascoded DAC on vring is the place to give them more area. The regulator's output joins the estimate as one more line once the ring runs on vring.

Figures are model estimates, on the schematic, from the ring's kicked impulse sensitivity, `.noise` of the ring, DAC and bias generator at the lock point, and the ring's measured sensitivity to each bias line. No noisy transient was run. The DAC step figures are from `make block-bench BENCH=fine_dac` at tt.
