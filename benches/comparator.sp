nelta comparator slices: delay, regeneration, tail headroom, kick
.include ../spice/nelta_slice_p.spice
.include ../spice/nelta_slice_n.spice
.include ../spice/nelta_trimref.spice

.param od=12.5m
.param swing=200m

* SUPPLY
vdda vdda 0 {vdd}

* BIAS STAND-IN (until nelta_bias)
ibn vdda vbn 10u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcbn vbn 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20
ibp vbp 0 10u
xbp vbp vbp vdda vdda sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbp vbp vdda sky130_fd_pr__cap_mim_m3_1 W=20 L=20

* PHASE STAND-IN (until nelta_clkgen)
* PHI_R falls at 0.175 ns, PHI_L rises at 0.8 ns, both return at 2.5 ns
vr r 0 pulse({vdd} 0 0.125n 0.1n 0.1n 2.225n 5n)
vrb rb 0 pulse(0 {vdd} 0.125n 0.1n 0.1n 2.225n 5n)
vl l 0 pulse(0 {vdd} 0.75n 0.1n 0.1n 1.6n 5n)
vlb lb 0 pulse({vdd} 0 0.75n 0.1n 0.1n 1.6n 5n)

* TAP STAND-IN (until nelta_ladder)
* one tap resistor per slice, so the cases do not kick each other
vt15 t15 0 0.775
vt16 t16 0 0.8
rtpu t15 tpu 800
rtpd t15 tpd 800
rtnu t16 tnu 800
rtnd t16 tnd 800
rtpk t15 tpk 800
rtpj t15 tpj 800
rtnk t16 tnk 800
rtnj t16 tnj 800

* TRIM REFERENCE
* At code 0 every finger gate sits on TRM, so the reference still sets the latch bias.
vt7 t7s 0 0.575
vt8 t8s 0 0.6
vt23 t23s 0 0.975
vt24 t24s 0 1.0
rt7 t7s t7 800
rt8 t8s t8 800
rt23 t23s t23 800
rt24 t24s t24 800
xref vdda 0 vbn vbp t7 t8 t23 t24 trpp trmp trpn trmn nelta_trimref

* HELD INPUT STAND-IN (until nelta_th)
* The previous sample has the opposite sign, so Q must change in the measured cycle.
vhpu hpus 0 pwl(0 {0.775-od} 3.5n {0.775-od} 3.6n {0.775+od})
vhpd hpds 0 pwl(0 {0.775+od} 3.5n {0.775+od} 3.6n {0.775-od})
vhnu hnus 0 pwl(0 {0.8-od} 3.5n {0.8-od} 3.6n {0.8+od})
vhnd hnds 0 pwl(0 {0.8+od} 3.5n {0.8+od} 3.6n {0.8-od})
rhpu hpus hpu 50
rhpd hpds hpd 50
rhnu hnus hnu 50
rhnd hnds hnd 50
chpu hpu 0 1p
chpd hpd 0 1p
chnu hnu 0 1p
chnd hnd 0 1p

* FLOATING INPUT FOR THE KICK
* The switch opens at the sampling instant of the second cycle and leaves H on 1 pF.
vhold hold 0 pwl(0 {vdd} 5.09n {vdd} 5.1n 0)
vhpk hpks 0 {0.775+swing}
vhpj hpjs 0 {0.775-swing}
vhnk hnks 0 {0.8+swing}
vhnj hnjs 0 {0.8-swing}
shpk hpks hpk hold 0 sample
shpj hpjs hpj hold 0 sample
shnk hnks hnk hold 0 sample
shnj hnjs hnj hold 0 sample
.model sample sw vt=0.9 vh=0.1 ron=50 roff=1e13
chpk hpk 0 1p
chpj hpj 0 1p
chnk hnk 0 1p
chnj hnj 0 1p

* SLICES
* each slice gets its own 50 ohm phase drive and a 5 fF encoder input on Q
.subckt drive r rb l lb ro rbo lo lbo
rr r ro 50
rrb rb rbo 50
rl l lo 50
rlb lb lbo 50
.ends drive

xdpu r rb l lb rpu rbpu lpu lbpu drive
xpu vdda 0 hpu tpu trpp trmp vbn vbp rpu rbpu lpu lbpu 0 0 0 0 qpu nelta_slice_p
cqpu qpu 0 5f
xdpd r rb l lb rpd rbpd lpd lbpd drive
xpd vdda 0 hpd tpd trpp trmp vbn vbp rpd rbpd lpd lbpd 0 0 0 0 qpd nelta_slice_p
cqpd qpd 0 5f
xdnu r rb l lb rnu rbnu lnu lbnu drive
xnu vdda 0 hnu tnu trpn trmn vbn vbp rnu rbnu lnu lbnu 0 0 0 0 qnu nelta_slice_n
cqnu qnu 0 5f
xdnd r rb l lb rnd rbnd lnd lbnd drive
xnd vdda 0 hnd tnd trpn trmn vbn vbp rnd rbnd lnd lbnd 0 0 0 0 qnd nelta_slice_n
cqnd qnd 0 5f

xdpk r rb l lb rpk rbpk lpk lbpk drive
xpk vdda 0 hpk tpk trpp trmp vbn vbp rpk rbpk lpk lbpk 0 0 0 0 qpk nelta_slice_p
cqpk qpk 0 5f
xdpj r rb l lb rpj rbpj lpj lbpj drive
xpj vdda 0 hpj tpj trpp trmp vbn vbp rpj rbpj lpj lbpj 0 0 0 0 qpj nelta_slice_p
cqpj qpj 0 5f
xdnk r rb l lb rnk rbnk lnk lbnk drive
xnk vdda 0 hnk tnk trpn trmn vbn vbp rnk rbnk lnk lbnk 0 0 0 0 qnk nelta_slice_n
cqnk qnk 0 5f
xdnj r rb l lb rnj rbnj lnj lbnj drive
xnj vdda 0 hnj tnj trpn trmn vbn vbp rnj rbnj lnj lbnj 0 0 0 0 qnj nelta_slice_n
cqnj qnj 0 5f

.control
set num_threads=1
save vdda lpu lnu qpu qpd qnu qnd hpk hpj hnk hnj xpu.o1 xpu.o2 xpd.o1 xpd.o2 xnu.o1 xnu.o2 xnd.o1 xnd.o2 xpu.cs xnu.cs
tran 1p 10n 0 2p
linearize
let half = vdda[0] / 2
let late = 1 - (time gt 5.5n)

* CLOCK-TO-OUTPUT DELAY
* Crossings are taken on the 1 ps grid as the first sample past half supply in the second cycle.
let tlp = vecmin(time + (late + (v(lpu) lt half)))
let tln = vecmin(time + (late + (v(lnu) lt half)))
let delay_ns = (vecmin(time + (late + (v(qpu) lt half))) - tlp) * 1e9
print delay_ns
let delay_ns = (vecmin(time + (late + (v(qpd) gt half))) - tlp) * 1e9
print delay_ns
let delay_ns = (vecmin(time + (late + (v(qnu) lt half))) - tln) * 1e9
print delay_ns
let delay_ns = (vecmin(time + (late + (v(qnd) gt half))) - tln) * 1e9
print delay_ns

* REGENERATION
* The latch output difference grows as exp(t / tau) between 0.1 V and 0.4 V.
let grow = abs(v(xpu.o1) - v(xpu.o2))
let tau1 = (vecmin(time + (late + (grow lt 0.4))) - vecmin(time + (late + (grow lt 0.1)))) / 1.3863
let grow = abs(v(xpd.o1) - v(xpd.o2))
let tau2 = (vecmin(time + (late + (grow lt 0.4))) - vecmin(time + (late + (grow lt 0.1)))) / 1.3863
let grow = abs(v(xnu.o1) - v(xnu.o2))
let tau3 = (vecmin(time + (late + (grow lt 0.4))) - vecmin(time + (late + (grow lt 0.1)))) / 1.3863
let grow = abs(v(xnd.o1) - v(xnd.o2))
let tau4 = (vecmin(time + (late + (grow lt 0.4))) - vecmin(time + (late + (grow lt 0.1)))) / 1.3863
let tau_ps = tau1
if tau2 > tau_ps
  let tau_ps = tau2
end
if tau3 > tau_ps
  let tau_ps = tau3
end
if tau4 > tau_ps
  let tau_ps = tau4
end
let tau_ps = tau_ps * 1e12
print tau_ps

* TAIL HEADROOM
* mean over the amplifying phase, after reset release and before the latch clock
let amplify = (time gt 5.5n) * (time lt 5.75n)
let tail_vds_p = mean((v(vdda) - v(xpu.cs)) * amplify) / mean(amplify)
let tail_vds_n = mean(v(xnu.cs) * amplify) / mean(amplify)
print tail_vds_p
print tail_vds_n

* KICK ON A FLOATING 1 PF HELD NODE
* step from just after sampling to just before the latch clock, larger of the two signs
let before = (time gt 5.11n) * (time lt 5.13n)
let after = (time gt 5.72n) * (time lt 5.74n)
let kick1 = abs(mean(v(hpk) * after) / mean(after) - mean(v(hpk) * before) / mean(before))
let kick2 = abs(mean(v(hpj) * after) / mean(after) - mean(v(hpj) * before) / mean(before))
let kick_p_uv = 1e6 * kick1
if kick2 > kick1
  let kick_p_uv = 1e6 * kick2
end
let kick1 = abs(mean(v(hnk) * after) / mean(after) - mean(v(hnk) * before) / mean(before))
let kick2 = abs(mean(v(hnj) * after) / mean(after) - mean(v(hnj) * before) / mean(before))
let kick_n_uv = 1e6 * kick1
if kick2 > kick1
  let kick_n_uv = 1e6 * kick2
end
print kick_p_uv
print kick_n_uv
.endc
.end
