nelta_th track-and-hold bench
.include ../spice/nelta_th.spice
.include ../spice/nelta_clkgen.spice
.include ../spice/nelta_bias.spice
.include ../spice/nelta_ladder.spice

* PREAMP FRONT ENDS
* th_load_p and th_load_n hold the slices' own tail, pair, dummies, loads, reset and latch
* input pair, taken from the slice netlists by scripts/make_th_load.py.
.include th_load.inc

* SUPPLY
* The T/H takes its supply through its own 0 V source, so power_mw is its own.
Vdda vdda 0 {vdd}
Vsense_th vdda vdda_th 0

* REFERENCES THROUGH 1 OHM
Vrefp vrefp_source 0 1.2
Rrefp vrefp_source vrefp 1
Vrefn vrefn_source 0 0.4
Rrefn vrefn_source vrefn 1

* INPUT, 50 OHM SOURCE
Vsig src_sine 0 SIN(0.8 0.4 96.875meg)
Vstep src src_sine PULSE(0 0 0 10p 10p 1n 2n)
Rsource src vin 50

* CLOCK AND PHASES
* CLK rises through 50 % at 5 ns and every 5 ns after.
Vclk clk_source 0 PULSE(0 {vdd} 4.95n 100p 100p 2.4n 5n)
Rclk clk_source clk 50
Xclkgen vdda 0 clk phi_b phi_t phi_r phi_rb phi_l phi_lb nelta_clkgen
* The reset phases carry 100 fF of wire and the rails of the drawn slices (16 fF in each
* slice of the phase's own type, 10 fF in the others); the front ends add their gates. The
* latch clocks are loaded as in the clock generator bench, because their return times set
* when the resets close again.
Cphi_r phi_r 0 500f
Cphi_rb phi_rb 0 506f
Cphi_l phi_l 0 922f
Cphi_lb phi_lb 0 918f

* DEVICE UNDER TEST
Xth vdda_th 0 vin h phi_b phi_t nelta_th
Ch h 0 430f $ 60 fF along the array and about 12 fF inside each drawn slice (extraction)

* BIAS AND TAPS
Xbias vdda 0 vbn vbp nelta_bias
Xladder vrefp vrefn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 nelta_ladder

* TAP WIRES
Ct1 t1 0 5f
Ct2 t2 0 5f
Ct3 t3 0 5f
Ct4 t4 0 5f
Ct5 t5 0 5f
Ct6 t6 0 5f
Ct7 t7 0 5f
Ct8 t8 0 5f
Ct9 t9 0 5f
Ct10 t10 0 5f
Ct11 t11 0 5f
Ct12 t12 0 5f
Ct13 t13 0 5f
Ct14 t14 0 5f
Ct15 t15 0 5f
Ct16 t16 0 5f
Ct17 t17 0 5f
Ct18 t18 0 5f
Ct19 t19 0 5f
Ct20 t20 0 5f
Ct21 t21 0 5f
Ct22 t22 0 5f
Ct23 t23 0 5f
Ct24 t24 0 5f
Ct25 t25 0 5f
Ct26 t26 0 5f
Ct27 t27 0 5f
Ct28 t28 0 5f
Ct29 t29 0 5f
Ct30 t30 0 5f
Ct31 t31 0 5f

* PREAMP LOAD
Xload1 vdda 0 h t1 vbp phi_r th_load_p
Xload2 vdda 0 h t2 vbp phi_r th_load_p
Xload3 vdda 0 h t3 vbp phi_r th_load_p
Xload4 vdda 0 h t4 vbp phi_r th_load_p
Xload5 vdda 0 h t5 vbp phi_r th_load_p
Xload6 vdda 0 h t6 vbp phi_r th_load_p
Xload7 vdda 0 h t7 vbp phi_r th_load_p
Xload8 vdda 0 h t8 vbp phi_r th_load_p
Xload9 vdda 0 h t9 vbp phi_r th_load_p
Xload10 vdda 0 h t10 vbp phi_r th_load_p
Xload11 vdda 0 h t11 vbp phi_r th_load_p
Xload12 vdda 0 h t12 vbp phi_r th_load_p
Xload13 vdda 0 h t13 vbp phi_r th_load_p
Xload14 vdda 0 h t14 vbp phi_r th_load_p
Xload15 vdda 0 h t15 vbp phi_r th_load_p
Xload16 vdda 0 h t16 vbp phi_r th_load_p
Xload17 vdda 0 h t17 vbn phi_rb th_load_n
Xload18 vdda 0 h t18 vbn phi_rb th_load_n
Xload19 vdda 0 h t19 vbn phi_rb th_load_n
Xload20 vdda 0 h t20 vbn phi_rb th_load_n
Xload21 vdda 0 h t21 vbn phi_rb th_load_n
Xload22 vdda 0 h t22 vbn phi_rb th_load_n
Xload23 vdda 0 h t23 vbn phi_rb th_load_n
Xload24 vdda 0 h t24 vbn phi_rb th_load_n
Xload25 vdda 0 h t25 vbn phi_rb th_load_n
Xload26 vdda 0 h t26 vbn phi_rb th_load_n
Xload27 vdda 0 h t27 vbn phi_rb th_load_n
Xload28 vdda 0 h t28 vbn phi_rb th_load_n
Xload29 vdda 0 h t29 vbn phi_rb th_load_n
Xload30 vdda 0 h t30 vbn phi_rb th_load_n
Xload31 vdda 0 h t31 vbn phi_rb th_load_n

* RON PROBE, OFF IN THE SINE RUN
Iprobe h 0 PULSE(0 0 0 50p 50p 1n 2n)

.control
set num_threads=1

* STEP
* Steps up to 50 ps under the truncation-error test at trtol=1, which sets nearly every step
* (a 20 ps cap gave the same run time). Against fixed 5 ps steps this moved SFDR by +0.2 dB at
* tt and +0.3 dB at ff_hot, the held errors by at most 0.12 mV, the bandwidth by at most 8 MHz
* and the largest device voltage by -3.4 mV, in 5 min to 5.5 min of one core where 5 ps took
* 16 min (convergence runs of this deck, before CI). At the default trtol of 7, steps up to
* 20 ps cost 3 dB of SNDR at tt and moved the held errors by up to 1.5 mV. tstep stays 5 ps,
* because linearize takes its grid from it and the indices below count 5 ps points.
option trtol=1
save v(h) v(clk) v(vin) v(src) v(phi_b) v(phi_t) v(vdda) i(vsense_th)
save v(xth.boost_bottom) v(xth.boost_top) v(xth.bottom) v(xth.gate) v(xth.pass_gate) v(xth.phi_b_bar) v(xth.phi_t_bar) v(xth.pulldown) v(xth.trim_drive) v(xth.trim_stack) v(xth.well_reset)

* SINE RUN
* Four settling samples (5 ns to 20 ns), then 64 samples (25 ns to 340 ns).
tran 5p 341n 0 50p

* DEVICE STRESS
let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.bottom)-v(phi_b)))
let pair[1] = vecmax(abs(v(xth.bottom)))
let pair[2] = vecmax(abs(v(phi_b)))
let stress = vecmax(pair)
echo vmax_bottom = $&stress

let pair = vector(6)
let pair[0] = vecmax(abs(v(vin)-v(xth.gate)))
let pair[1] = vecmax(abs(v(vin)-v(h)))
let pair[2] = vecmax(abs(v(vin)-v(xth.boost_bottom)))
let pair[3] = vecmax(abs(v(xth.gate)-v(h)))
let pair[4] = vecmax(abs(v(xth.gate)-v(xth.boost_bottom)))
let pair[5] = vecmax(abs(v(h)-v(xth.boost_bottom)))
let stress = vecmax(pair)
echo vmax_switch = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(vin)-v(xth.gate)))
let pair[1] = vecmax(abs(v(vin)-v(xth.boost_bottom)))
let pair[2] = vecmax(abs(v(xth.gate)-v(xth.boost_bottom)))
let stress = vecmax(pair)
echo vmax_input = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.boost_bottom)-v(xth.well_reset)))
let pair[1] = vecmax(abs(v(xth.boost_bottom)))
let pair[2] = vecmax(abs(v(xth.well_reset)))
let stress = vecmax(pair)
echo vmax_wellreset = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(vdda)-v(xth.gate)))
let pair[1] = vecmax(abs(v(vdda)-v(xth.boost_top)))
let pair[2] = vecmax(abs(v(xth.gate)-v(xth.boost_top)))
let stress = vecmax(pair)
echo vmax_charge = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.gate)-v(xth.pass_gate)))
let pair[1] = vecmax(abs(v(xth.gate)-v(xth.boost_top)))
let pair[2] = vecmax(abs(v(xth.pass_gate)-v(xth.boost_top)))
let stress = vecmax(pair)
echo vmax_pass = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.pass_gate)-v(xth.gate)))
let pair[1] = vecmax(abs(v(xth.pass_gate)-v(xth.boost_top)))
let pair[2] = vecmax(abs(v(xth.gate)-v(xth.boost_top)))
let stress = vecmax(pair)
echo vmax_passoff = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.pass_gate)-v(phi_t)))
let pair[1] = vecmax(abs(v(xth.pass_gate)-v(xth.boost_bottom)))
let pair[2] = vecmax(abs(v(phi_t)-v(xth.boost_bottom)))
let stress = vecmax(pair)
echo vmax_passon = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.gate)-v(vdda)))
let pair[1] = vecmax(abs(v(xth.gate)-v(xth.pulldown)))
let pair[2] = vecmax(abs(v(vdda)-v(xth.pulldown)))
let stress = vecmax(pair)
echo vmax_cascode = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.pulldown)-v(xth.phi_t_bar)))
let pair[1] = vecmax(abs(v(xth.pulldown)))
let pair[2] = vecmax(abs(v(xth.phi_t_bar)))
let stress = vecmax(pair)
echo vmax_pulldown = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.phi_t_bar)-v(phi_t)))
let pair[1] = vecmax(abs(v(xth.phi_t_bar)-v(vdda)))
let pair[2] = vecmax(abs(v(phi_t)-v(vdda)))
let stress = vecmax(pair)
echo vmax_invp = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.phi_t_bar)-v(phi_t)))
let pair[1] = vecmax(abs(v(xth.phi_t_bar)))
let pair[2] = vecmax(abs(v(phi_t)))
let stress = vecmax(pair)
echo vmax_invn = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.well_reset)-v(phi_t)))
let pair[1] = vecmax(abs(v(xth.well_reset)-v(vdda)))
let pair[2] = vecmax(abs(v(phi_t)-v(vdda)))
let stress = vecmax(pair)
echo vmax_resetp = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.well_reset)-v(phi_t)))
let pair[1] = vecmax(abs(v(xth.well_reset)))
let pair[2] = vecmax(abs(v(phi_t)))
let stress = vecmax(pair)
echo vmax_resetn = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.phi_b_bar)-v(phi_b)))
let pair[1] = vecmax(abs(v(xth.phi_b_bar)-v(vdda)))
let pair[2] = vecmax(abs(v(phi_b)-v(vdda)))
let stress = vecmax(pair)
echo vmax_invbp = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.phi_b_bar)-v(phi_b)))
let pair[1] = vecmax(abs(v(xth.phi_b_bar)))
let pair[2] = vecmax(abs(v(phi_b)))
let stress = vecmax(pair)
echo vmax_invbn = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.trim_stack)-v(phi_t)))
let pair[1] = vecmax(abs(v(xth.trim_stack)-v(vdda)))
let pair[2] = vecmax(abs(v(phi_t)-v(vdda)))
let stress = vecmax(pair)
echo vmax_trimp1 = $&stress

let pair = vector(6)
let pair[0] = vecmax(abs(v(xth.trim_drive)-v(xth.phi_b_bar)))
let pair[1] = vecmax(abs(v(xth.trim_drive)-v(xth.trim_stack)))
let pair[2] = vecmax(abs(v(xth.trim_drive)-v(vdda)))
let pair[3] = vecmax(abs(v(xth.phi_b_bar)-v(xth.trim_stack)))
let pair[4] = vecmax(abs(v(xth.phi_b_bar)-v(vdda)))
let pair[5] = vecmax(abs(v(xth.trim_stack)-v(vdda)))
let stress = vecmax(pair)
echo vmax_trimp2 = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.trim_drive)-v(phi_t)))
let pair[1] = vecmax(abs(v(xth.trim_drive)))
let pair[2] = vecmax(abs(v(phi_t)))
let stress = vecmax(pair)
echo vmax_trimn1 = $&stress

let pair = vector(3)
let pair[0] = vecmax(abs(v(xth.trim_drive)-v(xth.phi_b_bar)))
let pair[1] = vecmax(abs(v(xth.trim_drive)))
let pair[2] = vecmax(abs(v(xth.phi_b_bar)))
let stress = vecmax(pair)
echo vmax_trimn2 = $&stress

* POWER
linearize v(h) v(clk) v(vdda) i(vsense_th)
let first = 4200
let last = 68199
let supply = v(vdda)[0]
let power = mean(i(vsense_th)[first,last])*supply*1000
echo power_mw = $&power
wrdata th_h.txt v(h) v(clk)

* HELD ERROR AND RON
* Slow input held at each level. The second sample (CLK at 10 ns) is compared with the source at the PHI_B fall and
* read 0.8 ns after the CLK crossing, when the preamps have been released. The probe then draws 1 mA through the
* switch once the next track phase has begun at every corner, and the drop is read just before the edge at 15 ns.
set results = $curplot
let worst = 0
alter @iprobe[pulse] = [ 0 1m 13.8n 50p 50p 1.1n 100n ]
foreach level 0.4 0.6 0.8 1.0 1.2
  alter @vsig[sin] = [ $level 0 96.875meg ]
  tran 5p 16n 0 50p
  let half = v(vdda)[0]/2
  let edge = -1
  let sampling = -1
  meas tran edge when v(clk)=$&half rise=2 > /dev/null
  meas tran sampling when v(phi_b)=$&half fall=2 > /dev/null
  if edge < 9n | edge > 11n | sampling < edge
    echo "no sampling edge near 10 ns at $level V"
  else
    let latch = edge + 0.8n
    meas tran source find v(src) at=$&sampling > /dev/null
    meas tran held find v(h) at=$&latch > /dev/null
    let error = (held - source)*1000
    if $level = 0.4
      echo err_low_mv = $&error
    end
    if $level = 0.8
      echo err_mid_mv = $&error
    end
    if $level = 1.2
      echo err_high_mv = $&error
    end
  end
  linearize v(h) v(vin)
  let drop = (v(vin)[2970] - v(h)[2970])/1m
  let {$results}.worst = ({$results}.worst + drop + abs({$results}.worst - drop))/2
end
setplot $results
echo ron_max_ohm = $&worst

* TRACK BANDWIDTH
* A 10 mV step at 13.9 ns in track. The area between the source and H up to 14.95 ns gives the Elmore time constant.
alter @iprobe[pulse] = [ 0 0 0 50p 50p 1n 2n ]
alter @vsig[sin] = [ 0.8 0 96.875meg ]
alter @vstep[pulse] = [ 0 10m 13.9n 10p 10p 100n 200n ]
tran 5p 16n 0 50p
linearize v(h) v(src)
let start = 2770
let stop = 2990
let lag = v(src)[start,stop] - v(h)[start,stop] - (v(src)[start] - v(h)[start])
let tau = mean(lag)*(stop - start + 1)*5p/10m
let bandwidth = 1/(2*pi*tau)/1e9
echo bw_ghz = $&bandwidth
.endc

.end
