Bias generator start-up, DC current and supply move
.include build/dev/header_tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/bias_gen.spice
.include build/netlist/dac_unary.spice
.include build/netlist/dac_binary.spice
.include spice/fine_dac.spice
.options method=trap

* supplies, bias_gen on its own source to read its current
vdda vdda 0 {vdd}
vbias vdda_bias 0 {vdd}
vddd vddd 0 {vdd}

* enable rises at 0.1 us, falls at 5 us and rises again at 6 us
venable enable_in 0 pwl(0 {vdd} 100n {vdd} 101n 0 5u 0 5.001u {vdd} 6u {vdd} 6.001u 0)
xenable enable_in 0 0 vddd vddd enable sky130_fd_sc_hd__inv_1

xbias vdda_bias 0 enable nbias nref bias_gen

* bias_gen alone on a supply of its own, enabled from the start, for the supply sweep
vsweep vdda_sweep 0 {vdd}
xbias_sweep vdda_sweep 0 vdda_sweep nbias_sweep nref_sweep bias_gen

* DAC load held at code 128
vcode_high code_high 0 0
vcode_low code_low 0 {vdd}
xf0 code_low 0 0 vddd vddd fine0 sky130_fd_sc_hd__inv_1
xf1 code_low 0 0 vddd vddd fine1 sky130_fd_sc_hd__inv_1
xf2 code_low 0 0 vddd vddd fine2 sky130_fd_sc_hd__inv_1
xf3 code_low 0 0 vddd vddd fine3 sky130_fd_sc_hd__inv_1
xf4 code_low 0 0 vddd vddd fine4 sky130_fd_sc_hd__inv_1
xf5 code_low 0 0 vddd vddd fine5 sky130_fd_sc_hd__inv_1
xf6 code_low 0 0 vddd vddd fine6 sky130_fd_sc_hd__inv_1
xf7 code_high 0 0 vddd vddd fine7 sky130_fd_sc_hd__inv_1
xdac vdda 0 ring_supply nbias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bias_p bias_n fine_dac

* ring estimate on the bias lines, 1 pF and eight starving devices each
cload_p bias_p 0 1p
cload_n bias_n 0 1p
vring ring_mid 0 0.745
vring_supply ring_supply 0 1.49
xstarve_p1 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xstarve_p2 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xstarve_p3 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xstarve_p4 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xstarve_p5 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xstarve_p6 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xstarve_p7 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xstarve_p8 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xstarve_n1 ring_mid bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xstarve_n2 ring_mid bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xstarve_n3 ring_mid bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xstarve_n4 ring_mid bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xstarve_n5 ring_mid bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xstarve_n6 ring_mid bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xstarve_n7 ring_mid bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xstarve_n8 ring_mid bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5

.control
set num_threads=1
save v(nbias) v(enable) v(xbias.ng) v(xbias.bypass) v(xbias.delay) i(vbias) @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id]
+ v(nbias_sweep) @m.xbias_sweep.xmn1.msky130_fd_pr__nfet_01v8[id]

echo "bias_gen: start-up transient"
tran 1n 10u 0 5n

* settled values before enable falls
* The DAC's gates hold nbias off its DC value for microseconds at ss_cold, so the band and
* the nbias figure take the unloaded copy's nbias, which the DAC cannot move at DC.
meas tran nbias_final avg v(nbias_sweep) from=4.5u to=4.95u
meas tran nbias_loaded avg v(nbias) from=4.5u to=4.95u
meas tran ibias_supply avg i(vbias) from=4.5u to=4.95u
meas tran iref avg @m.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] from=4.5u to=4.95u
let nbias_low = nbias_final*0.99
let nbias_high = nbias_final*1.01

* start-up time, last exit from the 1% band after each enable edge
let low_first = 0.1u
let high_first = 0.1u
let low_second = 6u
let high_second = 6u
meas tran low_first when v(nbias)=nbias_low cross=last from=0.1u to=4.95u
meas tran peak_first max v(nbias) from=0.1u to=4.95u
if peak_first > nbias_high
  meas tran high_first when v(nbias)=nbias_high cross=last from=0.1u to=4.95u
end
meas tran bypass_end when v(xbias.bypass)=0.9 fall=1 from=0.1u to=4.95u
meas tran nbias_off find v(nbias) at=5.9u
meas tran low_second when v(nbias)=nbias_low cross=last from=6u to=10u
meas tran peak_second max v(nbias) from=6u to=10u
if peak_second > nbias_high
  meas tran high_second when v(nbias)=nbias_high cross=last from=6u to=10u
end

let start_first = low_first - 0.1u
if high_first > low_first
  let start_first = high_first - 0.1u
end
let start_second = low_second - 6u
if high_second > low_second
  let start_second = high_second - 6u
end

echo "result nbias_v           $&nbias_final"
echo "result nbias_loaded_v    $&nbias_loaded"
let iref_ua = iref*1e6
echo "result iref_ua           $&iref_ua"
let ibias_ua = -ibias_supply*1e6
echo "result bias_gen_supply_ua $&ibias_ua"
let bypass_us = (bypass_end - 0.1u)*1e6
echo "result bypass_us         $&bypass_us"
let start_first_us = start_first*1e6
let start_second_us = start_second*1e6
echo "result startup_1pct_us   $&start_first_us"
echo "result restart_1pct_us   $&start_second_us"
echo "result nbias_disabled_v  $&nbias_off"

* supply move, an operating point from cold at each supply from 1.71 to 1.89 V
* Use op points, not a dc sweep, because a dc sweep of vdda lands on false points of the poly
* resistor model (note "Bias generator: false operating points").
echo "bias_gen: supply sweep, 19 operating points from cold"
setplot const
let settled_current = tran1.iref
let sweep_count = 19
let sweep_index = 0
let current_min = 1
let current_max = 0
let nbias_min = 10
let nbias_max = 0
let false_points = 0
while sweep_index < sweep_count
  alter vsweep dc = 1.71 + 0.01*const.sweep_index
  op
  let point_current = @m.xbias_sweep.xmn1.msky130_fd_pr__nfet_01v8[id]
  let point_nbias = v(nbias_sweep)
  if point_current < const.current_min
    let const.current_min = point_current
  end
  if point_current > const.current_max
    let const.current_max = point_current
  end
  if point_nbias < const.nbias_min
    let const.nbias_min = point_nbias
  end
  if point_nbias > const.nbias_max
    let const.nbias_max = point_nbias
  end

  * a point more than 10% off the settled current is a false operating point
  if abs(point_current/const.settled_current - 1) > 0.1
    let const.false_points = const.false_points + 1
    let point_supply = 1.71 + 0.01*const.sweep_index
    let point_ua = point_current*1e6
    echo "bias_gen: false operating point at $&point_supply V, $&point_ua uA"
  end
  let const.sweep_index = const.sweep_index + 1
end
setplot const
let supply_move_pct = (current_max - current_min)/settled_current*100
let nbias_move_mv = (nbias_max - nbias_min)*1e3
echo "supply_move_pct = $&supply_move_pct"
echo "nbias_move_mv = $&nbias_move_mv"
echo "false_op_points = $&false_points"
if false_points > 0
  echo "bias_gen error: $&false_points of the sweep's operating points are false"
end
.endc
.end
