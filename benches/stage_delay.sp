One DCO stage with its full node load, band 0, code 255

.include build/dev/header_ss_hot.spice
.include build/netlist/dco_cell.spice
.include build/netlist/band_bank.spice
.include build/netlist/phase_buffer.spice

.param code=255
.param idac={64u+code*0.25u}
.param period=1.2n
.options method=trap

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrive vdrive 0 {vdd}

* fine_dac stand-in
Idac bias_p 0 {idac}
Xdiode_p bias_p bias_p vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xmirror_p bias_n bias_p vdda vdda sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xdiode_n bias_n bias_n 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* differential drive from two kit-device inverters with 300 ps input edges
.subckt driver in out supply
Xp out in supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver
Vclock_p clock_p 0 pulse(0 {vdd} 0.5n 300p 300p {period/2-300p} {period})
Vclock_n clock_n 0 pulse({vdd} 0 0.5n 300p 300p {period/2-300p} {period})
Xdrive_p clock_n drive_p vdrive driver
Xdrive_n clock_p drive_n vdrive driver

* Node load as in the ring: bank at band 0, buffer with its loads,
* the start-hold pair (off) and the wire estimate.
.subckt node_load a b vdda vddd
Xbank a b vdda 0 0 0 0 0 band_bank
Xbuffer_a vddd 0 a phase_a tap_a phase_buffer
Xbuffer_b vddd 0 b phase_b tap_b phase_buffer
Cphase_a phase_a 0 54f
Cphase_b phase_b 0 54f
Ctap_a tap_a 0 3f
Ctap_b tap_b 0 3f
Xhold_pa a vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xhold_na a 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xhold_pb b vdda vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
Xhold_nb b 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* wire estimate
Cwire_a a 0 2f
Cwire_b b 0 2f
.ends node_load

* shaping stage, stage under test, and the stage it drives
Xshape vdda 0 drive_p drive_n in_p in_n bias_p bias_n dco_cell
Xstage vdda 0 in_p in_n out_p out_n bias_p bias_n dco_cell
Xnext vdda 0 out_p out_n next_p next_n bias_p bias_n dco_cell
Xend vdda 0 next_p next_n end_p end_n bias_p bias_n dco_cell
Xload_in in_p in_n vdda vddd node_load
Xload_out out_p out_n vdda vddd node_load
Xload_next next_p next_n vdda vddd node_load

.control
set num_threads=1
echo "stage_delay: one stage, band 0, code 255"
tran 2p 6n 0 2p

* differential crossings, third cycle
meas tran t_in_rise when v(in_p)=v(in_n) rise=3
meas tran t_out_rise when v(out_p)=v(out_n) rise=3
meas tran t_in_fall when v(in_p)=v(in_n) fall=3
meas tran t_out_fall when v(out_p)=v(out_n) fall=3
let delay_rise = t_out_rise - t_in_rise
let delay_fall = t_out_fall - t_in_fall
let delay = (delay_rise + delay_fall)/2
let ring_frequency = 1/(16*delay)
echo "RESULT delay_rise_s $&delay_rise delay_fall_s $&delay_fall delay_s $&delay"
echo "RESULT ring_frequency_hz $&ring_frequency"
.endc

.end
