# NELTA datasheet

NELTA is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 with per-comparator offset trim. The input is single-ended from 0.4 V to 1.2 V (1 LSB = 25 mV), the supply is 1.71 V to 1.89 V and the junction temperature -40 C to 85 C. Both comparator slices are drawn, and every figure below comes from their extraction unless it says otherwise. Each figure names its run. "CI of 875f063" is `signoff run signoff/nelta.toml` as `.ci/run` runs it on a clean clone of that commit, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C); that run had finished its th, comparator, trim, clkgen, startup and ladder runs, but not its converter records, when this sheet was written. The trim figures are from its 40 sample logs at each corner. "Before CI" is a `signoff sim` run of the same netlists.

## Operation

CLK samples the input on its rising edge. In the clkgen bench of the CI of 875f063 (loaded with the drawn slices' phase rails), PHI_B falls 0.126 ns after the CLK crossing at tt (0.121 ns to 0.160 ns over the corners) and PHI_T 0.162 ns after it. The bottom plate is grounded again when PHI_B returns high, at 0.55 ns at tt. Only then are the preamps released, the PMOS-input ones at 0.77 ns and the NMOS-input ones at 0.84 ns at tt. The latch clocks follow at 1.13 ns (PMOS slices) and 1.15 ns (NMOS slices) at tt, which leaves the preamps 0.36 ns and 0.31 ns to settle (0.23 ns and 0.18 ns at ss_cold, 0.45 ns and 0.38 ns at ss_hot). The SR latches hold the thermometer code until the next decision. The encoder registers the Gray code on the next rising CLK edge, so D[4:0] carries a sample one cycle after it was taken.

The ladder is 32 segments of 25 ohm with two short end segments, and draws about 1 mA from the references. The end segments set the string's span and offset so that each tap equals the held value of an input at its ideal threshold, as the converter saw it at the latch edge before the layout. The drawn slices add about 12 fF of wiring each to the held node, which moves the held value at tt by -10.5 mV at 0.4 V and -6.2 mV at 1.2 V (th bench, CI of 875f063, against the CI run of commit 21065e9).

## Trim

| Item | Value |
|---|---|
| Code | sign and magnitude, TRIM[4k-1:4k-4] for slice k |
| Sign | bit 3 set raises the threshold, in both slice types |
| Magnitude | bits 2:0, graded: 0, 1, 2, 3, 4.5, 6.5, 9.5 and 11.5 units |
| Unit, input-referred, mean of 40 samples at tt | 3.39 mV (PMOS-input), 4.04 mV (NMOS-input) |
| Unit spread over dies, sigma over mean, tt | 11.7 % (PMOS-input), 10.6 % (NMOS-input), set by the replica preamps |
| Range, smallest of four spans, nominal devices | 37.8 mV at tt, 40.4 mV at ss_cold, 36.3 mV at ss_hot, 36.4 mV at ff_hot |
| Step at the corner over its value at 27 C and 1.8 V, PMOS / NMOS | 1.000 / 0.999 at tt, 1.093 / 1.079 at ss_cold, 0.971 / 0.965 at ss_hot, 0.950 / 0.967 at ff_hot |
| Offset before trim, mean and sigma of 40 samples at tt | PMOS +2.3 mV and 8.9 mV, NMOS -1.2 mV and 13.6 mV |
| Offset after trim, mean minus and plus 3 sigma, 40 samples | tt: PMOS -4.3/+3.7 mV, NMOS -4.2/+5.6 mV; ss_cold, 39 samples: PMOS -4.8/+5.0 mV, NMOS -4.4/+5.2 mV; ss_hot: PMOS -3.9/+4.1 mV, NMOS -3.7/+5.0 mV; ff_hot: PMOS -3.2/+3.9 mV, NMOS -5.4/+5.2 mV |
| Code-0 drift from 27 C and 1.8 V to the corner, 3 sigma about the mean | within 0.3 mV at tt, PMOS -2.1/+3.0 mV and NMOS -2.0/+1.9 mV at ss_cold, within 2.3 mV at ss_hot, PMOS -2.4/+2.8 mV at ff_hot |

Codes are found at 27 C and 1.8 V by a binary search on each slice's decision at the tap voltage that the nominal ladder gives it, which ends by keeping the nearer of the two codes that bracket the tap, and no code outside -7 to +7 is applied. They stay fixed at every corner. The statistics were computed from the 40 sample logs of each corner. At ss_cold sample 9 finds no threshold at code -7 at the corner, so the offset rows have no value there.

## Figures

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| T/H SFDR, 0.8 Vpp at 96.875 MHz, dB | 56.1 | 54.5 | 55.9 | 52.9 | th |
| Held value minus input at 0.4 V / 1.2 V, mV | -2.7 / -16.2 | -3.2 / -13.9 | +0.6 / -11.7 | -12.7 / -27.5 | th |
| Track bandwidth with 50 ohm, GHz | 1.74 | 1.55 | 1.33 | 1.82 | th |
| Comparator delay, 12.5 mV overdrive, worst of four cases, ns | 0.94 | 1.31 | 1.22 | 0.73 | comparator |
| Comparator delay, drawn slices alone, ns | 0.93 | 1.32 | 1.18 | 0.72 | slice |
| Regeneration time constant, ps | 102 | 175 | 130 | 58 | comparator |
| Comparator noise with the latch, input-referred, uV rms (estimate) | 433 | 360 | 463 | 537 | comparator |
| Clock generator power, mW | 2.83 | 2.52 | 2.56 | 3.22 | clkgen |

The th, comparator and trim figures are from the CI of 875f063, whose ladder bench also ran at every corner (tap shifts +4.7 mV to -10.7 mV, 844 uA to 1111 uA) and whose startup bench settles to 1.00 at every corner. The th bench loads H with the slices' own front ends, taken from the slice netlists, and with 0.43 pF of wiring for the held line and the drawn slices. The slice figures are from `signoff run signoff/nelta_slice.toml` before CI, and the clkgen figures from the CI of 875f063. A 128-sample sine at tt on an earlier cut of the drawn slices (before CI) matched the ideal quantizer at every sample, with no code missing, an SNDR of 31.35 dB, a fitted aperture of 59 ps and 11.2 mW of analog power. The converter records of the CI run give the converter figures at every corner once they end.

## Layout

Each slice is one pitch of 48.4 um; the PMOS-input slice is 191.5 um tall and the NMOS-input slice 179.3 um (`make layout`). The array places 15 PMOS-input slices and then 16 NMOS-input slices side by side, with the supplies, H, the phases, the bias and the trim references on rails that abut. The plots `nelta_slice_p.png`, `nelta_slice_n.png` and `nelta_slice_array.png` in this folder are rendered from the built layout by `layout/render.py` (`make layout-png`).
