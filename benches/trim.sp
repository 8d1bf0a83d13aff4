nelta trim search: production codes at 27 C and 1.8 V, offsets at the corner
.include ../spice/nelta_slice_p.spice
.include ../spice/nelta_slice_n.spice
.include ../spice/nelta_trimref.spice
.include ../spice/nelta_bias.spice
.include ../spice/nelta_clkgen.spice
.include ../spice/nelta_ladder.spice

* SUPPLY
vdda vdda 0 {vdd}

* BIAS
xbias vdda 0 vbn vbp nelta_bias

* CLOCK FROM 50 OHM
* one cycle from the reset phase, rising 50 % point at 0.1 ns
vclk clks 0 pulse(0 {vdd} 0.05n 0.1n 0.1n 2.4n 5n)
rclk clks clk 50
xclk vdda 0 clk phib phit r rb l lb nelta_clkgen

* PHASE LOADS
* T/H on PHI_B and PHI_T, then 100 fF of wire and the 14 PMOS and 15 NMOS slices
* not placed here. A drawn slice loads its own latch clock with about 45 fF (rails
* from the extraction, tail and reset gates), its own reset phase with 18 fF and
* each of the other two phases with 10 fF of rail.
cphib phib 0 100f
cphit phit 0 100f
cr r 0 502f
crb rb 0 510f
cl l 0 870f
clb lb 0 864f

* REFERENCES THROUGH 1 OHM
vrefp refps 0 1.2
vrefn refns 0 0.4
rrefp refps refp 1
rrefn refns refn 1
xladder refp refn 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22
+ t23 t24 t25 t26 t27 t28 t29 t30 t31 nelta_ladder
ct7 t7 0 5f
ct8 t8 0 5f
ct15 t15 0 5f
ct16 t16 0 5f
ct23 t23 0 5f
ct24 t24 0 5f

* HELD INPUT FROM 50 OHM
vhp hps 0 0.775
vhn hns 0 0.8
rhp hps hp 50
rhn hns hn 50
chp hp 0 1p
chn hn 0 1p

* TRIM PINS
vp3 p3 0 0
vp2 p2 0 0
vp1 p1 0 0
vp0 p0 0 0
vn3 n3 0 0
vn2 n2 0 0
vn1 n1 0 0
vn0 n0 0 0

* DEVICES OF THE SAMPLE
xref vdda 0 vbn vbp t7 t8 t23 t24 trpp trmp trpn trmn nelta_trimref
xp vdda 0 hp t15 trpp trmp vbn vbp r rb l lb p3 p2 p1 p0 qp nelta_slice_p
xn vdda 0 hn t16 trpn trmn vbn vbp r rb l lb n3 n2 n1 n0 qn nelta_slice_n
cqp qp 0 5f
cqn qn 0 5f

* OPERATING POINT
* Newton does not find the reset state from zero, and the gmin stepping that
* follows costs half a decision. Left to itself it also settles the SR latches
* half way, which moves the next decision by about 0.3 mV, so each Q is held low for
* the operating point (.ic, since a nodeset let a mismatch sample start Q high and end
* the transient at once). KLU runs this deck about a tenth faster than the
* default solver.
.nodeset v(vbn)=0.7 v(vbp)={vdd-1.07} v(r)={vdd} v(rb)=0 v(l)=0 v(lb)={vdd}
.nodeset v(trpp)=0.37 v(trmp)=0.29 v(trpn)={vdd-0.14} v(trmn)={vdd-0.23}
.ic v(qp)=0 v(xp.qb)={vdd} v(qn)=0 v(xn.qb)={vdd}
.options klu

.control
set num_threads=1

* Every decision is one transient over one clock cycle, read from Q at its end.
* Both slices decide in the same transient. Vectors live in the const plot, and
* each transient's plot is destroyed once its decisions are read.

* CORNER SUPPLY
op
let vop = v(vdda)
set corner_vdd = "$&vop"
destroy all
setplot const

* TASKS
* Tasks 0 to 3 run at 27 C and 1.8 V with codes +7, -7, the production code and 0,
* tasks 4 to 7 at the corner with the production code, 0, +7 and -7. Only the first
* search covers the whole offset spread, and later windows are centred on what the
* earlier tasks predict. Thresholds are taken against the nominal ladder's tap
* voltages at tt (ideal threshold plus the ladder's designed shift), so the ladder's
* own mismatch counts as offset, as on the tester.
let tapp = 0.77264
let tapn = 0.79713
let thrp = vector(8)
let thrn = vector(8)
let codes = vector(8) * 0
let codes[0] = 7
let codes[1] = -7
let codes[6] = 7
let codes[7] = -7
let cpf = 0
let cnf = 0

* TRIM MAGNITUDES
* nominal threshold shift of each magnitude code, in units of the bit-0 finger
let mags = vector(8)
let mags[0] = 0
let mags[1] = 1
let mags[2] = 2
let mags[3] = 3
let mags[4] = 4.5
let mags[5] = 6.5
let mags[6] = 9.5
let mags[7] = 11.5

* expected +7 threshold above the tap at tt
let top = 0.036

alterparam vdd = 1.8
reset
option temp=27
let level = 1.8

let task = 0
while task < 8

  * BACK TO THE CORNER
  if task = 4
    alterparam vdd = $corner_vdd
    reset
    let level = $corner_vdd
  end

  * END OF A DECISION
  * A transient stops once both slices have decided, to save the idle end of the
  * cycle. Q starts low, so a high decision shows on Q and a low one only on the
  * latch outputs, through the inverters that drive the SR latch. A decision that
  * has not reached Q by 4.5 ns reads as low. The drawn PMOS slice at ss and 1.71 V
  * sets Q after 2.5 ns, and the SR latch holds it until the converter's register
  * reads it at the next rising edge. A reset clears the stops, so they are set
  * again for every task.
  * Every transient must end on a stop before its final point: a stop met on the
  * final point leaves the pause pending, and the next transient then halts at its
  * first point. The last stop, on time, ends the run 0.1 ns before that point.
  delete all
  save qp qn vdda xp.a1 xp.a2 xn.a1 xn.a2
  stop when v(qp) > 1.2 when v(qn) > 1.2
  stop when v(qp) > 1.2 when v(xn.a2) > 1.4 when v(xn.a1) < 0.3
  stop when v(xp.a2) < 0.3 when v(xp.a1) > 1.4 when v(qn) > 1.2
  stop when v(xp.a2) < 0.3 when v(xp.a1) > 1.4 when v(xn.a2) > 1.4 when v(xn.a1) < 0.3
  stop when time > 4.5n

  * PRODUCTION SEARCH
  * Binary search on the decision at the tap for the lowest code that leaves Q low,
  * then a decision half way to the next lower threshold keeps the nearer of the
  * two bracketing codes. Codes stay within -7 to +7, and a slice that is still
  * high at +7 keeps +7 whatever its last decision.
  if task = 2
    let unitp = (thrp[0] - thrp[1]) / (2 * mags[7])
    let unitn = (thrn[0] - thrn[1]) / (2 * mags[7])
    let lowp = -8
    let highp = 8
    let lown = -8
    let highn = 8
    let n = 0
    while n < 5
      if n < 4
        let cp = floor((lowp + highp) / 2)
        let cn = floor((lown + highn) / 2)
        let hp = tapp
        let hn = tapn
      else
        let cp = highp - (highp gt 7)
        let cn = highn - (highn gt 7)
        let lowcp = lowp + (lowp lt -7)
        let lowcn = lown + (lown lt -7)
        let magp = ((cp gt 0) - (cp lt 0)) * mags[abs(cp)] - ((lowcp gt 0) - (lowcp lt 0)) * mags[abs(lowcp)]
        let magn = ((cn gt 0) - (cn lt 0)) * mags[abs(cn)] - ((lowcn gt 0) - (lowcn lt 0)) * mags[abs(lowcn)]
        let hp = tapp + unitp * magp / 2
        let hn = tapn + unitn * magn / 2
      end
    alter vp3 dc = level * (cp gt 0)
    alter vp2 dc = level * floor(abs(cp) / 4)
    alter vp1 dc = level * (floor(abs(cp) / 2) - 2 * floor(abs(cp) / 4))
    alter vp0 dc = level * (abs(cp) - 2 * floor(abs(cp) / 2))
    alter vn3 dc = level * (cn gt 0)
    alter vn2 dc = level * floor(abs(cn) / 4)
    alter vn1 dc = level * (floor(abs(cn) / 2) - 2 * floor(abs(cn) / 4))
    alter vn0 dc = level * (abs(cn) - 2 * floor(abs(cn) / 2))
    alter vhp dc = hp
    alter vhn dc = hn
    tran 10p 4.6n 0 10p
    if length(v(qp)) < 3
      echo Error: a production-search transient failed
      quit 1
    end
    let qend = v(qp)[length(v(qp)) - 1]
    set qps = "$&qend"
    let qend = v(qn)[length(v(qn)) - 1]
    set qns = "$&qend"
    destroy all
    setplot const
    let dp = $qps gt level / 2
    let dn = $qns gt level / 2
      if n < 4
        if dp
          let lowp = cp
        else
          let highp = cp
        end
        if dn
          let lown = cn
        else
          let highn = cn
        end
      end
      let n = n + 1
    end
    let cpf = highp
    if dp = 0
      let cpf = lowp
    end
    if highp > 7
      let cpf = 7
    end
    if lowp < -7
      let cpf = -7
    end
    let cnf = highn
    if dn = 0
      let cnf = lown
    end
    if highn > 7
      let cnf = 7
    end
    if lown < -7
      let cnf = -7
    end
    let codes[2] = cpf
    let codes[4] = cpf
    let shiftp = unitp * ((cpf gt 0) - (cpf lt 0)) * mags[abs(cpf)]
    let shiftn = unitn * ((cnf gt 0) - (cnf lt 0)) * mags[abs(cnf)]
  end

  * SEARCH WINDOWS
  * Half-widths of 25.6, 12.8, 6.4, 3.2 and 1.6 mV take 8, 7, 6, 5 and 4 steps to
  * 0.2 mV, one step more to 0.1 mV. The thresholds that only set the step and the
  * code-0 offsets stop at 0.2 mV. The trim step varies by up to a third with the
  * replica's mismatch, so the -7 window is centred half way between its nominal
  * place and the +7 threshold less the nominal span. At the corner the other
  * thresholds are expected to drift as the production code's did, and -7 to keep
  * its 27 C ratio to +7 about code 0.
  let cp = codes[task]
  let cn = cp
  if task = 0
    let centerp = tapp + top
    let centern = tapn + top
    let width = 0.0256
    let steps = 8
  end
  if task = 1
    let centerp = (thrp[0] + tapp) / 2 - 1.5 * top
    let centern = (thrn[0] + tapn) / 2 - 1.5 * top
    let width = 0.0128
    let steps = 7
  end
  if task = 2
    let cn = cnf
    let centerp = (thrp[0] + thrp[1]) / 2 + shiftp
    let centern = (thrn[0] + thrn[1]) / 2 + shiftn
    let width = 0.0016
    let steps = 5
  end
  if task = 3
    let centerp = thrp[2] - shiftp
    let centern = thrn[2] - shiftn
    let width = 0.0016
    let steps = 4
  end
  if task = 4
    let cn = cnf
    let centerp = thrp[2]
    let centern = thrn[2]
    let width = 0.0032
    let steps = 6
  end
  if task = 5
    let centerp = thrp[3] + thrp[4] - thrp[2]
    let centern = thrn[3] + thrn[4] - thrn[2]
    let width = 0.0016
    let steps = 4
  end
  if task = 6
    let centerp = thrp[0] + thrp[4] - thrp[2]
    let centern = thrn[0] + thrn[4] - thrn[2]
    let width = 0.0064
    let steps = 6
  end
  if task = 7
    * The -7 span at 27 C scaled by the +7 span's change. A sample whose +7 span at
    * 27 C is small once scaled this far outside its window, so the scale is held
    * within 0.7 to 1.4.
    let scalep = (thrp[6] - thrp[5]) / (thrp[0] - thrp[3])
    let scalen = (thrn[6] - thrn[5]) / (thrn[0] - thrn[3])
    if scalep < 0.7
      let scalep = 0.7
    end
    if scalep > 1.4
      let scalep = 1.4
    end
    if scalen < 0.7
      let scalen = 0.7
    end
    if scalen > 1.4
      let scalen = 1.4
    end
    let centerp = thrp[5] - scalep * (thrp[3] - thrp[1])
    let centern = thrn[5] - scalen * (thrn[3] - thrn[1])
    let width = 0.0016
    let steps = 5
  end
  let lowp = centerp - width
  let highp = centerp + width
  let lown = centern - width
  let highn = centern + width

  * THRESHOLD SEARCH
  * A slice whose threshold ends on an edge of its window is searched again in a
  * window twice as wide around that edge. The other slice keeps its interval.
  let again = 1
  let widenings = 0
  while again
    let edgelowp = lowp
    let edgehighp = highp
    let edgelown = lown
    let edgehighn = highn
    let n = 0
    while n < steps
      let hp = (lowp + highp) / 2
      let hn = (lown + highn) / 2
      alter vp3 dc = level * (cp gt 0)
      alter vp2 dc = level * floor(abs(cp) / 4)
      alter vp1 dc = level * (floor(abs(cp) / 2) - 2 * floor(abs(cp) / 4))
      alter vp0 dc = level * (abs(cp) - 2 * floor(abs(cp) / 2))
      alter vn3 dc = level * (cn gt 0)
      alter vn2 dc = level * floor(abs(cn) / 4)
      alter vn1 dc = level * (floor(abs(cn) / 2) - 2 * floor(abs(cn) / 4))
      alter vn0 dc = level * (abs(cn) - 2 * floor(abs(cn) / 2))
      alter vhp dc = hp
      alter vhn dc = hn
      tran 10p 4.6n 0 10p
      * A decision whose transient failed is no decision: end the run so that it reads as failed.
      if length(v(qp)) < 3
        echo Error: a search transient failed in task $&task
        quit 1
      end
      let qend = v(qp)[length(v(qp)) - 1]
      set qps = "$&qend"
      let qend = v(qn)[length(v(qn)) - 1]
      set qns = "$&qend"
      destroy all
      setplot const
      let dp = $qps gt level / 2
      let dn = $qns gt level / 2
      if dp
        let highp = hp
      else
        let lowp = hp
      end
      if dn
        let highn = hn
      else
        let lown = hn
      end
      let n = n + 1
    end
    let again = 0
    let widenings = widenings + 1
    let width = 2 * width
    let steps = steps + 1
    if (lowp eq edgelowp) or (highp eq edgehighp)
      let again = 1
      let centerp = edgelowp * (lowp eq edgelowp) + edgehighp * (highp eq edgehighp)
      let lowp = centerp - width
      let highp = centerp + width
    end
    if (lown eq edgelown) or (highn eq edgehighn)
      let again = 1
      let centern = edgelown * (lown eq edgelown) + edgehighn * (highn eq edgehighn)
      let lown = centern - width
      let highn = centern + width
    end
    if widenings > 5
      echo Error: task $&task found no threshold within a window of 2 x $&width V
      quit 1
    end
    if again
      echo task $&task searched again, window 2 x $&width V
    end
  end
  let thrp[task] = (lowp + highp) / 2
  let thrn[task] = (lown + highn) / 2
  let task = task + 1
end

* FIGURES
let offset_after_p_mv = 1000 * (thrp[4] - tapp)
let offset_after_n_mv = 1000 * (thrn[4] - tapn)
let offset_before_p_mv = 1000 * (thrp[5] - tapp)
let offset_before_n_mv = 1000 * (thrn[5] - tapn)
let drift_p_mv = 1000 * (thrp[5] - thrp[3])
let drift_n_mv = 1000 * (thrn[5] - thrn[3])
let range_mv = 1000 * (thrp[6] - thrp[5])
if 1000 * (thrp[5] - thrp[7]) < range_mv
  let range_mv = 1000 * (thrp[5] - thrp[7])
end
if 1000 * (thrn[6] - thrn[5]) < range_mv
  let range_mv = 1000 * (thrn[6] - thrn[5])
end
if 1000 * (thrn[5] - thrn[7]) < range_mv
  let range_mv = 1000 * (thrn[5] - thrn[7])
end
let step_p_mv = 1000 * (thrp[0] - thrp[1]) / (2 * mags[7])
let step_n_mv = 1000 * (thrn[0] - thrn[1]) / (2 * mags[7])
let step_ratio_p = (thrp[6] - thrp[7]) / (thrp[0] - thrp[1])
let step_ratio_n = (thrn[6] - thrn[7]) / (thrn[0] - thrn[1])
let residual_p_mv = 1000 * (thrp[2] - tapp)
let residual_n_mv = 1000 * (thrn[2] - tapn)
let code_p = cpf
let code_n = cnf
print offset_after_p_mv offset_after_n_mv offset_before_p_mv offset_before_n_mv range_mv
print drift_p_mv drift_n_mv step_p_mv step_n_mv
print step_ratio_p step_ratio_n residual_p_mv residual_n_mv code_p code_n
echo thresholds in mV from the tap, tasks 0 to 7
let thrp_mv = 1000 * (thrp - tapp)
let thrn_mv = 1000 * (thrn - tapn)
echo P $&thrp_mv
echo N $&thrn_mv
.endc
.end
