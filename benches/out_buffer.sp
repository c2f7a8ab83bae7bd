Output buffer at 320 MHz into 200 fF

.include build/dev/header_tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/out_buffer.spice

.options method=trap
.param period=3.125n

* supplies
Vbuf vbuf 0 {vdd}
Vdrv vdrv 0 {vdd}

* divider-like source, a kit inverter with its own edges
Vclock clock_source 0 pulse({vdd} 0 0.5n 50p 50p {period/2-50p} {period})
Xdrive clock_source 0 0 vdrv vdrv in sky130_fd_sc_hd__inv_1
* wire estimate
Cin in 0 3f

* buffer and pad load
Xbuffer vbuf 0 in out out_buffer
Cload out 0 200f

.control
set num_threads=1
echo "out_buffer: 320 MHz run"
tran 1p 20n 0 5p

* measure edges, delay and power
meas tran supply find v(vbuf) at=1n
let vh = supply/2
let v10 = supply*0.1
let v90 = supply*0.9
meas tran rise trig v(out) val=$&v10 rise=4 targ v(out) val=$&v90 rise=4
meas tran fall trig v(out) val=$&v90 fall=4 targ v(out) val=$&v10 fall=4
meas tran delay_rise trig v(in) val=$&vh rise=4 targ v(out) val=$&vh rise=4
meas tran delay_fall trig v(in) val=$&vh fall=4 targ v(out) val=$&vh fall=4
meas tran in_rise trig v(in) val=$&v10 rise=4 targ v(in) val=$&v90 rise=4
meas tran t_start when v(out)=$&vh rise=2
meas tran t_stop when v(out)=$&vh rise=5
meas tran t_low when v(out)=$&vh fall=2
meas tran ibuf avg i(vbuf) from=$&t_start to=$&t_stop
meas tran vmax max v(out) from=$&t_start to=$&t_stop
meas tran vmin min v(out) from=$&t_start to=$&t_stop
let duty = (t_low - t_start)/((t_stop - t_start)/3)
let power = -ibuf*supply
echo "RESULT rise_10_90_s $&rise fall_90_10_s $&fall"
echo "RESULT delay_rise_s $&delay_rise delay_fall_s $&delay_fall"
echo "RESULT input_rise_s $&in_rise duty $&duty"
echo "RESULT overshoot_v $&vmax undershoot_v $&vmin power_w $&power"
.endc

.end
