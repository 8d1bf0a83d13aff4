# NELTA datasheet

NELTA is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 with per-comparator offset trim. The input is single-ended from 0.4 V to 1.2 V (1 LSB = 25 mV), the supply is 1.71 V to 1.89 V and the junction temperature -40 C to 85 C. Every figure below is from transistor schematics with estimated wire loads (no layout is drawn yet), and names the run that made it. "CI" is `signoff run signoff/nelta.toml` as `.ci/run` runs it, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C).

## Operation

CLK samples the input on its rising edge. In the clkgen bench of the CI run of commit 2358313, PHI_B falls 0.079 ns after the CLK crossing at tt (0.075 ns to 0.100 ns over the corners) and PHI_T 0.162 ns after it (0.144 ns to 0.201 ns); in a core run at tt the bootstrapped switch's gate was below VIN plus 0.5 V about 0.2 ns after the crossing. The NMOS-input preamps are released at 0.129 ns and the PMOS-input ones at 0.168 ns, and the latch clock rises at 0.858 ns (0.761 ns at ff_hot to 1.064 ns at ss_hot). The SR latches hold the thermometer code until the next decision. The encoder registers the Gray code on the next rising CLK edge, so D[4:0] carries a sample one cycle after it was taken.

The ladder's string spans 0.977 of VREFP minus VREFN between two short end segments, so each tap equals the held value of an input at its ideal threshold. The track-and-hold's held value is about 2.3 % short of its input in gain, and the ladder takes this up.

## Trim

| Item | Value |
|---|---|
| Code | sign and magnitude, TRIM[4k-1:4k-4] for slice k |
| Sign | bit 3 set raises the threshold, in both slice types |
| Magnitude | bits 2:0, binary, 0 to 7 steps |
| Step, input-referred | about 5.9 mV at tt (41.2 mV over seven steps), nominal devices |
| Range, smallest of four spans, nominal devices | 41.2 mV at tt, 37.5 mV at ss_hot (the least), 42.3 mV at ss_cold |
| Offset before trim, mean and sigma of 40 samples at tt | PMOS -4.3 mV and 11.4 mV, NMOS -2.8 mV and 9.2 mV |
| Offset after trim, mean plus and minus 3 sigma, 40 samples | tt: PMOS -5.6/+5.6 mV, NMOS -4.3/+4.7 mV; ss_hot: PMOS -5.6/+5.4 mV, NMOS -4.5/+4.8 mV; ff_hot: PMOS -6.6/+8.5 mV, NMOS -4.5/+5.2 mV; ss_cold: 38 of 40 samples ran, PMOS -6.1/+6.3 mV, NMOS -4.6/+4.8 mV |

The trim figures come from the trim bench in the CI run of commit 8b2ca1e; the statistics were computed from its 40 sample logs at each corner. Codes are found at 27 C and 1.8 V by a binary search on each slice's decision at its ideal tap, which ends by keeping the nearer of the two codes that bracket the tap. They stay fixed at every corner.

## Figures

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| T/H SFDR, 0.8 Vpp at 96.875 MHz, dB | 49.9 | 54.9 | 50.7 | 44.7 | th |
| Held value minus input at 0.4 V / 1.2 V, mV | +10.0 / -8.5 | +12.1 / -3.4 | +14.6 / -2.2 | +0.3 / -19.2 | th |
| Track bandwidth with 50 ohm, GHz | 2.06 | 2.01 | 1.88 | 2.16 | th |
| Comparator delay, 12.5 mV overdrive, worst of four cases, ns | 0.42 | 0.58 | 0.56 | 0.32 | comparator |
| Regeneration time constant, ps | 49.8 | 93.1 | 64.2 | 26.7 | comparator |
| Comparator noise, input-referred, uV rms (estimate from .noise) | 573 | 490 | 629 | 667 | comparator |
| Converter SNDR, 128-sample sine at 96.875 MHz, dB | 30.96 | 31.02 | 30.69 | 29.50 | sine |
| Largest code error, 128-sample sine, LSB | 1 | 1 | 1 | 1 | sine |
| Fitted aperture delay, ps | 46 | 60 | 54 | 45 | sine |
| Analog power with the ladder, mW | 6.30 | 4.55 | 5.63 | 8.66 | sine |

All figures are from the CI run of commit 8b2ca1e, on schematics. The ladder's taps sit at the held value of their ideal input thresholds, which the ladder bench prints as a shift from the plain taps of +5.0 mV at T1 to -12.6 mV at T31 (`signoff sim` of the ladder bench at tt, same netlists).
