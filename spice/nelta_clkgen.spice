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

* PREAMP RELEASE
* reln falls once CLK is high, PHI_T is low and PHI_B has returned high. The preamps then
* leave reset only after the bottom plate is grounded again, because the top switch's
* turn-off swings H by about -150 mV while the bottom plate floats, and preamps released
* into that swing were still recovering at the latch edge.
Xn_rel1 reln CLK nrel1 VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ NAND3, series stack twice as wide for the release edge
Xn_rel2 nrel1 PHI_B nrel2 VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_rel3 nrel2 tlo VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_rel1 reln CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reset edge is not critical
Xp_rel2 reln PHI_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xp_rel3 reln tlo VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHI_R: PMOS-SLICE RESET
* High while reln is high, set again only once PHI_LB has returned high.
* The NAND's pull-down is weak, so PHI_R returns high well after PHI_LB, while its pull-up gives a fast release.
Xn_ra1 ra reln nra VSSA sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xn_ra2 nra PHI_LB VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xp_ra1 ra reln VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ fanout of two into the driver
Xp_ra2 ra PHI_LB VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xn_r2 PHI_R ra VSSA VSSA sky130_fd_pr__nfet_01v8 W=18 L=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ drives the 31 drawn slices, about 0.5 pF with rails
Xp_r2 PHI_R ra VDDA VDDA sky130_fd_pr__pfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* PHI_RB: NMOS-SLICE RESET
* Low while reln is high, set again only once PHI_L has returned low (lb high).
* Skewed as the PHI_R NAND.
Xn_rb1 rb reln nrb VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_rb2 nrb lb VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_rb1 rb reln VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp_rb2 rb lb VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xn_rb3 rbb rb VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fanout of two toward the driver
Xp_rb3 rbb rb VDDA VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xn_rb5 PHI_RB rbb VSSA VSSA sky130_fd_pr__nfet_01v8 W=18 L=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ drives the 31 drawn slices, about 0.5 pF with rails
Xp_rb5 PHI_RB rbb VDDA VDDA sky130_fd_pr__pfet_01v8 W=36 L=0.15 ad=10.44 as=10.44 pd=72.58 ps=72.58

* LATCH DELAY
* The rising edge charges a MOS gate capacitor through res_high_po, the same
* pair that sets the preamp time constant, and the falling edge discharges
* it at once through the NMOS.
Xp_dly rdly ckb VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on-resistance small against the poly
Xn_dly dly ckb VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast discharge during reset
Xr_dly rdly dly VSSA sky130_fd_pr__res_high_po w=0.35 l=18 $ about 20 kohm, with 45 fF puts the latch clock 0.27 ns to 0.46 ns after the preamp release over the corners
Xc_dly VDDA dly VDDA VDDA sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ gate capacitor, inverted over the swing that matters, about 40 fF
Xn_d1 d1 dly VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small, slow input ramp
Xp_d1 d1 dly VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn_d2 d2 d1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp_d2 d2 d1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PHI_L: NMOS LATCH CLOCK
Xn_l1 la ckb VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ NOR, fast falling edge at CLK fall
Xn_l2 la d1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_l1 pla ckb VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xp_l2 la d1 pla VDDA sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xn_l3 lb la VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of about three toward 0.9 pF
Xp_l3 lb la VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xn_l4 PHI_L lb VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drives the 31 drawn slices, about 0.9 pF with rails
Xp_l4 PHI_L lb VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

* PHI_LB: PMOS LATCH CLOCK
Xn_lb1 lc CLK nlc VSSA sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ NAND, series pair
Xn_lb2 nlc d2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
Xp_lb1 lc CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xp_lb2 lc d2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xn_lb3 ld lc VSSA VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout of about three toward 0.9 pF
Xp_lb3 ld lc VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
Xn_lb4 PHI_LB ld VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drives the 31 drawn slices, about 0.9 pF with rails
Xp_lb4 PHI_LB ld VDDA VDDA sky130_fd_pr__pfet_01v8 W=40 L=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58

.ends nelta_clkgen
