Loop on behavioural stand-ins: controller, DCO, counter and sampler in Icarus
* The reference is the only analog signal; every block but the controller is a stand-in.
vref ref 0 pulse(0 1.8 5n 300p 300p 12.2n 25n)
aref [ref] [d_ref] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aloop [d_ref] [d_ring15 d_ring14 d_ring13 d_ring12 d_ring11 d_ring10 d_ring9 d_ring8
+ d_ring7 d_ring6 d_ring5 d_ring4 d_ring3 d_ring2 d_ring1 d_ring0 d_ref_clock] null loop
.model loop d_cosim simulation="ivlng" delay=1e-12
+ sim_args=["behavioural" "+f_code0_hz=576.1e6" "+gain_hz=0.5e6" "+count_delay_s=150e-12"
+ "+carry_delay_s=300e-12" "+start_phase_lsb=138.5" "+band=8" "+fine=128" "+scale=41"
+ "+step=24" "+settle_refs=4"]
aphase [d_ring2 d_ref_clock] [phase2 ref_clock] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.8 t_rise=30p t_fall=30p)
rphase2 phase2 0 1meg
rref_clock ref_clock 0 1meg
.tran 5p 4.5u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata stand_in.dat v(ref) v(phase2)
.endc
.end
