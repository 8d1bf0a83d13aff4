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
- **Converter records started in the PMOS loop's low-current state at ss_cold.** At ss_cold a full-scale square wave read its high samples 2 to 7 LSB low from about 80 ns to 145 ns of a record, and a steady 0.45 V input read code 0 for the first 110 ns, while tt and ff_hot gave no error. The records' nodesets held tt values (VBP 0.729 V), while VBP settles at 0.540 V at ss_cold, and the operating point, reached only by true gmin stepping, left VBP at 0.86 V and TRP_P and TRM_P near 0 V. The PMOS loop then started from its low-current state, which takes hundreds of nanoseconds. Every record and the trim-wiring run now first runs a small deck of the bias, the trim reference and the ladder with nominal devices at the corner, and sets the core's nodesets from its operating point. The record's own operating point then lands on those values, and the driver fails the record when the mean of VBN or VBP over the first sample's cycle lies more than 20 mV from its settled value, or a trim reference's more than 100 mV. In the ss_cold sine's deck, cut to 150 ns and run again with the bias lines saved (outside CI), the cycle means of VBN and VBP in the first sample's cycle were within 1 mV and 9 mV of their settled values. In the sines at tt and ff_hot (`signoff sim`, before CI) VBN and VBP were within 1 mV and 9 mV of their settled values there, and TRP_P and TRM_P 40 mV to 50 mV above theirs (next item).
- **Trim references settle for about 100 ns after the start (not fixed).** In that run the slices' kicks raise the cycle mean of TRP_P from its settled 0.240 V to 0.300 V in the second cycle, and it decays to 0.247 V only by 140 ns (TRM_P from 0.188 V to 0.213 V and back to 0.196 V), so TRP_P minus TRM_P, which scales every PMOS-input slice's trim step, was 57 mV at the latch edge of the first sample against 52 mV settled, and 79 mV in the second cycle. A first check on the values at the CLK crossing of the first sample read TRP_P 45 mV high and failed the whole ss_cold sine (`signoff sim`). The first samples of a record at ss_cold therefore see a PMOS-input trim step up to about 10 % large, 0.4 mV on the production codes of -1. The one-cycle decisions of the searches see the step at its settled value (55 mV at the first latch edge). A faster reference, or more settling cycles before the first sample, would remove it.

## Comparator slices

- **Offset that followed the last sample.** The SR latch loaded the StrongARM outputs differently depending on its stored state, so the PMOS slice failed at +12.5 mV after a -12.5 mV sample. Inverters now sit between the StrongARM outputs and the SR latch, whose set and reset gates became NAND for the PMOS slice and NOR for the NMOS slice.
- **Finger gates kicked by the falling latch tail.** The finger channels drew their charge from high-impedance gates (about 300 mV of kick), and the trim step then followed the kick and changed by several mV with the simulator's time step. Each finger gate has a MIM capacitor of about 50 fF a unit.
- **Floating dummy sources.** The open sources of the neutralizing dummies had no defined operating point, so the dummies could conduct and thresholds depended on the path the search took. Each dummy's source is tied to its drain on the opposite output, at half the pair's width.
- **Code-dependent latch offset.** Switching unused fingers off moved the latch operating point with the code, and in mismatch samples the + and - steps differed by up to about 15 mV. Disabled finger pairs are parked on TRM on both sides, so every code draws the same finger current.
- **Latch too slow with long cross-coupled devices.** L=0.3 on the cross-coupled pairs gave a regeneration time constant of 160 ps. The cross-coupled pairs went back to L=0.15, and the input pair and fingers keep L=0.3.
- **Trim search at 44 s a sample.** With the real bias, clock generator and ladder in the trim bench, every decision's operating point fell into gmin stepping (about 417 iterations). Nodesets on VBN, VBP, the phases and the trim references bring it to about 36 iterations, and each decision stops once both slices have decided. A sample takes 16 s to 18 s at tt and 21 s to 23 s at ss_cold, against the planned 20 s.
- **SR latches starting half way.** The operating point left both SR latches between states, which moved thresholds by about 0.3 mV. A nodeset starts Q low, and starting it high gives the same thresholds.
- **Five ss_cold trim samples stopped at their first time point.** A stop condition of the trim search was met on a transient's very last point, so ngspice left its pause pending and the next transient halted at once. Slow decisions at ss_cold end near that point, so only ss_cold met it. Every transient now runs 0.1 ns past a final stop on time, so it always ends on a stop before its last point (trim bench at ss_cold, all 41 runs complete).
- **Uniform trim step too coarse.** The 5.8 mV step left about 5 mV of rounding at 3 sigma. The magnitudes are now graded, 0, 1, 2, 3, 4.5, 6.5, 9.5 and 11.5 units of the bit-0 finger, from five finger pairs. Two of them come on only when bit 2 is also set, and each takes its gate from the bit-0 or bit-1 finger through one pass device, so no logic gate was added (72 to 88 devices a slice).
- **Trim searched against the ideal threshold.** The search trimmed away the ladder's designed shift of the tap. The trim bench now searches and judges against the nominal ladder's tap (0.77264 V and 0.79713 V for taps 15 and 16) and never applies a code outside -7 to +7.
- **PMOS offset drift at ff_hot.** Code-0 drift was 2.0 mV sigma at ff_hot and did not follow the offset before trim. Runs of the worst samples with chosen devices' mismatch removed traced it to the X resets (0.42/0.15), whose mismatch sets how long each X node is held as the latch tail turns on. They are now 0.42/0.6, which took the drift to 0.82 mV sigma (schematic).
- **Replica offset.** One replica preamp per slice type spread the step over dies by 32 % sigma. Its devices are now eight units each (m=8), which gives 11 % sigma for 0.8 mA more. The 5 % at 3 sigma of the offset budget needs the replica on a wider tap span, which is still open.
- **Trim range fell to 23.6 mV on the drawn slices.** The extracted preamp loads are the kit's res_high_po_0p69 model, 5 % to 9 % above the schematic's resistor, and the slower extracted latch sees the preamp better settled, so the step referred to the input fell by about a third. Every finger and its gate capacitor was made 1.45 times larger, which gives 36.3 mV to 40.4 mV over the corners (trim bench, drawn slices).
- **Offset drift of 10 mV to 37 mV at ss and 1.71 V on the drawn slices (a bench fault).** The trim bench read each decision at 2.5 ns, and the drawn PMOS slice at ss and 1.71 V sets Q later than that, so late high decisions read as low and the search moved the threshold up. The schematic and the other corners decide in time. The bench now reads Q at 4.5 ns (the SR latch holds it until the converter's register reads it at the next rising edge), which took the nominal PMOS slice's drift at ss_hot from 36.8 mV to 0.15 mV on the same layout.
- **Comparator noise left out the latch.** The estimate now adds the latch input pair and trim fingers: one slice of each type is held in its integrating state by sources on X1, X2, O1, O2 and the preamp outputs, .noise gives the difference of the X currents referred to the latch input, integrated over a bandwidth of 1/(2 tint) with tint from the transient, and referred to H through the preamp's DC gain. At tt the latch adds 0.23 mV (PMOS) and 0.26 mV (NMOS) rms to the preamp's 0.50 mV and 0.56 mV on the schematic (comparator bench).
- **One ss_cold trim sample ended without a value.** In the CI run of commit 875f063, sample 9's NMOS-input slice is 23 mV low before trim, so its threshold at code -7 at ss_cold lies near 0.70 V, about 100 mV below its tap. There the slice reads high down to 0.652 V, since its input pair's tail has lost its headroom at ss and -40 C (0.13 V at the tap already), and the search widens its window until it stops the run. Its PMOS-input slice also leaves Q between the rails at 4.5 ns in some decisions near its threshold at code -7. The same deck run without signoff's start-up file draws another mismatch sample and completes, which is why the sample passed outside signoff. The span at code -7 of such a sample can only be measured once the NMOS-input slice keeps its gain 100 mV below its tap at ss_cold, or the span is judged where the slice works. The ladder refit of this release removed one resistor, so every mismatch sample now draws different values from the same seed (tt sample 1 went from -6.9 mV to -3.6 mV before trim on its PMOS-input slice and from -8.4 mV to +13.6 mV on its NMOS-input one), and no sample of the new draws ends without a value. The offset rows are met on these draws at every corner, with the NMOS-input slice at +5.94 mV at ff_hot, so the headroom case of the old sample 9 could come back with any change that moves the draws. It is fixed by the next item.
- **Trim search on stale taps, and two search faults.** The trim bench searched and judged at 0.77264 V and 0.79713 V, the taps before the ladder's refit, 6.3 mV and 6.1 mV above the refitted ones. Its search also quit on its sixth widening even when that window held the threshold, printed twice the width it had searched, and read a transient that stopped early as a low decision, which is how the old ss_cold sample 37 came to end with "no threshold within 102 mV". The trim benches are now one driver (`nelta/trim.py`) on the search that also finds the converter's production codes (`nelta/search.py`), run as one ngspice process a sample through a pipe so that the sample's mismatch draw holds for every search. Each run takes the taps and the settled bias from a deck of the nominal bias, trim reference and ladder at 27 C and 1.8 V and at the corner, searches the PMOS-input slice on tap 16 and the NMOS-input slice on tap 17, and fails when a slice's own tap or the bias at a phase's first decision lies away from those values. A decision counts only when its transient ended on a decision or at its end time, and the widening limit is tested only when a search must widen again. All 40 samples now run to their end at every corner (`signoff sim`, before CI).
- **Every record failed the search's start check in the first CI run of this release.** The shared search checked the bias and trim references both at the operating point of a phase's first decision and at the end of that decision. In the 31-slice production search at tt the end of the first decision found TRP_P at 0.425 V against 0.353 V settled, because all 31 slices had just kicked it, so the ramp, the four sines and the trim-wiring run stopped before their records (CI run of commit 50cc317). The check now reads the operating point alone, which is where a start in the low-current state shows, and the 31-slice search at tt then found its codes as before (-1 on slices 1 to 19, 0 above, in 6.4 minutes, run alone outside CI).
- **Bias check too tight in mismatch samples.** At 20 mV on VBN and VBP and 40 mV on the trim references, 4 of 12 ss_cold samples failed the start check, since mismatch moves the references by up to 72 mV and VBN and VBP by up to 15 mV. Sample runs now allow 50 mV and 150 mV, and the nominal die keeps 20 mV and 40 mV, where the deck agrees with the settled values within 0.1 mV. The low-current state (VBP 130 mV high, references 300 mV low) is still caught.
- **Late decisions and a balanced SR latch.** At ss_cold a high decision had Q rising through 1.16 V at 3.5 ns while the latch was already resetting, so the transient now stops only once Q passes 0.85 of the supply. In sample 27 at ss_cold Q sat at 0.945 V at 4.5 ns with the latch back in reset, 0.04 mV from the threshold, so a balanced SR latch is taken as the threshold when the search interval is within 1 mV and fails the run when it is wider (the slice has lost its gain there); the production search reads it as low. At ss_hot (sample 21) a stop fired at 0.29074 V against a reading limit of 0.2907 V, so the stops now ask for 0.15 and 0.8 of the supply while the reading accepts 0.17 and 0.78.
- **Operating point of every decision in gmin stepping.** Newton from the nodesets never converged in the trim deck (194 iterations a decision). The option noopiter takes it to 93, and the deck starts at 27 C and 1.8 V, so a sample needs only one reset.
- **Offset after trim of the NMOS-input slice at ss_cold (not met).** With the real taps, the NMOS-input slice reads -6.47 mV at 3 sigma about a mean of -0.65 mV at ss_cold (40 samples, `signoff sim`, before CI); every other corner and the PMOS-input slice hold within 6 mV. A model of the search on these samples' measured spreads puts a rounding floor of about 4.7 mV under two terms of about 0.85 mV each, the trim step's ratio of 1.08 at ss_cold and a code-0 drift of about 1 mV sigma. Measuring each die's code gap in the production search (-6.63 mV in the model) and per-type units (-6.54 mV) gave nothing, so the fix lies in the slice's drift and the replica, not in the search.
- **Trim span below 30 mV on some dies (not met).** The per-die range row reads 24.9 mV to 26.5 mV on 2 to 3 of 10 samples at every corner (trim diagnostics bench). Sample 7's NMOS-input step is 2.3 mV, because its replica's outputs differ by 44.5 mV against 71 mV nominal, and the NMOS-input step spreads by 20 % sigma over these 10 samples, against the 12 % to 14 % that the CI run of commit 12aca9d gave over 40. This is the replica's offset (open item replica_offset).
- **Trim samples still cost more than planned.** A trim sample now takes 19 one-cycle transients (56 to 84 before) and 26 s to 38 s on a loaded machine, each transient 1.0 s to 1.8 s at a 10 ps step (244 points, about 1,080 Newton iterations), plus about 2.3 s to load the deck and reset, so the trim bench costs about 88 core-minutes for its 164 runs, against 150 for the old bench and 40 planned. The diagnostics take 42 to 66 transients and about 75 s a sample, 55 core-minutes for 44 runs against 15 planned.
- **NMOS-input slice on a tap below 0.8 V.** The refitted ladder puts tap 16 at 0.791 V, where slice 16 was an NMOS-input slice, and its tail had 0.12 V of drain-source voltage at ss_cold at the tap (comparator bench, CI run of commit 12aca9d). A slice 23 mV low before trim then lost its tail at its code -7 threshold (item above). Slice 16 is now a PMOS-input slice, as the specification asks for taps below 0.8 V, so the array holds 16 PMOS-input and 15 NMOS-input slices. At ss_cold the PMOS-input tail at tap 16 has 0.26 V and the NMOS-input tail at tap 17 (0.816 V) 0.14 V, and with H swept 90 mV either side of the tap, which covers the trim range and 3 sigma of offset before trim, the tail current falls by at most 0.9 % (PMOS-input) and 2.7 % (NMOS-input) from its value at the tap (comparator bench, `signoff sim` at ss_cold, rows cmp_tail_fall_p and cmp_tail_fall_n).
- **Comparator bench on the old taps.** The bench stepped H by 12.5 mV about 0.775 V and 0.8 V, written into the deck, while the refit had moved taps 15 and 16 to 0.766 V and 0.791 V, so its slow side had only 3.5 mV to 3.8 mV of overdrive and the worst delay at ss_cold read 1.41 ns. The bench now takes taps 16 and 17 from the operating point of its own nominal ladder at the corner, sets the held inputs from them, and prints how far the taps move while the slices amplify (0.19 mV at ss_cold, row cmp_tap_drift). The worst delay at ss_cold with 12.5 mV about the real taps is 1.30 ns (`signoff sim` at ss_cold).
- **Tail current sweep read a 27.6 % fall at ss_hot (a bench fault).** The first cut of the headroom sweep took the supply current with H exactly on the tap as its reference, and at ss_hot that operating point, and two others of a finer sweep, held the SR latch of the PMOS-input case at its metastable point, which adds about 20 uA of crossover current to the tail's 54.4 uA. The latch holds its state while it is reset, so its state does not depend on H. Such a point can only raise the current, so the reference is now the smallest of the three points about the tap, and the fall at ss_hot reads 0.60 % (the sweep rerun alone on the ss_hot deck, outside CI).
- **Comparator bench held at a 2 ps step.** The bench's 10 ns transient with a 2 ps maximum step took 4 minutes at ss_cold. A 10 ps maximum step gave the same four delays within 1 ps, the same regeneration time constant and kicks within 1 % (64.9 against 65.6 uV), in 2.1 minutes (two runs of the bench at ss_cold, outside CI).

## Layout

- **Extracted latch stuck on one side.** The first extraction gave OUTH 2.77 fF to a clock spine against 0.94 fF on OUTT, and O1 and O2 differed by 2 fF, so every slice kept one decision. Matched spines (H and TAP, OUTH and OUTT, X1 and X2, O1 and O2) are mirrored about the cell's axis with the supply spines beside them, the units right of the axis are mirror images, and the load halves are ordered R1 R2, reset switch, R1 R2.
- **PMOS slice too slow at ss_cold.** The SR stage alone took about 0.5 ns. Compacting the SR and NAND rows and thinning tracks and spines to 0.34 um brought slice_delay at ss_cold to 1.29 ns.
- **Held node loaded by the rails.** H carried 17.2 fF a slice. Spacing the H rail 1.5 um from its neighbours brought it to 11.7 fF, still about 0.36 pF over the array. The th bench carries it as a fixed capacitor. It moves the held value at tt by -10.5 mV at 0.4 V and -6.3 mV at 1.2 V (th bench), which the ladder's end segments, fitted before the layout, do not take up. Doubling the held-error trim capacitor with its drive overshot (+21.4 mV and +8.6 mV, and 2.0 V across a T/H device at ff_hot), so it was left as it was, and a 128-sample sine at tt on an earlier cut of the drawn slices (signoff sim) still matched the ideal quantizer at every sample, with a fitted aperture of 59 ps.
- **X1 and X2 unbalanced.** X1 and X2 differed by 1.2 fF (PMOS) and 1.4 fF (NMOS), and OUTT sat between two common-source strips while OUTH did not. The outer units of the preamp pair and the latch input pair are now turned end for end, risers of a matched pair span both of its tracks, and the supplies, the latch tail and the latch clocks have a spine on each side of the axis. X1 and X2 now match within 0.2 fF.
- **Latch clocks three times the load the clock generator was sized for.** Over the array PHI_L and PHI_LB carry about 0.9 pF and the reset phases about 0.5 pF of gates and rails. The final stages of the clock generator were made 2.5 times wider, with the weak NAND pull-downs of the reset phases scaled with them so the interlock keeps its order. The benches now load the phases with the extracted rails of the slices they do not place.

## Converter

- **Held node moved after sampling by input level times slope.** With the first slice sizes (PMOS pair W=30 L=0.5 and NMOS pair W=20 L=0.2, half-size dummies) the 31 front ends put about 2 pF on H against the 0.8 pF of Cs. The preamp common sources follow H in track with a lag, and after the top switch opens they settle and pull H through the gate capacitance of every slice whose H-side device conducts. The first 128-sample sine at tt gave 56 code errors and 28.1 dB SNDR, and the th bench with the front ends as load gave 32 dB SFDR. The input pairs are now W=6 (L=0.35 PMOS, L=0.15 NMOS) with W=3 dummies, and a short core run at tt showed the slope term gone: samples on either slope of the sine then sat on one straight line against the input (probe runs of the core at tt).
- **Held gain and offset in the core.** With the final slices the held value was 13.5 mV low at 0.8 V and about 2.3 % short in gain (slow ramp and sine probes of the core at tt). The T/H offset capacitor was raised from 2.6 um to 3.2 um a side, which lifted H by about 11.5 mV, and the ladder gained a 22 ohm segment at VREFN and a 53 ohm segment at VREFP. The string then spans 0.977 of the reference and each tap sits at the held value of an input at its ideal threshold. The ladder bench prints the taps against the ideal input thresholds, so its tap_error_mv now reads the designed shift (+5.0 mV at T1 to -12.6 mV at T31 at tt).
- **What was tried first and did not help.** Before the front ends were resized, a stronger T/H gate pull-down, a regular-threshold bottom-plate switch and an earlier release of the NMOS preamps were each run on the core at tt, and none moved the error by more than 0.5 mV. The stronger pull-down and the regular-threshold switch were taken out again. The earlier release of the NMOS preamps was kept, because their kick then lands on VIN while the top switch still conducts.
- **Converter runs too slow.** The first 128-sample sine at tt was stopped by the 30-minute limit. ngspice used its SPARSE solver, and half of each slice's devices were static transmission gates on the trim references. The benches now select KLU, a single pass device replaces each transmission gate on the trim references (84 devices a slice down to 64), and the maximum step is 100 ps, which gives about 27 minutes at tt. This is still above the planned 15 core-minutes a run.
- **Ramp thresholds 9 mV to 15 mV high on slices 7 to 10.** A slow ramp at tt was run with H, every tap and every preamp output saved, and a staircase that parks the input on each ideal threshold for one cycle gave each slice's threshold against the source (core probes at tt without the encoder, run outside CI from decks that are not kept in the project). The cause lay in the first 0.5 ns of hold. With the bottom plate open, the top switch's turn-off swings H by about -150 mV, and the preamps were released at 0.13 ns and 0.17 ns, right into that swing. The PMOS common sources followed H down and slewed back on their 60 uA tails, which pulled H and the taps while the preamp outputs were still recovering from an output of about +170 mV. At the latch edge the PMOS preamp outputs still carried about 25 mV of that transient, which is 12 mV at the input. The ladder's end segments had been sized with this lag in them, so the error showed as a bow: PMOS slices 5 mV to 12 mV high, NMOS slices -2 mV to +2 mV against the source.
- **Fix, in three parts.** The preamps now leave reset only once CLK is high, PHI_T is low and PHI_B has returned high (a NAND3 in the clock generator), and the latch clock moved later by about 0.2 ns to keep 0.27 ns to 0.46 ns between release and latch at every corner (clkgen bench). The T/H offset capacitor's drive is stronger, so H has its final value when the preamps are released. Last, the taps kept a common shift of 2 mV to 3 mV at the latch edge, because the slices' release and latch kick all taps together and the string's slowest mode, about R C / pi^2 of the whole ladder, was 0.37 ns with 100 ohm segments. The segments are now 25 ohm (1 mA from the references, 0.6 mW more). Each step was run on the staircase: PMOS thresholds +5.4 mV to +11.9 mV with the first cut (at ngspice's default trtol=7), -1.8 mV to +3.5 mV after the release and drive changes, and -2.4 mV to +1.1 mV for all 31 slices with the 25 ohm ladder and its end segments refitted on the same staircase (both at trtol=1, as in the converter runs).
- **Offset-trim drive past the rails, and then slow in track.** At ff_hot the th bench showed 1.99 V across the drive's PMOS, because H's step when track resumes reached trim_drive through Ctrim and pushed it below VSSA (the first cut had 1.990 V there too). A 40 fF capacitor from trim_drive to VSSA divides that step by three and brought the worst device to 1.976 V. With the pull-down left at W=0.5, trim_drive then fell so slowly in track that it dragged H through Ctrim, and the th bench's bandwidth step read a negative bandwidth at ss_cold and ss_hot (CI run of commit bab0ead). The pull-down devices are now W=1.5, which gives 2.18 GHz at ss_cold and 2.26 GHz at ff_hot with every device within 1.98 V (th bench, signoff sim).
- **Trim step and ss_cold trim samples after the later release (not fixed).** With 0.27 ns to 0.46 ns between release and latch, where the first cut left about 0.7 ns, the preamp has less gain at the latch edge, so the finger step referred to the input grew to 5.8 mV at tt (40.7 mV over seven steps). The NMOS slice's offset after trim then reads +6.1 mV at 3 sigma at tt, where the first cut was within 5.2 mV, because rounding dominates. At ss_cold five of 40 trim samples now end with a search transient that stops at its first time point, where two did before (CI runs of commits bab0ead and 21065e9). The cause of those stops is not found yet. The graded magnitudes of the offset budget are the planned fix for the rounding, and both rows stay open.
- **Sine record misses a code at tt.** The phase of the 128-sample sine was first chosen for a sampling instant 95 ps after the CLK crossing, and the records fit 46 ps and, after the release change, 60 ps. 62 cycles in 128 samples leave 64 distinct phases for 32 codes, so the best phase gives the shallowest code a sample only 0.19 LSB deep, and a fitted delay 10 ps off gives 0.1 LSB. The stimulus now picks the phase by the depth of the shallowest code over the fitted delay plus and minus 10 ps, and the sine uses the phase for 60 ps.
- **Solver settings that were tried and rejected.** XSPICE devices make ngspice cut trtol from 7 to 1, which doubles the accepted time points of a record. With xtrtol=7 a record ran 1.7 times faster, but the analog solver then rejects steps after the encoder's inputs have already been passed to Icarus, which cannot go back in time ('time reversal' in the log), and the ramp read 15 code errors with errors of up to 6 LSB. Device bypass (option bypass=1) ran a record about 1.2 times faster and gave the same 128 ramp codes, but one sine code differed (a sample within the guard band). Neither was used then; bypass came back later with trtol=3 (below). A 60 ns profile of the final tt sine (rusage all) gives 2918 accepted and 982 rejected time points and 14097 Newton iterations, and 128 s of its 164 s of transient go to device evaluation, so the record's cost is set by trtol=1 and the device count, not by the solver's matrix work. The converter's operating point now starts from nodesets, which took it from 3256 Newton iterations to 735 (60 ns profiles of the tt sine, first cut and final netlists).
- **Two trim samples fail at ss_cold.** With W=6 input pairs, samples 13 and 20 at ss_cold end with a failed search transient (the operating point of one decision does not converge), so both offset rows have no value there. The bench now stops such a run at once, where it first kept widening its search window until the time-out. An .ic on the SR latch outputs replaced the nodeset, which had let one tt sample start with Q high and end its transient at once.
- **The encoder in the transient forced trtol=1.** Every XSPICE device makes ngspice cut trtol from 7 to 1. The converter decks now save T1 to T31, and the encoder RTL runs afterwards in Icarus on the thermometer lines as they stand at each rising CLK crossing, which is where the register took them through the old bridges. On one record of a frozen netlist the replay gave all 128 codes and every figure of the XSPICE structure (1801 against 1899 CPU seconds). With the XSPICE devices gone, trtol 7 halves a record's cost but moved 3 to 7 of the 128 sine codes (one sample read 2 LSB high because slices 25 and 27 both decided wrongly), and gear integration took more points, so the records set trtol=1 themselves, until trtol=3 with bypass gave the same codes (below). A cycle holds about 246 accepted points, 130 of them in the 1.5 ns after the rising edge and 68 around the falling edge, and device evaluation takes 79 % of the time. Leaving tmax out of `tran` held the step at tstep (20 ps), so every run gives it.
- **Records at trtol=3 with device bypass.** A 35 ns profile of the tt sine on the drawn slices (rusage all) gave 1712 accepted and 640 rejected time points, 8362 Newton iterations and 159 s of transient, 118 s of it in device evaluation. trtol=3 alone took it to 1112 and 344 points and 100 s, and bypass alone to 137 s. Full tt sine records on the netlist before the ladder refit gave the same 128 codes and figures at trtol=3, with bypass and with both (34 minutes with both, about 51 minutes at trtol=1 by the profile). The ramp of that netlist with both read two samples one code lower, each 1/8 LSB above its threshold and so inside the 0.25 LSB guard band, with the same figures. On the final netlist the ramp and the sine at tt gave the same 128 codes with both settings as at trtol=1, and the same figures but the analog power (sine 31.52 dB and 66 ps, power 12.330 against 12.325 mW; ramp power 12.037 against 12.031 mW; `signoff sim`, before CI). The converter records and the trim-wiring run now use trtol=3 and bypass, while the search deck keeps its own settings. The trim bench keeps its settings too. Both options together gave the same figures on one tt sample but no gain, because its cost lies in the 10 ps step limit, and a 50 ps limit, which ran the sample a third faster, moved its offsets by 0.2 mV to 0.5 mV.
- **Converter runs at trim code 0.** The ramp and sine now find the production codes first: one deck holds all 31 slices, each held at its own nominal tap, and five one-cycle decisions for all slices at once bisect the code and keep the nearer of the two that bracket the tap, at 27 C and 1.8 V. The codes are printed in the log and applied to the record at the corner. A check with held inputs moved by +10 mV and -7 mV gave the codes expected.
- **Trim-wiring run failed on the drawn PMOS-input slices.** With +7 and -3 on alternate odd slices and -7 and +3 on alternate even ones, the run first bracketed each moved threshold between 0.35 and 1.65 moves from the ideal threshold. In the CI run of commit 875f063 the seven PMOS-input slices at codes +3 and -3 still read low at the upper edge of their windows, so each threshold lay above its window, while the NMOS-input slices and every slice at +7 and -7 passed. The drawn PMOS-input slices sit one code high at code 0 (the production search gives them -1 at tt), and their thresholds in the core sat 6 mV to 10 mV high (next item), so a move judged from the ideal threshold carried both. The run now runs the production search first and takes as each window's origin the slice's threshold under its production code, which the ramp holds within 0.25 LSB of the ideal one, and the ladder was refitted. It then passed on all 31 slices (`signoff sim ... wiring --corner tt`, before CI).
- **Ramp thresholds 2 mV to 10 mV high on the drawn slices.** The CI ramp of commit 875f063 at tt had 8 samples off the ideal quantizer: every threshold but slice 19's lay at least 3.1 mV high, and slices 7 to 14 more than 9.4 mV high. Three probe runs of the core at tt with the production codes (decks outside the repository) parked the input on the ideal thresholds of the odd slices, and then 0, 4, 8 and 12 mV above those of 14 slices and 2 to 14 mV above those of four more, with H, the taps and the preamp outputs saved at the latch edge. H then sat 1.2 mV (slice 1) to 4.7 mV (mid-scale) below the tap, and the taps themselves 0.4 mV to 2.3 mV above their DC values. The larger part was in the preamps. With H at the tap, the outputs of a PMOS-input preamp still differed by about 15 mV at the latch edge and those of an NMOS-input preamp by about 4 mV, while the latches with their production codes decided at about 7 mV (PMOS-input, code -1), 12 mV (NMOS-input, code -1) and 2.4 mV (NMOS-input, code 0) of output difference, and the preamp gain at the latch edge was 1.43 (PMOS-input) and 2.6 to 2.8 (NMOS-input). Interpolating the preamp outputs to the point where T changed gave thresholds 6.3 mV (slice 1) to 10.1 mV (slice 11) high for the PMOS-input slices and 2.1 mV to 5.5 mV high for the NMOS-input ones. The slice-level search deck, whose held inputs come from 50 ohm on 1 pF, was not probed the same way. The likely cause is that H floats on the sampling capacitor in the core, so the preamps' release kick stays on it while the preamp outputs are still settling; no run has confirmed it. A later latch clock would give the preamps more time, but it adds to cmp_delay, which is 1.31 ns at ss_cold against 1.5 ns, so the ladder takes the error up, as it already did the T/H's gain and offset. Its bottom end segment is gone, the first segment is 0.8 of a unit (w=40 l=1.14) and the top end segment 0.52 (w=80 l=1.91), which moves the taps by -9.3 mV at T1 to -3.0 mV at T31 (ladder bench at tt, tap_error_mv now -4.44 mV to -13.56 mV). The fit leaves -2.8 mV to +3.3 mV on the probed slices, the PMOS-input slices near mid-scale high and NMOS-input slices 16 to 19, which carry code -1, low. The ramp at tt then had no sample off the ideal quantizer and no missing code, and only slice 1 read more than 3.1 mV low (`signoff sim ... ramp --corner tt`, before CI). The systematic offset of the PMOS-input slices in the core itself is not removed. The trim and comparator benches were left holding the old taps 15 and 16 (the trim bench's 0.77264 V and 0.79713 V, the comparator bench's steps about 0.775 V and 0.8 V), 6.3 mV and 6.1 mV above the refitted ones, which agrees with the mean offset before trim at tt moving from +2.3 mV and -1.2 mV to -3.0 mV and -7.1 mV (CI runs of commits 875f063 and 12aca9d, on different mismatch draws), and the comparator's worst delay at ss_cold rose from 1.31 ns to 1.41 ns. Both must take their taps from the nominal ladder (open item). A trim run outside CI with the refitted taps (0.76631 V and 0.79100 V) written into the bench met both offset rows at ff_hot (PMOS-input -4.4/+5.1 mV, NMOS-input -4.1/+3.9 mV at 3 sigma), but at ss_cold sample 37 ended without a value: at code 0, 27 C and 1.8 V the search found no threshold within 102 mV of the tap after a transient that did not converge. The cause was not looked into.
- **A record still costs about 35 core-minutes (not fixed).** A profile of six steady-state cycles of the tt sine on the drawn slices (the record deck run for 12.5 ns and 42.5 ns from its operating point, difference of the two `rusage all` reports, outside CI) gives per cycle 164 accepted and 51.5 rejected time points, 825 Newton iterations and 14.1 s, of which device evaluation takes 9.57 s (68 %), factorization 1.90 s, the truncation test 1.07 s and the solve 0.53 s. This note first gave 200 s of subcircuit expansion and 60 s of parsing for every load of the core; a later load of the tt sine's record deck (493,435 lines once expanded) took 14 s of expansion and 5 s of parsing, and its operating point 17 s (`rusage all`, idle machine), and the 31-slice search deck loads in 14 s, so the set-up of a record bench is under a minute. Attempts, each on the same window: the static trim decode replaced in a copy by resistors for the pass devices that are on (an upper bound for any quieter or smaller decode) gave 11.0 s a cycle, 22 % less, so a redrawn decode with the same function, which needs a pass device on each side of each of the 10 finger gates and the complement of its bit, cannot reach the target, and none was drawn; `itl4=20` left every point and iteration count unchanged, so every rejected step comes from the truncation test; `abstol=1e-10` and a 200 ps maximum step changed the iterations by 0.7 % and 1.4 %; ending the record 2.5 ns after its last capture edge (665 ns) saves one cycle and gave the same 128 codes and log figures on the tt sine (`signoff sim`). Only trtol moves the step, and trtol=7 moved sine codes before. Even without the decode, a record would take about 24 core-minutes.
- **Records at trtol=5 and with gear integration (not taken).** Profiles of the tt sine from its operating point to 12.5 ns (`rusage all`, outside CI) gave 369 accepted and 107 rejected points and 42.5 s of transient at trtol=3, 301 and 83 points and 35.6 s at trtol=5, 507 and 179 points and 58.6 s with gear integration at trtol=3, and 364 and 105 points and 41.0 s with gear at trtol=7. The whole tt sine record at trtol=5 took 2325 s against 2581 s at trtol=3 on the same loaded machine, but it read sample 85 as code 26 where trtol=3 gives 27, with no code error either way, and SNDR 31.58 dB against 31.52 dB (decks taken from a `signoff sim` run, same production codes). The records stay at trtol=3 with bypass. With the set-up measured small and no solver setting left, a record's cost is the cycle's device evaluation, and CI's 128-sample records cannot come near 12 core-minutes without fewer devices in the array.
- **Decisions at a 20 ps step (production search only).** A decision of the 31-slice production search (4.5 ns from its operating point) took 57 s at the 10 ps step and 38 s at 20 ps, and a two-slice decision 1.15 s and 0.8 s. The production codes of all 31 nominal slices at 27 C and 1.8 V were the same at both steps on the tt, ss and ff models, so the converter's production search now takes 20 ps steps. The trim benches were tried at 20 ps as well. Their nominal sample gave the same figures at tt and moved by at most 0.07 mV at ss_cold, and six ss_cold samples all ran to their end, but the first CI run with it (commit c326e7f, stopped once its trim runs had ended) read ff_hot sample 11's NMOS-input offset after trim at +6.43 mV. Rerun alone with the same code 6, that sample read +5.86 mV at 10 ps and +6.00 mV at 5 ps, with the offset before trim at -23.31, -23.61 and -23.47 mV. Large codes put most of the latch current through the trim fingers, and 20 ps is then not converged, so the trim benches keep 10 ps (the trim samples had taken 15 s to 23 s at 20 ps on a loaded machine, against 27 s to 48 s in CI at 10 ps). At 5 ps that sample sits just outside 6 mV, so the 10 ps figures of the offset rows carry about 0.15 mV of step error at large codes.
- **th bench held every step at 5 ps.** `tran 5p 341n` without a maximum step took about 16 minutes a corner. At the default trtol of 7 with steps up to 20 ps, the variable steps around the hold edge moved held values by up to 1.5 mV and SNDR by 3.4 dB, and with steps up to 50 ps the ff_hot SFDR moved by 0.78 dB. A fixed 20 ps step read the bandwidth 111 MHz high, because `linearize` resamples on the tran's own step. The bench now runs at trtol=1 with a 5 ps grid and steps up to 50 ps, which gave SFDR within 0.23 dB (tt) and 0.33 dB (ff_hot) of the fixed 5 ps figures, held errors within 0.12 mV and bandwidths within 8 MHz, in 4.9 and 5.4 minutes, and 8.3 and 9.8 minutes at ss_hot and ss_cold (`signoff sim`). The four corners still take about 28 core-minutes, against 10 planned. At trtol=2 the tt run took 6.3 minutes against 4.9 minutes at trtol=1 on the same machine, with SFDR 55.51 against 55.42 dB (ff_hot 52.64 against 52.57 dB), so trtol=1 stays (`signoff sim`, before CI).
- **Trim-wiring pattern blind to swapped bits.** Codes +7, -7, +3 and -3 all have bits 1 and 0 set, so a core that swapped TRIM bits 0 and 1 of a slice passed the run, and the ramp could not see it either (a code -1 becomes -2, 3.6 mV). The pattern now puts every code from -7 to +7 on both slice types (`4 -6 -7 7 -4 1 5 -2 6 -5 3 -7 7 -3 2 -2` on slices 1 to 16, `-4 6 -5 5 -2 1 -6 2 -1 4 -3 7 -7 3 2` on 17 to 31), still 62 samples in 335 ns. Tests swap two neighbouring TRIM pins on one slice's instance line of a copy of the core netlist, derive the code each slice then receives, and check its nominal move against the window: the unswapped netlist passes, each neighbouring swap is caught when it is made on every slice of a type, and a swap of bits 0 and 1 is caught on the slices at +1 and -1. With windows of 0.35 to 1.65 moves, a swap of bits 0 and 1 is caught only at codes of magnitude 1, a swap of bits 1 and 2 at magnitudes 2 and 3, and a swap of bits 2 and 3 at +1 to +3 and -4 to -7, so a swap on a single slice that carries +4 to +7 still passes (listed by a test, not mended).
- **Trim-wiring run failed on slices 3 and 4 with the first graded pattern.** With codes +2 and +1 on slices 3 and 4, both read high at the lower edge of their windows (`signoff sim ... wiring --corner tt`). Their thresholds under the production code -1 lie more than 4.4 mV and 2.1 mV below the ideal ones, while the windows of codes of magnitude 1 and 2 are only 2.4 mV and 4.8 mV wide on either side, and the run does not measure its origin. Codes of magnitude 1 and +2 now sit on slices whose thresholds the ramp and earlier runs keep within those windows, slices 3 and 4 carry -7 and +7, and the PMOS-input slices no longer carry -1, their production code at tt. The run then passed on all 31 slices (`signoff sim`, before CI). The windows at magnitude 1 still rely on those slices sitting within about 2.2 mV of their ideal thresholds, so a ladder or slice change can fail the run with no wiring fault.
- **Ramp samples inside the guard band.** Samples at 1/8 and 7/8 of the LSB lay 3.1 mV from a threshold, inside the 0.25 LSB guard band, so half the ramp could never count as an error. The ramp is now a stepped source with four samples in each code at 0.26, 0.42, 0.58 and 0.74 of the LSB, each step 100 ps long, 2.3 ns before its sampling edge and flat until 2.7 ns after it, written into `benches/ramp.sp` by `scripts/make_ramp.py`. The record at tt had no sample off the ideal quantizer and no missing code (`signoff sim`, before CI). The fitted aperture reads 0 ps on it, since the source is flat around every sampling instant.
- **Floating held input is not why the PMOS-input slices decide high in the core.** One PMOS-input slice (11, code -1) and one NMOS-input slice (24, code 0) were bisected at tt with one-cycle decisions to 0.06 mV, with H driven from 50 ohm on 1 pF as in the search deck, with H sampled by a bench switch onto a 0.8 pF MIM capacitor and left floating with the other 30 front ends and 411 fF of wiring, and with the real T/H (decks outside the repository). Floating against driven moved the PMOS-input threshold by -0.12 mV and the NMOS-input one by -0.76 mV to -0.82 mV, far from the 6 mV to 10 mV that the core shows, so the cause is refuted and the production search and the trim bench keep their driven held inputs. The real T/H showed that H dips by about 85 mV at 0.32 ns, while the bottom plate floats, and is still 6.2 mV (PMOS-input group) and 2.1 mV (NMOS-input group) short of its value at the latch edge when the preamps are released, but referred to H at the latch edge this adds only about 1.4 mV and 0.7 mV. The load on PHI_B and PHI_T alone moved the release by 0.16 ns and the driven PMOS-input threshold by 1.2 mV (the search deck loads them with 100 fF, the core with the T/H). The cause of the 6 mV to 10 mV stays open, and the next step is to bisect thresholds in the core itself.

## Encoder

- **Setup missed by 0.94 ns in the stock flow.** With the flow's defaults, `buffer_ports` put a clkdlybuf4s15 delay cell (about 0.4 ns) on every port, and synthesis used four-high OR and NOR cells (or4, o41a), which took 0.6 ns to 1.1 ns at ss_100C_1v60, where the thermometer lines leave about 2 ns to the register. The port buffers are now buf_2 (`BUFFER_PORTS_ARGS`), and those cells are on the flow's don't-use list. Setup slack is then 0.109 ns and hold slack 0.263 ns at 200 MHz (flow bench, CI of d770ed2). Both corners read the flow's single nominal RC extraction, so the setup slack carries no allowance for worst-case wiring (listed as encoder_rc).

## Model

- **Trim codes changed between clock cycles act only after tens of ns.** The first linearity bench took every decision as the next clock cycle of one running transient, setting codes and held inputs at each cycle's end. On mismatch sample 1 at tt its codes came out about twice those of the production search (3 became 6, 2 became 4, -4 became -6 and 4 became 7), so its NMOS-input slices then sat up to 19.5 mV from their taps, and the thresholds it went on to find at those codes kept moving for another 50 ns, so eight of the fifteen NMOS-input windows had to widen. One idle cycle after each change of codes left the codes as they were (decks outside the repository). Fifteen or sixteen slices switching their trim fingers at once pull the shared trim references away for far longer than a cycle, the way the slices' kicks do after an operating point (Comparator slices, trim references settle for about 100 ns). The bench now finds the codes as the converter's production search does, one transient a decision from the settled operating point, and only the thresholds at the corner come from successive cycles of one transient, with the codes held from its operating point.
- **Operating point with every Q held low.** The `.ic` lines that start each slice's Q low, which a deck that stops on decisions needs, took the operating point of a 31-slice transient from 5.8 s to 40.6 s (mismatch sample 1 at tt, `rusage`), so one decision of the production search took 66 s to 72 s. Without them the search gave the same 31 codes at a 20 ps step, in 23 s a decision. The production search of the converter benches and the linearity bench's deck now leave them out, and the two- and three-slice decks that stop on decisions keep them.
- **A decision a transient is too slow for all 31 slices.** With the operating point paid at every decision, a linearity run of eleven decisions took about 12 minutes. The thresholds at the corner now come from one transient of six clock cycles whose reset phase runs at a 100 ps largest step, 15 s to 20 s a cycle at tt, and a run took 4.7 minutes of one core at tt (11 decisions in 212 s to 225 s, the model's parameters in 56 s to 61 s, the model in 4 s, `signoff sim` of two samples). The 100 ps step of the threshold cycles was not compared with a 20 ps one on the same die.
- **Held error of the T/H on its own.** The parameter deck, with the slices' front ends on H but no slices deciding, puts the held gain 1.79 % low and H 10.6 mV low at 0.8 V (tt), where the ladder was drawn for 2.35 % and -3.8 mV from probes of the core. The model takes the deck's values, so its mid-scale thresholds carry about 6.8 mV that the core does not show. Not fixed.
- **Decision-time fit.** The fit of tau ln(swing / overdrive) to the delays from the latch edge to Q takes in the preamp's and the SR latch's fixed delay, so its swing reads 13 V to 1.2e6 V and means nothing on its own; only the delays it gives at small overdrives are used.
- **A clocked transient's first decision left an SR latch between the rails.** In the CI run of commit 53f8aaf the linearity run of ss_cold sample 4 ended without a value: in the first clock cycle at the corner slice 6 left Q at 0.976 V with its latch back in reset, which the search takes for a slice that has lost its gain. Without Q held low the SR latches leave the operating point at their balance point, and a decision near the threshold in the first cycle did not pull that one off it. A clocked transient now runs one cycle with every held input an LSB above that of its first decision, which sets every SR latch, before it reads any decision.
- **DNL and INL of the running converter miss at tt (not fixed).** On tt sample 4 the linearity bench reads a DNL of -0.69 LSB at code 9 and an INL of -0.65 LSB at slice 15 (signoff sim before CI). Slices 10 and 15 carry code -6, and in the six clock cycles after the operating point their thresholds sit 14.2 mV below their taps, where the production search, which decides each cycle from the operating point, left them within 6 mV of them. Two more runs of that die outside CI (decks outside the repository) show where it comes from. With 20 idle cycles (100 ns) before the threshold cycles, the PMOS-input slices read -10.5 mV to +9.1 mV from their taps (slices 10 and 15 now +9.1 mV), an adjacent difference of 0.73 LSB. With each threshold decision a transient from the operating point, as the production search takes them, they read -6.3 mV to +2.3 mV and the largest adjacent difference is 0.33 LSB. So the trim step of a running PMOS-input slice differs from the one that the production search sees, first larger and after about 100 ns smaller, while the shared trim references settle under the slices' kicks (Comparator slices, trim references settle for about 100 ns). A search on a running die would need each code change to settle for tens of ns, and the trim references a stiffer drive. The rows stay open.

## Crossed corners

Each block's shortest bench was run once outside CI at four crossings that the specification's ranges allow: ss at 1.71 V and -40 C with low resistance and capacitance, ff at 1.89 V and 85 C with high resistance and capacitance (a configuration outside the repository that adds these two corners to `signoff/nelta.toml`), ss at 1.89 V and -40 C and ff at 1.71 V and 85 C (`signoff sim --at vdd=...` on ss_cold and ff_hot), all with `--samples 0`. The th, startup and ladder figures are from the netlists of this release before the layout; the clkgen figures are from its bench before the phase loads of the drawn slices were added and its last stages widened. The comparator and trim figures are from the drawn slices of commit 875f063, nominal devices.

| Bench | ss, 1.71 V, -40 C, low R and C | ff, 1.89 V, 85 C, high R and C | ss, 1.89 V, -40 C | ff, 1.71 V, 85 C |
|---|---|---|---|---|
| th: SFDR, bandwidth | 52.0 dB, 2.70 GHz | 48.8 dB, 1.95 GHz | 54.4 dB, 2.10 GHz | 49.3 dB, 2.33 GHz |
| th: held error at 0.4 V, 0.8 V, 1.2 V | -1.2, -9.0, -19.0 mV | 9.1, -1.7, -6.9 mV | 12.4, 3.8, -4.3 mV | 0.2, -11.4, -18.0 mV |
| th: largest voltage across a device | 1.87 V | 1.97 V | 2.00 V | 1.79 V |
| clkgen: release to latch clock, PMOS and NMOS slices | 0.127, 0.131 ns | 0.555, 0.546 ns | 0.379, 0.377 ns | 0.335, 0.322 ns |
| comparator: delay, regeneration time constant | 1.31 ns, 178 ps | 0.73 ns, 57 ps | 0.98 ns, 118 ps | 0.91 ns, 85 ps |
| trim: smallest span, step ratio PMOS and NMOS | 36.3 mV, 1.068 and 1.073 | 39.1 mV, 0.940 and 0.961 | 38.8 mV, 1.052 and 1.047 | 37.7 mV, 0.978 and 0.978 |
| startup: settled ratio | 1.00 | 1.00 | 1.00 | 1.00 |
| ladder: tap shifts, current | -10.8 to +5.0 mV, 1157 uA | -10.4 to +4.7 mV, 843 uA | as at ss_cold (the ladder has no supply) | as at ff_hot |

No block stopped working and no row of the specification was missed there (cmp_delay 1.31 ns at most, trim_range 36.3 mV at least). The stretch rows cmp_tau and trim_step_ratio miss there as at the specification's corners. Three findings:

- **Device voltage at ss, 1.89 V and -40 C.** PHI_T from the clock generator overshoots the supply by 0.10 V (1.992 V at 1.89 V), and the T/H's local inverter output phi_t_bar reaches 1.987 V. The likely cause is the Miller charge of each driver's own input edge, which the weaker devices at ss and -40 C hold least; no probe has confirmed it. Every T/H device stays within 1.98 V at the four specification corners (1.969 V at ff_hot), but not at this crossing (1.996 V). A PHI_T driver 1.5 times wider lowered PHI_T to 1.979 V and raised phi_t_bar to 1.992 V, so the kick moved to the next stage. Not mended; listed in `signoff/pending` (crossed_th_stress).
- **Short release-to-latch window at ss with low resistance.** The latch delay is an RC of the preamp's resistor type, while the release comes through the NAND3 whose pull-downs are slow at ss. At ss with low resistance the window falls to 0.13 ns, against 0.27 ns to 0.46 ns at the specification's corners. The preamp's own time constant falls with the same resistor, and the nominal trim step there moved by only +3 % (PMOS) and +5 % (NMOS) from its 27 C value, so the slice still decides correctly. A converter record at this crossing was not run.
- **Held error at ss with low capacitance** spans -1.2 mV to -19 mV over the input range, like ff_hot (-3.1 mV to -22.5 mV), where the sine's errors stay within 1 LSB.
