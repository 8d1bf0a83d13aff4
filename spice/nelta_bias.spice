.subckt nelta_bias VDDA VSSA VBN VBP

* Each line has its own constant-gm loop, and the gm device of each loop is
* the type of the input pair whose tails it feeds (nfet_01v8_lvt for VBN,
* pfet_01v8_lvt for VBP). Gain set by gm times a res_high_po load then holds
* in both slice types.

* VBN LOOP
Xmn1 gn gn VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ moderate inversion at 10 uA
Xmn2a gpn gn sn VSSA sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ K = 4, four copies of Xmn1
Xmn2b gpn gn sn VSSA sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2c gpn gn sn VSSA sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xmn2d gpn gn sn VSSA sky130_fd_pr__nfet_01v8_lvt W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrn sn VSSA VSSA sky130_fd_pr__res_high_po w=1 l=17.9 $ sets 10 uA at tt
Xmp3 gn gpn VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit pfet, 10 uA
Xmp4 gpn gpn VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmp5a VBN gpn VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 20 uA into the output diodes
Xmp5b VBN gpn VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmo1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two unit devices at 10 uA each
Xmo2 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xcn VBN VSSA sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF against tail kickback

* VBN LOOP START-UP
* While VBN is low the weak pull-up holds sun high and the kick device forces
* current from gpn into gn. Once VBN is up, sun falls and the kick device is
* reverse biased.
Xsun_pull sun VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a few uA at most
Xsun_sense sun VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, wins over the pull-up at every corner
Xsun_kick gpn sun gn VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only starts the loop

* VBP LOOP
* The K device sits in its own well tied to its source, as in the PMOS-slice
* input pair.
Xmp1 gp gp VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ moderate inversion at 10 uA
Xmp2a gnp gp sp sp sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ K = 4, four copies of Xmp1
Xmp2b gnp gp sp sp sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmp2c gnp gp sp sp sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xmp2d gnp gp sp sp sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xrp VDDA sp VSSA sky130_fd_pr__res_high_po w=1 l=38.8 $ sets 10 uA at tt
Xmn3 gp gnp VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit nfet, 10 uA
Xmn4 gnp gnp VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmn5a VBP gnp VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA from the output diodes
Xmn5b VBP gnp VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmq1 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two unit devices at 10 uA each
Xmq2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
Xcp VBP VDDA sky130_fd_pr__cap_mim_m3_1 w=45 l=45 $ about 4 pF, returned to VDDA like the PMOS tails

* VBP LOOP START-UP
Xsup_pull sup VDDA VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a few uA at most
Xsup_sense sup VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=20 L=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ two units, wins over the pull-down at every corner
Xsup_kick gnp sup gp VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, only starts the loop

.ends nelta_bias
