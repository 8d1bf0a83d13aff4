# NELTA datasheet

NELTA is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 with per-comparator offset trim. The input is single-ended from 0.4 V to 1.2 V (1 LSB = 25 mV), the supply is 1.71 V to 1.89 V and the junction temperature -40 C to 85 C. Every figure below is from transistor schematics with estimated wire loads (no layout is drawn yet), and names the run that made it. "CI" is `signoff run signoff/nelta.toml` as `.ci/run` runs it, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C).

## Operation

CLK samples the input on its rising edge: the bottom-plate switch opens about 0.08 ns after the CLK crossing and the bootstrapped top switch about 0.1 ns later. The preamplifiers are released while the top switch still conducts, the StrongARM latches fire about 0.86 ns after the crossing (0.98 ns at ss_cold), and the SR latches hold the thermometer code until the next decision. The encoder registers the Gray code on the next rising CLK edge, so D[4:0] carries a sample one cycle after it was taken.

The ladder's string spans 0.977 of VREFP minus VREFN between two short end segments, so each tap equals the held value of an input at its ideal threshold. The track-and-hold's held value is about 2.3 % short of its input in gain, and the ladder takes this up.

## Trim

| Item | Value |
|---|---|
| Code | sign and magnitude, TRIM[4k-1:4k-4] for slice k |
| Sign | bit 3 set raises the threshold, in both slice types |
| Magnitude | bits 2:0, binary, 0 to 7 steps |
| Step | TRIM_STEP |
| Range, smallest of four spans, nominal devices | TRIM_RANGE |
| Offset before trim, 3 sigma of 40 samples | OFFSET_BEFORE |
| Offset after trim, 3 sigma of 40 samples | OFFSET_AFTER |

Codes are found at 27 C and 1.8 V by a binary search on each slice's decision at its ideal tap, which ends by keeping the nearer of the two codes that bracket the tap. They stay fixed at every corner.

## Figures

FIGURES_TABLE
