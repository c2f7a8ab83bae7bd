Ring regulator: output, supply rejection, step response and start-up
.include build/dev/header_tt.spice
.include build/netlist/bias_gen.spice
.include build/netlist/ring_regulator.spice
.options method=trap

* Ring current at band 0, code 255, from benches/dco_ring.sp at each corner, and the vring it is drawn at
.param iring={vdd < 1.75 ? 1.52m : (vdd > 1.85 ? 2.52m : 1.94m)}
.param vring_nominal={vdd < 1.75 ? 1.52 : (vdd > 1.85 ? 1.10 : 1.22)}

* supplies
vdda vdda 0 {vdd} ac 1
vfixed vfixed 0 {vdd}
venable enable 0 pwl(0 {vdd} 300n {vdd} 301n 0 800n 0 801n {vdd})

* System: bias_gen and the regulator on the same vdda, through a copy that the dropout sweep turns off
esystem vdda_system 0 vdda 0 1
xbias_sys vdda_system 0 enable nbias_sys bias_gen
xreg_sys vdda_system 0 enable nbias_sys vring_sys ring_regulator

* Regulator alone: bias_gen on a fixed supply, supply current through its own meter
xbias vfixed 0 enable nbias bias_gen
vmeter vdda vdda_meter 0
xreg vdda_meter 0 enable nbias vring ring_regulator

* corner values for the control section
vcorner_supply corner_supply 0 {vdd}
vcorner_current corner_current 0 {iring}
vcorner_nominal corner_nominal 0 {vring_nominal}

* Ring stand-in, a resistor at the full current: the ring's own 2 to 3 mS is more conductance, so this is the harder load
bload_sys vring_sys 0 i={iring/vring_nominal}*v(vring_sys)
bload vring 0 i={iring/vring_nominal}*v(vring)

* Ring switching for 200 ns, a 1 GHz square of the 0.5 mA peak to peak that the ring draws at 16 times its frequency
iswitch vring_sys 0 pulse(0 0.5m 50n 50p 50p 450p 1n 200)
iswitch_mean 0 vring_sys pulse(0 0.25m 50n 50p 50p 199.9n 1u 1)

* Reference step, a current into the sense node from 2.8 us
istep 0 xreg.x pwl(0 0 2.8u 0 2.801u 0.1u)

* The poly resistor model has spurious solutions at hundreds of volts, so start near the real one.
.nodeset v(vring)=1.3 v(vring_sys)=1.3 v(xreg.fb)=0.75 v(xreg_sys.fb)=0.75 v(xreg.x)=0.75 v(xreg_sys.x)=0.75

.control
set num_threads=1
option klu
save vring vring_sys enable i(vmeter) corner_supply corner_current corner_nominal

* Operating point at the corner
op
let vdd_corner = v(corner_supply)
let iring = v(corner_current)
set vdd_corner = "$&vdd_corner"
let vring_v = v(vring_sys)
let ring_current_ma = iring*v(vring_sys)/v(corner_nominal)*1e3
echo "ring_current_ma = $&ring_current_ma"
echo "vring_v = $&vring_v"

* Regulator power, its input less what the ring takes
let regulator_mw = (vdd_corner*i(vmeter) - iring*v(vring)^2/v(corner_nominal))*1e3
echo "regulator_mw = $&regulator_mw"

* DC rejection over the supply range
dc vdda 1.71 1.89 0.01
let last = length(vring) - 1
let span_alone = abs(vring[last] - vring[0])
let span_sys = abs(vring_sys[last] - vring_sys[0])
let psrr_dc_db = 20*log10(0.18/span_alone)
let psrr_dc_system_db = 20*log10(0.18/span_sys)
let shift_alone_mv = span_alone*1e3
let shift_system_mv = span_sys*1e3
echo "psrr_dc_db = $&psrr_dc_db"
echo "vring_shift_mv = $&shift_alone_mv"
echo "psrr_dc_system_db = $&psrr_dc_system_db"
echo "vring_shift_system_mv = $&shift_system_mv"

* Dropout, the vdda at which vring has fallen 1% below its value at the corner.
* Turn the system copy off first, because its bias_gen has a second solution at low supply.
alter esystem gain=0
dc vdda $vdd_corner 1.2 -0.005
alter esystem gain=1
let vring_limit = vring[0]*0.99
meas dc vdda_dropout when v(vring)=vring_limit fall=1
let dropout_margin_mv = ($vdd_corner - vdda_dropout)*1e3
echo "dropout_margin_mv = $&dropout_margin_mv"

* Supply rejection against frequency
ac dec 10 1k 1g
meas ac rejection_1mhz find vdb(vring) at=1e6
meas ac rejection_worst max vdb(vring)
let psrr_1mhz_db = -rejection_1mhz
let psrr_worst_db = -rejection_worst
echo "psrr_1mhz_db = $&psrr_1mhz_db"
echo "psrr_worst_db = $&psrr_worst_db"

* Disable, start-up and reference step
tran 0.1n 3.2u 0 2n
meas tran vring_disabled find v(vring_sys) at=0.79u
meas tran vring_final avg v(vring_sys) from=2.6u to=2.8u
meas tran vring_peak max v(vring_sys) from=0.8u to=2.8u
let band_low = vring_final*0.99
let band_high = vring_final*1.01
meas tran settle_low when v(vring_sys)=band_low cross=last from=0.8u to=2.8u
let settle = settle_low
if vring_peak > band_high
  meas tran settle_high when v(vring_sys)=band_high cross=last from=0.8u to=2.8u
  if settle_high > settle
    let settle = settle_high
  end
end
let startup_us = (settle - 0.8u)*1e6
let overshoot_mv = (vring_peak - vring_final)*1e3
meas tran ripple_low min v(vring_sys) from=150n to=250n
meas tran ripple_high max v(vring_sys) from=150n to=250n
let ripple_mv = (ripple_high - ripple_low)*1e3
echo "vring_disabled_v = $&vring_disabled"
echo "startup_us = $&startup_us"
echo "startup_overshoot_mv = $&overshoot_mv"
echo "ripple_mv = $&ripple_mv"

* Phase margin from the overshoot of the reference step, as for a second-order loop
meas tran step_before avg v(vring) from=2.7u to=2.8u
meas tran step_after avg v(vring) from=3.1u to=3.2u
meas tran step_extreme min v(vring) from=2.8u to=3.2u
let step_size = step_before - step_after
let overshoot = (step_after - step_extreme)/step_size
if overshoot < 1e-4
  let overshoot = 1e-4
end
let decay = -ln(overshoot)
let zeta = decay/sqrt(pi^2 + decay^2)
let phase_margin_deg = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))*180/pi
let step_overshoot_pct = overshoot*100
echo "step_overshoot_pct = $&step_overshoot_pct"
echo "phase_margin_deg = $&phase_margin_deg"

rusage time
.endc
.end
