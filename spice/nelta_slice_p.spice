.subckt nelta_slice_p VDDA VSSA H TAP TRP TRM VBN VBP PHI_R PHI_RB PHI_L PHI_LB TRIM3 TRIM2 TRIM1 TRIM0 Q

* PREAMP TAIL
* six bias units, 60 uA
XT1 CS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT2 CS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT3 CS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT4 CS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT5 CS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XT6 CS VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* PREAMP PAIR
* n-well on the common source, so no body effect
XI1 OUTH H CS CS sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small, so the held node's load stays well below Cs and the common source follows H closely
XI2 OUTT TAP CS CS sky130_fd_pr__pfet_01v8_lvt W=6 L=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XI1

* NEUTRALIZATION
* Each dummy is half the pair's width with source and drain on the opposite output.
* It stays off and puts the pair's gate-drain overlap across, so the release of the
* reset leaves no net charge on H. An open source floats and lets the dummy conduct.
XD1 OUTT H OUTT CS sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD2 OUTH TAP OUTH CS sky130_fd_pr__pfet_01v8_lvt W=3 L=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PREAMP LOADS
XR1 OUTH VSSA VSSA sky130_fd_pr__res_high_po W=0.69 L=23 $ 11.5 kohm, outputs near 0.35 V, gain about 3
XR2 OUTT VSSA VSSA sky130_fd_pr__res_high_po W=0.69 L=23 $ as XR1

* PREAMP RESET
XS1 OUTH PHI_R OUTT VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, its channel charge dips both outputs at release

* STRONGARM
XL0 TL PHI_LB VDDA VDDA sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clocked tail
XL1 X1 OUTH TL VDDA sky130_fd_pr__pfet_01v8 W=8.8 L=0.3 ad=2.55 as=2.55 pd=18.2 ps=18.2 $ L=0.3 for offset, the trim fingers are sized against its width
XL2 X2 OUTT TL VDDA sky130_fd_pr__pfet_01v8 W=8.8 L=0.3 ad=2.55 as=2.55 pd=18.2 ps=18.2 $ as XL1
XL3 O1 O2 X1 VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regeneration
XL4 O2 O1 X2 VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XL3
XL5 O1 O2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ regeneration
XL6 O2 O1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ as XL5
XL7 O1 PHI_LB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
XL8 O2 PHI_LB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
* The X resets turn off as the tail turns on, and a Vth mismatch between them moves
* the offset with temperature and supply. At minimum size this was most of the
* slice's offset drift at ff_hot, so they have four times the area. The width stays
* at minimum to keep the junction on X, which slows the latch.
XL9 X1 PHI_LB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset
XL10 X2 PHI_LB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.6 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ reset

* TRIM FINGERS
* Finger k follows the trim bits in mask k, in input device type and L. In units of
* the bit-0 finger (about 3.6 mV at tt, drawn) the magnitudes are 0, 1, 2, 3, 4.5, 6.5, 9.5
* and 11.5: fine steps near zero, where most offsets fall, and the full range at the top.
XF1A X1 G1A TL VDDA sky130_fd_pr__pfet_01v8 W=0.61 L=0.3 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 $ one unit
XF1B X2 G1B TL VDDA sky130_fd_pr__pfet_01v8 W=0.61 L=0.3 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
XF2A X1 G2A TL VDDA sky130_fd_pr__pfet_01v8 W=1.22 L=0.3 ad=0.3538 as=0.3538 pd=3.02 ps=3.02 $ two units
XF2B X2 G2B TL VDDA sky130_fd_pr__pfet_01v8 W=1.22 L=0.3 ad=0.3538 as=0.3538 pd=3.02 ps=3.02
XF4A X1 G4A TL VDDA sky130_fd_pr__pfet_01v8 W=2.74 L=0.3 ad=0.7946 as=0.7946 pd=6.06 ps=6.06 $ 4.5 units
XF4B X2 G4B TL VDDA sky130_fd_pr__pfet_01v8 W=2.74 L=0.3 ad=0.7946 as=0.7946 pd=6.06 ps=6.06
XF5A X1 G5A TL VDDA sky130_fd_pr__pfet_01v8 W=0.61 L=0.3 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 $ one unit more for bit 0 when bit 2 is set
XF5B X2 G5B TL VDDA sky130_fd_pr__pfet_01v8 W=0.61 L=0.3 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
XF6A X1 G6A TL VDDA sky130_fd_pr__pfet_01v8 W=1.83 L=0.3 ad=0.5307 as=0.5307 pd=4.24 ps=4.24 $ three units more for bit 1 when bit 2 is set
XF6B X2 G6B TL VDDA sky130_fd_pr__pfet_01v8 W=1.83 L=0.3 ad=0.5307 as=0.5307 pd=4.24 ps=4.24

* FINGER GATE CAPS
* The finger channels form when the latch tail falls, and draw their charge from
* the gates. About 60 fF per micron of finger width holds each gate within about
* 12 mV, or the step would follow the kick.
XK1A G1A VSSA sky130_fd_pr__cap_mim_m3_1 W=4.35 L=4.35
XK1B G1B VSSA sky130_fd_pr__cap_mim_m3_1 W=4.35 L=4.35
XK2A G2A VSSA sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XK2B G2B VSSA sky130_fd_pr__cap_mim_m3_1 W=6 L=6
XK4A G4A VSSA sky130_fd_pr__cap_mim_m3_1 W=9.15 L=9.15
XK4B G4B VSSA sky130_fd_pr__cap_mim_m3_1 W=9.15 L=9.15
XK5A G5A VSSA sky130_fd_pr__cap_mim_m3_1 W=4.35 L=4.35
XK5B G5B VSSA sky130_fd_pr__cap_mim_m3_1 W=4.35 L=4.35
XK6A G6A VSSA sky130_fd_pr__cap_mim_m3_1 W=7.35 L=7.35
XK6B G6B VSSA sky130_fd_pr__cap_mim_m3_1 W=7.35 L=7.35

* TRIM SIGN
* The trim references sit near 0.35 V, so a single NMOS pass device serves where a
* transmission gate would double the device count.
* Sign high puts the lower reference (TRM) on the X2 side, which raises the threshold.
XN3 S3B TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
XP3 S3B TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width for a balanced static gate
XSA1 SA TRIM3 TRP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XSA3 SA S3B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSB1 SB S3B TRP VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XSB3 SB TRIM3 TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TRIM MAGNITUDE
* Each finger gate takes SA or SB when its bit is set, else TRM on both sides.
* The fingers then draw the same current at every code, so the latch operating
* point, and with it the offset of its own devices, does not move with the code.
XN0 S0B TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
XP0 S0B TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width for a balanced static gate
XG1A1 G1A TRIM0 SA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XG1A3 G1A S0B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG1B1 G1B TRIM0 SB VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XG1B3 G1B S0B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XN1 S1B TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
XP1 S1B TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width for a balanced static gate
XG2A1 G2A TRIM1 SA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XG2A3 G2A S1B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG2B1 G2B TRIM1 SB VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XG2B3 G2B S1B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

XN2 S2B TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
XP2 S2B TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width for a balanced static gate
XG4A1 G4A TRIM2 SA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XG4A3 G4A S2B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG4B1 G4B TRIM2 SB VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XG4B3 G4B S2B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Fingers 5 and 6 take their gate from finger 1 or 2 while bit 2 is set, else TRM.
XG5A1 G5A TRIM2 G1A VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, passes a static reference
XG5A3 G5A S2B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG5B1 G5B TRIM2 G1B VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG5B3 G5B S2B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG6A1 G6A TRIM2 G2A VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG6A3 G6A S2B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG6B1 G6B TRIM2 G2B VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XG6B3 G6B S2B TRM VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SR LATCH
* Inverters keep the latch state off O1 and O2, whose loads would otherwise
* depend on the previous decision and add an offset that follows the last sample.
XB1 A1 O1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the SR latch load off O1 and O2
XB2 A1 O1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XB3 A2 O2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the SR latch load off O1 and O2
XB4 A2 O2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NAND pair, set by A1 falling
XQ1 Q A1 Q1 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at twice minimum
XQ2 Q1 QB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ3 Q A1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ4 Q QB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ5 QB A2 Q2 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair at twice minimum
XQ6 Q2 Q VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ7 QB A2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XQ8 QB Q VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends nelta_slice_p
