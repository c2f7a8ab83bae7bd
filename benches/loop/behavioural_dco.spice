* Behavioural DCO and counter

.subckt behavioural_dco fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 run
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ tap6 tap10 count0 count1 count2 count3 count4 count5 cycles fine_code
+ f_code0=576e6 gain=320e3 cycles0=0 tap_lead=61p count_delay=150p carry_delay=400p
+ first_edge=5.15n supply=1.8

* Fine code and frequency in GHz
bfine_code fine_code 0 v = (v(fine0) + 2*v(fine1) + 4*v(fine2) + 8*v(fine3) + 16*v(fine4) + 32*v(fine5) + 64*v(fine6) + 128*v(fine7)) / {supply}
bfrequency ghz 0 v = ({f_code0} + {gain} * v(fine_code)) * 1e-9

* Integrate the phase in DCO cycles while run is high
* The leak only gives the node a DC path, and moves the phase by 1e-8 of itself over a run.
vbase base 0 {cycles0}
ccycles cycles base 1n
rcycles cycles base 1e12
bintegrate base cycles i = v(ghz) * v(run) / {supply}

* Windows around each reference edge
* Phases and count follow the DCO only near the edges the sampler uses and sit low
* elsewhere, so the simulator takes its largest step between reference edges.
bphase_window phase_window 0 v = 0.5 * (1 + tanh(698 * (cos(6.283185307179586 * (time - {first_edge} - (0.2e-9)) / 25e-9) - 0.992114701)))
bcount_window count_window 0 v = 0.5 * (1 + tanh(195 * (cos(6.283185307179586 * (time - {first_edge} - (1.45e-9)) / 25e-9) - 0.893841424)))

* Phases k-7 to k high while the phase lies in LSB k
bphase0 phase0 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 0/16))))
bphase1 phase1 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 1/16))))
bphase2 phase2 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 2/16))))
bphase3 phase3 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 3/16))))
bphase4 phase4 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 4/16))))
bphase5 phase5 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 5/16))))
bphase6 phase6 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 6/16))))
bphase7 phase7 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 7/16))))
bphase8 phase8 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 8/16))))
bphase9 phase9 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 9/16))))
bphase10 phase10 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 10/16))))
bphase11 phase11 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 11/16))))
bphase12 phase12 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 12/16))))
bphase13 phase13 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 13/16))))
bphase14 phase14 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 14/16))))
bphase15 phase15 0 v = {supply} * v(phase_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(cycles) - 15/16))))

* Count of phase 0 edges, the upper two bits after the carry
bcount_low count_low 0 v = v(cycles) - {count_delay} * 1e9 * v(ghz)
bcount_high count_high 0 v = v(cycles) - {carry_delay} * 1e9 * v(ghz)
bcount0 count0 0 v = {supply} * v(count_window) * 0.5 * (1 - tanh(28 * sin(3.141592653589793 * v(count_low) / 1)))
bcount1 count1 0 v = {supply} * v(count_window) * 0.5 * (1 - tanh(56 * sin(3.141592653589793 * v(count_low) / 2)))
bcount2 count2 0 v = {supply} * v(count_window) * 0.5 * (1 - tanh(112 * sin(3.141592653589793 * v(count_low) / 4)))
bcount3 count3 0 v = {supply} * v(count_window) * 0.5 * (1 - tanh(224 * sin(3.141592653589793 * v(count_low) / 8)))
bcount4 count4 0 v = {supply} * v(count_window) * 0.5 * (1 - tanh(448 * sin(3.141592653589793 * v(count_high) / 16)))
bcount5 count5 0 v = {supply} * v(count_window) * 0.5 * (1 - tanh(896 * sin(3.141592653589793 * v(count_high) / 32)))

* Taps lead phases 6 and 10 by the buffer's extra stages
* A tap cut off by a time window leaves a runt on a retiming flop's clock, and at ff_cold such
* a runt held ngspice to steps of a few picoseconds for 60 ns. The tap window therefore opens
* and closes 0.2 cycle into the DCO cycle, where both taps are low. Each edge is the first such
* point after a nominal time (2.3 ns before and 2.1 ns after the reference edge), found from
* the tap phase held at that time.
btap_phase tap_phase 0 v = v(cycles) + {tap_lead} * 1e9 * v(ghz)
bopen_track open_track 0 v = 0.5 * (1 + tanh(123 * (cos(6.283185307179586 * (time - {first_edge} - (13.35e-9)) / 25e-9) + 0.702649970)))
bclose_track close_track 0 v = 0.5 * (1 + tanh(211 * (cos(6.283185307179586 * (time - {first_edge} - (16.3e-9)) / 25e-9) + 0.910105971)))

* Track the tap phase with 200 ps of lag, corrected below, and hold it from each nominal edge
* until the window has closed. The open edge is tracked again from 4.0 ns, and the close edge
* only from 5.5 ns, once the open edge has caught up and holds the window shut.
copen_hold open_hold 0 1n
ropen_hold open_hold tap_phase 1e12
bopen_hold 0 open_hold i = 5 * v(open_track) * (v(tap_phase) - v(open_hold))
cclose_hold close_hold 0 1n
rclose_hold close_hold tap_phase 1e12
bclose_hold 0 close_hold i = 5 * v(close_track) * (v(tap_phase) - v(close_hold))

* Gate both taps between the held window edges
bopen_edge open_edge 0 v = floor(v(open_hold) + 0.2 * v(ghz) - 0.2) + 1.2
bclose_edge close_edge 0 v = floor(v(close_hold) + 0.2 * v(ghz) - 0.2) + 1.2
btap_window tap_window 0 v = 0.25 * (1 + tanh(60 * (v(tap_phase) - v(open_edge)))) * (1 + tanh(60 * (v(close_edge) - v(tap_phase))))
btap6 tap6 0 v = {supply} * v(tap_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(tap_phase) - 6/16))))
btap10 tap10 0 v = {supply} * v(tap_window) * 0.5 * (1 + tanh(11 * sin(6.283185307179586 * (v(tap_phase) - 10/16))))

.ends behavioural_dco
