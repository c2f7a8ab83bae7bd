Fine DAC transfer, code steps and glitch
.include build/dev/header_tt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/netlist/bias_gen.spice
.include build/netlist/dac_unary.spice
.include build/netlist/dac_binary.spice
.include spice/fine_dac.spice
.options method=trap
.param vsupply={vdd}
.csparam vsupply={vdd}

* supplies, the analog side and the DAC's vring on sources of their own to read their power
vdda vdda 0 {vdd}
vring vring 0 1.49
vddd vddd 0 {vdd}

* enable held high, and raised at 100 ns for the start-up run
venable enable_in 0 dc 0 pwl(0 0 1 0)
xenable enable_in 0 0 vddd vddd enable sky130_fd_sc_hd__inv_1
xbias vdda 0 enable nbias nref bias_gen

* Each input is a level decoded from vcode, which the DC sweep steps, plus a step, scaled per bit,
* that moves the code at 10 ns in the transient.
vcode code 0 0
vstep step 0 pwl(0 0 10n 0 10.1n {vsupply})
blevel0 level0 toggle0 v={vsupply}*(1 - (floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2)))
etoggle0 toggle0 0 step 0 0
blevel1 level1 toggle1 v={vsupply}*(1 - (floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4)))
etoggle1 toggle1 0 step 0 0
blevel2 level2 toggle2 v={vsupply}*(1 - (floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8)))
etoggle2 toggle2 0 step 0 0
blevel3 level3 toggle3 v={vsupply}*(1 - (floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16)))
etoggle3 toggle3 0 step 0 0
blevel4 level4 toggle4 v={vsupply}*(1 - (floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32)))
etoggle4 toggle4 0 step 0 0
blevel5 level5 toggle5 v={vsupply}*(1 - (floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64)))
etoggle5 toggle5 0 step 0 0
blevel6 level6 toggle6 v={vsupply}*(1 - (floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128)))
etoggle6 toggle6 0 step 0 0
blevel7 level7 toggle7 v={vsupply}*(1 - (floor((v(code) + 0.5)/128) - 2*floor((v(code) + 0.5)/256)))
etoggle7 toggle7 0 step 0 0

* input drivers, inverting
xf0 level0 0 0 vddd vddd fine0 sky130_fd_sc_hd__inv_1
xf1 level1 0 0 vddd vddd fine1 sky130_fd_sc_hd__inv_1
xf2 level2 0 0 vddd vddd fine2 sky130_fd_sc_hd__inv_1
xf3 level3 0 0 vddd vddd fine3 sky130_fd_sc_hd__inv_1
xf4 level4 0 0 vddd vddd fine4 sky130_fd_sc_hd__inv_1
xf5 level5 0 0 vddd vddd fine5 sky130_fd_sc_hd__inv_1
xf6 level6 0 0 vddd vddd fine6 sky130_fd_sc_hd__inv_1
xf7 level7 0 0 vddd vddd fine7 sky130_fd_sc_hd__inv_1

xdac vdda 0 vring nbias fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 bias_p bias_n fine_dac

* ring's tuning pair, eight stages, drains at half of vring on supplies of their own
vring_load ring_supply 0 1.49
vring_mid ring_mid 0 0.745
vring_mid_n ring_mid_n 0 0.745
xtune_p1 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xtune_p2 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xtune_p3 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xtune_p4 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xtune_p5 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xtune_p6 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xtune_p7 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xtune_p8 ring_mid bias_p ring_supply ring_supply sky130_fd_pr__pfet_01v8_lvt W=96 nf=12 L=0.5
xtune_n1 ring_mid_n bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xtune_n2 ring_mid_n bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xtune_n3 ring_mid_n bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xtune_n4 ring_mid_n bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xtune_n5 ring_mid_n bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xtune_n6 ring_mid_n bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xtune_n7 ring_mid_n bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5
xtune_n8 ring_mid_n bias_n 0 0 sky130_fd_pr__nfet_01v8 W=48 nf=6 L=0.5

* tuning currents as voltages for the noise runs, which need an input source of their own
hring_p ring_p_out 0 vring_load 1
hring_n ring_n_out 0 vring_mid_n 1
vnoise_in noise_in 0 dc 0 ac 1
rnoise_in noise_in 0 1k

* test current into the reference diode's node, for the pole of the nbias filter
inref_test 0 nref dc 0 ac 1u

.control
set num_threads=1
* Sweep every code at DC in one sweep, each point starting from the last. Separate op runs for each
* code needed gmin stepping and crashed ngspice part way through the sweep.
echo "fine_dac: DC sweep of 256 codes"
save v(bias_p) v(xdac.ncasc) v(xdac.xunary15.tail) v(xdac.xunary15.steer) v(xdac.dump) i(vdda) i(vring) i(vring_load) i(vring_mid_n) @m.xdac.xndiode.msky130_fd_pr__nfet_01v8[id]
* Tighten the tolerance for the sweep, since the default 0.1% of 300 uA is a third of an LSB.
option reltol=1e-6
dc vcode 0 255 1
option reltol=1e-3
let idiode = @m.xdac.xndiode.msky130_fd_pr__nfet_01v8[id]
let vdda_current = -i(vdda)
let vring_current = -i(vring)
let ring_p = -i(vring_load)
let ring_n = -i(vring_mid_n)
let line_p = v(bias_p)
let casc_gate = v(xdac.ncasc)
let mirror_drain = v(xdac.xunary15.tail)
let cascode_drain = v(xdac.xunary15.steer)
let dump_line = v(xdac.dump)
let sweep_points = length(idiode)
if sweep_points <> 256
  echo "error: the DC sweep holds $&sweep_points codes"
end
foreach code 0 255
  let gate_now = casc_gate[$code]
  let tail_now = mirror_drain[$code]
  let steer_now = cascode_drain[$code]
  let p_now = line_p[$code]
  let dump_now = dump_line[$code]
  echo "result headroom code $code: ncasc $&gate_now, mirror drain $&tail_now, cascode drain $&steer_now, bias_p $&p_now, dump $&dump_now"
end
let code = 0
while code < 256
  let now_ua = idiode[code]*1e6
  let ring_p_ua = ring_p[code]*1e6
  let ring_n_ua = ring_n[code]*1e6
  echo "code $&code current_ua $&now_ua ring_p_ua $&ring_p_ua ring_n_ua $&ring_n_ua"
  let code = code + 32
end
setplot const
let current = dc1.idiode
let supply = dc1.vdda_current
let ring_supply = dc1.vring_current
let headroom = dc1.line_p
let tuning_p = dc1.ring_p
let tuning_n = dc1.ring_n
destroy all

* transfer figures
let lsb = (current[255] - current[0])/255
let dnl_worst = 0
let dnl_code = 0
let inl_worst = 0
let inl_code = 0
let monotonic = 1
let k = 1
while k < 256
  let dnl = (current[k] - current[k-1])/lsb - 1
  let inl = (current[k] - current[0])/lsb - k
  if abs(dnl) > abs(dnl_worst)
    let dnl_worst = dnl
    let dnl_code = k
  end
  if abs(inl) > abs(inl_worst)
    let inl_worst = inl
    let inl_code = k
  end
  if current[k] <= current[k-1]
    let monotonic = 0
  end
  let k = k + 1
end
let i0_ua = current[0]*1e6
let i127_ua = current[127]*1e6
let i128_ua = current[128]*1e6
let i255_ua = current[255]*1e6
let lsb_na = lsb*1e9
let power0_mw = supply[0]*vsupply*1e3
let power255_mw = supply[255]*vsupply*1e3
let vring0_ua = ring_supply[0]*1e6
let vring255_ua = ring_supply[255]*1e6
echo "result i0_ua        $&i0_ua"
echo "result i127_ua      $&i127_ua"
echo "result i128_ua      $&i128_ua"
echo "result i255_ua      $&i255_ua"
echo "result lsb_na       $&lsb_na"
echo "result dnl_worst    $&dnl_worst at code $&dnl_code"
echo "result inl_worst    $&inl_worst at code $&inl_code"
echo "result monotonic    $&monotonic"
let bias_p0 = headroom[0]
let bias_p255 = headroom[255]
echo "result bias_p_v     $&bias_p0 at code 0, $&bias_p255 at code 255"
echo "result power0_mw    $&power0_mw"
echo "result power255_mw  $&power255_mw"
echo "result vring_ua     $&vring0_ua at code 0, $&vring255_ua at code 255"

* write the sweep against a code scale of its own
* The sweep vectors sit in the constants plot, whose scale is the one-point
* constant yes, and wrdata writes one row per scale point.
setplot new
let fine_code = vector(256)
setscale fine_code
let current_ua = const.current*1e6
let ring_p_ua = const.tuning_p*1e6
let ring_n_ua = const.tuning_n*1e6
set wr_vecnames
wrdata fine_dac_sweep.txt current_ua ring_p_ua ring_n_ua
setplot const

* code steps, each from its own operating point
echo "fine_dac: code-step transients"
save v(bias_p) v(bias_n) v(nbias) @m.xdac.xndiode.msky130_fd_pr__nfet_01v8[id]
let half_lsb = lsb/2
compose start_codes values 127 128 0 255
compose end_codes values 128 127 255 0
let case = 0
while case < 4
  setplot const
  let from_code = start_codes[case]
  let to_code = end_codes[case]
  let bit = 0
  while bit < 8
    let from_bit = floor(from_code/2^bit) - 2*floor(from_code/2^(bit+1))
    let to_bit = floor(to_code/2^bit) - 2*floor(to_code/2^(bit+1))
    let gain = from_bit - to_bit
    alter etoggle$&bit gain = $&gain
    let bit = bit + 1
  end
  alter vcode dc = $&from_code
  tran 20p 300n 0 100p
  let idiode = @m.xdac.xndiode.msky130_fd_pr__nfet_01v8[id]

  * settle to half an LSB of the value at 250 to 300 ns
  meas tran before avg idiode from=5n to=10n
  meas tran final avg idiode from=250n to=300n
  meas tran peak_max max idiode from=10n to=300n
  meas tran peak_min min idiode from=10n to=300n
  meas tran nbias_max max v(nbias) from=10n to=300n
  meas tran nbias_min min v(nbias) from=10n to=300n
  let upper = final + half_lsb
  let lower = final - half_lsb
  let cross_upper = 10n
  let cross_lower = 10n
  if peak_max > upper
    meas tran cross_upper when idiode=upper cross=last from=10n to=300n
  end
  if peak_min < lower
    meas tran cross_lower when idiode=lower cross=last from=10n to=300n
  end
  let settle = cross_upper
  if cross_lower > cross_upper
    let settle = cross_lower
  end
  let settle_ns = (settle - 10n)*1e9
  let before_ua = before*1e6
  let final_ua = final*1e6
  let overshoot = peak_max - max(before, final)
  let undershoot = min(before, final) - peak_min
  let glitch_lsb = max(overshoot, undershoot)/lsb
  let nbias_mv = (nbias_max - nbias_min)*1e3
  let residue_lsb = (final - current[to_code])/lsb
  echo "result step $&from_code -> $&to_code: $&before_ua -> $&final_ua uA, settle_ns $&settle_ns, glitch_lsb $&glitch_lsb, nbias_pp_mv $&nbias_mv, off_dc_lsb_at_300ns $&residue_lsb"
  setplot const
  let case = case + 1
end

* noise of the ring's tuning currents, relative to their DC value
echo "fine_dac: noise of the tuning currents"
* Save every node again, because noise and ac write nothing under the narrow save lists above.
save all
setplot const
compose noise_codes values 0 255
let case = 0
while case < 2
  setplot const
  let at_code = noise_codes[case]
  alter vcode dc = $&at_code
  op
  let dc_p = abs(i(vring_load))
  let dc_n = abs(i(vring_mid_n))
  set dc_p_text = "$&dc_p"
  set dc_n_text = "$&dc_n"
  set code_text = "$&at_code"
  noise v(ring_p_out) vnoise_in dec 10 1k 100meg
  setplot previous
  let relative = db(onoise_spectrum/$dc_p_text)
  let at_100k = relative[20]
  let at_1meg = relative[30]
  let at_10meg = relative[40]
  echo "result noise code $code_text ring_p: dBc_per_hz $&at_100k at 100 kHz, $&at_1meg at 1 MHz, $&at_10meg at 10 MHz"
  noise v(ring_n_out) vnoise_in dec 10 1k 100meg
  setplot previous
  let relative = db(onoise_spectrum/$dc_n_text)
  let at_100k = relative[20]
  let at_1meg = relative[30]
  let at_10meg = relative[40]
  echo "result noise code $code_text ring_n: dBc_per_hz $&at_100k at 100 kHz, $&at_1meg at 1 MHz, $&at_10meg at 10 MHz"
  setplot const
  let case = case + 1
end

* pole of the nbias filter with the DAC's gates on it, at the code the filter was first measured at
echo "fine_dac: nbias filter"
alter vcode dc = 74
op
ac dec 40 1k 10meg
let filter_db = db(v(nbias)/v(nref))
meas ac nbias_pole_hz when filter_db=-3
let nbias_pole_khz = nbias_pole_hz/1e3
echo "result nbias_pole_khz $&nbias_pole_khz"

* start-up from enable at code 128, read at the end of the 2 us bias wait and later
echo "fine_dac: start-up"
setplot const
let bit = 0
while bit < 8
  alter etoggle$&bit gain = 0
  let bit = bit + 1
end
alter vcode dc = 128
let dc_p = tuning_p[128]
let dc_n = tuning_n[128]
set dc_p_text = "$&dc_p"
set dc_n_text = "$&dc_n"
alter @venable[pwl] = [ 0 $&vsupply 100n $&vsupply 101n 0 ]
tran 1n 12u 0 5n
let start_p = -i(vring_load)
let start_n = -i(vring_mid_n)
foreach wait 2.1u 4.1u 8.1u
  meas tran p_now find start_p at=$wait
  meas tran n_now find start_n at=$wait
  let p_off = (p_now/$dc_p_text - 1)*100
  let n_off = (n_now/$dc_n_text - 1)*100
  echo "result start at $wait after enable: ring_p off DC by $&p_off %, ring_n by $&n_off %"
end
.endc
.end
