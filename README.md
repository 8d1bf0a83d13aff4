# NELTA

NELTA is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 with per-comparator offset trim. It digitizes the return pulse of a LiDAR time-of-flight receiver. The input is single-ended from 0.4 V to 1.2 V (1 LSB = 25 mV), the macro runs from 1.71 V to 1.89 V and from -40 C to 85 C, and the clock and the two ladder references come from outside.

```
             CLK ──► clkgen ──► PHI_B, PHI_T, PHI_R, PHI_RB, PHI_L, PHI_LB
                                      │
 VIN ─(50 Ω)─► T/H ── H ──┬──► slice_p x15 (taps 1..15)  ─┐  T[31:1]   encoder      D[4:0]
                          └──► slice_n x16 (taps 16..31) ─┴──────────► majority ──► Gray ──► reg ──► binary ──►
 VREFP ── ladder (32 x res_high_po) ── VREFN        ▲ taps            ▲ TRIM[123:0] (fuses)          ▲ CLK, RST_N
          bias (constant-gm, start-up) ── VBN, VBP ─┘
          trimref (replica preamps) ── TRP, TRM to the trim fingers
```

The sampler is a bootstrapped NMOS switch with bottom-plate sampling onto 0.8 pF. Each of the 31 slices has a resistor-loaded preamplifier, a StrongARM latch with a signed 4-bit trim on its internal nodes and an SR latch. Slices 1 to 15 have PMOS input pairs and slices 16 to 31 NMOS ones. The encoder corrects single bubbles by three-input majority, registers the Gray code and converts it to binary after the register.

## Results

Every figure is from transistor schematics with estimated wire loads, in the CI sign-off run of commit 21065e9 on a clean clone with an empty HOME (`signoff run signoff/nelta.toml`, corners tt, ss_cold, ss_hot and ff_hot). No layout is drawn yet, so nothing here is extracted.

| Row | Limit | Figure | Corner | Bench |
|---|---|---|---|---|
| Track-and-hold SFDR, 0.8 Vpp at 96.875 MHz | at least 40 dB | 47.2 dB (52.5 dB at best) | ff_hot | th |
| Comparator clock-to-output delay, 12.5 mV overdrive | at most 1.5 ns | 0.57 ns | ss_cold | comparator |
| Trim span in each direction | at least 30 mV | 37.8 mV | ss_hot | trim, nominal devices |
| Offset after trim, PMOS slice, 3 sigma of 40 samples | within 6 mV | not met: -6.6 mV at ff_hot, no value at ss_cold (five samples stop), within 5.0 mV at tt and ss_hot | all | trim |
| Offset after trim, NMOS slice, 3 sigma of 40 samples | within 6 mV | not met: +6.1 mV at tt, ss_hot and ff_hot, no value at ss_cold | all | trim |
| Bias current 2 us after a 1 us supply ramp | 0.98 to 1.02 | 1.00 | all | startup |
| Codes absent from the 128-sample ramp | 0 | 0 | tt | ramp |
| Ramp samples off the ideal quantizer | 0 | 0 | tt | ramp |
| Sine samples off the ideal quantizer | 0 | 0 | tt | sine |
| Codes absent from the 128-sample sine | 0 | 0 | tt | sine |
| Largest code error, 128-sample sine | at most 1 LSB | 1 LSB | all | sine |
| Analog power, ladder included | at most 16 mW | 6.97 mW | tt | sine |
| Encoder late-slice check (own row) | 0 misses | 0 | logic | encoder_late |

The transistor SNDR of the 128-sample sine is 31.72 dB at tt, 31.41 dB at ss_cold, 31.44 dB at ss_hot and 29.83 dB at ff_hot (sine bench, same run). The 128-sample ramp gives every code with no error at all (largest error 0 LSB). Away from tt the held error moves (the th bench reads 11 mV to 13 mV lower at ff_hot than at tt) while the ladder corrects it at tt only, so 2, 4 and 28 sine samples fall one code off the ideal quantizer at ss_cold, ss_hot and ff_hot, within the 1 LSB of the row that covers every corner. The regeneration time constant, a stretch row, is 91 ps at ss_cold against 50 ps. The model rows, the encoder's bench, reset test and flow rows, and the encoder power are not built yet. Every open item, with its reason, is in `signoff/pending`, and CI prints that list.

`.ci/run` on a clean clone of commit 21065e9 with an empty HOME ended SIGNOFF OPEN (everything that failed is on the open list) with exit status 0, after 3169 s of wall time on 8 cores and 297 simulation core-minutes, the sum of every run's time. That is above the 240 core-minutes and 35 minutes that CI must fit, and is listed as open. The longest runs were the sine at ss_cold (2195 s) and the ramp at tt (1963 s), the 164 trim samples took 5360 core-seconds, and the th bench 574 s at most. signoff starts the converter records only after the trim samples, so they set the wall time.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | Analog supply, 1.71 V to 1.89 V |
| VDDD, VSSD | supply | Encoder supply, same voltage as VDDA |
| VIN | analog in | Converter input, 0.4 V to 1.2 V, driven from 50 ohm |
| VREFP, VREFN | analog in | Ladder ends, 1.2 V and 0.4 V, from a reference of 1 ohm or less |
| CLK | in | 200 MHz sample clock, 50 % duty |
| RST_N | in | Encoder reset, active low, synchronous to CLK |
| TRIM[123:0] | in | Static trim codes from fuses, slice k (1 to 31) at TRIM[4k-1:4k-4] |
| D[4:0] | out | Binary output code, valid after the rising CLK edge that follows the sample |

Each trim code is sign and magnitude. Bit 3 set raises the slice's threshold and bit 3 clear lowers it, in both slice types; bits 2:0 select 0 to 7 steps of about 5.8 mV at the input (tt, nominal devices).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block; `nelta_core.spice` is generated by `scripts/make_core.py` |
| `rtl/` | The encoder in SystemVerilog |
| `benches/` | ngspice decks of every bench, and the encoder's late-slice check |
| `nelta/` | Measurement code used by the benches (spectra, code matching, stimulus phase), with tests in `tests/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, design notes and datasheet |

## Tools

The project needs ngspice 45 with d_cosim, Icarus Verilog 13, Python 3 with NumPy, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

## Use

On a fresh machine of this kind, two commands do all the set-up that they need:

- `make convert` converts the 128-sample 96.875 MHz sine on transistors at the typical corner (about 30 minutes of one core) and prints the figures, the SNDR among them, and then the codes.
- `make test` runs the tests of the measurement code and the netlist generator (this is the command that CI runs).

`make bench-NAME CORNER=ss_cold` runs one bench at one corner (NAME is one of th, comparator, clkgen, trim, startup, ladder, ramp, sine), and `make signoff` runs the whole sign-off. CI (`.ci/run`) runs the tests and then `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, each bench's run time, the simulation core-minutes and the wall time.
