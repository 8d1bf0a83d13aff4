nelta_th track-and-hold bench
.include ../spice/nelta_th.spice

* SUPPLY
Vdda vdda 0 {vdd}

* INPUT, 50 OHM SOURCE
Vsig src_sine 0 SIN(0.8 0.4 96.875meg)
Vstep src src_sine PULSE(0 0 0 10p 10p 1n 2n)
Rsource src vin 50

* CLOCK AND PHASES
* CLK rises through 50 % at 5 ns and every 5 ns after. PHI_B falls at +0.10 ns and rises at +0.35 ns, PHI_T falls at +0.15 ns and rises at +2.5 ns.
Vclk clk_source 0 PULSE(0 {vdd} 4.95n 100p 100p 2.4n 5n)
Rclk clk_source clk 50
Cclk clk 0 20f
Vphi_b phi_b_source 0 PULSE({vdd} 0 5.05n 100p 100p 150p 5n)
Rphi_b phi_b_source phi_b 50
Vphi_t phi_t_source 0 PULSE({vdd} 0 5.10n 100p 100p 2.25n 5n)
Rphi_t phi_t_source phi_t 50

* DEVICE UNDER TEST
Xth vdda 0 vin h phi_b phi_t nelta_th

* PREAMP INPUT LOAD
* The kit bins pfet_01v8_lvt from L = 0.35 only.
Xload_p vdda h vdda vdda sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=15
Xload_n 0 h 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=16
Cwire h 0 50f $ wire estimate

* RON PROBE, OFF IN THE SINE RUN
Iprobe h 0 PULSE(0 0 0 50p 50p 1n 2n)

.control
set num_threads=1
save v(h) v(clk) v(vin) v(src) v(phi_b) v(phi_t) v(vdda) i(vdda)
save v(xth.boost_bottom) v(xth.boost_top) v(xth.bottom) v(xth.gate) v(xth.pass_gate) v(xth.phi_b_bar) v(xth.phi_t_bar) v(xth.pulldown) v(xth.trim_drive) v(xth.trim_stack) v(xth.well_reset)

* SINE RUN
* Four settling samples (5 ns to 20 ns), then 64 samples (25 ns to 340 ns).
tran 5p 341n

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
linearize v(h) v(clk) v(vdda) i(vdda)
let first = 4200
let last = 68199
let supply = v(vdda)[0]
let power = -mean(i(vdda)[first,last])*supply*1000
echo power_mw = $&power
wrdata th_h.txt v(h) v(clk)

* HELD ERROR AND RON
* Slow input held at each level. H is read 0.8 ns after the edge at 10 ns. The probe then draws 1 mA through the switch in the next track phase and the drop is read just before the edge at 15 ns.
set results = $curplot
let worst = 0
alter @iprobe[pulse] = [ 0 1m 12.6n 50p 50p 2.3n 100n ]
foreach level 0.4 0.6 0.8 1.0 1.2
  alter @vsig[sin] = [ $level 0 96.875meg ]
  tran 5p 16n
  linearize v(h) v(src) v(vin)
  let drop = (v(vin)[2970] - v(h)[2970])/1m
  let {$results}.worst = ({$results}.worst + drop + abs({$results}.worst - drop))/2
  let error = (v(h)[2160] - v(src)[2160])*1000
  if $level = 0.4
    echo err_low_mv = $&error
  end
  if $level = 1.2
    echo err_high_mv = $&error
  end
end
setplot $results
echo ron_max_ohm = $&worst

* TRACK BANDWIDTH
* A 10 mV step at 13.9 ns in track. The area between the source and H over the step gives the Elmore time constant.
alter @iprobe[pulse] = [ 0 0 0 50p 50p 1n 2n ]
alter @vsig[sin] = [ 0.8 0 96.875meg ]
alter @vstep[pulse] = [ 0 10m 13.9n 10p 10p 100n 200n ]
tran 5p 16n
linearize v(h) v(src)
let start = 2770
let stop = 3010
let lag = v(src)[start,stop] - v(h)[start,stop] - (v(src)[start] - v(h)[start])
let tau = mean(lag)*(stop - start + 1)*5p/10m
let bandwidth = 1/(2*pi*tau)/1e9
echo bw_ghz = $&bandwidth
.endc

.end
