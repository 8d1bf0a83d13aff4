nelta clock generator phases and power
.include ../spice/nelta_clkgen.spice

* SUPPLY
Vdd vdd_src 0 {vdd}
Vsense vdd_src vdda 0
Vhalf half 0 {vdd/2}
Vlow low 0 {vdd/10}
Vhigh high 0 {0.9*vdd}

* CLOCK FROM 50 OHM
* First rising edge starts at 1 ns, its 50 % point at 1.05 ns.
Vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
Rclk clk_src clk 50

Xdut vdda 0 clk phi_b phi_t phi_r phi_rb phi_l phi_lb nelta_clkgen

* PHASE LOADS
* one T/H bottom-plate NMOS W=80 L=0.15 (about 150 fF) plus 100 fF wire
Cb phi_b 0 250f
* one bootstrap circuit (100 fF) plus 100 fF wire
Ct phi_t 0 200f
* The drawn slices, 100 fF of wire to the array on each line. A slice loads its own
* latch clock with about 45 fF (rails from the extraction, tail and reset gates), its
* own reset phase with 18 fF and each of the other two phases with 10 fF of rail.
Cr phi_r 0 530f
Crb phi_rb 0 538f
Cl phi_l 0 922f
Clb phi_lb 0 918f

.control
set num_threads=1
save clk phi_b phi_t phi_r phi_rb phi_l phi_lb vsense#branch half low high
tran 2p 22n

* THRESHOLDS
let vh = v(half)[0]
let vl = v(low)[0]
let vt = v(high)[0]
let vdd_v = 2*vh

* EDGES OF THE FOURTH CYCLE
* Every result is preset to -1 so that a missed event shows as a negative time.
let t0 = -1
let tbf = -1
let tbr = -1
let ttf = -1
let ttr = -1
let trf = -1
let trr = -1
let trbr = -1
let trbf = -1
let tlr = -1
let tlf = -1
let tlbf = -1
let tlbr = -1
let ttlow = -1
let tbstart = -1
let tllow = -1
let tlbhigh = -1
let trstart = -1
let trbstart = -1
meas tran t0 when v(clk)=$&vh rise=1 td=15.5n > /dev/null
meas tran tbf when v(phi_b)=$&vh fall=1 td=15.5n > /dev/null
meas tran tbr when v(phi_b)=$&vh rise=1 td=15.5n > /dev/null
meas tran ttf when v(phi_t)=$&vh fall=1 td=15.5n > /dev/null
meas tran ttr when v(phi_t)=$&vh rise=1 td=15.5n > /dev/null
meas tran trf when v(phi_r)=$&vh fall=1 td=15.5n > /dev/null
meas tran trr when v(phi_r)=$&vh rise=1 td=15.5n > /dev/null
meas tran trbr when v(phi_rb)=$&vh rise=1 td=15.5n > /dev/null
meas tran trbf when v(phi_rb)=$&vh fall=1 td=15.5n > /dev/null
meas tran tlr when v(phi_l)=$&vh rise=1 td=15.5n > /dev/null
meas tran tlf when v(phi_l)=$&vh fall=1 td=15.5n > /dev/null
meas tran tlbf when v(phi_lb)=$&vh fall=1 td=15.5n > /dev/null
meas tran tlbr when v(phi_lb)=$&vh rise=1 td=15.5n > /dev/null

* ORDER CHECKS AT 10 % AND 90 % OF THE SWING
meas tran ttlow when v(phi_t)=$&vl fall=1 td=15.5n > /dev/null
meas tran tllow when v(phi_l)=$&vl fall=1 td=15.5n > /dev/null
meas tran tlbhigh when v(phi_lb)=$&vt rise=1 td=15.5n > /dev/null
meas tran tbstart when v(phi_b)=$&vl rise=1 td=15.5n > /dev/null
meas tran trstart when v(phi_r)=$&vl rise=1 td=15.5n > /dev/null
meas tran trbstart when v(phi_rb)=$&vt fall=1 td=15.5n > /dev/null

* POWER OVER THREE WHOLE CYCLES
meas tran iavg avg vsense#branch from=6.05n to=21.05n > /dev/null
let power_mw = iavg*vdd_v*1e3

let phi_b_fall_ns = (tbf-t0)*1e9
let phi_b_rise_ns = (tbr-t0)*1e9
let phi_t_fall_ns = (ttf-t0)*1e9
let phi_t_rise_ns = (ttr-t0)*1e9
let phi_r_fall_ns = (trf-t0)*1e9
let phi_r_rise_ns = (trr-t0)*1e9
let phi_rb_rise_ns = (trbr-t0)*1e9
let phi_rb_fall_ns = (trbf-t0)*1e9
let phi_l_rise_ns = (tlr-t0)*1e9
let phi_l_fall_ns = (tlf-t0)*1e9
let phi_lb_fall_ns = (tlbf-t0)*1e9
let phi_lb_rise_ns = (tlbr-t0)*1e9
let b_after_t_low_ns = (tbstart-ttlow)*1e9
let r_after_lb_high_ns = (trstart-tlbhigh)*1e9
let rb_after_l_low_ns = (trbstart-tllow)*1e9
let l_after_r_ns = (tlr-trf)*1e9
let lb_after_rb_ns = (tlbf-trbr)*1e9
echo "phi_b_fall_ns = $&phi_b_fall_ns"
echo "phi_b_rise_ns = $&phi_b_rise_ns"
echo "phi_t_fall_ns = $&phi_t_fall_ns"
echo "phi_t_rise_ns = $&phi_t_rise_ns"
echo "phi_r_fall_ns = $&phi_r_fall_ns"
echo "phi_r_rise_ns = $&phi_r_rise_ns"
echo "phi_rb_rise_ns = $&phi_rb_rise_ns"
echo "phi_rb_fall_ns = $&phi_rb_fall_ns"
echo "phi_l_rise_ns = $&phi_l_rise_ns"
echo "phi_l_fall_ns = $&phi_l_fall_ns"
echo "phi_lb_fall_ns = $&phi_lb_fall_ns"
echo "phi_lb_rise_ns = $&phi_lb_rise_ns"
echo "b_after_t_low_ns = $&b_after_t_low_ns"
echo "r_after_lb_high_ns = $&r_after_lb_high_ns"
echo "rb_after_l_low_ns = $&rb_after_l_low_ns"
echo "l_after_r_ns = $&l_after_r_ns"
echo "lb_after_rb_ns = $&lb_after_rb_ns"
echo "clkgen_power_mw = $&power_mw"
.endc

.end
