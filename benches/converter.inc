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
* Slice k takes code{k}, sign and magnitude on TRIM[4k-1:4k-4]. A deck sets the codes after this file.
.param code1=0 code2=0 code3=0 code4=0 code5=0 code6=0 code7=0 code8=0 code9=0 code10=0 code11=0
+ code12=0 code13=0 code14=0 code15=0 code16=0 code17=0 code18=0 code19=0 code20=0 code21=0 code22=0
+ code23=0 code24=0 code25=0 code26=0 code27=0 code28=0 code29=0 code30=0 code31=0
Vtrim1_3 trim_3 0 {vdd*(code1 > 0)}
Vtrim1_2 trim_2 0 {vdd*floor(abs(code1)/4)}
Vtrim1_1 trim_1 0 {vdd*(floor(abs(code1)/2) - 2*floor(abs(code1)/4))}
Vtrim1_0 trim_0 0 {vdd*(abs(code1) - 2*floor(abs(code1)/2))}
Vtrim2_3 trim_7 0 {vdd*(code2 > 0)}
Vtrim2_2 trim_6 0 {vdd*floor(abs(code2)/4)}
Vtrim2_1 trim_5 0 {vdd*(floor(abs(code2)/2) - 2*floor(abs(code2)/4))}
Vtrim2_0 trim_4 0 {vdd*(abs(code2) - 2*floor(abs(code2)/2))}
Vtrim3_3 trim_11 0 {vdd*(code3 > 0)}
Vtrim3_2 trim_10 0 {vdd*floor(abs(code3)/4)}
Vtrim3_1 trim_9 0 {vdd*(floor(abs(code3)/2) - 2*floor(abs(code3)/4))}
Vtrim3_0 trim_8 0 {vdd*(abs(code3) - 2*floor(abs(code3)/2))}
Vtrim4_3 trim_15 0 {vdd*(code4 > 0)}
Vtrim4_2 trim_14 0 {vdd*floor(abs(code4)/4)}
Vtrim4_1 trim_13 0 {vdd*(floor(abs(code4)/2) - 2*floor(abs(code4)/4))}
Vtrim4_0 trim_12 0 {vdd*(abs(code4) - 2*floor(abs(code4)/2))}
Vtrim5_3 trim_19 0 {vdd*(code5 > 0)}
Vtrim5_2 trim_18 0 {vdd*floor(abs(code5)/4)}
Vtrim5_1 trim_17 0 {vdd*(floor(abs(code5)/2) - 2*floor(abs(code5)/4))}
Vtrim5_0 trim_16 0 {vdd*(abs(code5) - 2*floor(abs(code5)/2))}
Vtrim6_3 trim_23 0 {vdd*(code6 > 0)}
Vtrim6_2 trim_22 0 {vdd*floor(abs(code6)/4)}
Vtrim6_1 trim_21 0 {vdd*(floor(abs(code6)/2) - 2*floor(abs(code6)/4))}
Vtrim6_0 trim_20 0 {vdd*(abs(code6) - 2*floor(abs(code6)/2))}
Vtrim7_3 trim_27 0 {vdd*(code7 > 0)}
Vtrim7_2 trim_26 0 {vdd*floor(abs(code7)/4)}
Vtrim7_1 trim_25 0 {vdd*(floor(abs(code7)/2) - 2*floor(abs(code7)/4))}
Vtrim7_0 trim_24 0 {vdd*(abs(code7) - 2*floor(abs(code7)/2))}
Vtrim8_3 trim_31 0 {vdd*(code8 > 0)}
Vtrim8_2 trim_30 0 {vdd*floor(abs(code8)/4)}
Vtrim8_1 trim_29 0 {vdd*(floor(abs(code8)/2) - 2*floor(abs(code8)/4))}
Vtrim8_0 trim_28 0 {vdd*(abs(code8) - 2*floor(abs(code8)/2))}
Vtrim9_3 trim_35 0 {vdd*(code9 > 0)}
Vtrim9_2 trim_34 0 {vdd*floor(abs(code9)/4)}
Vtrim9_1 trim_33 0 {vdd*(floor(abs(code9)/2) - 2*floor(abs(code9)/4))}
Vtrim9_0 trim_32 0 {vdd*(abs(code9) - 2*floor(abs(code9)/2))}
Vtrim10_3 trim_39 0 {vdd*(code10 > 0)}
Vtrim10_2 trim_38 0 {vdd*floor(abs(code10)/4)}
Vtrim10_1 trim_37 0 {vdd*(floor(abs(code10)/2) - 2*floor(abs(code10)/4))}
Vtrim10_0 trim_36 0 {vdd*(abs(code10) - 2*floor(abs(code10)/2))}
Vtrim11_3 trim_43 0 {vdd*(code11 > 0)}
Vtrim11_2 trim_42 0 {vdd*floor(abs(code11)/4)}
Vtrim11_1 trim_41 0 {vdd*(floor(abs(code11)/2) - 2*floor(abs(code11)/4))}
Vtrim11_0 trim_40 0 {vdd*(abs(code11) - 2*floor(abs(code11)/2))}
Vtrim12_3 trim_47 0 {vdd*(code12 > 0)}
Vtrim12_2 trim_46 0 {vdd*floor(abs(code12)/4)}
Vtrim12_1 trim_45 0 {vdd*(floor(abs(code12)/2) - 2*floor(abs(code12)/4))}
Vtrim12_0 trim_44 0 {vdd*(abs(code12) - 2*floor(abs(code12)/2))}
Vtrim13_3 trim_51 0 {vdd*(code13 > 0)}
Vtrim13_2 trim_50 0 {vdd*floor(abs(code13)/4)}
Vtrim13_1 trim_49 0 {vdd*(floor(abs(code13)/2) - 2*floor(abs(code13)/4))}
Vtrim13_0 trim_48 0 {vdd*(abs(code13) - 2*floor(abs(code13)/2))}
Vtrim14_3 trim_55 0 {vdd*(code14 > 0)}
Vtrim14_2 trim_54 0 {vdd*floor(abs(code14)/4)}
Vtrim14_1 trim_53 0 {vdd*(floor(abs(code14)/2) - 2*floor(abs(code14)/4))}
Vtrim14_0 trim_52 0 {vdd*(abs(code14) - 2*floor(abs(code14)/2))}
Vtrim15_3 trim_59 0 {vdd*(code15 > 0)}
Vtrim15_2 trim_58 0 {vdd*floor(abs(code15)/4)}
Vtrim15_1 trim_57 0 {vdd*(floor(abs(code15)/2) - 2*floor(abs(code15)/4))}
Vtrim15_0 trim_56 0 {vdd*(abs(code15) - 2*floor(abs(code15)/2))}
Vtrim16_3 trim_63 0 {vdd*(code16 > 0)}
Vtrim16_2 trim_62 0 {vdd*floor(abs(code16)/4)}
Vtrim16_1 trim_61 0 {vdd*(floor(abs(code16)/2) - 2*floor(abs(code16)/4))}
Vtrim16_0 trim_60 0 {vdd*(abs(code16) - 2*floor(abs(code16)/2))}
Vtrim17_3 trim_67 0 {vdd*(code17 > 0)}
Vtrim17_2 trim_66 0 {vdd*floor(abs(code17)/4)}
Vtrim17_1 trim_65 0 {vdd*(floor(abs(code17)/2) - 2*floor(abs(code17)/4))}
Vtrim17_0 trim_64 0 {vdd*(abs(code17) - 2*floor(abs(code17)/2))}
Vtrim18_3 trim_71 0 {vdd*(code18 > 0)}
Vtrim18_2 trim_70 0 {vdd*floor(abs(code18)/4)}
Vtrim18_1 trim_69 0 {vdd*(floor(abs(code18)/2) - 2*floor(abs(code18)/4))}
Vtrim18_0 trim_68 0 {vdd*(abs(code18) - 2*floor(abs(code18)/2))}
Vtrim19_3 trim_75 0 {vdd*(code19 > 0)}
Vtrim19_2 trim_74 0 {vdd*floor(abs(code19)/4)}
Vtrim19_1 trim_73 0 {vdd*(floor(abs(code19)/2) - 2*floor(abs(code19)/4))}
Vtrim19_0 trim_72 0 {vdd*(abs(code19) - 2*floor(abs(code19)/2))}
Vtrim20_3 trim_79 0 {vdd*(code20 > 0)}
Vtrim20_2 trim_78 0 {vdd*floor(abs(code20)/4)}
Vtrim20_1 trim_77 0 {vdd*(floor(abs(code20)/2) - 2*floor(abs(code20)/4))}
Vtrim20_0 trim_76 0 {vdd*(abs(code20) - 2*floor(abs(code20)/2))}
Vtrim21_3 trim_83 0 {vdd*(code21 > 0)}
Vtrim21_2 trim_82 0 {vdd*floor(abs(code21)/4)}
Vtrim21_1 trim_81 0 {vdd*(floor(abs(code21)/2) - 2*floor(abs(code21)/4))}
Vtrim21_0 trim_80 0 {vdd*(abs(code21) - 2*floor(abs(code21)/2))}
Vtrim22_3 trim_87 0 {vdd*(code22 > 0)}
Vtrim22_2 trim_86 0 {vdd*floor(abs(code22)/4)}
Vtrim22_1 trim_85 0 {vdd*(floor(abs(code22)/2) - 2*floor(abs(code22)/4))}
Vtrim22_0 trim_84 0 {vdd*(abs(code22) - 2*floor(abs(code22)/2))}
Vtrim23_3 trim_91 0 {vdd*(code23 > 0)}
Vtrim23_2 trim_90 0 {vdd*floor(abs(code23)/4)}
Vtrim23_1 trim_89 0 {vdd*(floor(abs(code23)/2) - 2*floor(abs(code23)/4))}
Vtrim23_0 trim_88 0 {vdd*(abs(code23) - 2*floor(abs(code23)/2))}
Vtrim24_3 trim_95 0 {vdd*(code24 > 0)}
Vtrim24_2 trim_94 0 {vdd*floor(abs(code24)/4)}
Vtrim24_1 trim_93 0 {vdd*(floor(abs(code24)/2) - 2*floor(abs(code24)/4))}
Vtrim24_0 trim_92 0 {vdd*(abs(code24) - 2*floor(abs(code24)/2))}
Vtrim25_3 trim_99 0 {vdd*(code25 > 0)}
Vtrim25_2 trim_98 0 {vdd*floor(abs(code25)/4)}
Vtrim25_1 trim_97 0 {vdd*(floor(abs(code25)/2) - 2*floor(abs(code25)/4))}
Vtrim25_0 trim_96 0 {vdd*(abs(code25) - 2*floor(abs(code25)/2))}
Vtrim26_3 trim_103 0 {vdd*(code26 > 0)}
Vtrim26_2 trim_102 0 {vdd*floor(abs(code26)/4)}
Vtrim26_1 trim_101 0 {vdd*(floor(abs(code26)/2) - 2*floor(abs(code26)/4))}
Vtrim26_0 trim_100 0 {vdd*(abs(code26) - 2*floor(abs(code26)/2))}
Vtrim27_3 trim_107 0 {vdd*(code27 > 0)}
Vtrim27_2 trim_106 0 {vdd*floor(abs(code27)/4)}
Vtrim27_1 trim_105 0 {vdd*(floor(abs(code27)/2) - 2*floor(abs(code27)/4))}
Vtrim27_0 trim_104 0 {vdd*(abs(code27) - 2*floor(abs(code27)/2))}
Vtrim28_3 trim_111 0 {vdd*(code28 > 0)}
Vtrim28_2 trim_110 0 {vdd*floor(abs(code28)/4)}
Vtrim28_1 trim_109 0 {vdd*(floor(abs(code28)/2) - 2*floor(abs(code28)/4))}
Vtrim28_0 trim_108 0 {vdd*(abs(code28) - 2*floor(abs(code28)/2))}
Vtrim29_3 trim_115 0 {vdd*(code29 > 0)}
Vtrim29_2 trim_114 0 {vdd*floor(abs(code29)/4)}
Vtrim29_1 trim_113 0 {vdd*(floor(abs(code29)/2) - 2*floor(abs(code29)/4))}
Vtrim29_0 trim_112 0 {vdd*(abs(code29) - 2*floor(abs(code29)/2))}
Vtrim30_3 trim_119 0 {vdd*(code30 > 0)}
Vtrim30_2 trim_118 0 {vdd*floor(abs(code30)/4)}
Vtrim30_1 trim_117 0 {vdd*(floor(abs(code30)/2) - 2*floor(abs(code30)/4))}
Vtrim30_0 trim_116 0 {vdd*(abs(code30) - 2*floor(abs(code30)/2))}
Vtrim31_3 trim_123 0 {vdd*(code31 > 0)}
Vtrim31_2 trim_122 0 {vdd*floor(abs(code31)/4)}
Vtrim31_1 trim_121 0 {vdd*(floor(abs(code31)/2) - 2*floor(abs(code31)/4))}
Vtrim31_0 trim_120 0 {vdd*(abs(code31) - 2*floor(abs(code31)/2))}

* CONVERTER
Xcore vdda 0 vin vrefp vrefn clk trim_0 trim_1 trim_2 trim_3 trim_4 trim_5 trim_6 trim_7 trim_8
+ trim_9 trim_10 trim_11 trim_12 trim_13 trim_14 trim_15 trim_16 trim_17 trim_18 trim_19 trim_20
+ trim_21 trim_22 trim_23 trim_24 trim_25 trim_26 trim_27 trim_28 trim_29 trim_30 trim_31 trim_32
+ trim_33 trim_34 trim_35 trim_36 trim_37 trim_38 trim_39 trim_40 trim_41 trim_42 trim_43 trim_44
+ trim_45 trim_46 trim_47 trim_48 trim_49 trim_50 trim_51 trim_52 trim_53 trim_54 trim_55 trim_56
+ trim_57 trim_58 trim_59 trim_60 trim_61 trim_62 trim_63 trim_64 trim_65 trim_66 trim_67 trim_68
+ trim_69 trim_70 trim_71 trim_72 trim_73 trim_74 trim_75 trim_76 trim_77 trim_78 trim_79 trim_80
+ trim_81 trim_82 trim_83 trim_84 trim_85 trim_86 trim_87 trim_88 trim_89 trim_90 trim_91 trim_92
+ trim_93 trim_94 trim_95 trim_96 trim_97 trim_98 trim_99 trim_100 trim_101 trim_102 trim_103
+ trim_104 trim_105 trim_106 trim_107 trim_108 trim_109 trim_110 trim_111 trim_112 trim_113 trim_114
+ trim_115 trim_116 trim_117 trim_118 trim_119 trim_120 trim_121 trim_122 trim_123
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
