Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who had only the
requirements and the plan. They worked concrete cases through it (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported
the faults that they could show. A second reading of the plan and the specification added the cases
R-1 to R-5, found by reading only, with nothing simulated. The first closed loop on transistors was
reviewed in the same way (DR-19 to DR-24), and so was the plan as it changed after that review
(DR-25 to DR-29), the regulator and the plan of the ring's second cut (DR-30 to DR-34), the
plan as it changed after that (DR-35 to DR-39), and the loop in lock with the band search's
handling of a lost reference (DR-40 to DR-46), and the landed ring on vring with the plan of its
gain calibration (DR-47 to DR-52).

The logic cases named below run in the ``logic`` sign-off bench (``benches/logic.py``), which drives
``pll_ctrl`` in Icarus under cocotb against a Python DCO with the tuning table of the corner that
each case names (``tests/cases/tuning_*.csv``, schematic).

Each row gives the failing case, its severity, the fix, and the test or run that covers it. A row
whose part is not built yet says so and is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - A sample at edge n moves the DAC at n+2 and is first seen at n+3, but the loop figures were
       computed for a z\ :sup:`-2` loop. The true bandwidth with the old gains was 1.21 MHz, and
       1.58 MHz at +20% gain.
     - Serious
     - z\ :sup:`-3` in the model, Kp 3/4 and Ki 3/256.
     - ``tests/rtl/test_latency.sv`` counts two reference edges from a code change to the fine-code
       change, and ``tests/test_model.py`` runs the model against the RTL bit for bit. The ``model``
       bench gives the bandwidth at each corner's calibrated gain scale (1.09 to 1.19 MHz) and at
       0.8 and 1.2 times the gain (0.81 to 0.88 and 1.42 to 1.57 MHz). The +20% figures pass
       1.3 MHz because the DAC is slower than planned (DR-39).
   * - DR-2
     - Band search at code 128 keeps a band whose fine range cannot reach the target, so a legal
       reference raises ``band_fail`` at ss_hot.
     - Serious
     - A fifth measurement of the next band, the nearer one kept, and a shifted calibration window.
     - Built in ``band_search`` and ``gain_cal``. Logic cases ``band_step_tt`` and
       ``band_step_ss_hot`` step the target from band 0 to band 2 (tt) and across the ss_hot bands
       in sixteenths of a band step, with no ``band_fail``.
   * - DR-3
     - A 4-bit count lets the frequency word alias, so a DCO at 32 times a 20 MHz reference reads
       as a match and a stopped ring reads zero error.
     - Serious
     - count[5:0] is sampled and the frequency word spans ±512 LSB.
     - The six count flops and the 10-bit frequency word are built (``tdc_decode``). Logic cases
       ``no_band_tt_20mhz``, ``no_band_ff_cold_20mhz`` and ``no_band_ring_stopped`` pass.
       ``no_band_ss_hot_18mhz`` fails and is listed: the first-cut ring reaches down to 281 MHz at
       ss_hot, so 288 MHz lies inside band 15 and the loop locks there.
   * - DR-4
     - In lock the two flops of the pair under test agree often enough to force bang-bang mode on a
       healthy part.
     - Serious
     - An agreeing pair at the thermometer boundary is a valid code.
     - ``tdc_decode`` accepts it, checked in ``tests/rtl/test_latency.sv``. The sampler's ref sweep
       across a crossing is in ``benches/phase_sampler.sp``. Logic case ``locked_10k_noise`` runs
       10\ :sup:`4` locked references with 0.2 LSB of sampler noise and agreeing boundary pairs,
       with no mode change. The mismatch sweep and a run of 10\ :sup:`5` references are not built
       yet.
   * - DR-5
     - Phase 0 also clocks the dividers and phase 12 the retiming flop, which skews those two phases
       beyond the spacing limit.
     - Serious
     - An identical tap on every ring node, two used and fourteen dummies.
     - Built in ``phase_buffer`` and ``dco_ring``. The ``spacing`` bench is not built yet.
   * - DR-6
     - The kit's inverters give 0.64 of typical at ss_hot, so a ring sized for the old row misses
       the top of the range there.
     - Serious
     - The stage is sized at ss_hot first, with the bank's off capacitance counted.
     - ``benches/stage_delay.sp`` gives 76.4 ps at ss_hot, and the ring reaches 801.6 MHz there
       against the 830 MHz planned before extraction (``doc/notes/dco-band-plan.md``, schematic,
       on the pending list). The ``dco`` bench runs on the schematic until the ring is drawn.
   * - DR-7
     - The fine span follows the DCO gain while the band step does not, so at 0.71 of nominal gain
       the widest band pair no longer overlaps.
     - Serious
     - The fine span is sized for each band's own gain at every corner.
     - The tt fine span against each band step is recorded in ``doc/notes/dco-band-plan.md``, and
       ``band_overlap`` is met at every corner (25.1% at ss_hot). The jitter budget for the LSB is
       recomputed by the ``model`` bench, whose time-domain run carries the fine code's
       quantization at each corner's measured gain (448 kHz a code at tt).
   * - DR-8
     - Count-only frequency words in bang-bang mode come in steps of 16 LSB, and a discard rule
       threw each one away, so band search and calibration went blind.
     - Serious
     - Average as (p[N] − p[0])/N with no discard on count-only words.
     - Built in ``frequency_meter``. Logic cases ``count_only_gain_plus_3`` to
       ``count_only_gain_minus_10`` calibrate in count-only bang-bang mode at ±3, ±5 and ±10 LSB a
       reference, with the right sign and a gain error of −3.6% to +2.3%.
   * - DR-9
     - The TDC lock criterion has no valid error in bang-bang mode, and a count-based window long
       enough for 100 ppm took the lock time to 28 µs.
     - Serious
     - Bang-bang lock on the count holding and the phase-2 flop toggling, the last correction over
       64 references.
     - Built in ``lock_detect`` and ``gain_cal``. Logic cases ``bang_bang_frozen_1000ppm`` (no
       lock) and ``bang_bang_pull_in_150ppm`` (lock), and the forced bang-bang and count-only cold
       starts. The ``model`` bench's ``lock_bb_us`` at three corners, 15.4 to 22.7 µs from the
       count-only start, over the plan's 17.3 µs and within the 25 µs limit
       (``doc/notes/count-only-pull-in.md``).
   * - DR-10
     - With the reference stopped, nothing updates and lock stays asserted.
     - Serious
     - A watchdog clocked by count[3].
     - Built in ``ref_watchdog``. Logic case ``reference_stop_2us``: lock falls 0.225 µs after the
       reference stops (eight count[3] periods with no edge since DR-42), and the loop relocks when
       it returns.
   * - DR-11
     - Some node switches every 12 ps, so 4 µs of whole transistor loop takes 60 to 120 CPU
       minutes, past the 30 minutes a corner.
     - Serious
     - Time the deck at typical first and use the two-run form when it is over 30 minutes.
     - The CPU time of each ``loop`` run is printed by the bench and recorded in the README. The
       whole transistor deck runs at about 3.5 CPU seconds a nanosecond at tt, so sign-off uses the
       two-run form (``doc/notes/loop-run-time.md``).
   * - DR-12
     - With a mid-rise quantizer, \|e\| ≤ 1.5 LSB admits four levels, and a DCO 110 ppm off locked.
     - Minor
     - Lock only on the two levels either side of the lock point.
     - Built in ``lock_detect``. Logic case ``ramp_110ppm`` (no lock), and the planted fault
       ``fault_lock_window`` (16 references) that it catches.
   * - DR-13
     - An integer error centres the TDC lock half an LSB from the bang-bang flop's edge, so a mode
       change moves the output by 49 ps.
     - Minor
     - e = 2(p − target) + 1.
     - ``tdc_decode``, checked in ``tests/rtl/test_latency.sv``. Logic case
       ``mode_change_in_lock`` forces the switch in lock and reads the mean phase moving by
       −0.11 ps.
   * - DR-14
     - The lock point sat a quarter period from the retiming phase, so the count flops' hold margin
       was short at ss_hot.
     - Minor
     - Retime on tap 10 and lock at the phase 2 boundary.
     - Built in ``phase_sampler`` and ``tdc_decode``, with two captures since DR-20. The ``count``
       bench steps ref across the whole DCO period in quarter-LSB steps at every corner.
   * - DR-15
     - At the lock point the corrected count toggles every other reference, so a slip judged on the
       count fires in lock.
     - Minor
     - Judge slips on p.
     - Built in ``lock_detect``. Logic case ``locked_10k_noise`` (no loss of lock).
   * - DR-16
     - The code settles before the logic's own clock arrives through its tree, so fraction and
       count came from different edges.
     - Minor
     - Capture both on the falling edge of ref_clock.
     - Built in ``pll_ctrl``. The flow's timing with the sampler's output delays is not built yet.
   * - DR-17
     - At half the nominal gain, manual mode at nominal gain drifted 104 ppm at 4 µs, so the loop
       bench could call a healthy loop unlocked.
     - Minor
     - Manual mode takes the gain scale from the corner's own DCO measurement, and the step is
       24 LSB.
     - ``benches/loop.py`` measures the gain first and writes the scale into the registers. The
       ``model`` bench runs manual mode at that scale with the DCO's gain at 0.5, 0.7, 1.0 and 1.4
       times the measured one: it settles within the loop bench's 160 references from 0.7 up and
       not at 0.5 at any corner, which is the case the fix removes.
   * - DR-18
     - Band 0 switches no capacitor on, so the band-weight fault could not move ``dco_high``.
     - Minor
     - The fault targets ``band_overlap``.
     - Not built yet (faults come with the ``dco`` bench).
   * - DR-19
     - CI took 105 of its 120 minutes with three benches in, most of it on runs that judged nothing
       (23 references of reset and register writes, 46 ns a DCO point, a DCO fit in six serial
       steps, the divider's rate sweep).
     - Serious
     - A CPU budget for every bench, the transistor run started near lock, DCO points that stop
       after four measured periods, a fit in parallel steps, and the rate sweep as a make target.
     - Every bench prints ``bench_cpu_s``, and the README records it from the CI run. In the sign-off
       runs of ``.ci/run`` on commits f6c1413 and 194cb45 CI took 39 and 34 minutes, and ``count`` and
       ``power`` were still over their budgets. On commits a4359af, f129122 and 5402718 it took 24,
       24 and 29 minutes, and only ``power`` went over its budget, in the last run (5.2 CPU minutes
       against 5, ``bench_cpu_budget`` on the pending list).
   * - DR-20
     - The retiming flop on tap 10 and phase flop 10 decide on the same edge with different
       offsets, so a reference inside their race window reads the count 16 LSB wrong (4 of 18 at
       ss_hot in the transistor run).
     - Serious
     - Two captures, on the retimed edges of taps 6 and 10, the fraction choosing the capture whose
       tap is farther from ref, and the transistor run closed at the phase 2 boundary.
     - The ``count`` bench and its row ``count_capture`` at every corner, at 640 and 775 MHz.
   * - DR-21
     - At ff_cold the settling run lost an output change of its behavioural DCO after ngspice
       rejected a step that Icarus had passed, and the loop was judged on a stuck phase.
     - Serious
     - A settling run that cannot lose an output change, and a check of every sampled code and
       count against the state of the behavioural DCO, failing as a tool fault.
     - Built. The behavioural DCO and counter run in ngspice as a phase integrator
       (``benches/loop/behavioural_dco.spice``), so only the fine code and the ring start cross
       d_cosim, and the ``loop`` bench compares every reference's code, counts, phase word, fine
       code and ring start with the DCO's state, failing with a ``tool fault:`` error on a
       mismatch. Covered by that comparison at every corner (``settle_state_mismatches``) and by
       ``tests/test_settle_run.py``; ``doc/notes/loop-settle-lost-edge.md``.
   * - DR-22
     - With 2 fF of wire a node the ring reaches 790.6 MHz at ss_hot and comes down to 574.9 MHz at
       ff_cold, which leaves no room for the layout's wiring, and the overlap misses at ss_hot.
     - Serious
     - Floorplan wire loads, targets of 775 MHz, 547 MHz and 30%, a bank ratio that grows with the
       stage's drive, bits weighted by their measured step.
     - Not built yet (the ring's second cut). ``band_overlap`` and ``ring_top_range`` are on the
       pending list.
   * - DR-23
     - The fine range left after band search may not follow supply and temperature drift, and no
       row starts anywhere but at a fixed supply and temperature.
     - Serious
     - A ring regulator in this version (see DR-27).
     - Not built yet, on the pending list as ``ring_regulator``. The ``model`` bench prints the
       drift the locked loop follows today: on vdda the ring moves 7.7 to 15.7% over the supply
       range and the code clamps, while 20 to 40 °C moves it 0.8 to 1.6% and lock holds.
   * - DR-24
     - The band-weight fault reran the ``dco`` bench at every corner.
     - Minor
     - A ``bank`` bench of a few seconds measures each bit's step, and the fault fails its row.
     - Built. The ``bank`` bench takes under a CPU second a corner, and its row
       ``bank_weights`` allows 5%. The bank of the first cut reads 24.4% to 36.8%, so the row and
       ``pll:faults:fault_band_weight`` stay on the pending list until the ring's second cut
       weights the bits by their measured step. The fault, planted in a copy, reads 33.8% to
       39.4% at the three corners.
   * - DR-25
     - Taps 7 and 11 left the capture used in lock 28 to 78 ps from the count's change at ss_hot,
       and none at 715 MHz.
     - Serious
     - Taps 6 and 10, tap 10 in lock, the counter's settling measured with twelve flops on it.
     - The ``count`` bench prints each capture's setup and hold margin, and the ``divider`` bench
       measures ``count_settle`` with twelve flops.
   * - DR-26
     - A reference below about 16 MHz locks at five times the target with no ``band_fail``,
       because the wrapped frequency word reads five times as a match.
     - Serious
     - The watchdog's count of count[3] periods between reference edges reads too fast from three
       times the target up.
     - Built in ``ref_watchdog`` and ``band_search``. Logic cases ``no_band_tt_10mhz``,
       ``no_band_ff_cold_15mhz``, ``no_band_tt_5mhz`` and ``no_band_tt_2mhz`` end in ``band_fail``
       with no lock, and the flag is still set at the end of each watch (DR-42).
   * - DR-27
     - Locked at 1.80 V at tt, a slow fall to 1.71 V slows the ring 9% and clamps the fine code, and
       a drift across the supply range moves it more than the whole fine span.
     - Serious
     - A ring regulator, the speed targets on its supply, own rows ``supply_drift`` and
       ``drift_margin``.
     - Not built yet, on the pending list as ``ring_regulator``. The supply and temperature ramp in
       the locked model is built (``model`` bench, ``drift_*`` figures).
   * - DR-28
     - Ki times the gain scale is about one unit of the integrator's 8-bit fraction, and
       round-half-up steps +2 and −1 for e = ±1.
     - Minor
     - The integrator's fraction is widened so Ki stays within 5% and rounds alike for both signs.
     - Built. The integrator and the output level carry 16 fraction bits, so both terms are exact
       (``doc/registers.md``) and the model follows bit for bit. The ``model`` bench gives the
       bandwidth at each corner's calibrated scale (48, 58 and 50). Logic cases
       ``integrator_step_tt``, ``integrator_step_ss_hot`` and ``integrator_step_ff_cold`` read steps
       of exactly ∓ki·s for e = ±1 at scales 62, 84 and 55.
   * - DR-29
     - A transistor run started at the lock point shows the same errors for an inverted tuning sign
       as for a healthy one over its first eight references.
     - Minor
     - Start the transistor run 3 to 4 LSB from the phase 2 boundary.
     - The ``loop`` bench's transistor run prints its first error and first correction and fails
       on a wrong sign (``core_sign_ok``).
   * - DR-30
     - vring was the product of the bias generator's current and a poly resistor, so it moved by
       149 to 171 mV over 40 °C and 31 to 41 mV over the supply range, and a full-scale code step
       kicked it through the shared nbias.
     - Serious
     - A temperature-compensated ``bandgap`` on a filtered branch of its own, vring at one voltage
       near 1.5 V at every corner, a cascoded bias generator.
     - The ``supply`` bench runs ``bandgap``, ``bias_gen`` and ``ring_regulator`` on one vdda at
       every corner. With the regulator on the bandgap, vring sits at 1.491 to 1.499 V and moves at
       most 3.40 mV over the supply range and 4.08 mV over the corner's 40 °C span (rows
       ``vring_supply`` and ``vring_temperature``; ``make crossings`` adds 1.483 to 1.502 V, 3.95
       and 6.68 mV at the crossings; ``doc/notes/ring-regulator.md``, schematic). The bias
       generator's mirrors are cascoded (``doc/notes/bias-gen.md``). The ring, its bank and the
       DAC's output diodes run on vring in ``pll_core`` and in every bench that holds the ring.
   * - DR-31
     - The DAC's bias_p diode needs more source-gate voltage at code 255 than vring leaves, so it
       cannot move onto vring, and on vdda it takes the cascode's room.
     - Serious
     - Starving pfets and the bias_p diode widened until 0.45 V is left for cascoded unit cells.
     - Built. The ring's tuning pfets are pfet_01v8_lvt 96 µm by 0.5 µm, the DAC's bias_p diode an
       lvt pfet of two 32 µm fingers on vring, and the unit cells are cascoded. bias_p at code 255
       is at least 0.52 V at every corner and crossing (0.658 V at tt, 0.679 at ss_hot, 0.663 at
       ff_cold, 0.522 at ss_cold), and the INL is 2.4 to 5.7 LSB, monotonic at every corner
       (``benches/fine_dac.sp`` through ``benches/run_block.py``, ``doc/notes/fine-dac.md``,
       schematic).
   * - DR-32
     - The settling run's behavioural DCO takes its frequency straight from the code, so the DAC's
       settling, nonlinearity and kicks never reach the loop that ``loop.locked`` judges.
     - Serious
     - The settling run carries the transistor DAC, bias generator, bandgap and regulator, and its
       ring is fitted to the bias voltages and vring.
     - Waits for the settling run's ring fitted to the bias lines and vring, which comes after the
       ring's layout and the logic's flow and is listed in ``signoff/pending`` as
       ``settling_run_dac``. The ``model`` bench carries the DAC's measured step with the ring
       running meanwhile.
   * - DR-33
     - The ``bank`` bench takes each bit's step at one small-signal point, where the switch
       junctions do not swing as they do in the ring.
     - Minor
     - Drive the bank with the ring's own swing and take each step from the charge moved a cycle.
     - Not built yet (the band plan of the ring's second cut).
   * - DR-34
     - The switch between the two count captures sits nearer the tap 10 race than the tap 6 race.
     - Minor
     - Put the switch midway between the races, and print the distance.
     - The ``count`` bench now finds both races in its own sweep and prints the distance of each
       capture in use from its race (``race_distance_min_lsb``). The tap 10 race does not sit before
       phase flop 10: both races fall 0 to 0.75 LSB after their own phase flops, so the midway
       point lies between fractions 8.0 and 8.75 and the switch stays at 8. The capture in use is
       then 2.00 LSB from its race at tt and ff_cold, but 1.50 LSB at ss_hot and 640 MHz and 1.25
       LSB at 775 MHz, short of the two LSB the plan expects, with no wrong word read
       (``doc/notes/phase_sampler-retiming.md``, ``signoff sim`` runs of the ``count`` bench,
       schematic).
   * - DR-35
     - White noise of 40 nV/√Hz on vring adds about 7.6 ps, and a filter low enough for a pnp
       bandgap takes some 160 µs to settle.
     - Serious
     - vring's noise below 20 nV/√Hz from 100 kHz to 20 MHz, the filter bypassed for the first
       microsecond, every supply and bias line in the jitter estimate.
     - The ``model`` bench carries the noise of bias_p and bias_n from the DAC and bias generator
       through the ring's measured sensitivity to each line. They set the DCO's phase noise, so the
       bias generator's filter resistor went to 100 kOhm (``doc/notes/dco-bias-line-noise.md``).
       The ``supply`` bench prints vring's noise density at 100 kHz, 1 MHz and 10 MHz, at most
       18.2 nV/√Hz at the corners and 18.5 at the crossings, and vring's error 2 µs after a cold
       enable, at most 0.035%, with the bandgap's filter bypassed for its first microsecond
       (``doc/notes/bandgap.md``, ``doc/notes/ring-regulator.md``, schematic). The ``model``
       bench now carries vring's noise into the ring with the other four lines.
   * - DR-36
     - A ring latched at power-up stops count[3] and with it the watchdog that should restart it, so
       band search fails and no clock leaves the chip.
     - Serious
     - The ring held by start until the end of the bias wait, and a start pulse whenever the
       reference-clocked logic sees the count unchanged over four references.
     - Built in ``sequencer``. Logic case ``ring_latched``: one start pulse, then lock. A ring that
       stays stopped after three pulses ends in ``band_fail`` (``no_band_ring_stopped``,
       ``doc/notes/logic-dead-ring.md``). On transistors, every DCO, model, power and loop deck
       holds the ring by start at its operating point with vring and the bias lines settled, and
       releases it in the first nanosecond. The hold on vring leaves a static ring at every corner
       tried, though not in its intended pattern (``doc/notes/dco_ring-held-operating-point.md``). On
       the ring on vring the transistor run of the ``loop`` bench starts the ring within the first
       nanosecond and locks at every corner (sign-off run on 731a527). A ring start from a cold
       enable on transistors is not run.
   * - DR-37
     - Keeping the band nearer the target at code 128 can leave 0.3 to 0.5% of f on the short side,
       less than the drift the fine range must follow.
     - Serious
     - Keep, of the two candidates, the band that leaves the target more room on its shorter side,
       from measurements at codes 0 and 255, and widen the spans.
     - Built in ``band_search``. Logic cases ``band_step_tt`` and ``band_step_ss_hot`` keep the band
       of most room in the tuning table at every target. The wider spans and ``drift_margin`` wait
       for the band plan.
   * - DR-38
     - A behavioural ring that draws nothing from vring and loads no bias line cannot show the kick
       of a code or band step, and the transistor run's ring start sags vring by some 10 mV.
     - Serious
     - The behavioural ring draws its measured current and loads the bias lines, its fit spans
       vring ± 50 mV, and the transistor run starts with vring at its loaded operating point.
     - Partly built. The ring and its DAC run on vring, and the transistor run starts with vring
       at its loaded operating point, the ring 30 ns before the first reference. vring's largest
       departure over the checked references, averaged over a DCO period, is 0.315, 0.400 and
       0.256 mV at tt, ss_hot and ff_cold (at most 2 mV, ``loop`` bench in the sign-off run on
       731a527, schematic). The behavioural ring fitted to the bias lines and vring waits, listed
       in ``signoff/pending`` as ``settling_run_dac``.
   * - DR-39
     - A DAC lag of 10 to 20 ns in the z\ :sup:`-3` loop takes the bandwidth at +20% gain to 1.33 to
       1.42 MHz.
     - Serious
     - The model carries the DAC's measured step response, and the DAC keeps its time constant at
       5 ns or less.
     - The ``dac`` bench steps ``fine_dac`` by 64 codes up and down at codes 0, 128 and 255 into the
       ring's own tuning gates, and row ``dac_time_constant`` (at most 5 ns) reads 2.82 ns at tt,
       3.27 at ss_hot and 2.44 at ff_cold, with 2.55 to 3.20 ns at the crossings (schematic,
       ``doc/notes/fine-dac.md``). The ``model`` and ``gain`` benches measure the ring's own step over
       calibration's two codes and carry it as taps: 63% after 3.63, 4.00 and 3.11 ns at tt, ss_hot
       and ff_cold (``model`` bench in the sign-off run on 731a527), and the acquisition loop at
       1.2 times the gain reaches 1.33 to 1.35 MHz there.
   * - DR-40
     - A reference gap during band search is summed into the measurement in progress, and the loss
       is never acted on. With a 1 µs gap in a code-0 or code-255 window, the search kept band 3
       (1.4% of room) instead of band 4 (3.1%) on the slow-cold table.
     - Minor
     - The watchdog sends a one-reference gap pulse to the reference clock, on the edge of the first
       frequency word that spans the gap. Band search drops the window in progress, or a result on
       that edge, and measures again at the same band and code. A gap that began during search
       restarts the sequence once the search has found its band, and a gap during calibration
       restarts it at once.
     - Logic cases ``gap_in_search_tt`` and ``gap_in_search_ss_hot`` stop the reference for 1 µs
       from each of 64 samples of the search's eight windows. Every placement keeps the band of
       most room (band 6 at 5.59% and band 2 at 4.46%) and locks 9.2 to 14.2 µs after the reference
       returns. Before the fix, 2 and 12 placements kept the band next to it.
       ``gap_in_calibration_tt`` places the gap in calibration's windows
       (``doc/notes/logic-reference-gap-in-search.md``).
   * - DR-41
     - In lock the TDC reads e = ±1 and acts as a two-level detector whose gain is set by the
       jitter (6.97 per LSB in TDC mode and 5.83 in bang-bang mode at tt), so at the acquisition
       gains the locked loop runs at about 5 MHz with 5.7 dB of peaking, while the bandwidth rows
       judge the acquisition loop.
     - Serious
     - ``loop_filter`` holds an acquisition and an in-lock gain set in each mode, the in-lock
       registers in eighths behind a gain page bit, with 19 fraction bits so that every term stays
       exact. ``lock_detect`` selects the in-lock set from the edge that asserts lock and the
       acquisition set whenever lock falls. A change of set leaves the integrator untouched. The
       ``model`` bench measures the ring's noise at every corner and prints the detector's gain, the
       in-lock bandwidth and peaking in both modes at 0.8, 1 and 1.2 times the gain.
     - Logic cases ``lock_gain_step_tdc`` and ``lock_gain_step_bang_bang`` (exact steps of both
       sets), ``lock_gain_phase_tdc`` and ``lock_gain_phase_bang_bang``,
       ``gain_return_loss_of_lock``, ``gain_return_mode_change`` and ``locked_10k_noise`` (10⁴
       references at the in-lock gains), with the planted fault ``fault_gain_shift``.
       ``tests/test_model.py`` runs the model against the RTL bit for bit across the gain steps. The
       DCO part: with the ring on vring, the filtered fixed mirror and the doubled DAC, the
       ``model`` bench gives L(1 MHz) of −102.5 dBc/Hz at tt, −101.6 at ss_hot and −103.1 at
       ff_cold, with the 1/f³ corner at 0.2 to 0.6 MHz (row ``dco_phase_noise``, at most −100 dBc/Hz
       at tt), and prints each block's share of the lines' noise; the regulator gives about half of
       it. The in-lock bandwidth is about 3 MHz at the gains that meet the peaking rows, and
       bringing it to the specification's 1 MHz waits for the band plan (``loop_bandwidth_in_lock``
       on the pending list).
   * - DR-42
     - One count of count[3] periods gave two verdicts, too fast (more than three at an edge) and
       missing (five with no edge). A reference below about 7 MHz trips both on every reference, so
       with the DR-40 fix a search could never end, or ``band_fail`` would be raised and cleared by
       a restart over and over.
     - Serious
     - An interval of four to seven periods that ends at an edge is long, and two long intervals in
       a row read as too fast. Eight periods with no edge is a gap, which never counts as long.
       Too fast, or a second gap in one search, ends the search in ``band_fail``, which takes
       priority over a queued restart and is held until enable is cleared. The review's further
       case, one restart for a lost reference ending the next search in ``band_fail``, is not
       built: a reference that drops once in every search restarts the search each time, and the
       sequence recovers once the reference is clean.
     - DR-26's cases and ``no_band_ring_stopped`` run again with the fix, with ``no_band_tt_5mhz``
       and ``no_band_tt_2mhz`` added. Each ends in ``band_fail`` that is still set at the end of
       the watch, with no restart after it. ``no_band_ss_hot_18mhz`` stays a listed miss for the
       ring's range. ``tests/test_rtl.py`` checks the watchdog's verdicts at reference ratios of 1,
       3, 4.5, 6 and 10 and for stops of 100 ns and 1 µs.
   * - DR-43
     - With the DAC's lag, a third of Kp and of Ki in bang-bang mode still peaks 1.6 to 2.3 dB at
       detector gains of 8 to 10 per LSB.
     - Serious
     - Separate in-lock registers for Kp and Ki, chosen on the model (``make in-lock-gains``).
       With the measured noise, the lower gains let the phase spread over several LSB and the loop
       falls back to the TDC's linear gain: a third of Kp with a ninth of Ki gave 78 ps in TDC mode
       at tt, and every pair that peaks at most 1.5 dB at every corner leaves over 40 ps. The
       jitter rows came first on the first-cut ring (TDC 36/48, bang-bang 24/52 eighths). On the
       quieter ring on vring, the reset values are the pair of least jitter among those that meet
       both rows, 16/24 eighths in both modes (``doc/notes/loop-in-lock-gains.md``).
     - ``loop_peaking_in_lock_tdc`` and ``loop_peaking_in_lock_bb`` in the ``model`` bench are met
       on the ring on vring: with the in-lock gains 16/24 eighths in both modes the loop peaks 1.20
       dB at tt and 1.11 dB at ss_hot at the calibrated gain, and at most 1.48 dB at 0.8 to 1.2
       times it at every corner, with 6.85 ps of jitter at tt in both modes (``make in-lock-gains``,
       ``doc/notes/loop-in-lock-gains.md``, model on schematic blocks). The three earlier attempts
       on the first-cut ring are kept in that note.
   * - DR-44
     - Lower gains in lock turn a DCO step of 1.35 MHz in TDC mode or 0.35 MHz in bang-bang mode,
       or a 4.9 ns reference phase step, into a loss of lock.
     - Serious
     - While lock is held, two consecutive references more than 2 LSB off (\|e\| > 4) bring back
       the acquisition gains at the edge of the second, with lock and its loss count untouched,
       and 128 references on the lock criterion restore the in-lock gains. The review's 4 LSB let a
       0.5 MHz bang-bang step slip a cycle (``doc/notes/logic-bang-bang-step-in-lock.md``).
     - Logic cases ``gain_return_large_error_tdc`` and ``gain_return_large_error_bang_bang`` (the
       exact edges), ``lock_frequency_step_tdc_1p5mhz``, ``lock_frequency_step_bang_bang_0p5mhz``
       and ``lock_reference_step_5ns``, each with no loss of lock (worst phase 4.9, 7.4 and
       51.4 LSB with the in-lock gains 16/24, logic bench of the sign-off run).
   * - DR-45
     - With the ring's fixed current moved to a filtered mirror, the DAC's output diodes carry only
       the code's current, so the DAC's time constant grows as the code falls (about 22 ns at code
       32 and no bias at all at code 0, which band search measures).
     - Serious
     - A standing current of about 64 units in the DAC's output diodes, and the DAC's time
       constant of at most 5 ns judged at codes 0 and 255 and at the lock code at every corner.
     - Built. 64 standing units of 2 µA flow in the bias_p diode at every code, so the diodes carry
       140 to 163 µA at code 0. The ``dac`` bench judges the time constant at codes 0, 128 and 255,
       and the worst step is 64 to 0 at every corner (``doc/notes/fine-dac.md``, schematic): 2.82,
       3.27 and 2.44 ns at tt, ss_hot and ff_cold in the sign-off run on 731a527.
   * - DR-46
     - A mirror filtered near 100 kHz has a time constant of 1.6 µs and no start-up bypass, so the
       ring is some 24% slow at the end of the 2 µs wait and still drifting during calibration.
     - Serious
     - The filter is bypassed for the first microsecond after enable, and its node is within 0.1%
       of its final value at the end of the wait at every corner and crossing.
     - Built in ``ring_bias``. The mirror copies both branches of the bias generator's core, 2.5
       degenerated branches less 1.5 reference diodes, so that the shortfall of nref while nbias
       charges cancels, and its 10 kHz filter is bypassed until 0.13 to 0.26 µs after the bias
       generator's own bypass ends. The ``supply`` bench prints the fixed current's error at the end
       of the 2 µs wait: −0.019% at tt, 0.038% at ss_hot, 0.002% at ff_cold and at most −0.057% at
       the crossings, within 0.1% everywhere (``doc/notes/ring-bias.md``, schematic).
   * - DR-47
     - The transistor run's placement misses at ss_hot: the waveform shows the ring 2.82 LSB past a
       phase 2 rise at ref_clock, on target, yet the detector reads e = 11 where the start check
       takes 7 or 9, so ``lock_every_corner``, met before, fails.
     - Serious
     - The transistor run finds its own decision instant from the sampler's decisions, as the
       settling run does, and places the reference from it. The start window stays.
     - ``lock_every_corner``. The buffered phases run at 45 to 46% duty, so each flop's pair
       crosses 34 ps before phase k's rise at about 0.43 V, where the flop decides some 50 ps
       later than on the settling run's ideal phases: 2.17 LSB after ref_clock at ss_hot. The
       transistor run now reads the first reference's code and phase 2's phase at its ref_clock
       edge, places the second reference from that instant, and prints its own decision instant
       over the run: 1.94, 2.25 and 1.80 LSB at tt, ss_hot and ff_cold, start errors 7, 9 and 7,
       and ``loop.locked`` 1 at every corner (``signoff sim`` runs of the ``loop`` bench on
       c8f62a3, schematic, ``doc/notes/loop-transistor-decision-instant.md``).
   * - DR-48
     - The planted half-weight unary cells make the DAC fall by 7 units at every carry into the
       unary cells, and the ``model`` bench refused the curve ("band 2: frequency does not rise
       with the code"), so ``loop_bandwidth`` had no value and the fault was not caught. The fault
       also reran the whole ``model`` bench, about 57 CPU minutes.
     - Serious
     - The tuning table keeps a dip between measured codes as measured and refuses only a band
       that does not rise from its lowest to its highest measured code. A short ``gain`` bench
       measures the DCO at band search's points, steps the DAC over calibration's own codes, runs
       calibration in the RTL on them and linearises the loop at the scale it writes. The locked
       rows read the ``model`` bench, which a fault reruns whole, so the ``gain`` bench judges the
       same limits as own rows ``calibrated_bandwidth`` and ``calibrated_peaking``, and the fault
       is aimed at the first.
     - ``fault_dac_unit`` on ``calibrated_bandwidth``. Planted in a copy, the ``gain`` bench
       runs on the faulted curve and reads 2.93 MHz at tt and 2.88 MHz at ss_hot, with the scale at
       65 and 86, against 1.025 and 1.033 MHz on the real DAC (``signoff sim`` runs of the ``gain``
       bench on 4eba8e1, model on the schematic DCO).
   * - DR-49
     - Calibration read the gain 20% low at tt and ff_cold and 8% low at ss_hot (scales 54, 49 and
       49 against 45.0, 45.5 and 40.7 from the chord about the lock code), so ``loop_bandwidth``
       read 1.281 MHz at tt against its 1.3 MHz limit.
     - Serious
     - The first correction drew a line through codes 0 and 255 of a band whose slope halves over
       the range, so calibration measured 64 codes centred some 38 codes above the lock code, and
       the bench's table gave it those codes by interpolation. Band search now hands calibration
       the kept band's code-128 sum, the first correction interpolates on the half that holds the
       target, and both benches step the DAC over calibration's own codes
       (``doc/notes/gain-cal-chord.md``).
     - Own row ``gain_cal_error`` (at most 5%) in the ``gain`` bench: +2.60% at tt, +2.16% at
       ss_hot and +1.84% at ff_cold, with ``calibrated_bandwidth`` at 1.025, 1.033 and 1.014 MHz
       (``signoff sim`` runs of the ``gain`` bench on 4eba8e1 and 4a14256, model on the
       schematic DCO). Most of the remaining error is the Python DCO's 3% DAC tail.
   * - DR-50
     - The DCO's lines, not its ring, keep the loop at about 3 MHz in lock: in-lock gains that
       bring the TDC-mode loop to 1.0 to 1.3 MHz give 10 to 18 ps on the ring on vring.
     - Serious
     - The DCO's line becomes −107 dBc/Hz at 1 MHz with its corner at 0.3 MHz or below, reached on
       the lines (vref held at low impedance, nbias filtered with a bypass at enable, the DAC's
       devices sized within its 5 ns time constant), and then the in-lock gains bring the in-lock
       bandwidth to 0.7 to 1.3 MHz.
     - Not built yet (the DCO's supply and bias noise). ``loop_bandwidth_in_lock`` is on the
       pending list. With calibration true to its chord the in-lock TDC loop runs at 2.5 to
       2.6 MHz at tt and ss_hot (``model`` bench, ``signoff sim`` runs).
   * - DR-51
     - The README said the phase-noise plot came from the sign-off run on 27300ab, while the
       committed plot was the one of the run on d129568.
     - Minor
     - Every plot is drawn again from the last sign-off run, and its caption names that run.
     - Read at each landing: the lock-transient and phase-noise plots are drawn again from the
       last sign-off run of ``.ci/run``, whose commit their captions in the README name.
   * - DR-52
     - In automatic mode with every code invalid the detector reads the count and the phase 2
       flop, so the rule of two references more than 2 LSB off cannot fire before the phase has
       slipped 8 LSB, and a 0.5 MHz DCO step in lock would slip a period.
     - Serious
     - In bang-bang mode a reference with an invalid code at which the phase 2 flop has held one
       level for 12 references brings back the acquisition gains. A quiet lock holds the flop for
       up to 18 references, so the rule leaves valid codes alone. Once calibration stopped reading
       the gain high, the bang-bang acquisition Ki went from 16 to 24 so that the acquisition
       gains follow the step (``doc/notes/logic-count-only-step-in-lock.md``).
     - Logic cases ``lock_frequency_step_count_only_*`` and ``lock_frequency_step_bang_bang_*``
       (±0.5 MHz at 0.8, 1 and 1.2 times the calibrated gain), ``gain_return_run_then_large_error``,
       ``gain_return_large_error_then_run`` and ``gain_return_run_valid_codes``. Both count-only
       steps and the forced bang-bang steps hold lock at 1 and 1.2 times the gain. The forced
       bang-bang steps at 0.8 times slip, ``lock_frequency_step_count_only_minus_0p5mhz_gain_0p8``
       finds the acquisition gains already in use when its step comes, and
       ``locked_10k_noise_count_only`` runs on the acquisition gains for 1309 of 10 000 references;
       those four stay listed misses of ``logic_bench`` (logic bench on dabcf8a).
   * - DR-56
     - A bang-bang loop locks on a boundary 16 LSB past the target and loses lock 64 references later.
     - Serious
     - Judge lock against the boundary it locked on.
     - Row ``lock_held_bb``, 90 cold starts.
   * - R-1
     - The fine code clamps with the reference 2% high and the phase slips 5 to 8 LSB a
       reference. One good sample on each wrap of the phase word clears the bad count, so lock
       never drops.
     - Serious
     - Clear the bad-reference count only after 16 consecutive good references.
     - Built in ``lock_detect``. Logic case ``clamp_slip_2pct``: lock is lost 2.19 µs into the
       slip and band search runs again.
   * - R-2
     - At ss_hot a carry into count[5:4] may not have settled when tap 10 samples it, so a
       frequency word can be 256 LSB wrong.
     - Serious
     - Sample count[5:4] again four DCO periods later, and use that sample when count[3:0] is
       below 8.
     - Held, and fixed in ``div16`` rather than with a second sample: the two upper flops are clocked
       from the second TSPC stage with count[3:2] as enables, so count[5:4] settles 0.86 ns after
       the tap 0 edge at ss_hot, ahead of the retimed sample (``benches/divider.sp``, schematic).
       The ``divider`` sign-off bench keeps the case as the project's rows ``count_settle`` (count
       settled before the tap 10 edge, 977 ps after tap 0), ``count_sequence`` and ``count_rate``
       at every corner.
   * - R-3
     - The band is fixed after search, and a slow supply fall within ±5% moves the ring by more than
       the fine range left, so lock is lost in the field.
     - Serious
     - A ring regulator, and a budget of the fine range left after search against supply and
       temperature drift.
     - Held for the plan, not built yet. A bench that holds the band across a supply ramp is on
       the pending list.
   * - R-4
     - Off band plates pulled to vdda swing to about 2.5 V, over the rating of the switches.
     - Serious
     - Pull the off plates to about half of vdda.
     - Held. ``band_bank`` pulls its off plates to vdda/2, and the settled worst voltage across a
       bank device is 1.87 V at ff_cold and 1.89 V (``benches/dco_ring.sp``, schematic). For a few
       nanoseconds after each start it still reaches 2.46 V, which is on the pending list.
   * - R-5
     - A 10 MHz reference aliases in the 6-bit count, band search keeps a band at 800 MHz with no
       flag, and the loop locks there.
     - Serious
     - Set ``band_fail`` when more than three count[3] periods pass between reference edges
       during band search, and end the search there.
     - Built in ``ref_watchdog`` and ``band_search``. Logic case ``no_band_tt_10mhz``.
