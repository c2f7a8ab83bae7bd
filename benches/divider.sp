Divider chain on a tap0-like clock

.include build/dev/header_tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/tspc_div2.spice
.include build/netlist/out_buffer.spice
.include spice/div16.spice
.include spice/div2.spice
.include spice/div4.spice

.options method=trap
.param period=1.5625n
.param edges=80
.param release=6.3n

* supplies
Vdiv vddd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vdrv vdrv 0 {vdd}

* clock source and tap-like driver
Vclock clock_source 0 pulse(0 {vdd} 1n 30p 30p {period/2-30p} {period} {edges})
Xtap_a clock_source 0 0 vdrv vdrv tap_b sky130_fd_sc_hd__inv_1
Xtap_b tap_b 0 0 vdrv vdrv tap0 sky130_fd_sc_hd__inv_2
* wire estimate
Ctap0 tap0 0 5f

* clock pin current sense
Vsense16 tap0 clock16 0
Vsense2 tap0 clock2 0
Vsense4 tap0 clock4 0

* reset released mid-cycle, through a kit inverter
Vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
Xreset reset_source 0 0 vdrv vdrv reset_n sky130_fd_sc_hd__inv_1

* dividers
Xdiv16 vddd 0 clock16 reset_n count0 count1 count2 count3 count4 count5 div16
Xdiv2 vddd 0 clock2 reset_n out320 div2
Xdiv4 vddd 0 clock4 reset_n out160 div4

* sampler count flops, one dfxtp_1 D pin on each retimed edge
* The pins are capacitors to keep the run short. 2 fF is above the kit
* flop's own D pin, which the lone flops below measure at every corner.
Cpin_early0 count0 0 2f
Cpin_early1 count1 0 2f
Cpin_early2 count2 0 2f
Cpin_early3 count3 0 2f
Cpin_early4 count4 0 2f
Cpin_early5 count5 0 2f
Cpin_late0 count0 0 2f
Cpin_late1 count1 0 2f
Cpin_late2 count2 0 2f
Cpin_late3 count3 0 2f
Cpin_late4 count4 0 2f
Cpin_late5 count5 0 2f

* wire estimate, counter to sampler
Croute0 count0 0 10f
Croute1 count1 0 10f
Croute2 count2 0 10f
Croute3 count3 0 10f
Croute4 count4 0 10f
Croute5 count5 0 10f

* wire estimate inside the sampler, as in phase_sampler
Csampler0 count0 0 2f
Csampler1 count1 0 2f
Csampler2 count2 0 2f
Csampler3 count3 0 2f
Csampler4 count4 0 2f
Csampler5 count5 0 2f

* count3 buffer and watchdog estimate, as in pll_core
* The buffer is part of pll_core and runs from vddd. Four dfrtp_1 cells, 15 more clock pins at
* 1.79 fF and 200 um of wire at about 0.2 fF/um stand for the logic, so the flops run from vdrv.
Xcount3_buffer count3 0 0 vddd vddd watchdog_clock sky130_fd_sc_hd__clkbuf_1
Xwatchdog0 watchdog_clock 0 vdrv 0 0 vdrv vdrv watchdog_q0 sky130_fd_sc_hd__dfrtp_1
Xwatchdog1 watchdog_clock 0 vdrv 0 0 vdrv vdrv watchdog_q1 sky130_fd_sc_hd__dfrtp_1
Xwatchdog2 watchdog_clock 0 vdrv 0 0 vdrv vdrv watchdog_q2 sky130_fd_sc_hd__dfrtp_1
Xwatchdog3 watchdog_clock 0 vdrv 0 0 vdrv vdrv watchdog_q3 sky130_fd_sc_hd__dfrtp_1
Cwatchdog watchdog_clock 0 67f

* output buffers into the pad load
Xbuffer320 vbuf 0 out320 clk320 out_buffer
Xbuffer160 vbuf 0 out160 clk160 out_buffer
Cclk320 clk320 0 200f
Cclk160 clk160 0 200f

* lone stage for the clock input capacitance
Xlone_a clock_source 0 0 vdrv vdrv lone_b sky130_fd_sc_hd__inv_1
Xlone_b lone_b 0 0 vdrv vdrv lone_tap sky130_fd_sc_hd__inv_2
Vsense_lone lone_tap lone_clock 0
Xlone vdrv 0 lone_clock reset_n lone_q lone_q_n tspc_div2
Clone lone_q_n 0 5f

* lone kit flops for the D pin charge, clock held low and held high
Xpin_driver lone_q 0 0 vdrv vdrv pin_drive sky130_fd_sc_hd__inv_1
Vsense_pin_low pin_drive pin_low 0
Vsense_pin_high pin_drive pin_high 0
Vpin_clock_low pin_clock_low 0 0
Vpin_clock_high pin_clock_high 0 {vdd}
Xpin_low pin_clock_low pin_low 0 0 vdrv vdrv pin_low_q sky130_fd_sc_hd__dfxtp_1
Xpin_high pin_clock_high pin_high 0 0 vdrv vdrv pin_high_q sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

if $?divider_sweep

  * sweep the clock, one data file a point
  * Every point runs 75 edges past the reset release, so count[5:0] wraps once.
  echo "divider: clock sweep"
  foreach mhz 900 1100 1300 1500 1700 2000 2300 2600 3000
    let p = 1e-6/$mhz
    let n = floor(6.3e-9/p) + 75
    let stop = 1e-9 + n*p + 4e-9
    let step = p/50
    alterparam period = $&p
    alterparam edges = $&n
    reset
    echo "divider: $mhz MHz, $&n edges"
    tran 1p $&stop 0 $&step
    set data = count_$mhz
    wrdata $data v(tap0) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
    echo "RESULT sweep_point $mhz edges $&n"
  end

else

  let nedges = 80
  let sample_delay = 1.1e-9

  * run at 640 MHz
  echo "divider: 640 MHz run"
  tran 1p 130n 0 20p

  * find the clock edges
  meas tran supply find v(vddd) at=2n
  let vh = supply/2
  meas tran tfirst when v(tap0)=$&vh rise=1
  meas tran tsecond when v(tap0)=$&vh rise=2
  let tper = tsecond - tfirst
  meas tran tap_rise trig v(tap0) val=0.36 rise=20 targ v(tap0) val=1.44 rise=20
  echo "tap0 period $&tper s, 20-80 rise $&tap_rise s"

  * walk every edge
  let worst_low = 0
  let worst_low_edge = -1
  let worst_high = 0
  let worst_high_edge = -1
  let earliest = 1
  let bad_sequence = 0
  let bad_sample = 0
  let bad_align = 0
  let started = 0
  let first_edge = -1
  let previous = 0
  let wraps = 0
  let k = 1
  while k <= nedges
    let te = -1
    meas tran te when v(tap0)=$&vh rise=$&k
    let late = te + tper - 20e-12
    let early = te + sample_delay
    meas tran l0 find v(count0) at=$&late
    meas tran l1 find v(count1) at=$&late
    meas tran l2 find v(count2) at=$&late
    meas tran l3 find v(count3) at=$&late
    meas tran l4 find v(count4) at=$&late
    meas tran l5 find v(count5) at=$&late
    meas tran e0 find v(count0) at=$&early
    meas tran e1 find v(count1) at=$&early
    meas tran e2 find v(count2) at=$&early
    meas tran e3 find v(count3) at=$&early
    meas tran e4 find v(count4) at=$&early
    meas tran e5 find v(count5) at=$&early
    meas tran o320 find v(out320) at=$&late
    meas tran o160 find v(out160) at=$&late
    let value = (l0 gt vh) + 2*(l1 gt vh) + 4*(l2 gt vh) + 8*(l3 gt vh) + 16*(l4 gt vh) + 32*(l5 gt vh)
    let sampled = (e0 gt vh) + 2*(e1 gt vh) + 4*(e2 gt vh) + 8*(e3 gt vh) + 16*(e4 gt vh) + 32*(e5 gt vh)
    if ((o320 gt vh) ne (l0 gt vh)) or ((o160 gt vh) ne (l1 gt vh))
      let bad_align = bad_align + 1
    end
    if started eq 1
      let expected = previous + 1
      if expected eq 64
        let expected = 0
        let wraps = wraps + 1
      end
      if value ne expected
        let bad_sequence = bad_sequence + 1
        echo "edge $&k: count $&value, expected $&expected"
      end
      if sampled ne value
        let bad_sample = bad_sample + 1
        echo "edge $&k: count $&sampled at the sample point, $&value settled"
      end
    end
    if (started eq 0) and (value gt 0)
      let started = 1
      let first_edge = k
    end

    * time every bit that toggled
    if started eq 1
      let bit = 0
      let weight = 1
      while bit < 6
        let new_bit = floor(value/weight) - 2*floor(value/(2*weight))
        let old_bit = floor(previous/weight) - 2*floor(previous/(2*weight))
        if new_bit ne old_bit
          let crossing = -1
          meas tran crossing when v(count$&bit)=$&vh cross=1 td=$&te
          let delay = crossing - te
          if crossing lt 0
            echo "edge $&k: bit $&bit did not cross"
            let bad_sequence = bad_sequence + 1
          end
          if (bit lt 4) and (delay gt worst_low)
            let worst_low = delay
            let worst_low_edge = previous
          end
          if (bit ge 4) and (delay gt worst_high)
            let worst_high = delay
            let worst_high_edge = previous
          end
          if delay lt earliest
            let earliest = delay
          end
        end
        let bit = bit + 1
        let weight = 2*weight
      end
    end
    let previous = value
    let k = k + 1
  end

  * compare first output edges after reset
  meas tran rise320 when v(out320)=$&vh rise=1
  meas tran rise160 when v(out160)=$&vh rise=1
  meas tran rise0 when v(count0)=$&vh rise=1
  meas tran rise1 when v(count1)=$&vh rise=1
  let skew320 = rise320 - rise0
  let skew160 = rise160 - rise1

  * average supply current over edges 20 to 60
  meas tran t20 when v(tap0)=$&vh rise=20
  meas tran t60 when v(tap0)=$&vh rise=60
  meas tran idiv avg i(vdiv) from=$&t20 to=$&t60
  meas tran ibuf avg i(vbuf) from=$&t20 to=$&t60
  let power_div = -idiv*supply
  let power_buf = -ibuf*supply

  * integrate clock pin charge at edge 40
  meas tran t40 when v(tap0)=$&vh rise=40
  let from = t40 - tper/4
  let to = t40 + tper/4
  meas tran q16 integ i(vsense16) from=$&from to=$&to
  meas tran q2 integ i(vsense2) from=$&from to=$&to
  meas tran q4 integ i(vsense4) from=$&from to=$&to
  meas tran qlone integ i(vsense_lone) from=$&from to=$&to
  let cap16 = abs(q16)/supply
  let cap2 = abs(q2)/supply
  let cap4 = abs(q4)/supply
  let cap_lone = abs(qlone)/supply

  * integrate flop D pin charge over one rise and one fall
  * pin_drive changes once a clock period, so a window of one period holds one transition.
  meas tran pin_up when v(pin_drive)=$&vh rise=10
  meas tran pin_down when v(pin_drive)=$&vh fall=10
  let from = pin_up - tper/2
  let to = pin_up + tper/2
  meas tran q_low_up integ i(vsense_pin_low) from=$&from to=$&to
  meas tran q_high_up integ i(vsense_pin_high) from=$&from to=$&to
  let from = pin_down - tper/2
  let to = pin_down + tper/2
  meas tran q_low_down integ i(vsense_pin_low) from=$&from to=$&to
  meas tran q_high_down integ i(vsense_pin_high) from=$&from to=$&to
  let pin_low = max(abs(q_low_up), abs(q_low_down))/supply
  let pin_high = max(abs(q_high_up), abs(q_high_down))/supply

  * print results
  let hold_edge = tper + earliest
  echo "RESULT first_counted_edge $&first_edge wraps $&wraps"
  echo "RESULT bad_sequence $&bad_sequence bad_sample_1p1ns $&bad_sample bad_align $&bad_align"
  echo "RESULT settle_low_s $&worst_low after count $&worst_low_edge"
  echo "RESULT settle_high_s $&worst_high after count $&worst_high_edge"
  echo "RESULT earliest_change_s $&earliest, next change after the sampled edge at $&hold_edge"
  echo "RESULT skew_320_s $&skew320 skew_160_s $&skew160"
  echo "RESULT power_dividers_w $&power_div power_buffers_w $&power_buf"
  echo "RESULT clock_pin_f div16 $&cap16 div2 $&cap2 div4 $&cap4 tspc $&cap_lone"
  echo "RESULT flop_pin_f clock_low $&pin_low clock_high $&pin_high"

  * run at 1400 MHz, above the ring's fastest point, for the data file
  echo "divider: 1400 MHz run"
  alterparam period = 714.2857p
  alterparam edges = 80
  reset
  tran 1p 62.2n 0 14p
  wrdata count_1400 v(tap0) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5)
  echo "RESULT fast_edges 80"

end
.endc

.end
