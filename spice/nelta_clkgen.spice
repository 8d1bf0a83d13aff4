.subckt nelta_clkgen VDDA VSSA CLK PHI_B PHI_T PHI_R PHI_RB PHI_L PHI_LB

* CLOCK INPUT
* The 50 ohm clock line drives the first gate of every phase directly, to
* keep the sampling edge within one gate of CLK.
Ccklk CLK VSSA 10f $ wire estimate

Xn_ckb ckb CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light, drives the delay switch and NOR
Xp_ckb ckb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHI_B: BOTTOM-PLATE SWITCH
* The NAND holds PHI_B low until PHI_T is fully low. The first inverter is
* skewed to a low threshold so that it only flips near ground.
Xn_tlo tlo PHI_T VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ strong pull-down, low threshold
Xp_tlo tlo PHI_T VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_thi thi tlo VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the NAND input
Xp_thi thi tlo VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_b1 PHI_B CLK nb VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pair, fast sampling edge into 140 fF
Xn_b2 nb thi VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp_b1 PHI_B CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ release edge is not critical
Xp_b2 PHI_B thi VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PHI_T: TOP-PLATE ENABLE
Xn_t1 t1 CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fanout of three per stage toward 200 fF
Xp_t1 t1 CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_t2 t2 t1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_t2 t2 t1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_t3 PHI_T t2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp_t3 PHI_T t2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PHI_R: PMOS-SLICE RESET
* Released by CLK, set again only once PHI_LB has returned high.
Xn_lbb lbb PHI_LB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ interlock sense only
Xp_lbb lbb PHI_LB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_ra1 ra CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ NOR, fast release edge
Xn_ra2 ra lbb VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp_ra1 pra CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ series pull-up
Xp_ra2 ra lbb pra VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_r1 r1 ra VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of three toward 160 fF
Xp_r1 r1 ra VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_r2 PHI_R r1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ drives the 15 PMOS-slice reset switches
Xp_r2 PHI_R r1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=14 L=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* PHI_RB: NMOS-SLICE RESET
* Released by CLK, set again only once PHI_L has returned low. One inverter after the NOR
* releases the NMOS preamps while the top switch still conducts, so their kick lands on VIN.
Xn_rb1 rb CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ NOR, drives the output stage
Xn_rb2 rb PHI_L VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp_rb1 prb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ series pull-up
Xp_rb2 rb PHI_L prb VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xn_rb5 PHI_RB rb VSSA VSSA sky130_fd_pr__nfet_01v8 W=7 L=0.15 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ drives the 16 NMOS-slice reset switches
Xp_rb5 PHI_RB rb VDDA VDDA sky130_fd_pr__pfet_01v8 W=14 L=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* LATCH DELAY
* The rising edge charges a MOS gate capacitor through res_high_po, the same
* pair that sets the preamp time constant, and the falling edge discharges
* it at once through the NMOS.
Xp_dly rdly ckb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance small against the poly
Xn_dly dly ckb VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge during reset
Xr_dly rdly dly VSSA sky130_fd_pr__res_high_po w=0.35 l=11 $ about 12 kohm, with 45 fF sets 0.65 ns from PHI_R to PHI_L
Xc_dly VDDA dly VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gate capacitor, inverted over the swing that matters, about 40 fF
Xn_d1 d1 dly VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, slow input ramp
Xp_d1 d1 dly VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_d2 d2 d1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_d2 d2 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHI_L: NMOS LATCH CLOCK
Xn_l1 la ckb VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NOR, fast falling edge at CLK fall
Xn_l2 la d1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_l1 pla ckb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp_l2 la d1 pla VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_l3 lb la VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of four toward 340 fF
Xp_l3 lb la VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_l4 PHI_L lb VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 16 latch tails
Xp_l4 PHI_L lb VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PHI_LB: PMOS LATCH CLOCK
Xn_lb1 lc CLK nlc VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NAND, series pair
Xn_lb2 nlc d2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_lb1 lc CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_lb2 lc d2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn_lb3 ld lc VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout of four toward 325 fF
Xp_lb3 ld lc VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_lb4 PHI_LB ld VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 15 latch tails
Xp_lb4 PHI_LB ld VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

.ends nelta_clkgen
