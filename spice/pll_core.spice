* pll_core analog top

.subckt pll_core vdda vssa vddd vssd ref bias_enable ring_start divider_reset_n
+ band0 band1 band2 band3 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ clk320 clk160
+ code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15
+ count_early0 count_early1 count_early2 count_early3 count_early4 count_early5
+ count_late0 count_late1 count_late2 count_late3 count_late4 count_late5
+ count3 ref_clock

* ring supply
xbandgap vdda vssa bias_enable vref bandgap
xregulator vdda vssa bias_enable vref vring ring_regulator

* bias, fixed current and fine tuning
xbias vdda vssa bias_enable nbias nref bias_gen
xfixed vdda vssa vring bias_enable nref bias_pf bias_nf ring_bias
xdac vdda vssa vring nbias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bias_p bias_n fine_dac

* oscillator
xring vring vssa bias_p bias_n bias_pf bias_nf band0 band1 band2 band3 ring_start
+ ring0 ring1 ring2 ring3 ring4 ring5 ring6 ring7
+ ring8 ring9 ring10 ring11 ring12 ring13 ring14 ring15 dco_ring

* one buffer and one tap on every ring node
xbuffer0 vddd vssd ring0 phase0 tap0 phase_buffer
xbuffer1 vddd vssd ring1 phase1 tap1 phase_buffer
xbuffer2 vddd vssd ring2 phase2 tap2 phase_buffer
xbuffer3 vddd vssd ring3 phase3 tap3 phase_buffer
xbuffer4 vddd vssd ring4 phase4 tap4 phase_buffer
xbuffer5 vddd vssd ring5 phase5 tap5 phase_buffer
xbuffer6 vddd vssd ring6 phase6 tap6 phase_buffer
xbuffer7 vddd vssd ring7 phase7 tap7 phase_buffer
xbuffer8 vddd vssd ring8 phase8 tap8 phase_buffer
xbuffer9 vddd vssd ring9 phase9 tap9 phase_buffer
xbuffer10 vddd vssd ring10 phase10 tap10 phase_buffer
xbuffer11 vddd vssd ring11 phase11 tap11 phase_buffer
xbuffer12 vddd vssd ring12 phase12 tap12 phase_buffer
xbuffer13 vddd vssd ring13 phase13 tap13 phase_buffer
xbuffer14 vddd vssd ring14 phase14 tap14 phase_buffer
xbuffer15 vddd vssd ring15 phase15 tap15 phase_buffer

* Dummy taps carry the dividers' load of tap 0 (about 20 fF), so every tap switches alike
ctap1 tap1 vssd 20f
ctap2 tap2 vssd 20f
ctap3 tap3 vssd 20f
ctap4 tap4 vssd 20f
ctap5 tap5 vssd 20f
ctap7 tap7 vssd 20f
ctap8 tap8 vssd 20f
ctap9 tap9 vssd 20f
ctap11 tap11 vssd 20f
ctap12 tap12 vssd 20f
ctap13 tap13 vssd 20f
ctap14 tap14 vssd 20f
ctap15 tap15 vssd 20f

* detector
xsampler vddd vssd ref
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 tap6 tap10
+ count0 count1 count2 count3_local count4 count5
+ code0 code1 code2 code3 code4 code5 code6 code7
+ code8 code9 code10 code11 code12 code13 code14 code15
+ count_early0 count_early1 count_early2 count_early3 count_early4 count_early5
+ count_late0 count_late1 count_late2 count_late3 count_late4 count_late5
+ ref_clock phase_sampler

* counter and output dividers, all on tap 0
xdiv16 vddd vssd tap0 divider_reset_n count0 count1 count2 count3_local count4 count5 div16
xdiv2 vddd vssd tap0 divider_reset_n clk320_div div2
xdiv4 vddd vssd tap0 divider_reset_n clk160_div div4
xout320 vddd vssd clk320_div clk320 out_buffer
xout160 vddd vssd clk160_div clk160 out_buffer

* count3 to the logic's reference watchdog
* A clkbuf_1 beside the counter drives the watchdog's clock. Loaded directly with the estimate
* below, count3 settled 1.21 ns after tap 0 at ss_hot, over the 0.977 ns that the tap 10 capture allows.
xcount3_buffer count3_local vssd vssd vddd vddd count3 sky130_fd_sc_hd__clkbuf_1

* watchdog estimate, until the logic is placed
* The watchdog clocks 19 flops on count3. Four are kit dfrtp_1 cells with D held low, and the other
* 15 clock pins (1.79 fF each) join 200 um of met1/met2 at about 0.2 fF/um in cw_count3.
xwatchdog0 count3 vssd vddd vssd vssd vddd vddd watchdog_q0 sky130_fd_sc_hd__dfrtp_1
xwatchdog1 count3 vssd vddd vssd vssd vddd vddd watchdog_q1 sky130_fd_sc_hd__dfrtp_1
xwatchdog2 count3 vssd vddd vssd vssd vddd vddd watchdog_q2 sky130_fd_sc_hd__dfrtp_1
xwatchdog3 count3 vssd vddd vssd vssd vddd vddd watchdog_q3 sky130_fd_sc_hd__dfrtp_1

* wire estimates
cw_tap0 tap0 vssd 4f
cw_tap6 tap6 vssd 18f
cw_tap10 tap10 vssd 18f
cw_count3 count3 vssd 67f
cw_nbias nbias vssa 5f
cw_bias_p bias_p vssa 10f
cw_bias_n bias_n vssa 10f
cw_bias_pf bias_pf vssa 10f
cw_bias_nf bias_nf vssa 10f
cw_vref vref vssa 5f

.ends pll_core
