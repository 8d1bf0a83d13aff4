.subckt nelta_trimref VDDA VSSA VBN VBP TA_P TB_P TA_N TB_N TRP_P TRM_P TRP_N TRM_N

* PMOS REPLICA
* Devices as in nelta_slice_p, eight of each in parallel (m=8, with mult=8 for the
* kit's mismatch scaling). The replica's own offset scales the trim step of every
* slice on the die, and eight units cut it to a third. TRP_P is the output of the
* lower tap.
XPT1 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XPT2 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XPT3 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XPT4 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XPT5 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XPT6 CSP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=8 m=8
XPI1 TRP_P TA_P CSP CSP sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=8 m=8
XPI2 TRM_P TB_P CSP CSP sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=8 m=8
XPR1 TRP_P VSSA VSSA sky130_fd_pr__res_high_po W=0.69 L=23 mult=8 m=8
XPR2 TRM_P VSSA VSSA sky130_fd_pr__res_high_po W=0.69 L=23 mult=8 m=8

* NMOS REPLICA
* as the PMOS replica, TRP_N is the output of the lower tap
XNT1 CSN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XNT2 CSN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XNT3 CSN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XNT4 CSN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XNT5 CSN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XNT6 CSN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=8 m=8
XNI1 TRP_N TA_N CSN VSSA sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=8 m=8
XNI2 TRM_N TB_N CSN VSSA sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 mult=8 m=8
XNR1 VDDA TRP_N VSSA sky130_fd_pr__res_high_po W=0.69 L=12.5 mult=8 m=8
XNR2 VDDA TRM_N VSSA sky130_fd_pr__res_high_po W=0.69 L=12.5 mult=8 m=8

* OUTPUT DECOUPLING
* 0.45 pF each, the finger gates of up to 16 slices kick these nets during evaluation
XC1 TRP_P VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XC2 TRM_P VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XC3 TRP_N VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15
XC4 TRM_N VSSA sky130_fd_pr__cap_mim_m3_1 W=15 L=15
C1 TRP_P VSSA 20f $ wire estimate, 16 slices
C2 TRM_P VSSA 20f $ wire estimate, 16 slices
C3 TRP_N VSSA 20f $ wire estimate, 15 slices
C4 TRM_N VSSA 20f $ wire estimate, 15 slices

.ends nelta_trimref
