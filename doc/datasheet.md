# NELTA datasheet

NELTA is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 with per-comparator offset trim. The input is single-ended from 0.4 V to 1.2 V (1 LSB = 25 mV), the supply is 1.71 V to 1.89 V and the junction temperature -40 C to 85 C. Both comparator slices are drawn, and every figure below comes from their extraction unless it says otherwise. Each figure names its run. "CI of 12aca9d" is `signoff run signoff/nelta.toml` as `.ci/run` runs it on a clean clone of that commit, at the corners tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -40 C), ss_hot (ss, 1.71 V, 85 C) and ff_hot (ff, 1.89 V, 85 C). The trim figures are from its 40 sample logs at each corner. "Before CI" is a `signoff sim` run of the same netlists.

## Operation

CLK samples the input on its rising edge. In the clkgen bench of the CI of 12aca9d (loaded with the drawn slices' phase rails), PHI_B falls 0.126 ns after the CLK crossing at tt (0.121 ns to 0.160 ns over the corners) and PHI_T 0.162 ns after it. The bottom plate is grounded again when PHI_B returns high, at 0.55 ns at tt. Only then are the preamps released, the PMOS-input ones at 0.77 ns and the NMOS-input ones at 0.84 ns at tt. The latch clocks follow at 1.13 ns (PMOS slices) and 1.15 ns (NMOS slices) at tt, which leaves the preamps 0.36 ns and 0.31 ns to settle (0.23 ns and 0.18 ns at ss_cold, 0.45 ns and 0.38 ns at ss_hot). The SR latches hold the thermometer code until the next decision. The encoder registers the Gray code on the next rising CLK edge, so D[4:0] carries a sample one cycle after it was taken.

The ladder is 32 segments of 25 ohm, the first one 0.8 of a segment long, with a short end segment at VREFP, and draws about 1 mA from the references. The first and the end segment set the string's span and offset so that each tap sits where the converter's slices, at their production codes, decide for an input at the ideal threshold at tt. The taps sit 4.4 mV (T1) to 13.6 mV (T31) below the ideal thresholds (ladder bench, CI of 12aca9d). This takes up the held value's error at the latch edge and an offset that the PMOS-input slices show in the core (design notes).

## Trim

| Item | Value |
|---|---|
| Code | sign and magnitude, TRIM[4k-1:4k-4] for slice k |
| Sign | bit 3 set raises the threshold, in both slice types |
| Magnitude | bits 2:0, graded: 0, 1, 2, 3, 4.5, 6.5, 9.5 and 11.5 units |
| Unit, input-referred, mean of 40 samples at tt | 3.61 mV (PMOS-input), 4.01 mV (NMOS-input) |
| Unit spread over dies, sigma over mean, tt | 12.1 % (PMOS-input), 14.1 % (NMOS-input), set by the replica preamps |
| Range, smallest of four spans, nominal devices | 38.2 mV at tt, 40.6 mV at ss_cold, 36.5 mV at ss_hot, 36.8 mV at ff_hot |
| Step at the corner over its value at 27 C and 1.8 V, PMOS / NMOS | 1.002 / 1.001 at tt, 1.093 / 1.083 at ss_cold, 0.969 / 0.967 at ss_hot, 0.948 / 0.966 at ff_hot |
| Offset before trim, mean and sigma of 40 samples at tt | PMOS -3.0 mV and 7.8 mV, NMOS -7.1 mV and 12.0 mV |
| Offset after trim, mean minus and plus 3 sigma, 40 samples | tt: PMOS -3.4/+2.8 mV, NMOS -5.1/+5.7 mV; ss_cold: PMOS -3.8/+4.4 mV, NMOS -5.1/+5.5 mV; ss_hot: PMOS -3.7/+3.2 mV, NMOS -4.8/+5.0 mV; ff_hot: PMOS -4.3/+4.3 mV, NMOS -5.5/+5.9 mV |
| Code-0 drift from 27 C and 1.8 V to the corner, 3 sigma about the mean | within 0.3 mV at tt; ss_cold PMOS -2.2/+2.9 mV, NMOS -2.8/+2.4 mV; ss_hot PMOS -0.9/+1.1 mV, NMOS -1.6/+2.1 mV; ff_hot PMOS -2.4/+3.0 mV, NMOS -1.4/+1.4 mV |

Codes are found at 27 C and 1.8 V by a binary search on each slice's decision at the tap voltage that the nominal ladder gives it, which ends by keeping the nearer of the two codes that bracket the tap, and no code outside -7 to +7 is applied. They stay fixed at every corner. The statistics were computed from the 40 sample logs of each corner, and every sample ran to its end. The trim bench of this run still searched and judged at 0.77264 V and 0.79713 V, the taps of the ladder before its refit, which now puts taps 15 and 16 at 0.7663 V and 0.7910 V, so these offsets are taken about points 6.3 mV and 6.1 mV above the taps (open item).

## Figures

| Figure | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|
| T/H SFDR, 0.8 Vpp at 96.875 MHz, dB | 56.4 | 54.8 | 56.1 | 53.3 | th |
| Held value minus input at 0.4 V / 1.2 V, mV | -2.7 / -16.2 | -3.1 / -13.9 | +0.7 / -11.7 | -12.7 / -27.5 | th |
| Track bandwidth with 50 ohm, GHz | 1.74 | 1.56 | 1.33 | 1.84 | th |
| Comparator delay, 12.5 mV overdrive, worst of four cases, ns | 0.98 | 1.41 | 1.27 | 0.75 | comparator |
| Comparator delay, drawn slices alone, ns | 0.93 | 1.32 | 1.18 | 0.71 | slice |
| Regeneration time constant, ps | 103 | 190 | 131 | 61 | comparator |
| Comparator noise with the latch, input-referred, uV rms (estimate) | 435 | 362 | 464 | 538 | comparator |
| Clock generator power, mW | 2.83 | 2.52 | 2.56 | 3.22 | clkgen |
| 128-sample sine: samples off the ideal quantizer / largest error, LSB | 0 / 1 | 0 / 1 | 2 / 1 | 2 / 1 | sine |
| 128-sample sine: SNDR, dB / fitted aperture, ps | 31.5 / 66 | 31.7 / 72 | 31.6 / 70 | 31.4 / 55 | sine |
| Analog power with the ladder, sine record, mW | 12.3 | 9.5 | 11.0 | 16.2 | sine |

The th, comparator, clkgen, trim and sine figures are from the CI of 12aca9d, whose 128-sample ramp at tt also matched the ideal quantizer at every sample with no code missing. The comparator bench steps H by 12.5 mV about 0.775 V and 0.8 V, while its slices sit at taps 15 and 16 of the ladder, which the refit moved 6.3 mV and 6.1 mV down, so its slow side now has 3.8 mV (PMOS-input) and 3.5 mV (NMOS-input) of overdrive, and its worst delay at ss_cold rose from 1.31 ns to 1.41 ns (open item). The th bench loads H with the slices' own front ends, taken from the slice netlists, and with 0.43 pF of wiring for the held line and the drawn slices. The slice figures are from the same CI run's `signoff/nelta_slice.toml`, which signed off both slices (DRC, LVS, extraction and its delay row).

## Layout

Each slice is one pitch of 48.4 um; the PMOS-input slice is 191.5 um tall and the NMOS-input slice 179.3 um (`make layout`). The array places 15 PMOS-input slices and then 16 NMOS-input slices side by side, with the supplies, H, the phases, the bias and the trim references on rails that abut. The plots `nelta_slice_p.png`, `nelta_slice_n.png` and `nelta_slice_array.png` in this folder are rendered from the built layout by `layout/render.py` (`make layout-png`).
