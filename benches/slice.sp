nelta drawn comparator slices: clock-to-output delay at 12.5 mV overdrive
.include ../spice/nelta_slice_p.spice
.include ../spice/nelta_slice_n.spice
.include ../spice/nelta_trimref.spice
.include ../spice/nelta_bias.spice
.include ../spice/nelta_ladder.spice

.param od=12.5m

* SUPPLY
vdda vdda 0 {vdd}

* BIAS
xbias vdda 0 vbn vbp nelta_bias

* PHASES
* Clock rises at 1 ns and 6 ns and the second cycle is measured. Preamps leave reset
* 0.6 ns after the clock and the latch fires 0.43 ns later, the preamp window that the
* clock generator gives at ss_cold (0.48 ns at tt). Each phase has 100 ps edges through 50 ohm
* and carries the 27 slices not placed here: 100 fF to the array, their gates (2 fF a
* reset switch, 15 fF a latch tail and its resets) and each slice's extracted rail
* (PHI_R 16.4 fF on a PMOS slice and 9.1 fF on an NMOS one, PHI_RB 9.1 and 15.5 fF,
* PHI_L 9.1 and 29.8 fF, PHI_LB 31.0 and 7.6 fF).
vr rs 0 pulse({vdd} 0 1.55n 0.1n 0.1n 2.1n 5n)
vrb rbs 0 pulse(0 {vdd} 1.55n 0.1n 0.1n 2.1n 5n)
vl ls 0 pulse(0 {vdd} 1.98n 0.1n 0.1n 1.52n 5n)
vlb lbs 0 pulse({vdd} 0 1.98n 0.1n 0.1n 1.52n 5n)
rr rs r 50
rrb rbs rb 50
rl ls l 50
rlb lbs lb 50
cr r 0 466f
crb rb 0 463f
cl l 0 845f
clb lb 0 804f

* TAPS
* Each slice's tap comes from its own source through 200 ohm, the ladder's 25 ohm
* segments seen from mid-scale, so the overdrive is taken from the tap itself.
.param tap_p=0.775
.param tap_n=0.8
vtp tps 0 {tap_p}
vtn tns 0 {tap_n}
rtpu tps tpu 200
rtpd tps tpd 200
rtnu tns tnu 200
rtnd tns tnd 200
ctpu tpu 0 5f
ctpd tpd 0 5f
ctnu tnu 0 5f
ctnd tnd 0 5f

* TRIM REFERENCE
* fed from the real ladder, as in the core
vrefp refp 0 1.2
vrefn refn 0 0.4
rrefp refp vp 1
rrefn refn vn 1
xladder vp vn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 nelta_ladder
xref vdda 0 vbn vbp t7 t8 t23 t24 trpp trmp trpn trmn nelta_trimref

* HELD INPUT FROM 50 OHM
* The previous sample has the opposite sign, so Q must change in the measured cycle.
vhpu hpus 0 pwl(0 {tap_p-od} 4.5n {tap_p-od} 4.6n {tap_p+od})
vhpd hpds 0 pwl(0 {tap_p+od} 4.5n {tap_p+od} 4.6n {tap_p-od})
vhnu hnus 0 pwl(0 {tap_n-od} 4.5n {tap_n-od} 4.6n {tap_n+od})
vhnd hnds 0 pwl(0 {tap_n+od} 4.5n {tap_n+od} 4.6n {tap_n-od})
rhpu hpus hpu 50
rhpd hpds hpd 50
rhnu hnus hnu 50
rhnd hnds hnd 50
chpu hpu 0 1p
chpd hpd 0 1p
chnu hnu 0 1p
chnd hnd 0 1p

* SLICES
* trim code 0, 5 fF encoder input on each Q
xpu vdda 0 hpu tpu trpp trmp vbn vbp r rb l lb 0 0 0 0 qpu nelta_slice_p
cqpu qpu 0 5f
xpd vdda 0 hpd tpd trpp trmp vbn vbp r rb l lb 0 0 0 0 qpd nelta_slice_p
cqpd qpd 0 5f
xnu vdda 0 hnu tnu trpn trmn vbn vbp r rb l lb 0 0 0 0 qnu nelta_slice_n
cqnu qnu 0 5f
xnd vdda 0 hnd tnd trpn trmn vbn vbp r rb l lb 0 0 0 0 qnd nelta_slice_n
cqnd qnd 0 5f

.control
set num_threads=1
save vdda l lb qpu qpd qnu qnd
tran 1p 8.5n 0 2p
linearize
let half = vdda[0] / 2
let late = 1 - (time gt 6.5n)

* CLOCK-TO-OUTPUT DELAY
* From the latch clock of each type to Q, first sample past half supply in the second cycle.
let tl = vecmin(time + (late + (v(l) lt half)))
let tlb = vecmin(time + (late + (v(lb) gt half)))
let pu_ns = (vecmin(time + (late + (v(qpu) lt half))) - tlb) * 1e9
let pd_ns = (vecmin(time + (late + (v(qpd) gt half))) - tlb) * 1e9
let nu_ns = (vecmin(time + (late + (v(qnu) lt half))) - tl) * 1e9
let nd_ns = (vecmin(time + (late + (v(qnd) gt half))) - tl) * 1e9
echo "PMOS slice $&pu_ns ns rising, $&pd_ns ns falling; NMOS slice $&nu_ns ns rising, $&nd_ns ns falling"
let delay_ns = pu_ns
if pd_ns > delay_ns
  let delay_ns = pd_ns
end
if nu_ns > delay_ns
  let delay_ns = nu_ns
end
if nd_ns > delay_ns
  let delay_ns = nd_ns
end
print delay_ns
.endc
.end
