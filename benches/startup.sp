nelta bias start-up from a supply ramp and from the zero-current state
.include ../spice/nelta_bias.spice

* CORE LOAD
* Each line feeds 31 tails of six unit devices plus two replica preamps of
* six, 198 unit gates. One unit of each type is a separate probe device,
* and the other 197 are one instance. Drains sit where the preamp tails
* put them, 0.5 V to 0.7 V from their rails.
.param nload=197

* PMOS load current returns through VDDA, so the bias power subtracts it.
Vcount count 0 {nload+1}

* RAMP COPY
* supply from 0 V to vdd in 1 us through 1 ohm
Vsup_ramp sup_ramp 0 pwl(0 0 1u {vdd})
Rsup_ramp sup_ramp vdda_ramp 1
Xramp vdda_ramp 0 vbn_ramp vbp_ramp nelta_bias
Etdn_ramp tdn_ramp 0 vdda_ramp 0 0.28
Etdp_ramp tdp_ramp 0 vdda_ramp 0 0.6
Xln_ramp tdn_ramp vbn_ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nload}
Xlp_ramp tdp_ramp vbp_ramp vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={nload}
Vpn_ramp tdn_ramp pdn_ramp 0
Xpn_ramp pdn_ramp vbn_ramp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpp_ramp pdp_ramp tdp_ramp 0
Xpp_ramp pdp_ramp vbp_ramp vdda_ramp vdda_ramp sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* STEADY COPY
* supply at vdd from the start, the reference for the settled value
Vsup_steady sup_steady 0 {vdd}
Rsup_steady sup_steady vdda_steady 1
Xsteady vdda_steady 0 vbn_steady vbp_steady nelta_bias
Etdn_steady tdn_steady 0 vdda_steady 0 0.28
Etdp_steady tdp_steady 0 vdda_steady 0 0.6
Xln_steady tdn_steady vbn_steady 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nload}
Xlp_steady tdp_steady vbp_steady vdda_steady vdda_steady sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={nload}
Vpn_steady tdn_steady pdn_steady 0
Xpn_steady pdn_steady vbn_steady 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpp_steady pdp_steady tdp_steady 0
Xpp_steady pdp_steady vbp_steady vdda_steady vdda_steady sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ZERO-CURRENT COPY
Vsup_zero sup_zero 0 {vdd}
Rsup_zero sup_zero vdda_zero 1
Xzero vdda_zero 0 vbn_zero vbp_zero nelta_bias
Etdn_zero tdn_zero 0 vdda_zero 0 0.28
Etdp_zero tdp_zero 0 vdda_zero 0 0.6
Xln_zero tdn_zero vbn_zero 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nload}
Xlp_zero tdp_zero vbp_zero vdda_zero vdda_zero sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={nload}
Vpn_zero tdn_zero pdn_zero 0
Xpn_zero pdn_zero vbn_zero 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpp_zero pdp_zero tdp_zero 0
Xpp_zero pdp_zero vbp_zero vdda_zero vdda_zero sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Every loop node is held at the zero-current state through the operating
* point and released at t = 0.
.ic v(vbn_zero)=0 v(xzero.gn)=0 v(xzero.gpn)={vdd} v(xzero.sn)=0
.ic v(vbp_zero)={vdd} v(xzero.gp)={vdd} v(xzero.gnp)=0 v(xzero.sp)={vdd}

* STEP COPIES
* A 1 uA step into the gm device's gate node of one loop at 3 us, a tenth of the unit
* current. The probe current then moves to a new value, and any overshoot past it is
* the loop's ringing.
Vsup_step sup_step 0 {vdd}
Rsup_step sup_step vdda_step 1
Xstep vdda_step 0 vbn_step vbp_step nelta_bias
Etdn_step tdn_step 0 vdda_step 0 0.28
Etdp_step tdp_step 0 vdda_step 0 0.6
Xln_step tdn_step vbn_step 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={nload}
Xlp_step tdp_step vbp_step vdda_step vdda_step sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 m={nload}
Vpn_step tdn_step pdn_step 0
Xpn_step pdn_step vbn_step 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vpp_step pdp_step tdp_step 0
Xpp_step pdp_step vbp_step vdda_step vdda_step sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Istep_n 0 xstep.gn pwl(0 0 3u 0 3.001u 1u)
Istep_p xstep.gp 0 pwl(0 0 3u 0 3.001u 1u)

.control
set num_threads=1
save vpn_step#branch vpp_step#branch vpn_ramp#branch vpp_ramp#branch vpn_steady#branch vpp_steady#branch
+ vpn_zero#branch vpp_zero#branch vbn_zero vbp_zero vbn_steady vbp_steady
+ xsteady.sun xsteady.sup xsteady.gn xsteady.gp sup_steady vsup_steady#branch count
tran 2n 10u

* Every result is preset to -1 so that a missed measurement shows.
let in_ramp = -1
let ip_ramp = -1
let in_steady = -1
let ip_steady = -1
let in_zero = -1
let ip_zero = -1
let t_zero = -1
let idd_steady = -1

* RAMP ENDS AT 1 US, SETTLED VALUE 2 US LATER
meas tran in_ramp find vpn_ramp#branch at=3u > /dev/null
meas tran ip_ramp find vpp_ramp#branch at=3u > /dev/null

* OPERATING POINT FROM THE END OF THE STEADY COPY
meas tran in_steady find vpn_steady#branch at=10u > /dev/null
meas tran ip_steady find vpp_steady#branch at=10u > /dev/null
meas tran idd_steady avg vsup_steady#branch from=9u to=10u > /dev/null

* ZERO-CURRENT COPY
meas tran in_zero find vpn_zero#branch at=10u > /dev/null
meas tran ip_zero find vpp_zero#branch at=10u > /dev/null
let target = 0.98*in_steady
meas tran t_zero when vpn_zero#branch=$&target rise=1 > /dev/null
meas tran vbn_v find v(vbn_zero) at=10u > /dev/null
meas tran vbp_v find v(vbp_zero) at=10u > /dev/null

* START-UP KICK DEVICES, GATE TO SOURCE (NEGATIVE MEANS OFF)
meas tran kick_n find v(xsteady.sun) at=10u > /dev/null
meas tran gate_n find v(xsteady.gn) at=10u > /dev/null
meas tran kick_p find v(xsteady.sup) at=10u > /dev/null
meas tran gate_p find v(xsteady.gp) at=10u > /dev/null

* STEP RESPONSE
* Overshoot past the final value over the step's size, for each loop. A second-order
* loop with 60 degrees of phase margin overshoots by about 9 %.
let after = time gt 3.001u
let final = i(vpn_step)[length(time) - 1]
meas tran before_n find i(vpn_step) at=2.99u > /dev/null
let change = final - before_n
let past = vecmax((i(vpn_step) - final) * after * ((change gt 0) - (change lt 0)))
let ringing_n = past / abs(change)
let step_n_pct = 100 * change / before_n
let final = i(vpp_step)[length(time) - 1]
meas tran before_p find i(vpp_step) at=2.99u > /dev/null
let change = final - before_p
let past = vecmax((i(vpp_step) - final) * after * ((change gt 0) - (change lt 0)))
let ringing_p = past / abs(change)
let step_p_pct = 100 * change / before_p
echo "step response: VBN loop moves $&step_n_pct %, VBP loop $&step_p_pct %"

let settled_n = in_ramp/in_steady
let settled_p = ip_ramp/ip_steady
let zero_n = in_zero/in_steady
let zero_p = ip_zero/ip_steady
let bias_ua = in_zero*1e6
let bias_p_ua = ip_zero*1e6
let start_us = t_zero*1e6
let kick_vgs_n = kick_n - gate_n
let kick_vgs_p = gate_p - kick_p
let bias_mw = (-idd_steady - v(count)[0]*ip_steady)*v(sup_steady)[0]*1e3
echo "ringing_ratio = $&ringing_n"
echo "ringing_ratio = $&ringing_p"
echo "settled_ratio = $&settled_n"
echo "settled_ratio = $&settled_p"
echo "zero_start_ratio = $&zero_n"
echo "zero_start_ratio = $&zero_p"
echo "zero_start_us = $&start_us"
echo "vbn_v = $&vbn_v"
echo "vbp_v = $&vbp_v"
echo "bias_ua = $&bias_ua"
echo "bias_p_ua = $&bias_p_ua"
echo "kick_vgs_n_v = $&kick_vgs_n"
echo "kick_vgs_p_v = $&kick_vgs_p"
echo "bias_power_mw = $&bias_mw"
.endc

.end
