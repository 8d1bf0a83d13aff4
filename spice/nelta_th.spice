.subckt nelta_th VDDA VSSA VIN H PHI_B PHI_T

* SAMPLING CAPACITOR AND BOTTOM-PLATE SWITCH
XCs H bottom sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 $ 0.8 pF, m3 plate on the quiet bottom node
XMbottom bottom PHI_B VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=80 L=0.15 ad=23.2 as=23.2 pd=160.6 ps=160.6 $ in series with Cs in track, and its charge at the sampling edge offsets the top switch

* TOP-PLATE SWITCH
* Deep n-well pocket with its body on boost_bottom (the input in track, VSSA in hold), so the on-resistance has no body effect.
XMswitch VIN gate H boost_bottom sky130_fd_pr__nfet_01v8_lvt W=48 L=0.15 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 25 ohm at ss_hot for 1.5 GHz, H on the two inner drains
Cwell boost_bottom VDDA 30f $ p-well to deep n-well estimate

* BOOTSTRAP
XCboost boost_top boost_bottom sky130_fd_pr__cap_mim_m3_1 w=24 l=24 mf=1 $ gate settles at VIN plus 0.9 VDDA
* Weak on purpose: boost_bottom, and so the gate, must rise no faster than H when track resumes, which keeps the gate within 1.98 V of H.
XMinput VIN gate boost_bottom boost_bottom sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMwellreset boost_bottom well_reset VSSA VSSA sky130_fd_pr__nfet_01v8 W=20 L=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ holds boost_bottom at VSSA while the gate falls
XMcharge VDDA gate boost_top boost_top sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ recharges Cboost within the hold phase
XMpass gate pass_gate boost_top boost_top sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMpassoff pass_gate gate boost_top boost_top sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpasson pass_gate PHI_T boost_bottom boost_bottom sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ overrides Mpassoff at track start

* GATE PULL-DOWN
* Mcascode sits in its own pocket with the body on its source, so no terminal pair sees the boosted gate against VSSA.
XMcascode gate VDDA pulldown pulldown sky130_fd_pr__nfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ stronger than Mpulldown, so pulldown falls with the gate
XMpulldown pulldown phi_t_bar VSSA VSSA sky130_fd_pr__nfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ gate below VIN plus Vt by 0.3 ns at ss_cold

* LOCAL PHASES
XMinvp phi_t_bar PHI_T VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinvn phi_t_bar PHI_T VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Slow fall, so boost_bottom stays grounded until the gate has taken its charge from Cboost. Released early it is pulled below VSSA.
XMresetp well_reset PHI_T VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMresetn well_reset PHI_T VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.6 L=0.3 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMinvbp phi_b_bar PHI_B VDDA VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMinvbn phi_b_bar PHI_B VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* HELD ERROR TRIM
* Ctrim lifts H by a fixed step after the top switch has opened. trim_drive rises with PHI_B and falls when track resumes.
* A step on the sampling edge itself would reach H through the nonlinear preamp load.
XCtrim H trim_drive sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 mf=1 $ lifts H by about 11.5 mV in the core, so the ladder end segments can take up the rest of the held offset
* H's step when track resumes reaches trim_drive through Ctrim, and pushed it 0.1 V below VSSA at ff_hot.
XCdrive trim_drive VSSA sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mf=1 $ about 40 fF, divides that step by three
* Wide, so trim_drive is up soon after PHI_B and H has its final value when the preamps are released.
XMtrimp1 trim_stack PHI_T VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtrimp2 trim_drive phi_b_bar trim_stack VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Three times the first cut's width for three times its load, so trim_drive falls early in track and no longer pulls H through Ctrim
XMtrimn1 trim_drive PHI_T VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMtrimn2 trim_drive phi_b_bar VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends nelta_th
