.subckt nelta_slice_n VDDA VSSA H TAP TRP TRM VBN VBP PHI_R PHI_RB PHI_L PHI_LB TRIM3 TRIM2 TRIM1 TRIM0 Q

* PREAMP TAIL
* six bias units, 60 uA
XT1 CS VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT2 CS VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT3 CS VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT4 CS VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT5 CS VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XT6 CS VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PREAMP PAIR
XI1 OUTH H CS VSSA sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ small, so the held node's load stays well below Cs and the common source follows H closely
XI2 OUTT TAP CS VSSA sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XI1

* NEUTRALIZATION
* Each dummy is half the pair's width with source and drain on the opposite output.
* It stays off and puts the pair's gate-drain overlap across, so the release of the
* reset leaves no net charge on H. An open source floats and lets the dummy conduct.
XD1 OUTT H OUTT VSSA sky130_fd_pr__nfet_01v8_lvt W=3 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58
XD2 OUTH TAP OUTH VSSA sky130_fd_pr__nfet_01v8_lvt W=3 L=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PREAMP LOADS
XR1 VDDA OUTH VSSA sky130_fd_pr__res_high_po W=0.69 L=12.5 $ 6.6 kohm, outputs 0.2 V below VDDA, gain about 3.3
XR2 VDDA OUTT VSSA sky130_fd_pr__res_high_po W=0.69 L=12.5 $ as XR1

* PREAMP RESET
XS1 OUTH PHI_RB OUTT VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ small, its channel charge lifts both outputs at release

* STRONGARM
XL0 TL PHI_L VSSA VSSA sky130_fd_pr__nfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ clocked tail
XL1 X1 OUTT TL VSSA sky130_fd_pr__nfet_01v8 W=4.6 L=0.3 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ L=0.3 for offset, the trim fingers are sized against its width
XL2 X2 OUTH TL VSSA sky130_fd_pr__nfet_01v8 W=4.6 L=0.3 ad=1.33 as=1.33 pd=9.78 ps=9.78 $ as XL1
XL3 O1 O2 X1 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ regeneration
XL4 O2 O1 X2 VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XL3
XL5 O1 O2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ regeneration
XL6 O2 O1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XL5
XL7 O1 PHI_L VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset
XL8 O2 PHI_L VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset
XL9 X1 PHI_L VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset
XL10 X2 PHI_L VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ reset

* TRIM FINGERS
* Finger k follows the trim bits in mask k, in input device type and L. In units of
* the bit-0 finger (about 3.8 mV at tt, drawn) the magnitudes are 0, 1, 2, 3, 4.5, 6.5, 9.5
* and 11.5: fine steps near zero, where most offsets fall, and the full range at the top.
XF1A X1 G1A TL VSSA sky130_fd_pr__nfet_01v8 W=0.61 L=0.37 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 $ one unit, lengthened to its share (on the 0.01 um grid that the layout draws)
XF1B X2 G1B TL VSSA sky130_fd_pr__nfet_01v8 W=0.61 L=0.37 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
XF2A X1 G2A TL VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units
XF2B X2 G2B TL VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF4A X1 G4A TL VSSA sky130_fd_pr__nfet_01v8 W=2.26 L=0.3 ad=0.6554 as=0.6554 pd=5.1 ps=5.1 $ 4.5 units
XF4B X2 G4B TL VSSA sky130_fd_pr__nfet_01v8 W=2.26 L=0.3 ad=0.6554 as=0.6554 pd=5.1 ps=5.1
XF5A X1 G5A TL VSSA sky130_fd_pr__nfet_01v8 W=0.61 L=0.37 ad=0.1769 as=0.1769 pd=1.8 ps=1.8 $ one unit more for bit 0 when bit 2 is set
XF5B X2 G5B TL VSSA sky130_fd_pr__nfet_01v8 W=0.61 L=0.37 ad=0.1769 as=0.1769 pd=1.8 ps=1.8
XF6A X1 G6A TL VSSA sky130_fd_pr__nfet_01v8 W=1.49 L=0.3 ad=0.4321 as=0.4321 pd=3.56 ps=3.56 $ three units more for bit 1 when bit 2 is set
XF6B X2 G6B TL VSSA sky130_fd_pr__nfet_01v8 W=1.49 L=0.3 ad=0.4321 as=0.4321 pd=3.56 ps=3.56

* FINGER GATE CAPS
* The finger channels form when the latch tail falls, and draw their charge from
* the gates. Each cap is that of the PMOS slice's finger of the same magnitude and
* holds the gate within about 12 mV, or the step would follow the kick.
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
* The trim references sit within 0.3 V of VDDA, so a single PMOS pass device serves where a
* transmission gate would double the device count.
* Sign high puts the higher reference (TRP) on the X2 side, which raises the threshold.
XN3 S3B TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
XP3 S3B TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width for a balanced static gate
XSA2 SA TRIM3 TRP VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, passes a static reference
XSA4 SA S3B TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB2 SB S3B TRP VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XSB4 SB TRIM3 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* TRIM MAGNITUDE
* Each finger gate takes SA or SB when its bit is set, else TRM on both sides.
* The fingers then draw the same current at every code, so the latch operating
* point, and with it the offset of its own devices, does not move with the code.
XN0 S0B TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
XP0 S0B TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width for a balanced static gate
XG1A2 G1A S0B SA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, passes a static reference
XG1A4 G1A TRIM0 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1B2 G1B S0B SB VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG1B4 G1B TRIM0 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

XN1 S1B TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
XP1 S1B TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width for a balanced static gate
XG2A2 G2A S1B SA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, passes a static reference
XG2A4 G2A TRIM1 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG2B2 G2B S1B SB VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG2B4 G2B TRIM1 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

XN2 S2B TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter, static input
XP2 S2B TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice the NMOS width for a balanced static gate
XG4A2 G4A S2B SA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, passes a static reference
XG4A4 G4A TRIM2 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG4B2 G4B S2B SB VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG4B4 G4B TRIM2 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Fingers 5 and 6 take their gate from finger 1 or 2 while bit 2 is set, else TRM.
XG5A2 G5A S2B G1A VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum, passes a static reference
XG5A4 G5A TRIM2 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG5B2 G5B S2B G1B VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG5B4 G5B TRIM2 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG6A2 G6A S2B G2A VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG6A4 G6A TRIM2 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG6B2 G6B S2B G2B VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XG6B4 G6B TRIM2 TRM VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* SR LATCH
* Inverters keep the latch state off O1 and O2, whose loads would otherwise
* depend on the previous decision and add an offset that follows the last sample.
XB1 A1 O1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the SR latch load off O1 and O2
XB2 A1 O1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XB3 A2 O2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, keeps the SR latch load off O1 and O2
XB4 A2 O2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* NOR pair, set by A1 rising
XQ1 Q A2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair at twice minimum
XQ2 Q QB VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ3 Q A2 Q1 VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQ4 Q1 QB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQ5 QB A1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ series pair at twice minimum
XQ6 QB Q VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XQ7 QB A1 Q2 VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XQ8 Q2 Q VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

.ends nelta_slice_n
