* SUPPLIES AND REFERENCES
* The references come through 1 ohm each, since the ladder current through a larger source
* resistance pulls the end taps toward mid-scale.
.include ../spice/nelta_core.spice
VDDA vdda 0 {vdd}
VREFP vrefp_source 0 1.2
VREFN vrefn_source 0 0.4
Rrefp vrefp_source vrefp 1
Rrefn vrefn_source vrefn 1

* CLOCK
* Rising crossings at 2.5 ns + k x 5 ns.
VCLK clk_source 0 pulse(0 {vdd} 2.45n 100p 100p 2.4n 5n)
Rclk clk_source clk 50

* FUSES
* Every slice at trim code 0 (sign 0, magnitude 0).
VFUSE fuse_low 0 0

* CONVERTER
Xcore vdda 0 vin vrefp vrefn clk
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low fuse_low
+ fuse_low fuse_low fuse_low fuse_low
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ nelta_core

* ENCODER INPUT LOAD
* Each thermometer line drives three majority gates of sky130_fd_sc_hd (about 2.5 fF each) and a short wire.
Ct1 t1 0 10f
Ct2 t2 0 10f
Ct3 t3 0 10f
Ct4 t4 0 10f
Ct5 t5 0 10f
Ct6 t6 0 10f
Ct7 t7 0 10f
Ct8 t8 0 10f
Ct9 t9 0 10f
Ct10 t10 0 10f
Ct11 t11 0 10f
Ct12 t12 0 10f
Ct13 t13 0 10f
Ct14 t14 0 10f
Ct15 t15 0 10f
Ct16 t16 0 10f
Ct17 t17 0 10f
Ct18 t18 0 10f
Ct19 t19 0 10f
Ct20 t20 0 10f
Ct21 t21 0 10f
Ct22 t22 0 10f
Ct23 t23 0 10f
Ct24 t24 0 10f
Ct25 t25 0 10f
Ct26 t26 0 10f
Ct27 t27 0 10f
Ct28 t28 0 10f
Ct29 t29 0 10f
Ct30 t30 0 10f
Ct31 t31 0 10f

* ENCODER
* The RTL runs in Icarus through d_cosim. Bridges switch at mid-supply with 10 ps of delay,
* because the XSPICE default of 1 ns would be a fifth of the cycle.
VRST rst_source 0 pwl(0 0 12n 0 12.1n {vdd})
Rrst rst_source rst_n 50
Crst rst_n 0 5f
Aanalog [clk rst_n t31 t30 t29 t28 t27 t26 t25 t24 t23 t22 t21 t20 t19 t18 t17 t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1]
+ [clk_d rst_n_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d t16_d
+ t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d] to_logic
.model to_logic adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p
Aencoder [clk_d rst_n_d t31_d t30_d t29_d t28_d t27_d t26_d t25_d t24_d t23_d t22_d t21_d t20_d t19_d t18_d t17_d
+ t16_d t15_d t14_d t13_d t12_d t11_d t10_d t9_d t8_d t7_d t6_d t5_d t4_d t3_d t2_d t1_d]
+ [d4_d d3_d d2_d d1_d d0_d] null encoder
.model encoder d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/nelta_encoder.vvp"] delay=10p
Aoutput [d4_d d3_d d2_d d1_d d0_d] [d4 d3 d2 d1 d0] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.8 t_rise=50p t_fall=50p
Rd0 d0 0 100k
Rd1 d1 0 100k
Rd2 d2 0 100k
Rd3 d3 0 100k
Rd4 d4 0 100k

* OPERATING POINT
* Without these nodesets the operating point took over 3000 Newton iterations and left
* the SR latches at mid-supply. Values are taken from the first cut's operating point with CLK low.
.nodeset v(xcore.vbn)=0.704 v(xcore.vbp)=0.729
.nodeset v(xcore.trp_p)=0.352 v(xcore.trm_p)=0.303 v(xcore.trp_n)=1.652 v(xcore.trm_n)=1.582
.nodeset v(xcore.phi_b)=1.8 v(xcore.phi_t)=1.8 v(xcore.phi_r)=1.8 v(xcore.phi_lb)=1.8
.nodeset v(xcore.phi_l)=0 v(xcore.phi_rb)=0
.nodeset v(t1)=0 v(xcore.xslice1.qb)=1.8 v(t2)=0 v(xcore.xslice2.qb)=1.8 v(t3)=0 v(xcore.xslice3.qb)=1.8 v(t4)=0 v(xcore.xslice4.qb)=1.8
.nodeset v(t5)=0 v(xcore.xslice5.qb)=1.8 v(t6)=0 v(xcore.xslice6.qb)=1.8 v(t7)=0 v(xcore.xslice7.qb)=1.8 v(t8)=0 v(xcore.xslice8.qb)=1.8
.nodeset v(t9)=0 v(xcore.xslice9.qb)=1.8 v(t10)=0 v(xcore.xslice10.qb)=1.8 v(t11)=0 v(xcore.xslice11.qb)=1.8 v(t12)=0 v(xcore.xslice12.qb)=1.8
.nodeset v(t13)=0 v(xcore.xslice13.qb)=1.8 v(t14)=0 v(xcore.xslice14.qb)=1.8 v(t15)=0 v(xcore.xslice15.qb)=1.8 v(t16)=0 v(xcore.xslice16.qb)=1.8
.nodeset v(t17)=0 v(xcore.xslice17.qb)=1.8 v(t18)=0 v(xcore.xslice18.qb)=1.8 v(t19)=0 v(xcore.xslice19.qb)=1.8 v(t20)=0 v(xcore.xslice20.qb)=1.8
.nodeset v(t21)=0 v(xcore.xslice21.qb)=1.8 v(t22)=0 v(xcore.xslice22.qb)=1.8 v(t23)=0 v(xcore.xslice23.qb)=1.8 v(t24)=0 v(xcore.xslice24.qb)=1.8
.nodeset v(t25)=0 v(xcore.xslice25.qb)=1.8 v(t26)=0 v(xcore.xslice26.qb)=1.8 v(t27)=0 v(xcore.xslice27.qb)=1.8 v(t28)=0 v(xcore.xslice28.qb)=1.8
.nodeset v(t29)=0 v(xcore.xslice29.qb)=1.8 v(t30)=0 v(xcore.xslice30.qb)=1.8 v(t31)=0 v(xcore.xslice31.qb)=1.8

* RUN
* 4 edges of settling and reset, 128 samples, one more edge for the last code.
.control
set num_threads=1
option klu
save v(source) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) vdda#branch vrefp#branch vrefn#branch v(vdda) v(vrefp_source) v(vrefn_source)
tran 20p 670n 0 100p
wrdata converter.txt v(source) v(clk) v(d0) v(d1) v(d2) v(d3) v(d4)

* ANALOG POWER
* Supply and both references, over the 128 sampling periods of the record.
let analog_power = -1000*(v(vdda)*i(vdda) + v(vrefp_source)*i(vrefp) + v(vrefn_source)*i(vrefn))
meas tran analog_power_mw avg analog_power from=22.5n to=662.5n
.endc
