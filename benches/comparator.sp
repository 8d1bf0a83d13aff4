nelta comparator slices: delay, regeneration, tail headroom, kick
.include ../spice/nelta_slice_p.spice
.include ../spice/nelta_slice_n.spice
.include ../spice/nelta_trimref.spice
.include ../spice/nelta_bias.spice
.include ../spice/nelta_clkgen.spice
.include ../spice/nelta_ladder.spice

.param od=12.5m
.param swing=200m

* NOMINAL TAPS
* The run starts with these and sets both from the ladder's operating point at the corner.
.param tapp=0.79 tapn=0.816

* SUPPLY
vdda vdda 0 {vdd}

* BIAS
xbias vdda 0 vbn vbp nelta_bias

* CLOCK FROM 50 OHM
* Rising 50 % points are at 1 ns and 6 ns, and the second cycle is measured.
vclk clks 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 2.4n 5n)
rclk clks clk 50
xclk vdda 0 clk phib phit r rb l lb nelta_clkgen

* PHASE LOADS
* T/H on PHI_B and PHI_T, then 100 fF of wire and the 12 PMOS and 11 NMOS slices
* not placed here. A drawn slice loads its own latch clock with about 45 fF (rails
* from the extraction, tail and reset gates), its own reset phase with 18 fF and
* each of the other two phases with 10 fF of rail.
cphib phib 0 100f
cphit phit 0 100f
cr r 0 426f
crb rb 0 418f
cl l 0 679f
clb lb 0 737f

* LADDERS
* Each PMOS and NMOS slice pair has its own ladder, so that every tap carries
* one slice as in the core and the cases do not kick each other. The PMOS-input
* slices sit on tap 16 and the NMOS-input ones on tap 17, the highest and lowest
* taps of their types, where their tails have the least headroom.
vrefp refp 0 1.2
vrefn refn 0 0.4
.subckt ladder refp refn t7 t8 t16 t17 t23 t24
rp refp vp 1
rn refn vn 1
xl vp vn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 nelta_ladder
c7 t7 0 5f
c8 t8 0 5f
c16 t16 0 5f
c17 t17 0 5f
c23 t23 0 5f
c24 t24 0 5f
.ends ladder
xlu refp refn t7 t8 tpu tnu t23 t24 ladder
xld refp refn u7 u8 tpd tnd u23 u24 ladder
xlk refp refn v7 v8 tpk tnk v23 v24 ladder
xlj refp refn w7 w8 tpj tnj w23 w24 ladder
xlh refp refn y7 y8 tph tnh y23 y24 ladder

* TRIM REFERENCE
* At code 0 every finger gate sits on TRM, so the reference still sets the latch bias.
xref vdda 0 vbn vbp t7 t8 t23 t24 trpp trmp trpn trmn nelta_trimref

* HELD INPUT FROM 50 OHM
* The previous sample has the opposite sign, so Q must change in the measured cycle.
* The 50 ohm of the noise cases is silent, because the T/H noise is not the preamp's.
vhpu hpus 0 pwl(0 {tapp-od} 4.5n {tapp-od} 4.6n {tapp+od})
vhpd hpds 0 pwl(0 {tapp+od} 4.5n {tapp+od} 4.6n {tapp-od})
vhnu hnus 0 pwl(0 {tapn-od} 4.5n {tapn-od} 4.6n {tapn+od})
vhnd hnds 0 pwl(0 {tapn+od} 4.5n {tapn+od} 4.6n {tapn-od})
rhpu hpus hpu 50 noisy=0
rhpd hpds hpd 50
rhnu hnus hnu 50 noisy=0
rhnd hnds hnd 50
chpu hpu 0 1p
chpd hpd 0 1p
chnu hnu 0 1p
chnd hnd 0 1p

* FLOATING INPUT FOR THE KICK
* The switch opens at the second sampling edge of CLK and leaves H on 1 pF.
vhold hold 0 pwl(0 {vdd} 5.99n {vdd} 6n 0)
vhpk hpks 0 {tapp+swing}
vhpj hpjs 0 {tapp-swing}
vhnk hnks 0 {tapn+swing}
vhnj hnjs 0 {tapn-swing}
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
* 5 fF encoder input on each Q
xpu vdda 0 hpu tpu trpp trmp vbn vbp r rb l lb 0 0 0 0 qpu nelta_slice_p
cqpu qpu 0 5f
xpd vdda 0 hpd tpd trpp trmp vbn vbp r rb l lb 0 0 0 0 qpd nelta_slice_p
cqpd qpd 0 5f
xnu vdda 0 hnu tnu trpn trmn vbn vbp r rb l lb 0 0 0 0 qnu nelta_slice_n
cqnu qnu 0 5f
xnd vdda 0 hnd tnd trpn trmn vbn vbp r rb l lb 0 0 0 0 qnd nelta_slice_n
cqnd qnd 0 5f

xpk vdda 0 hpk tpk trpp trmp vbn vbp r rb l lb 0 0 0 0 qpk nelta_slice_p
cqpk qpk 0 5f
xpj vdda 0 hpj tpj trpp trmp vbn vbp r rb l lb 0 0 0 0 qpj nelta_slice_p
cqpj qpj 0 5f
xnk vdda 0 hnk tnk trpn trmn vbn vbp r rb l lb 0 0 0 0 qnk nelta_slice_n
cqnk qnk 0 5f
xnj vdda 0 hnj tnj trpn trmn vbn vbp r rb l lb 0 0 0 0 qnj nelta_slice_n
cqnj qnj 0 5f

* LATCH NOISE CASES
* One slice of each type is held in the state in which its latch integrates: preamp
* released, latch tail on, both outputs of the preamp, X1, X2, O1 and O2 held by sources.
* The sources on X1 and X2 then carry the currents of the latch's input pair and trim
* fingers, whose difference the latch integrates. These cases are static, so the phases
* keep their loads.
vzhigh zhigh 0 {vdd}
vzhp zhp 0 {tapp}
vztp ztp 0 {tapp}
xpz vdda 0 zhp ztp trpp trmp vbn vbp 0 zhigh zhigh 0 0 0 0 0 qpz nelta_slice_p
vzph xpz.outh 0 0.35 ac 1
vzpt xpz.outt 0 0.35
vzpx1 xpz.x1 0 0.3
vzpx2 xpz.x2 0 0.3
vzpo1 xpz.o1 0 0
vzpo2 xpz.o2 0 0
hzp1 zp1 0 vzpx1 1k
hzp2 zp2 0 vzpx2 1k
vzhn zhn 0 {tapn}
vztn ztn 0 {tapn}
xnz vdda 0 zhn ztn trpn trmn vbn vbp 0 zhigh zhigh 0 0 0 0 0 qnz nelta_slice_n
vznh xnz.outh 0 1.5 ac 1
vznt xnz.outt 0 1.5
vznx1 xnz.x1 0 {vdd - 0.3}
vznx2 xnz.x2 0 {vdd - 0.3}
vzno1 xnz.o1 0 {vdd}
vzno2 xnz.o2 0 {vdd}
hzn1 zn1 0 vznx1 1k
hzn2 zn2 0 vznx2 1k

* TAIL HEADROOM CASES
* One slice of each type with its preamp released and its latch reset, as between
* release and the latch clock, fed from its own supply so that the supply current is
* the preamp tail's. H sits on its tap plus the sweep source, which carries no current.
* The sweep of plus and minus 90 mV covers the NMOS-input slice's trim range of about
* 46 mV and its 3-sigma offset before trim of about 38 mV, the larger of the two types
* (CI run of commit 12aca9d).
vddhp ddhp 0 {vdd}
vddhn ddhn 0 {vdd}
vhhp hhp tph 0
vhhn hhn tnh 0
xph ddhp 0 hhp tph trpp trmp vbn vbp 0 zhigh 0 zhigh 0 0 0 0 qph nelta_slice_p
xnh ddhn 0 hhn tnh trpn trmn vbn vbp 0 zhigh 0 zhigh 0 0 0 0 qnh nelta_slice_n

* LOAD COPIES AND THERMOMETER
* The kit's res_high_po is silent in ngspice, so the thermal noise of the preamp
* loads is added by hand from these copies and the circuit temperature.
vrsp rsp 0 0.35
xrsp rsp 0 0 sky130_fd_pr__res_high_po W=0.69 L=23
vrsn rsn 0 0.2
xrsn rsn 0 0 sky130_fd_pr__res_high_po W=0.69 L=12.5
btemp celsius 0 v=temper

.control
set num_threads=1

* TAPS FROM THE NOMINAL LADDER
* The bench runs without mismatch, so every ladder copy is the nominal one.
op
let value = v(tpu)
set tap16 = "$&value"
let value = v(tnu)
set tap17 = "$&value"
echo "nominal taps at the corner: 16 at $tap16 V, 17 at $tap17 V"
alterparam tapp = $tap16
alterparam tapn = $tap17
reset

* A 10 ps maximum step gave the same delays within 1 ps, the same tau and kicks within 1 %
* of a 2 ps one at ss_cold, in half the time.
save vdda clk r l lb tpu tnu qpu qpd qnu qnd hpk hpj hnk hnj xpu.o1 xpu.o2 xpd.o1 xpd.o2 xnu.o1 xnu.o2 xnd.o1 xnd.o2 xpu.cs xnu.cs
tran 1p 10n 0 10p
linearize
let half = vdda[0] / 2
let late = 1 - (time gt 6.5n)

* CLOCK-TO-OUTPUT DELAY
* Crossings are taken on the 1 ps grid as the first sample past half supply in the second cycle.
let tl = vecmin(time + (late + (v(l) lt half)))
let delay_ns = (vecmin(time + (late + (v(qpu) lt half))) - tl) * 1e9
print delay_ns
let delay_ns = (vecmin(time + (late + (v(qpd) gt half))) - tl) * 1e9
print delay_ns
let delay_ns = (vecmin(time + (late + (v(qnu) lt half))) - tl) * 1e9
print delay_ns
let delay_ns = (vecmin(time + (late + (v(qnd) gt half))) - tl) * 1e9
print delay_ns

* PHASE TIMES
* The PMOS slices fire on PHI_LB, whose edge is not aligned with PHI_L.
let tr = vecmin(time + ((time lt 6n) + (v(r) gt half)))
let tlb = vecmin(time + (late + (v(lb) gt half)))
let tclk = vecmin(time + ((time lt 5.5n) + (v(clk) lt half)))
let release_ns = (tr - tclk) * 1e9
let latch_ns = (tl - tclk) * 1e9
let skew_ps = (tlb - tl) * 1e12
echo "reset release $&release_ns ns and PHI_L $&latch_ns ns after CLK, PHI_LB $&skew_ps ps after PHI_L"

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

* LATCH CLOCK START
* first of PHI_L at 10 % and PHI_LB at 90 % of the supply
let tstart = vecmin(time + (late + (v(l) lt 0.1 * vdda[0])))
let tstartb = vecmin(time + (late + (v(lb) gt 0.9 * vdda[0])))
if tstartb < tstart
  let tstart = tstartb
end

* LATCH INTEGRATION TIME
* From the latch clock to the O nodes' common mode one threshold (about 0.45 V) from
* their reset level, where the cross-coupled pair takes over.
let ocm = (v(xpu.o1) + v(xpu.o2)) / 2
let tint_p = vecmin(time + (late + (time lt tlb) + (ocm lt 0.45))) - tlb
let ocm = (v(xnu.o1) + v(xnu.o2)) / 2
let tint_n = vecmin(time + (late + (time lt tl) + (ocm gt (vdda[0] - 0.45)))) - tl
let tint_p_ps = tint_p * 1e12
let tint_n_ps = tint_n * 1e12
echo "latch integration $&tint_p_ps ps in the PMOS slice, $&tint_n_ps ps in the NMOS slice"
set tint_p = "$&tint_p"
set tint_n = "$&tint_n"

* TAIL HEADROOM
* mean over the amplifying phase, after reset release and before the latch clock
let amplify = (time gt 6.5n) * (time lt tstart)
let tail_vds_p = mean((v(vdda) - v(xpu.cs)) * amplify) / mean(amplify)
let tail_vds_n = mean(v(xnu.cs) * amplify) / mean(amplify)
print tail_vds_p
print tail_vds_n

* TAP CHECK
* The held inputs were set from the operating point's taps. The taps the slices see
* while they amplify must still be those, within the kicks of release and latch.
let drift_p = abs(mean(v(tpu) * amplify) / mean(amplify) - $tap16)
let drift_n = abs(mean(v(tnu) * amplify) / mean(amplify) - $tap17)
let tap_drift_mv = 1000 * drift_p
if drift_n > drift_p
  let tap_drift_mv = 1000 * drift_n
end
print tap_drift_mv

* KICK ON A FLOATING 1 PF HELD NODE
* step from just after sampling to just before the latch clock, larger of the two signs
let before = (time gt 6.01n) * (time lt 6.03n)
let after = (time gt (tstart - 30p)) * (time lt (tstart - 10p))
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

* TAIL CURRENT OVER THE INPUT SPAN
* Largest fall of the supply current of each headroom case, in percent of its value
* with H on the tap. At some sweep points the operating point puts the SR latch, which
* holds its state while the latch is reset, at its metastable point, and its crossover
* current adds about 20 uA (seen at ss_hot). That can only raise a point, so the value at
* the tap is the smallest of the three points about it (indices 17 to 19).
destroy all
setplot const
save vddhp#branch vddhn#branch
dc vhhp -0.09 0.09 0.005
let tail = -i(vddhp)
let middle = vecmin(tail[17,19])
let fall = 100 * (middle - vecmin(tail)) / middle
set tail_fall_p = "$&fall"
let current = 1e6 * middle
set tail_p = "$&current"
destroy all
setplot const
dc vhhn -0.09 0.09 0.005
let tail = -i(vddhn)
let middle = vecmin(tail[17,19])
let fall = 100 * (middle - vecmin(tail)) / middle
set tail_fall_n = "$&fall"
let current = 1e6 * middle
set tail_n = "$&current"
echo "preamp tail at the tap $tail_p uA in the PMOS slice, $tail_n uA in the NMOS slice"
echo "tail_fall_p_pct = $tail_fall_p"
echo "tail_fall_n_pct = $tail_fall_n"

* PREAMP NOISE
* Estimate from .noise, since the devices make no noise in a transient. CLK is
* held high, so the preamps are released and the latches decided, with H at the
* tap. The output noise from 1 kHz to 100 GHz is referred to H through the DC
* gain. Each load adds 4kT/R through the same output impedance, which follows
* the gain when the pair's output resistance is ignored. The sums integrate on
* the log grid of 20 points a decade.
option sparse
let high = vdda[0]
alter vclk dc = high
alter vhpu dc = $tap16
alter vhpu ac = 1
alter vhnu dc = $tap17
alter vhnu ac = 1
destroy all
setplot const
delete all
op
let loadp = 0.35 / abs(i(vrsp))
let loadn = 0.2 / abs(i(vrsn))
let fourkt = 4 * 1.380649e-23 * (v(celsius) + 273.15)
set loadp = "$&loadp"
set loadn = "$&loadn"
set fourkt = "$&fourkt"
let level = (v(xpu.outh) + v(xpu.outt)) / 2
alter vzph dc = level
alter vzpt dc = level
let level = (v(xnu.outh) + v(xnu.outt)) / 2
alter vznh dc = level
alter vznt dc = level

noise v(xpu.outh, xpu.outt) vhpu dec 20 1k 100g
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let ndevice = mean(onoise_spectrum^2 * frequency) * length(frequency) * ln(10) / 20
let nload = 2 * $fourkt * $loadp * mean((gain / gain[0])^2 * frequency) * length(frequency) * ln(10) / 20
let noise_p = 1e6 * sqrt(ndevice + nload) / gain[0]
set noise_p = "$&noise_p"
let gain0 = gain[0]
set gain_p = "$&gain0"

noise v(xnu.outh, xnu.outt) vhnu dec 20 1k 100g
setplot previous
let gain = onoise_spectrum / inoise_spectrum
let ndevice = mean(onoise_spectrum^2 * frequency) * length(frequency) * ln(10) / 20
let nload = 2 * $fourkt * $loadn * mean((gain / gain[0])^2 * frequency) * length(frequency) * ln(10) / 20
let noise_n = 1e6 * sqrt(ndevice + nload) / gain[0]
set noise_n = "$&noise_n"
let gain0 = gain[0]
set gain_n = "$&gain0"

* LATCH NOISE
* The difference of the X currents is referred to the latch input, and the latch
* integrates it for tint, a noise bandwidth of 1 / (2 tint). The DC gain of the
* preamp then refers it to H. The preamp has not settled at the latch edge, so
* its gain there is lower and this part reads low by that ratio.
noise v(zp1, zp2) vzph dec 20 1k 100g
setplot previous
let band = frequency lt (0.5 / $tint_p)
let nlatch = mean(inoise_spectrum^2 * frequency * band) * length(frequency) * ln(10) / 20
let latch_p = 1e6 * sqrt(nlatch) / $gain_p
set latch_p = "$&latch_p"

noise v(zn1, zn2) vznh dec 20 1k 100g
setplot previous
let band = frequency lt (0.5 / $tint_n)
let nlatch = mean(inoise_spectrum^2 * frequency * band) * length(frequency) * ln(10) / 20
let latch_n = 1e6 * sqrt(nlatch) / $gain_n
set latch_n = "$&latch_n"

echo "latch input pair and fingers $latch_p uV rms in the PMOS slice, $latch_n uV rms in the NMOS slice, referred to H"
let noise_p = sqrt($noise_p^2 + $latch_p^2)
let noise_n = sqrt($noise_n^2 + $latch_n^2)
set noise_p = "$&noise_p"
set noise_n = "$&noise_n"

echo "input noise with the latch $noise_p uV rms in the PMOS slice, $noise_n uV rms in the NMOS slice"
let noise_uv_rms = $noise_p
if $noise_n > $noise_p
  let noise_uv_rms = $noise_n
end
print noise_uv_rms
.endc
.end
