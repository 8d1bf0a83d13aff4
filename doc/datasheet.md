# NELTA datasheet

NELTA is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 with per-comparator offset trim. The input is single-ended from 0.4 V to 1.2 V (1 LSB = 25 mV), the supply is 1.71 V to 1.89 V and the junction temperature -40 C to 85 C. Every figure below is from transistor schematics with estimated wire loads (no layout is drawn yet), and names the run that made it. "CI" is `signoff run signoff/nelta.toml` as `.ci/run` runs it, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C).

## Operation

CLK samples the input on its rising edge. In the clkgen bench of the CI run of commit 21065e9, PHI_B falls 0.085 ns after the CLK crossing at tt (0.081 ns to 0.106 ns over the corners) and PHI_T 0.163 ns after it (0.144 ns to 0.201 ns). The bottom plate is grounded again when PHI_B returns high, at 0.50 ns at tt. Only then are the preamps released, the PMOS-input ones at 0.67 ns and the NMOS-input ones at 0.71 ns (0.56 ns to 0.93 ns over the corners), so that they never see the swing of H while the bottom plate floats. The latch clocks follow at 1.04 ns (PMOS slices) and 1.08 ns (NMOS slices) at tt, and at 0.94 ns to 1.33 ns over the corners, which leaves every preamp 0.27 ns to 0.46 ns to settle. The SR latches hold the thermometer code until the next decision. The encoder registers the Gray code on the next rising CLK edge, so D[4:0] carries a sample one cycle after it was taken.

The ladder is 32 segments of 25 ohm with two short end segments, and draws about 1 mA from the references. The end segments set the string's span and offset so that each tap equals the held value of an input at its ideal threshold, as the converter sees it at the latch edge. The ladder bench prints this as a shift from the plain taps of +4.8 mV at T1 to -10.6 mV at T31 (`signoff sim` of the ladder bench at tt).

## Trim

| Item | Value |
|---|---|
| Code | sign and magnitude, TRIM[4k-1:4k-4] for slice k |
| Sign | bit 3 set raises the threshold, in both slice types |
| Magnitude | bits 2:0, binary, 0 to 7 steps |
| Step, input-referred | about 5.8 mV at tt (40.7 mV over seven steps), nominal devices |
| Range, smallest of four spans, nominal devices | 40.7 mV at tt, 42.1 mV at ss_cold, 37.8 mV at ss_hot (the least), 38.6 mV at ff_hot |
| Offset before trim, mean and sigma of 40 samples at tt | PMOS -5.4 mV and 9.8 mV, NMOS -2.7 mV and 11.2 mV |
| Offset after trim, mean minus and plus 3 sigma, 40 samples | tt: PMOS -4.9/+5.0 mV, NMOS -4.8/+6.1 mV; ss_hot: PMOS -4.9/+4.9 mV, NMOS -5.5/+6.0 mV; ff_hot: PMOS -6.6/+5.4 mV, NMOS -5.6/+6.1 mV; ss_cold: 35 of 40 samples ran, PMOS -4.3/+5.6 mV, NMOS -6.6/+8.0 mV |

The trim figures come from the trim bench in the CI run of commit 21065e9; the statistics were computed from its 40 sample logs at each corner. Codes are found at 27 C and 1.8 V by a binary search on each slice's decision at its ideal tap, which ends by keeping the nearer of the two codes that bracket the tap. They stay fixed at every corner. At ss_cold five samples end with a search transient that stops at its first time point, so the offset rows have no value there.

## Figures

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| T/H SFDR, 0.8 Vpp at 96.875 MHz, dB | 51.7 | 52.0 | 52.5 | 47.2 | th |
| Held value minus input at 0.4 V / 1.2 V, mV | +7.8 / -10.0 | +3.3 / -10.6 | +9.4 / -6.4 | -3.1 / -22.5 | th |
| Track bandwidth with 50 ohm, GHz | 2.19 | 2.18 | 1.89 | 2.26 | th |
| Comparator delay, 12.5 mV overdrive, worst of four cases, ns | 0.42 | 0.57 | 0.55 | 0.32 | comparator |
| Regeneration time constant, ps | 49.1 | 90.9 | 64.2 | 26.0 | comparator |
| Comparator noise, input-referred, uV rms (estimate from .noise) | 560 | 479 | 616 | 652 | comparator |
| Converter SNDR, 128-sample sine at 96.875 MHz, dB | 31.72 | 31.41 | 31.44 | 29.83 | sine |
| Largest code error, 128-sample sine, LSB | 1 | 1 | 1 | 1 | sine |
| Sine samples off the ideal quantizer | 0 | 2 | 4 | 28 | sine |
| Fitted aperture delay, ps | 52 | 58 | 58 | 57 | sine |
| Analog power with the ladder, mW | 6.97 | 5.15 | 6.22 | 9.45 | sine |
| Clock generator power, mW | 1.24 | 1.10 | 1.13 | 1.42 | clkgen |

All figures are from the CI run of commit 21065e9, on schematics. The code rows are judged at tt only. At the other corners the held error moves (11 mV to 13 mV lower at ff_hot than at tt in the th bench) while the ladder's end segments correct it at tt alone, so some sine samples fall one code off the ideal quantizer there, within the 1 LSB that the largest-error row allows at every corner.
