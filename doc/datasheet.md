# NELTA datasheet

NELTA is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 with per-comparator offset trim. The input is single-ended from 0.4 V to 1.2 V (1 LSB = 25 mV), the supply is 1.71 V to 1.89 V and the junction temperature -40 C to 85 C. Both comparator slices are drawn, and every figure below comes from their extraction unless it says otherwise. Each figure names its run. "CI of 53f8aaf" is `signoff run signoff/nelta.toml` as `.ci/run` runs it on a clean clone of that commit with an empty HOME, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C). The trim figures are from its 40 sample logs of the trim bench and 10 of the trim diagnostics bench at each corner.

## Operation

CLK samples the input on its rising edge. In the clkgen bench of the CI of 53f8aaf (loaded with the drawn slices' phase rails), PHI_B falls 0.126 ns after the CLK crossing at tt (0.121 ns to 0.160 ns over the corners) and PHI_T 0.162 ns after it. The bottom plate is grounded again when PHI_B returns high, at 0.55 ns at tt. Only then are the preamps released, the PMOS-input ones at 0.77 ns and the NMOS-input ones at 0.84 ns at tt. The latch clocks follow at 1.13 ns (PMOS-input slices) and 1.15 ns (NMOS-input slices) at tt, which leaves the preamps 0.36 ns and 0.31 ns to settle (0.23 ns and 0.18 ns at ss_cold, 0.45 ns and 0.38 ns at ss_hot). The SR latches hold the thermometer code until the next decision. The encoder registers the Gray code on the next rising CLK edge, so D[4:0] carries a sample one cycle after it was taken.

Slices 1 to 16 have PMOS-input preamps and slices 17 to 31 NMOS-input ones, so every tap below 0.8 V has a PMOS-input pair. With H swept 90 mV either side of the tap, which covers the trim range and 3 sigma of offset before trim, the preamp tail current falls by at most 0.86 % on the PMOS-input slice at tap 16 and 2.49 % on the NMOS-input slice at tap 17, both at ss_cold (comparator bench, rows cmp_tail_fall_p and cmp_tail_fall_n, at most 5 %).

The ladder is 32 segments of 25 ohm, the first one 0.8 of a segment long, with a short end segment at VREFP, and draws about 1 mA from the references. The first and the end segment set the string's span and offset so that each tap sits where the converter's slices, at their production codes, decide for an input at the ideal threshold at tt. The taps sit 4.4 mV (T1) to 13.6 mV (T31) below the ideal thresholds (ladder bench, CI of 53f8aaf). This takes up the held value's error at the latch edge and an offset that the PMOS-input slices show in the core, whose cause is still open (design notes).

## Bias and start-up

Two constant-gm loops set VBN and VBP. From the zero-current state the bias current reaches 98 % of its settled value in the times below, and 2 us after a 1 us supply ramp it is within 1 % of its operating-point value at every corner (startup bench, CI of 53f8aaf). A step of a tenth of the unit current into either loop moves its output current by 4 % to 11 % over the corners with no overshoot (row bias_ringing, at most 0.1, reads below 3e-7).

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Start-up from the zero-current state, us | 0.19 | 0.68 | 0.24 | 0.12 |
| VBN / VBP, V | 0.704 / 0.727 | 0.740 / 0.539 | 0.692 / 0.728 | 0.682 / 0.896 |
| Unit current, NMOS / PMOS loop, uA | 9.73 / 9.66 | 6.62 / 5.93 | 9.39 / 8.52 | 13.8 / 14.7 |

Every converter and search run starts from the settled bias of its corner, taken from a deck of the bias, the trim reference and the ladder with nominal devices, and fails when VBN, VBP or a trim reference has not reached it. The PMOS-input trim references then still settle for about 100 ns, because the slices' kicks recharge the finger gates, so the first samples of a record see a PMOS-input trim step up to about 10 % large at ss_cold (design notes, open item trimref_settling).

## Trim

| Item | Value |
|---|---|
| Code | sign and magnitude, TRIM[4k-1:4k-4] for slice k |
| Sign | bit 3 set raises the threshold, in both slice types |
| Magnitude | bits 2:0, graded: 0, 1, 2, 3, 4.5, 6.5, 9.5 and 11.5 units |
| Unit, input-referred, nominal die at tt | 3.51 mV (PMOS-input), 3.85 mV (NMOS-input) |
| Unit spread over dies, sigma over mean, 10 samples at tt | 12.9 % (PMOS-input), 20.4 % (NMOS-input), set by the replica preamps |
| Range, smallest of four spans, nominal die | 38.0 mV at tt, 40.4 mV at ss_cold, 36.3 mV at ss_hot, 36.4 mV at ff_hot |
| Range on a die, smallest of 10 samples | 26.2 mV at tt, 26.4 mV at ss_cold, 24.9 mV at ss_hot, 25.9 mV at ff_hot (2 to 3 samples below 30 mV at every corner, row trim_range_die, not met) |
| Step at the corner over its value at 27 C and 1.8 V, PMOS / NMOS, nominal die | 1.000 / 0.997 at tt, 1.088 / 1.083 at ss_cold, 0.968 / 0.972 at ss_hot, 0.947 / 0.967 at ff_hot |
| Offset before trim, mean and sigma of 40 samples at tt | PMOS +3.3 mV and 7.9 mV, NMOS -1.0 mV and 12.1 mV |
| Offset after trim, mean minus and plus 3 sigma, 40 samples | tt: PMOS -3.0/+4.0 mV, NMOS -5.6/+5.0 mV; ss_cold: PMOS -4.5/+5.1 mV, NMOS -6.5/+5.2 mV (not met); ss_hot: PMOS -3.2/+4.2 mV, NMOS -5.9/+5.6 mV; ff_hot: PMOS -3.4/+4.3 mV, NMOS -5.3/+5.2 mV |
| Code-0 drift from 27 C and 1.8 V to the corner, 3 sigma about the mean of 10 samples | within 0.3 mV at tt; ss_cold PMOS -2.6/+2.9 mV, NMOS -3.0/+3.2 mV; ss_hot PMOS -0.9/+1.3 mV, NMOS -2.0/+2.2 mV; ff_hot PMOS -2.4/+3.5 mV, NMOS -2.0/+1.7 mV |

Codes are found at 27 C and 1.8 V by a binary search on each slice's decision at the tap voltage that the nominal ladder gives it, which ends by keeping the nearer of the two codes that bracket the tap, and no code outside -7 to +7 is applied. They stay fixed at every corner. The trim benches search the PMOS-input slice on tap 16 and the NMOS-input slice on tap 17, the taps with the least headroom for their types, and take both taps from the nominal ladder at 27 C and 1.8 V and at the corner. Every sample ran to its end at every corner. The statistics were computed from the sample logs of each corner.

![Threshold move against trim code, nominal die, every corner](trim_transfer.png)

![Offsets before and after trim, 40 samples a corner](offset_histogram.png)

The plots are made by `scripts/datasheet_plots.py` from the run folders of the CI run named above (`make datasheet`); the trim transfer comes from the nominal trim runs, which step each slice through every code.

## Encoder

The encoder is synthesised and routed on sky130_fd_sc_hd by the stock OpenROAD flow (`make encoder-flow`), timed at ss_100C_1v60 and ff_n40C_1v95 with a 5 % derate. Its SDC puts the thermometer inputs 2.7 ns late and 0.4 ns early against the clock and leaves D 1.0 ns of the cycle. The port buffers are buf_2 cells and the four-high OR and NOR stacks are kept out of synthesis, since the stock delay cells on the ports and those stacks took the slow corner past its setup limit.

| Figure | Value | Row |
|---|---|---|
| Setup slack at 200 MHz, slow and fast corners | 0.109 ns | encoder_setup_slack, at least 0 |
| Hold slack | 0.263 ns | encoder_hold_slack, at least 0 |
| Routing DRC and antenna violations | 0 | encoder_violations, 0 |
| Power at tt_025C_1v80, 200 MHz, default activity | 0.213 mW | power_encoder |
| Output bits unknown after reset (Icarus) | 0 | encoder_reset, 0 |
| Bubble bench around the model: every code up and down, one-cycle latency, 118 single bubbles one and two slices from the boundary in both orders | 0 failures | encoder_bench, 0 |

Both corners read the flow's one nominal RC extraction, so the setup slack has no allowance for worst-case wiring. The bubble bench (`benches/encoder_bubble_tb.sv`) forces each bubble onto the model's thermometer word and checks the code against its own majority rule. A bubble next to the boundary moves the code by one toward it, and one two slices away leaves the code as it is. The routed block is shown in `encoder_layout.png` (`make encoder-png`). The figures are from the CI of 53f8aaf.

## Model and linearity

The real-number model (`model/nelta_model.sv`) follows the converter from VIN to D. The T/H is one pole at its measured bandwidth with its held gain and offset, each of the 31 comparators decides at its measured threshold with Gaussian noise of the measured rms, a decision takes tau ln(swing / overdrive) after the latch edge and a comparator that is not ready by the next rising edge keeps its previous output, and the encoder is the RTL itself. It runs in Icarus from fixed seeds.

The linearity bench (`nelta/die.py`) runs once at each corner for each of six mismatch samples. It finds the production codes of the die's 31 slices at 27 C and 1.8 V in one deck, one transient a decision from the settled operating point, as the converter's production search does. It then measures their thresholds at the corner from six clock cycles of one running transient with the codes held, to 0.5 mV, after a first cycle an LSB above every held input that sets every SR latch. The model's other parameters are measured on the same netlists by `nelta/params.py`, which the params bench also runs alone at each corner. The model then converts 4096-sample full-scale sines of 1985 cycles (96.92 MHz) and 417 cycles (20.36 MHz). DNL and INL come from code density, end-point, and each run reports the worse of the two records.

| Figure (linearity bench, 6 samples a corner) | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Largest DNL, worst sample, LSB | 0.63 | 0.55 | 0.62 | 0.95 | 0.5 |
| Largest end-point INL, worst sample, LSB | 0.501 | 0.38\* | 0.33\* | 0.81 | 0.5 |
| SNDR at 96.92 MHz, lowest sample, dB | 30.84\* | 31.38\* | 31.20\* | 29.46 | at least 26.5 |
| SNDR at 20.36 MHz, lowest sample, dB (stretch) | 30.79\* | 31.39\* | 31.23\* | 29.88\* | at least 28.5 |

The figures are from the CI of 88be033, in which all 24 runs gave values, except those marked \*, which are from the CI of 53f8aaf. That run measured the thresholds without the first cycle that sets the SR latches and gave five samples at ss_cold. The CI of 88be033 read DNL over 0.5 LSB on 9 of its 24 runs and INL on 6, so rows dnl and inl are not met. Its worst DNL is 0.95 LSB (ff_hot sample 4) and its worst INL 0.81 LSB (ff_hot sample 5). Its worst INL at ss_cold and ss_hot, its SNDR at 96.92 MHz at the other corners and its SNDR at 20.36 MHz were not kept from that run. It met rows sndr and sndr_low on every run, with the lowest SNDR at 96.92 MHz at 29.46 dB (ff_hot sample 3).

| Model parameter (params bench, nominal die) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| T/H pole in track, GHz (row th_pole, at least 0.33) | 1.52 | 1.45 | 1.24 | 1.59 |
| Held gain error, % (row th_held_gain, -3.9 to -0.8) | -1.79 | -1.72 | -1.75 | -1.87 |
| Held offset at 0 V, mV | 3.75 | 3.45 | 7.01 | -6.23 |
| Comparator noise, noisier slice type, uV rms | 433 | 358 | 462 | 533 |
| Decision time constant of the model, ps | 54.4 | 173 | 74 | 35 |
| Latch edge after CLK, ns | 1.15 | 1.29 | 1.42 | 1.02 |

The sine bench runs the model on its own 128-sample record, with the thresholds of the nominal slices at their production codes measured at the same corner in the same run (row model_agreement, within 1.5 dB).

| 128-sample sine at 96.875 MHz | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| SNDR, transistors, dB | 31.52 | 31.76 | 31.67 | 31.24 |
| SNDR, model, dB | 31.56 | 31.82 | 31.80 | 30.69 |
| Difference, dB | 0.05 | 0.06 | 0.13 | 0.55 |

The other figures of this section and both plots are from the CI of 53f8aaf.

![DNL and INL of the model at tt, six samples](dnl_inl.png)

![Output spectrum of the model at tt, sample 1, 1985 cycles in 4096 samples](spectrum.png)

The thresholds come from the first clock cycles after an operating point, while the trim references still settle (design notes, Model). On tt sample 4, in a `signoff sim` run of the bench before the first cycle was added (design notes, Model), slices 10 and 15 at trim code -6 read 14.2 mV below their taps there and set that die's largest DNL and INL. The slices that set the 0.95 LSB at ff_hot were not kept from the CI of 88be033.

## Figures

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| T/H SFDR, 0.8 Vpp at 96.875 MHz, dB | 55.4 | 53.3 | 54.6 | 52.6 | th |
| Held value minus input at 0.4 V / 1.2 V, mV | -2.8 / -16.2 | -3.3 / -13.9 | +0.4 / -11.7 | -12.7 / -27.4 | th |
| Track bandwidth with 50 ohm, GHz | 1.75 | 1.55 | 1.32 | 1.84 | th |
| Comparator delay from PHI_L rising to Q, 12.5 mV overdrive about taps 16 and 17 at code 0, PHI_B and PHI_T on 100 fF, worst of four cases, ns (the converter's slices are slower; see below) | 0.94 | 1.30 | 1.22 | 0.74 | comparator |
| Comparator delay, drawn slices alone, from each type's own latch clock to Q, phases from 50 ohm sources with a 0.43 ns preamp window, ns (see below) | 0.93 | 1.32 | 1.18 | 0.71 | slice |
| Regeneration time constant, ps | 105 | 184 | 131 | 62 | comparator |
| Comparator noise with the latch, input-referred, uV rms (estimate) | 432 | 357 | 461 | 536 | comparator |
| Preamp tail current fall over the tap plus and minus 90 mV, PMOS / NMOS, % | 0.36 / 0.81 | 0.86 / 2.49 | 0.60 / 2.17 | 0.44 / 0.82 | comparator |
| Clock generator power, mW | 2.83 | 2.52 | 2.56 | 3.22 | clkgen |
| 128-sample sine: samples off the ideal quantizer (0.25 LSB tolerance) / largest error, LSB | 0 / 1 | 0 / 1 | 0 / 1 | 2 / 1 | sine |
| 128-sample sine: SNDR, dB / fitted aperture, ps | 31.5 / 66 | 31.8 / 72 | 31.7 / 72 | 31.2 / 45 | sine |
| Analog power with the ladder, sine record, mW | 12.4 | 9.5 | 11.0 | 16.2 | sine |

Every figure of this datasheet is from the CI of 53f8aaf unless it names another run. Where compared (th, comparator, clkgen at tt, ladder at tt, startup at ss_cold, the flow, the trim offsets and the four sines) they equal those of the CI of d770ed2, and the 128-sample stepped ramp at tt matched the ideal quantizer at every sample, with the tolerance below, with no code missing. The th bench now takes steps up to 50 ps at trtol=1, which moved SFDR by less than 0.35 dB against fixed 5 ps steps on the netlist before slice 16 became a PMOS-input slice, and loads H with the slices' own front ends, taken from the slice netlists, and with 0.43 pF of wiring for the held line and the drawn slices. The slice figures are from the same CI run's `signoff/nelta_slice.toml`, which signed off both slices (DRC, LVS, extraction and its delay row).

A sample counts as a match for either of two neighbouring codes when it lies within 0.25 LSB (6.25 mV) of the threshold between them, taken at the fitted aperture after its sampling edge; the largest error counts codes without that tolerance. A sine with no sample off can thus have thresholds up to 0.25 LSB from their ideal values. The stepped ramp places its samples 0.26, 0.42, 0.58 and 0.74 of the LSB into each code, outside that band, so no sample off the ramp puts every threshold, as its samples saw it, within 0.26 LSB of its ideal value.

The comparator bench times all four cases from PHI_L rising to Q at half supply, although the PMOS-input slices latch on PHI_LB falling, which comes first (1.13 ns against 1.15 ns after CLK at tt, clkgen bench). It loads PHI_B and PHI_T with 100 fF, less than the T/H presents (the clkgen bench puts 250 fF and 200 fF there for the T/H and its wire), so its preamps are released earlier and have longer to settle. Both make its figures read low for the slices in the converter; no run of the project times the slices inside the converter. The slice bench times each slice type from its own latch clock, with every phase driven through 50 ohm from a source that carries the array's load, and gives the preamps 0.43 ns from reset release to the latch clock, more than the clock generator gives them (0.36 ns and 0.31 ns at tt, 0.23 ns and 0.18 ns at ss_cold, clkgen bench), so its figures also read low for the slices in the converter.

## Planted faults

Each fault is a patch that the sign-off applies to a copy of the project, and each must fail the row named.

| Fault | Slip | Row that must fail |
|---|---|---|
| `slice_trim_sign` | the NMOS-input slice's sign gates wired as in the PMOS-input slice | trim_range |
| `th_sample_cap` | the sampling capacitor drawn 200 um long for 20 um | th_pole |
| `encoder_majority_term` | the bubble correction drops the outer term of its three-input majority | encoder_bench |
| `ring_contact` (`signoff/nelta_slice.toml`) | the guard-ring bulk pads lose their contacts to metal1, so each PMOS n-well floats apart from its bulk net | LVS |

<!-- faults result -->

## Rows

Row cmp_delay is the comparator bench's delay from PHI_L rising to Q with PHI_B and PHI_T on 100 fF, which reads low for the slices in the converter (Figures). Rows ramp_code_errors and sine_code_errors count samples off the ideal quantizer with its 0.25 LSB tolerance (Figures).

Rows dnl, inl, sndr and sndr_low, which a run without a value left unjudged in the table below, were judged in the CI of 88be033, where dnl and inl are not met at 0.95 LSB and 0.81 LSB (ff_hot) and sndr, at 29.46 dB (ff_hot), and sndr_low are met (Model and linearity).

<!-- rows: generated by scripts/datasheet_rows.py -->
Figures of the CI of 53f8aaf. The worst value is the one nearest its limit, or the largest for a printed row.

| Row | Limit | Unit | Worst | Where | At tt | Margin | Source | Status |
|---|---|---|---|---|---|---|---|---|
| th_sfdr | at least 40 | dB | 52.57 | ff_hot | 55.42 | 12.57 | transistors, extracted slices | met |
| cmp_delay | at most 1.5 | ns | 1.301 | ss_cold | 0.523 to 0.94 | 0.199 | transistors, extracted slices | met |
| cmp_tau | at most 50 | ps | 183.9 | ss_cold | 104.6 | -133.9 | transistors, extracted slices | not met (stretch) |
| trim_range | at least 30 | mV | 36.3 | ss_hot | 37.97 | 6.301 | transistors, extracted slices | met |
| offset_after_p | -6 to 6 | mV | 5.087 | ss_cold, 3sigma of 40 samples | -2.984 / 3.989 | 0.9127 | transistors, extracted slices | met |
| offset_after_n | -6 to 6 | mV | -6.474 | ss_cold, 3sigma of 40 samples | -5.601 / 4.946 | -0.4744 | transistors, extracted slices | not met |
| offset_before_p | printed | mV | 29.77 | ss_cold, 3sigma of 40 samples | -20.46 / 27.04 |  | transistors, extracted slices | printed (stretch) |
| offset_before_n | printed | mV | -39.56 | ss_cold, 3sigma of 40 samples | -37.11 / 35.16 |  | transistors, extracted slices | printed (stretch) |
| bias_startup | 0.98 to 1.02 | ratio | 1 | tt | 1 | 0.02 | transistors, extracted slices | met |
| ramp_missing_codes | at most 0 | codes | 0 | tt | 0 | 0 | transistors, extracted slices | met |
| ramp_code_errors | at most 0 | samples | 0 | tt | 0 | 0 | transistors, extracted slices | met |
| sine_code_errors | at most 0 | samples | 0 | tt | 0 | 0 | transistors, extracted slices | met |
| sine_missing_codes | at most 0 | codes | 0 | tt | 0 | 0 | transistors, extracted slices | met |
| sine_max_error | at most 1 | LSB | 1 | tt | 1 | 0 | transistors, extracted slices | met |
| model_agreement | at most 1.5 | dB | 0.5516 | ff_hot | 0.0472 | 0.9484 | model and transistors, extracted slices | met |
| dnl | at most 0.5 | LSB | no value | | | | model, on thresholds and parameters of extracted slices | not judged, a run failed |
| inl | at most 0.5 | LSB | no value | | | | model, on thresholds and parameters of extracted slices | not judged, a run failed |
| sndr | at least 26.5 | dB | no value | | | | model, on thresholds and parameters of extracted slices | not judged, a run failed |
| sndr_low | at least 28.5 | dB | no value | | | | model, on thresholds and parameters of extracted slices | not judged, a run failed |
| power_analog | at most 16 | mW | 12.37 | tt | 12.37 | 3.632 | transistors, extracted slices | met |
| power_encoder | at most 16 | mW | 0.2134 | tt | 0.2134 | 15.79 | routed encoder | met |
| encoder_bench | at most 0 | failures | 0 | tt | 0 | 0 | logic | met |
| encoder_reset | at most 0 | outputs | 0 | tt | 0 | 0 | logic | met |
| encoder_setup_slack | at least 0 | ns | 0.1093 | tt | 0.1093 | 0.1093 | routed encoder | met |
| encoder_hold_slack | at least 0 | ns | 0.2632 | tt | 0.2632 | 0.2632 | routed encoder | met |
| encoder_violations | at most 0 | violations | 0 | tt | 0 | 0 | routed encoder | met |
| encoder_late_slice | at most 0 | misses | 0 | tt | 0 | 0 | logic | met |
| th_error_low | printed | mV | -12.68 | ff_hot | -2.815 |  | transistors, extracted slices | printed (stretch) |
| th_error_high | printed | mV | -27.42 | ff_hot | -16.15 |  | transistors, extracted slices | printed (stretch) |
| cmp_kick_p | printed | uV | 215.8 | ff_hot | 117.7 |  | transistors, extracted slices | printed (stretch) |
| cmp_kick_n | printed | uV | 120.4 | ss_cold | 82.66 |  | transistors, extracted slices | printed (stretch) |
| bias_ringing | at most 0.1 | ratio | 2.383e-07 | ss_cold | 6.91e-08 / 1.481e-07 | 0.1 | transistors, extracted slices | met |
| cmp_tail_fall_p | at most 5 | % | 0.8641 | ss_cold | 0.3642 | 4.136 | transistors, extracted slices | met |
| cmp_tail_fall_n | at most 5 | % | 2.486 | ss_cold | 0.8107 | 2.514 | transistors, extracted slices | met |
| cmp_tap_drift | at most 1 | mV | 0.8127 | ff_hot | 0.4758 | 0.1873 | transistors, extracted slices | met |
| trim_step_ratio_p | 0.95 to 1.05 | ratio | 1.088 | ss_cold | 0.9999 | -0.0383 | transistors, extracted slices | not met (stretch) |
| trim_step_ratio_n | 0.95 to 1.05 | ratio | 1.083 | ss_cold | 0.997 | -0.033 | transistors, extracted slices | not met (stretch) |
| trim_residual_p | printed | mV | 0.9765 | tt, mean of 10 samples | 0.9765 |  | transistors, extracted slices | printed (stretch) |
| trim_residual_n | printed | mV | -0.8562 | ss_cold, mean of 10 samples | -0.4672 |  | transistors, extracted slices | printed (stretch) |
| trim_drift_p | -2.5 to 2.5 | mV | 3.475 | ff_hot, 3sigma of 10 samples | -0.247 / 0.247 | -0.9748 | transistors, extracted slices | not met (stretch) |
| trim_drift_n | -2.5 to 2.5 | mV | 3.167 | ss_cold, 3sigma of 10 samples | -0.2576 / 0.2264 | -0.6671 | transistors, extracted slices | not met (stretch) |
| trim_step_spread_p | at most 0.0167 | sigma/mean | 0.1296 | ss_cold, sigma/mean of 10 samples | 0.1284 | -0.1129 | transistors, extracted slices | not met (stretch) |
| trim_step_spread_n | at most 0.0167 | sigma/mean | 0.2069 | ss_cold, sigma/mean of 10 samples | 0.2042 | -0.1902 | transistors, extracted slices | not met (stretch) |
| trim_range_die | at least 30 | mV | 24.92 | ss_hot sample 7 | 26.25 to 40.61 | -5.081 | transistors, extracted slices | not met |
| cmp_noise | at most 1000 | uV | 535.9 | ff_hot | 432.1 | 464.1 | transistors, extracted slices | met (stretch) |
| clkgen_latch_clock | printed | ns | 1.421 | ss_hot | 1.148 |  | transistors, extracted slices | printed (stretch) |
| ladder_current | printed | uA | 1121 | ff_hot | 985.6 |  | transistors, extracted slices | printed (stretch) |
| trim_wiring | at most 0 | slices | 0 | tt | 0 | 0 | transistors, extracted slices | met |
| th_pole | at least 0.33 | GHz | 1.236 | ss_hot | 1.519 | 0.906 | transistors, extracted slices | met |
| th_held_gain | -3.9 to -0.8 | % | -1.721 | ss_cold | -1.786 | 0.9214 | transistors, extracted slices | met |
| th_held_offset | printed | mV | 7.009 | ss_hot | 3.75 |  | transistors, extracted slices | printed (stretch) |
| model_noise | printed | uV | 533.2 | ff_hot | 433.3 |  | transistors, extracted slices | printed (stretch) |
| decision_tau | printed | ps | 173.2 | ss_cold | 54.37 |  | transistors, extracted slices | printed (stretch) |
| model_latch_delay | printed | ns | 1.418 | ss_hot | 1.146 |  | transistors, extracted slices | printed (stretch) |
<!-- end of rows -->

## Layout

Each slice is one pitch of 48.4 um; the PMOS-input slice is 191.5 um tall and the NMOS-input slice 179.3 um (`make layout`). The array places 16 PMOS-input slices and then 15 NMOS-input slices side by side, with the supplies, H, the phases, the bias and the trim references on rails that abut. The plots `nelta_slice_p.png`, `nelta_slice_n.png` and `nelta_slice_array.png` in this folder are rendered from the built layout by `layout/render.py` (`make layout-png`).
