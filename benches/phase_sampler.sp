phase_sampler codes, retimed count and boundary sweep
.include build/dev/header_tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/sa_flop.spice
.include spice/phase_sampler.spice
.options method=trap

.param period=1.5625n
.param step={period/16}
.param start=1n
.param tspc_delay=150p

* supplies
vdd vddd 0 {vdd}
vss vssd 0 0

* ring phases, each from a kit inverter with the 50 fF output load
vphase0 source0 0 pulse({vdd} 0 {start+0*step} 60p 60p {period/2-60p} {period})
rphase0 source0 drive0 1k
xdriver0 drive0 vssd vssd vddd vddd buffer0 sky130_fd_sc_hd__inv_4
cload0 buffer0 0 50f
vmeter0 buffer0 phase0 0

vphase1 source1 0 pulse({vdd} 0 {start+1*step} 60p 60p {period/2-60p} {period})
rphase1 source1 drive1 1k
xdriver1 drive1 vssd vssd vddd vddd buffer1 sky130_fd_sc_hd__inv_4
cload1 buffer1 0 50f
vmeter1 buffer1 phase1 0

vphase2 source2 0 pulse({vdd} 0 {start+2*step} 60p 60p {period/2-60p} {period})
rphase2 source2 drive2 1k
xdriver2 drive2 vssd vssd vddd vddd buffer2 sky130_fd_sc_hd__inv_4
cload2 buffer2 0 50f
vmeter2 buffer2 phase2 0

vphase3 source3 0 pulse({vdd} 0 {start+3*step} 60p 60p {period/2-60p} {period})
rphase3 source3 drive3 1k
xdriver3 drive3 vssd vssd vddd vddd buffer3 sky130_fd_sc_hd__inv_4
cload3 buffer3 0 50f
vmeter3 buffer3 phase3 0

vphase4 source4 0 pulse({vdd} 0 {start+4*step} 60p 60p {period/2-60p} {period})
rphase4 source4 drive4 1k
xdriver4 drive4 vssd vssd vddd vddd buffer4 sky130_fd_sc_hd__inv_4
cload4 buffer4 0 50f
vmeter4 buffer4 phase4 0

vphase5 source5 0 pulse({vdd} 0 {start+5*step} 60p 60p {period/2-60p} {period})
rphase5 source5 drive5 1k
xdriver5 drive5 vssd vssd vddd vddd buffer5 sky130_fd_sc_hd__inv_4
cload5 buffer5 0 50f
vmeter5 buffer5 phase5 0

vphase6 source6 0 pulse({vdd} 0 {start+6*step} 60p 60p {period/2-60p} {period})
rphase6 source6 drive6 1k
xdriver6 drive6 vssd vssd vddd vddd buffer6 sky130_fd_sc_hd__inv_4
cload6 buffer6 0 50f
vmeter6 buffer6 phase6 0

vphase7 source7 0 pulse({vdd} 0 {start+7*step} 60p 60p {period/2-60p} {period})
rphase7 source7 drive7 1k
xdriver7 drive7 vssd vssd vddd vddd buffer7 sky130_fd_sc_hd__inv_4
cload7 buffer7 0 50f
vmeter7 buffer7 phase7 0

vphase8 source8 0 pulse({vdd} 0 {start+8*step} 60p 60p {period/2-60p} {period})
rphase8 source8 drive8 1k
xdriver8 drive8 vssd vssd vddd vddd buffer8 sky130_fd_sc_hd__inv_4
cload8 buffer8 0 50f
vmeter8 buffer8 phase8 0

vphase9 source9 0 pulse({vdd} 0 {start+9*step} 60p 60p {period/2-60p} {period})
rphase9 source9 drive9 1k
xdriver9 drive9 vssd vssd vddd vddd buffer9 sky130_fd_sc_hd__inv_4
cload9 buffer9 0 50f
vmeter9 buffer9 phase9 0

vphase10 source10 0 pulse({vdd} 0 {start+10*step} 60p 60p {period/2-60p} {period})
rphase10 source10 drive10 1k
xdriver10 drive10 vssd vssd vddd vddd buffer10 sky130_fd_sc_hd__inv_4
cload10 buffer10 0 50f
vmeter10 buffer10 phase10 0

vphase11 source11 0 pulse({vdd} 0 {start+11*step} 60p 60p {period/2-60p} {period})
rphase11 source11 drive11 1k
xdriver11 drive11 vssd vssd vddd vddd buffer11 sky130_fd_sc_hd__inv_4
cload11 buffer11 0 50f
vmeter11 buffer11 phase11 0

vphase12 source12 0 pulse({vdd} 0 {start+12*step} 60p 60p {period/2-60p} {period})
rphase12 source12 drive12 1k
xdriver12 drive12 vssd vssd vddd vddd buffer12 sky130_fd_sc_hd__inv_4
cload12 buffer12 0 50f
vmeter12 buffer12 phase12 0

vphase13 source13 0 pulse({vdd} 0 {start+13*step} 60p 60p {period/2-60p} {period})
rphase13 source13 drive13 1k
xdriver13 drive13 vssd vssd vddd vddd buffer13 sky130_fd_sc_hd__inv_4
cload13 buffer13 0 50f
vmeter13 buffer13 phase13 0

vphase14 source14 0 pulse({vdd} 0 {start+14*step} 60p 60p {period/2-60p} {period})
rphase14 source14 drive14 1k
xdriver14 drive14 vssd vssd vddd vddd buffer14 sky130_fd_sc_hd__inv_4
cload14 buffer14 0 50f
vmeter14 buffer14 phase14 0

vphase15 source15 0 pulse({vdd} 0 {start+15*step} 60p 60p {period/2-60p} {period})
rphase15 source15 drive15 1k
xdriver15 drive15 vssd vssd vddd vddd buffer15 sky130_fd_sc_hd__inv_4
cload15 buffer15 0 50f
vmeter15 buffer15 phase15 0
* tap6 and tap10, small copies of ring nodes 6 and 10
rtap6 source6 tap_drive6 1k
xtap6 tap_drive6 vssd vssd vddd vddd tap6 sky130_fd_sc_hd__inv_2
rtap10 source10 tap_drive10 1k
xtap10 tap_drive10 vssd vssd vddd vddd tap10 sky130_fd_sc_hd__inv_2

* ref, 300 ps edges through 300 ohm; the control section places its edges
vref ref_source 0 pulse(0 {vdd} 3n 300p 300p 3n 6.4n)
rref ref_source ref 300

* counter stand-in, count0..count3 as TSPC ripple stages of tspc_delay each
vcount0 count_source0 0 pulse({vdd} 0 {start+0*period+1*tspc_delay} 40p 40p {1*period-40p} {2*period})
vcount1 count_source1 0 pulse({vdd} 0 {start+1*period+2*tspc_delay} 40p 40p {2*period-40p} {4*period})
vcount2 count_source2 0 pulse({vdd} 0 {start+3*period+3*tspc_delay} 40p 40p {4*period-40p} {8*period})
vcount3 count_source3 0 pulse({vdd} 0 {start+7*period+4*tspc_delay} 40p 40p {8*period-40p} {16*period})
rcount0 count_source0 count_drive0 1k
rcount1 count_source1 count_drive1 1k
rcount2 count_source2 count_drive2 1k
rcount3 count_source3 count_drive3 1k
xcount_driver0 count_drive0 vssd vssd vddd vddd count0 sky130_fd_sc_hd__inv_1
xcount_driver1 count_drive1 vssd vssd vddd vddd count1 sky130_fd_sc_hd__inv_1
xcount_driver2 count_drive2 vssd vssd vddd vddd count2 sky130_fd_sc_hd__inv_1
xcount_driver3 count_drive3 vssd vssd vddd vddd count3 sky130_fd_sc_hd__inv_1

* count4 and count5 as static kit flip-flops rippling from count3
vreset reset_source 0 pwl(0 {vdd} 2n {vdd} 2.1n 0)
rreset reset_source reset_drive 1k
xreset_driver reset_drive vssd vssd vddd vddd reset_b sky130_fd_sc_hd__inv_1
xclock4 count3 vssd vssd vddd vddd clock4 sky130_fd_sc_hd__inv_1
xstage4 clock4 next4 reset_b vssd vssd vddd vddd count4 sky130_fd_sc_hd__dfrtp_1
xnext4 count4 vssd vssd vddd vddd next4 sky130_fd_sc_hd__inv_1
xstage5 next4 next5 reset_b vssd vssd vddd vddd count5 sky130_fd_sc_hd__dfrtp_1
xnext5 count5 vssd vssd vddd vddd next5 sky130_fd_sc_hd__inv_1

* sampler
xsampler vddd vssd ref phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ tap6 tap10 count0 count1 count2 count3 count4 count5
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15
+ count_early0 count_early1 count_early2 count_early3 count_early4 count_early5
+ count_late0 count_late1 count_late2 count_late3 count_late4 count_late5
+ ref_clock phase_sampler

* next stage loads, the controller's input pins and its clock tree root
xcode_load0 code0 vssd vssd vddd vddd code_load0 sky130_fd_sc_hd__inv_1
xcode_load1 code1 vssd vssd vddd vddd code_load1 sky130_fd_sc_hd__inv_1
xcode_load2 code2 vssd vssd vddd vddd code_load2 sky130_fd_sc_hd__inv_1
xcode_load3 code3 vssd vssd vddd vddd code_load3 sky130_fd_sc_hd__inv_1
xcode_load4 code4 vssd vssd vddd vddd code_load4 sky130_fd_sc_hd__inv_1
xcode_load5 code5 vssd vssd vddd vddd code_load5 sky130_fd_sc_hd__inv_1
xcode_load6 code6 vssd vssd vddd vddd code_load6 sky130_fd_sc_hd__inv_1
xcode_load7 code7 vssd vssd vddd vddd code_load7 sky130_fd_sc_hd__inv_1
xcode_load8 code8 vssd vssd vddd vddd code_load8 sky130_fd_sc_hd__inv_1
xcode_load9 code9 vssd vssd vddd vddd code_load9 sky130_fd_sc_hd__inv_1
xcode_load10 code10 vssd vssd vddd vddd code_load10 sky130_fd_sc_hd__inv_1
xcode_load11 code11 vssd vssd vddd vddd code_load11 sky130_fd_sc_hd__inv_1
xcode_load12 code12 vssd vssd vddd vddd code_load12 sky130_fd_sc_hd__inv_1
xcode_load13 code13 vssd vssd vddd vddd code_load13 sky130_fd_sc_hd__inv_1
xcode_load14 code14 vssd vssd vddd vddd code_load14 sky130_fd_sc_hd__inv_1
xcode_load15 code15 vssd vssd vddd vddd code_load15 sky130_fd_sc_hd__inv_1
xearly_load0 count_early0 vssd vssd vddd vddd early_load0 sky130_fd_sc_hd__inv_1
xearly_load1 count_early1 vssd vssd vddd vddd early_load1 sky130_fd_sc_hd__inv_1
xearly_load2 count_early2 vssd vssd vddd vddd early_load2 sky130_fd_sc_hd__inv_1
xearly_load3 count_early3 vssd vssd vddd vddd early_load3 sky130_fd_sc_hd__inv_1
xearly_load4 count_early4 vssd vssd vddd vddd early_load4 sky130_fd_sc_hd__inv_1
xearly_load5 count_early5 vssd vssd vddd vddd early_load5 sky130_fd_sc_hd__inv_1
xlate_load0 count_late0 vssd vssd vddd vddd late_load0 sky130_fd_sc_hd__inv_1
xlate_load1 count_late1 vssd vssd vddd vddd late_load1 sky130_fd_sc_hd__inv_1
xlate_load2 count_late2 vssd vssd vddd vddd late_load2 sky130_fd_sc_hd__inv_1
xlate_load3 count_late3 vssd vssd vddd vddd late_load3 sky130_fd_sc_hd__inv_1
xlate_load4 count_late4 vssd vssd vddd vddd late_load4 sky130_fd_sc_hd__inv_1
xlate_load5 count_late5 vssd vssd vddd vddd late_load5 sky130_fd_sc_hd__inv_1
xclock_load ref_clock vssd vssd vddd vddd clock_load sky130_fd_sc_hd__clkbuf_4
cclock_load ref_clock 0 20f

.control
set num_threads=1

* Vectors made before the first analysis sit in the const plot and survive
* later analyses, so every value carried across a tran is declared here and
* set afterwards with "let const.name".
let period = 1.5625n
let step = period/16
let ref_source_delay = 3n
let sweeps = 3
let sweep = 0
let phase0_edge = 0
let crossing = 0
let tree_delay = 0
let aperture = 80p
let ref_period = 0
let delay = 0
let offset = 0
let increment = 0
let centre = 0

* Run a short transient to find the tree delay and the phase 2 crossing
echo "phase_sampler: setup run, 8 ns"
tran 4p 8n
let half = v(vddd)[0]/2
meas tran first_edge when v(phase0)=$&half rise=2
meas tran branch_edge when v(xsampler.ref_branch2)=$&half rise=1
let tcross = first_edge + period/2
meas tran cross_edge when v(phase2)=v(phase10) rise=1 td=$&tcross
let const.tree_delay = branch_edge - ref_source_delay
let const.phase0_edge = first_edge - period
let const.crossing = cross_edge - period
print tree_delay phase0_edge crossing

* Take the flops' aperture delay from the sa_flop bench at this corner
if half lt 0.875
  let const.aperture = 110p
end
if half gt 0.925
  let const.aperture = 63p
end

* Step ref one sixteenth of a period per reference, starting half a step
* after phase 0, over four periods and a step so that the count wraps
let const.ref_period = 4*period + step
let target = phase0_edge + 3*period + step/2 - aperture
let const.delay = target - tree_delay
let high = 2*period
let vhigh = 2*half
alter @vref[pulse] = [ 0 $&vhigh $&delay 300p 300p $&high $&ref_period ]
let stop = delay + 17*ref_period + 1n
echo "phase_sampler: code and count run, 17 references"
tran 4p $&stop
let half = v(vddd)[0]/2

meas tran skew0 when v(xsampler.ref_branch0)=$&half rise=1
meas tran skew1 when v(xsampler.ref_branch1)=$&half rise=1
meas tran skew2 when v(xsampler.ref_branch2)=$&half rise=1
meas tran skew3 when v(xsampler.ref_branch3)=$&half rise=1
let skew = vector(4)
let skew[0] = skew0
let skew[1] = skew1
let skew[2] = skew2
let skew[3] = skew3
let tree_skew = maximum(skew) - minimum(skew)
meas tran ref_port when v(ref)=$&half rise=1
let ref_to_flop = skew2 - ref_port
print tree_skew ref_to_flop

echo "phase_sampler: load of each phase node on a rising edge"
let charge_high = vector(16)
let charge_low = vector(16)
let k = 0
while k lt 16
  let edge = phase0_edge + 4*period + k*step
  let from = edge - 30p
  let to = edge + 60p
  meas tran q_high integ i(vmeter$&k) from=$&from to=$&to
  let charge_high[k] = q_high/v(vddd)[0]
  let from = from + 2*period
  let to = to + 2*period
  meas tran q_low integ i(vmeter$&k) from=$&from to=$&to
  let charge_low[k] = q_low/v(vddd)[0]
  let k = k + 1
end
let load_high_min = minimum(charge_high)
let load_high_max = maximum(charge_high)
let load_low_min = minimum(charge_low)
let load_low_max = maximum(charge_low)
print load_high_min load_high_max load_low_min load_low_max

echo "phase_sampler: codes at 16 ref positions (code15 ... code0)"
let code_errors = 0
let rotation_errors = 0
let first_fraction = -1
let first_reference = 0
let unstable = 0
let count_errors = 0
let retime_min = 1
let retime_max = 0
let n = 0
while n lt 17
  let tstart = delay + n*ref_period
  meas tran sample when v(xsampler.ref_branch2)=$&half rise=1 td=$&tstart
  let tsample = sample + aperture
  let bits = vector(16)
  let tearly = sample + 0.6n
  let tlate = sample + ref_period - 0.2n
  set line = ""
  set expect_line = ""
  let k = 15
  while k ge 0
    let j = k + 8
    if j ge 16
      let j = j - 16
    end
    meas tran va find v(phase$&k) at=$&tsample
    meas tran vb find v(phase$&j) at=$&tsample
    let expect = 0
    if va gt vb
      let expect = 1
    end
    meas tran c_early find v(code$&k) at=$&tearly
    meas tran c_late find v(code$&k) at=$&tlate
    let got = 0
    if c_early gt half
      let got = 1
    end
    let got_late = 0
    if c_late gt half
      let got_late = 1
    end
    if got ne got_late
      let unstable = unstable + 1
    end
    if got ne expect
      let code_errors = code_errors + 1
    end
    set line = "$line$&got"
    set expect_line = "$expect_line$&expect"
    let bits[k] = got
    let k = k - 1
  end

  * Find the last phase high, which must move on by one each reference
  let fraction = -1
  let k = 0
  while k lt 16
    let j = k + 1
    if j ge 16
      let j = 0
    end
    if bits[k] gt bits[j]
      let fraction = k
    end
    let k = k + 1
  end
  let agree = 0
  let k = 0
  while k lt 8
    if bits[k] eq bits[k+8]
      let agree = agree + 1
    end
    let k = k + 1
  end

  * Skip boundary codes, where one pair agrees and the last phase high is ambiguous
  if agree eq 0
    if first_fraction ge 0
      let expect_fraction = first_fraction + n - first_reference
      let expect_fraction = expect_fraction - 16*floor(expect_fraction/16)
      if fraction ne expect_fraction
        let rotation_errors = rotation_errors + 1
      end
    else
      let first_fraction = fraction
      let first_reference = n
    end
  end
  let position = (sample - phase0_edge)/step
  let position = position - 16*floor(position/16)

  * Check each capture against the count after the tap edge that clocked it
  let sampled = 0*vector(2)
  let expect_count = 0*vector(2)
  let flag = 0
  let capture = 0
  while capture lt 2
    let tap = 6 + 4*capture
    meas tran retimed_edge when v(xsampler.ref_retimed$&tap)=$&half rise=1 td=$&sample
    let tback = retimed_edge - period
    meas tran tap_edge when v(tap$&tap)=$&half rise=1 td=$&tback
    let retime = retimed_edge - tap_edge
    if retime lt retime_min
      let retime_min = retime
    end
    if retime gt retime_max
      let retime_max = retime
    end
    let edges = floor((tap_edge - phase0_edge)/period) + 1
    let expect_count[capture] = edges - 64*floor(edges/64)
    let tread = retimed_edge + 1n
    let b = 0
    while b lt 6
      if capture eq 0
        meas tran bit find v(count_early$&b) at=$&tread
      else
        meas tran bit find v(count_late$&b) at=$&tread
      end
      if bit gt half
        let sampled[capture] = sampled[capture] + 2^b
      end
      let b = b + 1
    end
    if sampled[capture] ne expect_count[capture]
      let count_errors = count_errors + 1
      let flag = 1
    end
    let capture = capture + 1
  end
  let early = sampled[0]
  let late = sampled[1]
  let early_expected = expect_count[0]
  let late_expected = expect_count[1]
  echo "ref $&n position $&position code $line expected $expect_line last high $&fraction early $&early expected $&early_expected late $&late expected $&late_expected miss $&flag"
  let n = n + 1
end
print code_errors rotation_errors unstable count_errors retime_min retime_max

echo "phase_sampler: count settling after the tap0 edges that carry into count4 and count5"
let wrap16 = phase0_edge + 15*period
meas tran settle16 when v(count4)=$&half rise=1 td=$&wrap16
let settle16 = settle16 - wrap16
let wrap32 = phase0_edge + 31*period
meas tran settle32 when v(count5)=$&half rise=1 td=$&wrap32
let settle32 = settle32 - wrap32
meas tran settle3 when v(count3)=$&half fall=1 td=$&wrap32
let settle3 = settle3 - wrap32
print settle3 settle16 settle32

* Sweep ref across the phase 2 crossing in 4 ps, 1 ps and 0.1 ps steps, each
* sweep centred on the flip that the one before found
let const.centre = -aperture - 20p
while sweep lt sweeps
  if sweep eq 0
    let const.increment = 4p
  end
  if sweep eq 1
    let const.increment = 1p
  end
  if sweep eq 2
    let const.increment = 0.1p
  end
  let const.offset = centre - 5*increment
  let const.ref_period = 2*period + increment
  let target = crossing + 2*period + offset
  let const.delay = target - tree_delay
  let high = period
  let vhigh = 2*half
  alter @vref[pulse] = [ 0 $&vhigh $&delay 300p 300p $&high $&ref_period ]
  let stop = delay + 11*ref_period + 1n
  echo "phase_sampler: boundary sweep $&sweep, 11 references, step $&increment"
  tran 4p $&stop
  let half = v(vddd)[0]/2
  let first_flip = 0
  let last_flip = 0
  let bias = 0
  let previous = -1
  let invalid = 0
  let n = 0
  while n lt 11
    let tstart = delay + n*ref_period
    meas tran sample when v(xsampler.ref_branch2)=$&half rise=1 td=$&tstart
    let tback = sample - period/4
    meas tran cross when v(phase2)=v(phase10) rise=1 td=$&tback
    let offset_now = sample - cross
    let tread = sample + 0.6n
    set line = ""
    let bits = vector(16)
    let k = 15
    while k ge 0
      meas tran c find v(code$&k) at=$&tread
      let got = 0
      if c gt half
        let got = 1
      end
      let bits[k] = got
      set line = "$line$&got"
      let k = k - 1
    end
    let agree = 0
    let k = 0
    while k lt 8
      if bits[k] eq bits[k+8]
        let agree = agree + 1
      end
      let k = k + 1
    end
    let transitions = 0
    let k = 0
    while k lt 16
      let j = k + 1
      if j ge 16
        let j = 0
      end
      if bits[k] ne bits[j]
        let transitions = transitions + 1
      end
      let k = k + 1
    end
    let valid = 1
    if agree gt 1
      let valid = 0
    end
    if transitions ne 2
      let valid = 0
    end
    if valid eq 0
      let invalid = invalid + 1
    end
    let pair = bits[2] + 2*bits[10]
    if previous ge 0
      if pair ne previous
        if first_flip eq 0
          let first_flip = offset_now
        end
        let last_flip = offset_now
      end
    end
    let previous = pair
    if n eq 0
      let bias = offset_now - offset
    end
    let offset_ps = offset_now*1e12
    echo "offset $&offset_ps ps code $line agreeing pairs $&agree valid $&valid"
    let n = n + 1
  end
  print invalid first_flip last_flip
  if first_flip ne 0
    let const.centre = (first_flip + last_flip)/2 - bias
  end
  let const.sweep = sweep + 1
end
.endc
.end
