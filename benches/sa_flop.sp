sa_flop clock-to-q, resolution and input load
.include build/dev/header_tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/sa_flop.spice
.options method=trap

.param vcm={vdd/2}
.param dv_large=100m
.param dv_mid=10m
.param dv_small=1m
.param dv_tiny=0.1m

* supplies
vdd vddd 0 {vdd}
vss vssd 0 0

* clock, 250 MHz with 300 ps source edges, one kit buffer per flop as in the ref tree
vclock clock_source 0 pulse(0 {vdd} 1.85n 300p 300p 1.7n 4n)
rclock clock_source clock_in 300
xroot clock_in vssd vssd vddd vddd clock_root sky130_fd_sc_hd__clkbuf_4
xb1 clock_root vssd vssd vddd vddd clock_pre sky130_fd_sc_hd__clkbuf_4
xb2 clock_root vssd vssd vddd vddd clock_eval sky130_fd_sc_hd__clkbuf_4
xb3 clock_root vssd vssd vddd vddd clock_dv sky130_fd_sc_hd__clkbuf_4
xb4 clock_root vssd vssd vddd vddd clock_fast sky130_fd_sc_hd__clkbuf_4
vamp_clock clock_pre clock_pre_meter 0
xb5 clock_root vssd vssd vddd vddd clock_aperture sky130_fd_sc_hd__clkbuf_4

* full swing, inputs switching while the flop precharges
vpre_p pre_source_p 0 pulse({vdd} 0 0.5n 60p 60p 3.94n 8n)
vpre_n pre_source_n 0 pulse(0 {vdd} 0.5n 60p 60p 3.94n 8n)
rpre_p pre_source_p pre_drive_p 1k
rpre_n pre_source_n pre_drive_n 1k
xinv_pre_p pre_drive_p vssd vssd vddd vddd pre_node_p sky130_fd_sc_hd__inv_4
xinv_pre_n pre_drive_n vssd vssd vddd vddd pre_node_n sky130_fd_sc_hd__inv_4
cpre_p pre_node_p 0 50f
cpre_n pre_node_n 0 50f
vamp_pre_p pre_node_p pre_in_p 0
vamp_pre_n pre_node_n pre_in_n 0
xpre vddd vssd clock_pre_meter pre_in_p pre_in_n pre_q pre_q_n sa_flop

* full swing, inputs switching while the flop holds its decision
veval_p eval_source_p 0 pulse({vdd} 0 3n 60p 60p 3.94n 8n)
veval_n eval_source_n 0 pulse(0 {vdd} 3n 60p 60p 3.94n 8n)
reval_p eval_source_p eval_drive_p 1k
reval_n eval_source_n eval_drive_n 1k
xinv_eval_p eval_drive_p vssd vssd vddd vddd eval_node_p sky130_fd_sc_hd__inv_4
xinv_eval_n eval_drive_n vssd vssd vddd vddd eval_node_n sky130_fd_sc_hd__inv_4
ceval_p eval_node_p 0 50f
ceval_n eval_node_n 0 50f
vamp_eval_p eval_node_p eval_in_p 0
vamp_eval_n eval_node_n eval_in_n 0
xeval vddd vssd clock_eval eval_in_p eval_in_n eval_q eval_q_n sa_flop

* small differential inputs about vdd/2, sign alternating every cycle
.subckt small_input vddd vssd clock params: dv=1m
vp source_p 0 pulse({vcm-dv/2} {vcm+dv/2} 0.5n 60p 60p 3.94n 8n)
vn source_n 0 pulse({vcm+dv/2} {vcm-dv/2} 0.5n 60p 60p 3.94n 8n)
rp source_p in_p 200
rn source_n in_n 200
cp in_p 0 50f
cn in_n 0 50f
xflop vddd vssd clock in_p in_n q q_n sa_flop
.ends
xlarge vddd vssd clock_dv small_input dv={dv_large}
xmid vddd vssd clock_dv small_input dv={dv_mid}
xsmall vddd vssd clock_dv small_input dv={dv_small}
xtiny vddd vssd clock_dv small_input dv={dv_tiny}

* aperture, a complementary pair crossing 30 ps earlier against the clock every cycle
.subckt aperture_input vddd vssd clock params: lead=0
vp source_p 0 pulse({vdd} 0 {2.40n+lead} 60p 60p {2n-60p} {4n-30p})
vn source_n 0 pulse(0 {vdd} {2.40n+lead} 60p 60p {2n-60p} {4n-30p})
rp source_p drive_p 1k
rn source_n drive_n 1k
xdrive_p drive_p vssd vssd vddd vddd in_p sky130_fd_sc_hd__inv_4
xdrive_n drive_n vssd vssd vddd vddd in_n sky130_fd_sc_hd__inv_4
cp in_p 0 54f
cn in_n 0 54f
xflop vddd vssd clock in_p in_n q q_n sa_flop
.ends
xaperture_a vddd vssd clock_aperture aperture_input lead=0
xaperture_b vddd vssd clock_aperture aperture_input lead=-15p

* two idle flops and a wire estimate load the aperture clock like a ref tree branch
xidle_a vddd vssd clock_aperture vddd vssd idle_q_a idle_q_n_a sa_flop
xidle_b vddd vssd clock_aperture vddd vssd idle_q_b idle_q_n_b sa_flop
cwire_aperture clock_aperture 0 8f

* full swing at 1.7 GHz, clock edges landing at scattered points of the input period
vfast_p fast_source_p 0 pulse({vdd} 0 0 40p 40p 255p 590p)
vfast_n fast_source_n 0 pulse(0 {vdd} 0 40p 40p 255p 590p)
rfast_p fast_source_p fast_drive_p 1k
rfast_n fast_source_n fast_drive_n 1k
xinv_fast_p fast_drive_p vssd vssd vddd vddd fast_in_p sky130_fd_sc_hd__inv_4
xinv_fast_n fast_drive_n vssd vssd vddd vddd fast_in_n sky130_fd_sc_hd__inv_4
cfast_p fast_in_p 0 50f
cfast_n fast_in_n 0 50f
xfast vddd vssd clock_fast fast_in_p fast_in_n fast_q fast_q_n sa_flop

.control
set num_threads=1
echo "sa_flop: transient, 40 ns"
tran 4p 40n
let half = v(vddd)[0]/2
let lo = v(vddd)[0]*0.1
let hi = v(vddd)[0]*0.9

echo "sa_flop: clock-to-q, full swing"
meas tran pre_rise trig v(clock_pre) val=$&half rise=3 targ v(pre_q) val=$&half rise=1 td=9n
meas tran pre_fall trig v(clock_pre) val=$&half rise=4 targ v(pre_q) val=$&half fall=1 td=13n
meas tran eval_fall trig v(clock_eval) val=$&half rise=3 targ v(eval_q) val=$&half fall=1 td=9n
meas tran eval_rise trig v(clock_eval) val=$&half rise=4 targ v(eval_q) val=$&half rise=1 td=13n
meas tran q_rise_time trig v(pre_q) val=$&lo rise=1 td=9n targ v(pre_q) val=$&hi rise=1 td=9n

echo "sa_flop: clock-to-q, small inputs about vdd/2"
meas tran large_rise trig v(clock_dv) val=$&half rise=3 targ v(xlarge.q) val=$&half rise=1 td=9n
meas tran large_fall trig v(clock_dv) val=$&half rise=4 targ v(xlarge.q) val=$&half fall=1 td=13n
meas tran mid_rise trig v(clock_dv) val=$&half rise=3 targ v(xmid.q) val=$&half rise=1 td=9n
meas tran mid_fall trig v(clock_dv) val=$&half rise=4 targ v(xmid.q) val=$&half fall=1 td=13n

* Time the 1 mV edges only where q follows the input. The flop can hold its
* state at 1 mV (ff_cold), and q then has no edge for the measure to find.
meas tran small_q3 find v(xsmall.q) at=13.5n
meas tran small_q4 find v(xsmall.q) at=17.5n
if small_q3 gt half and small_q4 lt half
  meas tran small_rise trig v(clock_dv) val=$&half rise=3 targ v(xsmall.q) val=$&half rise=1 td=9n
  meas tran small_fall trig v(clock_dv) val=$&half rise=4 targ v(xsmall.q) val=$&half fall=1 td=13n
else
  echo "sa_flop: holds its state at 1 mV"
end

echo "sa_flop: decisions at 0.1 mV (expect 1 0 1 0 ...)"
meas tran tiny_q3 find v(xtiny.q) at=11.5n
meas tran tiny_q4 find v(xtiny.q) at=15.5n
meas tran tiny_q5 find v(xtiny.q) at=19.5n
meas tran tiny_q6 find v(xtiny.q) at=23.5n

echo "sa_flop: input charge per edge (precharge and evaluate phases)"
meas tran charge_pre_p integ i(vamp_pre_p) from=8.3n to=9.3n
meas tran charge_pre_n integ i(vamp_pre_n) from=8.3n to=9.3n
meas tran charge_eval_p integ i(vamp_eval_p) from=10.8n to=11.8n
meas tran charge_eval_n integ i(vamp_eval_n) from=10.8n to=11.8n
meas tran charge_clock integ i(vamp_clock) from=9.5n to=10.8n
let cin_pre_p = charge_pre_p/v(vddd)[0]
let cin_pre_n = -charge_pre_n/v(vddd)[0]
let cin_eval_p = charge_eval_p/v(vddd)[0]
let cin_eval_n = -charge_eval_n/v(vddd)[0]
let cin_clock = charge_clock/v(vddd)[0]
print cin_pre_p cin_pre_n cin_eval_p cin_eval_n cin_clock

* Count a wrong decision only where the inputs keep their order from the
* clock's midpoint to 80 ps later, since the aperture lies in that window.
echo "sa_flop: 1.7 GHz inputs, decision at every clock edge"
let k = 0
let worst = 0
let errors = 0
let ambiguous = 0
while k lt 9
  let edge = 1.85n + 0.15n + 4n*k
  meas tran tclock when v(clock_fast)=$&half rise=1 td=$&edge
  let tpoint = tclock + 1p
  let tlate = tclock + 80p
  meas tran early_p find v(fast_in_p) at=$&tclock
  meas tran early_n find v(fast_in_n) at=$&tclock
  meas tran late_p find v(fast_in_p) at=$&tlate
  meas tran late_n find v(fast_in_n) at=$&tlate
  let tsettle = tclock + 1.5n
  meas tran qend find v(fast_q) at=$&tsettle

  * Time the fall of the latch node that ends low. The other node only dips,
  * so a measure on it finds the dip, a later edge, or at the last edge nothing.
  meas tran low_p min v(xfast.latch_p) from=$&tpoint to=$&tsettle
  meas tran low_n min v(xfast.latch_n) from=$&tpoint to=$&tsettle
  let decision = -1
  if low_p lt low_n
    meas tran decision when v(xfast.latch_p)=$&half fall=1 from=$&tpoint to=$&tsettle
  else
    meas tran decision when v(xfast.latch_n)=$&half fall=1 from=$&tpoint to=$&tsettle
  end
  if decision lt 0
    echo "error: sa_flop made no decision at 1.7 GHz edge $&k"
  end
  let latch_delay = decision - tclock
  if latch_delay gt worst
    let worst = latch_delay
  end
  let expect = 0
  if early_p gt early_n
    let expect = 1
  end
  let expect_late = 0
  if late_p gt late_n
    let expect_late = 1
  end
  let got = 0
  if qend gt half
    let got = 1
  end
  if expect ne expect_late
    let ambiguous = ambiguous + 1
  else
    if expect ne got
      let errors = errors + 1
    end
  end
  print k early_p early_n latch_delay got
  let k = k + 1
end
print worst errors ambiguous

* The pair crosses at offset o from the clock's midpoint, and q is 1 while the
* crossing comes before the effective sampling instant.
echo "sa_flop: aperture, crossing offset against decision"
let last_one = -1
let first_zero = 1
let k = 0
while k lt 9
  let edge = 1.85n + 0.15n + 4n*k
  meas tran tclock when v(clock_aperture)=$&half rise=1 td=$&edge
  let tback = tclock - 300p
  let tsettle = tclock + 1.5n
  meas tran cross_a when v(xaperture_a.in_p)=v(xaperture_a.in_n) rise=1 td=$&tback
  meas tran cross_b when v(xaperture_b.in_p)=v(xaperture_b.in_n) rise=1 td=$&tback
  meas tran q_a find v(xaperture_a.q) at=$&tsettle
  meas tran q_b find v(xaperture_b.q) at=$&tsettle
  let offset_a = cross_a - tclock
  let offset_b = cross_b - tclock
  if q_a gt half
    if offset_a gt last_one
      let last_one = offset_a
    end
  else
    if offset_a lt first_zero
      let first_zero = offset_a
    end
  end
  if q_b gt half
    if offset_b gt last_one
      let last_one = offset_b
    end
  else
    if offset_b lt first_zero
      let first_zero = offset_b
    end
  end
  print offset_a q_a offset_b q_b
  let k = k + 1
end
let aperture = (last_one + first_zero)/2
print last_one first_zero aperture
.endc
.end
