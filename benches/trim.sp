nelta trim search: production codes at 27 C and 1.8 V, offsets at the corner
.include ../spice/nelta_slice_p.spice
.include ../spice/nelta_slice_n.spice
.include ../spice/nelta_trimref.spice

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
* one cycle from track: PHI_R falls at 0.175 ns, PHI_L rises at 0.8 ns
vr rs 0 pulse({vdd} 0 0.125n 0.1n 0.1n 2.225n 5n)
vrb rbs 0 pulse(0 {vdd} 0.125n 0.1n 0.1n 2.225n 5n)
vl ls 0 pulse(0 {vdd} 0.75n 0.1n 0.1n 1.6n 5n)
vlb lbs 0 pulse({vdd} 0 0.75n 0.1n 0.1n 1.6n 5n)
rrp rs rp 50
rrbp rbs rbp 50
rlp ls lp 50
rlbp lbs lbp 50
rrn rs rn 50
rrbn rbs rbn 50
rln ls ln 50
rlbn lbs lbn 50

* TAP STAND-IN (until nelta_ladder)
vt15 t15s 0 0.775
vt16 t16s 0 0.8
vt7 t7s 0 0.575
vt8 t8s 0 0.6
vt23 t23s 0 0.975
vt24 t24s 0 1.0
rt15 t15s t15 800
rt16 t16s t16 800
rt7 t7s t7 800
rt8 t8s t8 800
rt23 t23s t23 800
rt24 t24s t24 800

* HELD INPUT STAND-IN (until nelta_th)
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
xp vdda 0 hp t15 trpp trmp vbn vbp rp rbp lp lbp p3 p2 p1 p0 qp nelta_slice_p
xn vdda 0 hn t16 trpn trmn vbn vbp rn rbn ln lbn n3 n2 n1 n0 qn nelta_slice_n
cqp qp 0 5f
cqn qn 0 5f

.control
set num_threads=1
save qp qn vdda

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
* Tasks 0 to 2 run at 27 C and 1.8 V with codes +7, -7 and the production code,
* tasks 3 to 6 at the corner with the production code, 0, +7 and -7. Each threshold
* is bisected to 0.1 mV or finer, in a window centred on what the earlier tasks found.
let tapp = 0.775
let tapn = 0.8
let thrp = vector(7)
let thrn = vector(7)
let codes = vector(7)
let codes[0] = 7
let codes[1] = -7
let codes[4] = 0
let codes[5] = 7
let codes[6] = -7
let cpf = 0
let cnf = 0

alterparam vdd = 1.8
reset
option temp=27
let level = 1.8

let task = 0
while task < 7

  * PRODUCTION SEARCH
  * Binary search on the decision at the tap for the lowest code that leaves Q low,
  * then a decision half a step above the tap keeps the nearer of the two bracketing codes.
  if task = 2
    let stepp = (thrp[0] - thrp[1]) / 14
    let stepn = (thrn[0] - thrn[1]) / 14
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
        let cp = highp
        let cn = highn
        let hp = tapp + stepp / 2
        let hn = tapn + stepn / 2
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
    tran 10p 1.7n 0 10p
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
  end

  * BACK TO THE CORNER
  if task = 3
    alterparam vdd = $corner_vdd
    reset
    let level = $corner_vdd
  end

  * THRESHOLD SEARCH
  let cp = codes[task]
  let cn = codes[task]
  if task = 2
    let cp = cpf
    let cn = cnf
  end
  if task = 3
    let cp = cpf
    let cn = cnf
  end
  let centerp = tapp
  let centern = tapn
  let width = 0.0256
  let steps = 9
  if task < 2
    let centerp = tapp + 0.033 - 0.066 * task
    let centern = tapn + 0.033 - 0.066 * task
    let width = 0.0512
    let steps = 10
  end
  if task = 2
    let width = 0.0128
    let steps = 8
  end
  if task = 3
    let centerp = thrp[2]
    let centern = thrn[2]
    let width = 0.0128
    let steps = 8
  end
  if task = 4
    let centerp = (thrp[0] + thrp[1]) / 2
    let centern = (thrn[0] + thrn[1]) / 2
  end
  if task > 4
    let centerp = thrp[task - 5]
    let centern = thrn[task - 5]
    let width = 0.0128
    let steps = 8
  end
  let lowp = centerp - width
  let highp = centerp + width
  let lown = centern - width
  let highn = centern + width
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
    tran 10p 1.7n 0 10p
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
  let thrp[task] = (lowp + highp) / 2
  let thrn[task] = (lown + highn) / 2
  let task = task + 1
end

* FIGURES
let offset_after_p_mv = 1000 * (thrp[3] - tapp)
let offset_after_n_mv = 1000 * (thrn[3] - tapn)
let offset_before_p_mv = 1000 * (thrp[4] - tapp)
let offset_before_n_mv = 1000 * (thrn[4] - tapn)
let range_mv = 1000 * (thrp[5] - thrp[4])
if 1000 * (thrp[4] - thrp[6]) < range_mv
  let range_mv = 1000 * (thrp[4] - thrp[6])
end
if 1000 * (thrn[5] - thrn[4]) < range_mv
  let range_mv = 1000 * (thrn[5] - thrn[4])
end
if 1000 * (thrn[4] - thrn[6]) < range_mv
  let range_mv = 1000 * (thrn[4] - thrn[6])
end
let step_ratio_p = (thrp[5] - thrp[6]) / (thrp[0] - thrp[1])
let step_ratio_n = (thrn[5] - thrn[6]) / (thrn[0] - thrn[1])
let residual_p_mv = 1000 * (thrp[2] - tapp)
let residual_n_mv = 1000 * (thrn[2] - tapn)
let code_p = cpf
let code_n = cnf
print offset_after_p_mv offset_after_n_mv offset_before_p_mv offset_before_n_mv range_mv
print step_ratio_p step_ratio_n residual_p_mv residual_n_mv code_p code_n
echo thresholds in mV from the tap, tasks 0 to 6
let thrp_mv = 1000 * (thrp - tapp)
let thrn_mv = 1000 * (thrn - tapn)
echo P $&thrp_mv
echo N $&thrn_mv
.endc
.end
