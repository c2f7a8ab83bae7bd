DCO ring with loaded phase buffers

.include build/dev/header_tt.spice
.include build/netlist/dco_cell.spice
.include build/netlist/band_bank.spice
.include build/netlist/phase_buffer.spice
.include build/netlist/dac_unary.spice
.include build/netlist/dac_binary.spice
.include build/netlist/bias_gen.spice
.include build/netlist/bandgap.spice
.include build/netlist/ring_regulator.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ring_bias.spice
.include spice/fine_dac.spice
.include spice/dco_ring.spice

.param band=0 code=255
.param bit0={band-2*floor(band/2)} bit1={floor(band/2)-2*floor(band/4)}
.param bit2={floor(band/4)-2*floor(band/8)} bit3={floor(band/8)}
.param fine0={code-2*floor(code/2)} fine1={floor(code/2)-2*floor(code/4)}
.param fine2={floor(code/4)-2*floor(code/8)} fine3={floor(code/8)-2*floor(code/16)}
.param fine4={floor(code/16)-2*floor(code/32)} fine5={floor(code/32)-2*floor(code/64)}
.param fine6={floor(code/64)-2*floor(code/128)} fine7={floor(code/128)}
.options method=trap

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vdrive vdrive 0 {vdd}

* ring supply, bias, fixed current and fine DAC, as in pll_core
Xbandgap vdda 0 vdrive vref bandgap
Xregulator vdda 0 vdrive vref vring ring_regulator
Xbias vdda 0 vdrive nbias nref bias_gen
Xfixed vdda 0 vring vdrive nref bias_pf bias_nf ring_bias
Xdac vdda 0 vring nbias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bias_p bias_n fine_dac

* digital driver, an inverter of kit devices
.subckt driver in out supply
Xp out in supply supply sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn out in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
.ends driver

* band code and start, each through a driver
Vband0 band0_in 0 {vdd*(1-bit0)}
Vband1 band1_in 0 {vdd*(1-bit1)}
Vband2 band2_in 0 {vdd*(1-bit2)}
Vband3 band3_in 0 {vdd*(1-bit3)}
Vstart start_in 0 pwl(0 {vdd} 3n {vdd} 3.3n 0)
Xdrive_band0 band0_in band0 vdrive driver
Xdrive_band1 band1_in band1 vdrive driver
Xdrive_band2 band2_in band2 vdrive driver
Xdrive_band3 band3_in band3 vdrive driver
Xdrive_start start_in start vdrive driver
Vfine0 fine0_in 0 {vdd*(1-fine0)}
Vfine1 fine1_in 0 {vdd*(1-fine1)}
Vfine2 fine2_in 0 {vdd*(1-fine2)}
Vfine3 fine3_in 0 {vdd*(1-fine3)}
Vfine4 fine4_in 0 {vdd*(1-fine4)}
Vfine5 fine5_in 0 {vdd*(1-fine5)}
Vfine6 fine6_in 0 {vdd*(1-fine6)}
Vfine7 fine7_in 0 {vdd*(1-fine7)}
Xdrive_fine0 fine0_in fine0 vdrive driver
Xdrive_fine1 fine1_in fine1 vdrive driver
Xdrive_fine2 fine2_in fine2 vdrive driver
Xdrive_fine3 fine3_in fine3 vdrive driver
Xdrive_fine4 fine4_in fine4 vdrive driver
Xdrive_fine5 fine5_in fine5 vdrive driver
Xdrive_fine6 fine6_in fine6 vdrive driver
Xdrive_fine7 fine7_in fine7 vdrive driver

* ring under test
Xring vring 0 bias_p bias_n bias_pf bias_nf band0 band1 band2 band3 start
+ ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7
+ ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15
+ dco_ring

* Buffer on every node. Each phase carries the 50 fF pin load and two
* sampler inputs (2 fF each, estimate), each tap 3 fF.
.subckt loaded_buffer vddd in phase
Xbuffer vddd 0 in phase tap phase_buffer
Cpin phase 0 54f
Ctap tap 0 3f
.ends loaded_buffer
Xload0 vddd ring0 phase0 loaded_buffer
Xload1 vddd ring1 phase1 loaded_buffer
Xload2 vddd ring2 phase2 loaded_buffer
Xload3 vddd ring3 phase3 loaded_buffer
Xload4 vddd ring4 phase4 loaded_buffer
Xload5 vddd ring5 phase5 loaded_buffer
Xload6 vddd ring6 phase6 loaded_buffer
Xload7 vddd ring7 phase7 loaded_buffer
Xload8 vddd ring8 phase8 loaded_buffer
Xload9 vddd ring9 phase9 loaded_buffer
Xload10 vddd ring10 phase10 loaded_buffer
Xload11 vddd ring11 phase11 loaded_buffer
Xload12 vddd ring12 phase12 loaded_buffer
Xload13 vddd ring13 phase13 loaded_buffer
Xload14 vddd ring14 phase14 loaded_buffer
Xload15 vddd ring15 phase15 loaded_buffer

.control
set num_threads=1
echo "dco_ring: 30 ns transient"
tran 10p 30n 0 10p
meas tran supply find v(vdda) at=1n
let vh = supply/2

* hold check before start
meas tran hold_max max v(ring4) from=1.5n to=2.9n
meas tran hold_min min v(ring4) from=1.5n to=2.9n
meas tran hold_ring1 find v(ring1) at=2.9n
meas tran hold_ring9 find v(ring9) at=2.9n

* period over five cycles after start
meas tran t_first when v(phase0)=$&vh rise=3
meas tran t_last when v(phase0)=$&vh rise=8
let frequency = 5/(t_last - t_first)

* phase order, phase1 and phase8 after phase0
meas tran t_phase1 when v(phase1)=$&vh rise=3
meas tran t_phase8 when v(phase8)=$&vh rise=3
let period = (t_last - t_first)/5
let lag1 = (t_phase1 - t_first)/period
let lag8 = (t_phase8 - t_first)/period

* supply power over the same cycles
meas tran i_ring avg i(Vdda) from=$&t_first to=$&t_last
meas tran ring_supply avg v(vring) from=$&t_first to=$&t_last
meas tran i_buffer avg i(Vddd) from=$&t_first to=$&t_last
let power_ring = -i_ring*supply
let power_buffer = -i_buffer*supply

echo "RESULT frequency_hz $&frequency lag1_periods $&lag1 lag8_periods $&lag8"
echo "RESULT power_ring_w $&power_ring power_buffer_w $&power_buffer vring_v $&ring_supply"
echo "RESULT hold_max_v $&hold_max hold_min_v $&hold_min hold_ring1_v $&hold_ring1 hold_ring9_v $&hold_ring9"
* Worst voltage across any two terminals of a device in the first bank,
* and the lowest plate voltage, over the whole run and over the last
* 10 ns. The off plates start up to 0.9 V off their level and settle
* in about 5 ns, because the hold parks every node at a rail.
let steady = time ge 20n
let stress = 0
let stress_steady = 0
let plate_low = supply
let plate_low_steady = supply
let middle = v(xring.xbank0.vmid)
foreach k 0 1 2 3
  let plate_a = v(xring.xbank0.pa$k)
  let plate_b = v(xring.xbank0.pb$k)
  let gate = v(band$k)
  let across = abs(v(ring1)-plate_a)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let across = abs(v(ring9)-plate_b)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let across = abs(plate_a-plate_b)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let across = abs(plate_a-gate)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let across = abs(plate_b-gate)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let across = abs(plate_a)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let across = abs(plate_b)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let across = abs(plate_a-middle)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let across = abs(plate_b-middle)
  let worst = vecmax(across)
  let stress = (stress+worst+abs(stress-worst))/2
  let worst = vecmax(across*steady)
  let stress_steady = (stress_steady+worst+abs(stress_steady-worst))/2
  let lowest = vecmin(plate_a)
  let plate_low = (plate_low+lowest-abs(plate_low-lowest))/2
  let lowest = vecmin(plate_a*steady+supply*(1-steady))
  let plate_low_steady = (plate_low_steady+lowest-abs(plate_low_steady-lowest))/2
  let lowest = vecmin(plate_b)
  let plate_low = (plate_low+lowest-abs(plate_low-lowest))/2
  let lowest = vecmin(plate_b*steady+supply*(1-steady))
  let plate_low_steady = (plate_low_steady+lowest-abs(plate_low_steady-lowest))/2
end
echo "RESULT bank_stress_v $&stress plate_low_v $&plate_low"
echo "RESULT bank_stress_steady_v $&stress_steady plate_low_steady_v $&plate_low_steady"
rusage time
.endc

.end
