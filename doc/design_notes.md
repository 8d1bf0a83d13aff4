# Design notes

Each entry is a design failure met while building the converter, with its cause and the fix. Figures come from `signoff sim` runs of the named bench at the named corner.

## Track-and-hold

- **Bootstrap bottom plate pulled to -0.3 V at track start.** The switch gate drew its charge from the bootstrap capacitor after the bottom plate had been released, and the deliberately weak input device could not hold the plate. That put 2.1 V across the pass-enable device and the cascode's body. The bottom plate's reset device now has its own inverter with a weak pull-down, so it releases after the gate is up, and the cascode sits in its own pocket with its body on its source.
- **Logic overshoot past the rails at ff_hot.** A delay chain of three inverters and a NAND for that release swung 0.2 V to 0.25 V past the rails, because small stages drove each other's gates and the NAND's middle node floated to -0.4 V. One inverter with a strong pull-up and a weak pull-down replaced the chain.
- **Offset-trim drive overshoot.** The gate that drives the held-error trim capacitor reached 1.97 V to 2.0 V on the PHI_T and PHI_B edges. The gate was reordered, its NMOS made smaller and its PHI_B inverter stronger, which gives 1.95 V at ff_hot.
- **Gate-to-H stress at track resume.** When track resumes after a low sample with a high input, the boosted gate could rise far above the still-held H. The input device of the bootstrap is kept weak (W=2), so the bootstrap bottom plate, and with it the gate, rises no faster than H. The switch then stays within 1.67 V between any two terminals (th bench, ff_hot).
- **Track bandwidth 1.32 GHz at ss_hot** with a 30 um switch. The switch is now 48 um in four fingers with H on the inner drains, and the bootstrap capacitor is larger.
- **SFDR at ss_cold is set by the preamp gate load.** With linear capacitors in place of the preamp input devices the held samples reach 64 dB at ss_cold, against 51 dB with the devices. The offset trim on H trades directly against SFDR for this reason.
- **Held gain error of about -2 %.** H fell short of VIN by 4.8 mV at 0.4 V and by 21.6 mV at 1.2 V (th bench with its first load, gate capacitance of 31 devices, tt). Half of the slope comes from the switch overlap, whose gate falls from VIN plus Vt to VSSA after the switch has opened, and half from the H-side junction as the pocket body drops from VIN to VSSA. Every node that moves at the start of hold moves by minus VIN, so no passive capacitor on H can cancel the slope. Dummy switches of either type and a capacitor driven from PHI_B were tried and cost 8 dB to 12 dB of SFDR. See the converter section for where the error is taken up.

## Clock generator

- **Phases 2.5 times too slow in the first cut** (PHI_B fell at 0.245 ns). The fanout-of-seven CLK buffers were overloaded. CLK now drives the first gate of each phase directly, including the PHI_B NAND, and PHI_B falls at 0.08 ns (clkgen bench, tt).
- **PHI_B rose late** (0.57 ns). The low-threshold sense inverter and the NAND pull-up were too weak, and enlarging them brought the edge to 0.43 ns.
- **Power 1.23 mW at tt against the planned 0.8 mW.** The phase loads alone cost C V^2 f = 1.33 pF x 1.8^2 x 200 MHz = 0.86 mW, so the plan's figure cannot be met with those loads. Shrinking the output drivers to two thirds took the total from 1.30 mW to 1.23 mW.

## Bias

- **VBP start-up device stayed on at ss_cold** (+0.32 V gate-source). The weak pull-down (W=0.42 L=8 at full gate drive) was nearly as strong as the single sense unit. A longer pull device and a two-unit sense device fixed it, and the kick device is now reverse biased by 0.38 V or more at every corner (startup bench).
- **Operating point NaN at ss_hot and ss_cold.** nfet_01v8 and pfet_01v8 at W=0.42 L=20 fall in a model bin whose channel-length modulation parameter goes negative, a fatal BSIM4 parameter check that never showed at tt. L=15 is used instead.

## Comparator slices

- **Offset that followed the last sample.** The SR latch loaded the StrongARM outputs differently depending on its stored state, so the PMOS slice failed at +12.5 mV after a -12.5 mV sample. Inverters now sit between the StrongARM outputs and the SR latch, whose set and reset gates became NAND for the PMOS slice and NOR for the NMOS slice.
- **Finger gates kicked by the falling latch tail.** The finger channels drew their charge from high-impedance gates (about 300 mV of kick), and the trim step then followed the kick and changed by several mV with the simulator's time step. Each finger gate has a MIM capacitor of about 50 fF a unit.
- **Floating dummy sources.** The open sources of the neutralizing dummies had no defined operating point, so the dummies could conduct and thresholds depended on the path the search took. Each dummy's source is tied to its drain on the opposite output, at half the pair's width.
- **Code-dependent latch offset.** Switching unused fingers off moved the latch operating point with the code, and in mismatch samples the + and - steps differed by up to about 15 mV. Disabled finger pairs are parked on TRM on both sides, so every code draws the same finger current.
- **Latch too slow with long cross-coupled devices.** L=0.3 on the cross-coupled pairs gave a regeneration time constant of 160 ps. The cross-coupled pairs went back to L=0.15, and the input pair and fingers keep L=0.3.
- **Trim search at 44 s a sample.** With the real bias, clock generator and ladder in the trim bench, every decision's operating point fell into gmin stepping (about 417 iterations). Nodesets on VBN, VBP, the phases and the trim references bring it to about 36 iterations, and each decision stops once both slices have decided. A sample takes 16 s to 18 s at tt and 21 s to 23 s at ss_cold, against the planned 20 s.
- **SR latches starting half way.** The operating point left both SR latches between states, which moved thresholds by about 0.3 mV. A nodeset starts Q low, and starting it high gives the same thresholds.

## Converter

- **Held node moved after sampling by input level times slope.** With the first slice sizes (PMOS pair W=30 L=0.5 and NMOS pair W=20 L=0.2, half-size dummies) the 31 front ends put about 2 pF on H against the 0.8 pF of Cs. The preamp common sources follow H in track with a lag, and after the top switch opens they settle and pull H through the gate capacitance of every slice whose H-side device conducts. The first 128-sample sine at tt gave 56 code errors and 28.1 dB SNDR, and the th bench with the front ends as load gave 32 dB SFDR. The input pairs are now W=6 (L=0.35 PMOS, L=0.15 NMOS) with W=3 dummies, and a short core run at tt showed the slope term gone: samples on either slope of the sine then sat on one straight line against the input (probe runs of the core at tt).
- **Held gain and offset in the core.** With the final slices the held value was 13.5 mV low at 0.8 V and about 2.3 % short in gain (slow ramp and sine probes of the core at tt). The T/H offset capacitor was raised from 2.6 um to 3.2 um a side, which lifted H by about 11.5 mV, and the ladder gained a 22 ohm segment at VREFN and a 53 ohm segment at VREFP. The string then spans 0.977 of the reference and each tap sits at the held value of an input at its ideal threshold. The ladder bench prints the taps against the ideal input thresholds, so its tap_error_mv now reads the designed shift (+5.0 mV at T1 to -12.6 mV at T31 at tt).
- **What was tried first and did not help.** Before the front ends were resized, a stronger T/H gate pull-down, a regular-threshold bottom-plate switch and an earlier release of the NMOS preamps were each run on the core at tt, and none moved the error by more than 0.5 mV. The stronger pull-down and the regular-threshold switch were taken out again. The earlier release of the NMOS preamps was kept, because their kick then lands on VIN while the top switch still conducts.
- **Converter runs too slow.** The first 128-sample sine at tt was stopped by the 30-minute limit. ngspice used its SPARSE solver, and half of each slice's devices were static transmission gates on the trim references. The benches now select KLU, a single pass device replaces each transmission gate on the trim references (84 devices a slice down to 64), and the maximum step is 100 ps, which gives about 27 minutes at tt. This is still above the planned 15 core-minutes a run.
- **Ramp and sine disagree at tt (not fixed yet).** In the CI run of commit 8b2ca1e the 96.875 MHz sine gives no code error at tt, but the slow ramp puts slices 7 to 10 9 mV to 15 mV high and slices 25 to 31 3 mV to 9 mV low, so 4 ramp samples fall outside the guard band. The end segments were sized from short sine probes, whose fitted aperture mixes the held gain with the sampling instant. The held error of the th bench with slow inputs (+10.0 mV at 0.4 V, -8.5 mV at 1.2 V, tt) is the figure to size them from, and the nominal slices' own offset at code 0 (-3.8 mV PMOS, -4.2 mV NMOS at tt) must be counted with it.
- **Sine record misses 4 codes at tt (not fixed yet).** The phase of the 128-sample sine was chosen for a sampling instant 95 ps after the CLK crossing, fitted on ten samples of a probe, and the whole record fits 46 ps. The record then does not reach every code. `python3 -m nelta.stimulus --first 22.5e-9 --aperture 46e-12` gives the phase for the fitted instant.
- **Two trim samples fail at ss_cold.** With W=6 input pairs, samples 13 and 20 at ss_cold end with a failed search transient (the operating point of one decision does not converge), so both offset rows have no value there. The bench now stops such a run at once, where it first kept widening its search window until the time-out. An .ic on the SR latch outputs replaced the nodeset, which had let one tt sample start with Q high and end its transient at once.
