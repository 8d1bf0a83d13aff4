# NELTA

NELTA is a 5-bit, 200 MS/s flash ADC hard macro on SKY130 with per-comparator offset trim. It digitizes the return pulse of a LiDAR time-of-flight receiver. The input is single-ended from 0.4 V to 1.2 V (1 LSB = 25 mV), the macro runs from 1.71 V to 1.89 V and from -40 C to 85 C, and the clock and the two ladder references come from outside.

```
             CLK ──► clkgen ──► PHI_B, PHI_T, PHI_R, PHI_RB, PHI_L, PHI_LB
                                      │
 VIN ─(50 Ω)─► T/H ── H ──┬──► slice_p x16 (taps 1..16)  ─┐  T[31:1]   encoder      D[4:0]
                          └──► slice_n x15 (taps 17..31) ─┴──────────► majority ──► Gray ──► reg ──► binary ──►
 VREFP ── ladder (32 x res_high_po) ── VREFN        ▲ taps            ▲ TRIM[123:0] (fuses)          ▲ CLK, RST_N
          bias (constant-gm, start-up) ── VBN, VBP ─┘
          trimref (replica preamps) ── TRP, TRM to the trim fingers
```

The sampler is a bootstrapped NMOS switch with bottom-plate sampling onto 0.8 pF. Each of the 31 slices has a resistor-loaded preamplifier, a StrongARM latch with a signed 4-bit trim on its internal nodes and an SR latch. Slices 1 to 16 have PMOS input pairs and slices 17 to 31 NMOS ones, so that every input pair keeps its tail in saturation when slow and cold. The encoder corrects single bubbles by three-input majority, registers the Gray code and converts it to binary after the register.

## Results

Both comparator slices are drawn (`layout/nelta_slices.tcl`, `make layout`) and every transistor bench simulates their extraction. The drawn-slice figures below are from the CI sign-off run of commit 53f8aaf on a clean clone with an empty HOME (`signoff run signoff/nelta.toml`, corners tt, ss_cold, ss_hot and ff_hot). The DNL, INL and SNDR rows of the model give the CI run of commit 88be033 where they name it, the first to run the linearity bench as it stands. The schematic column is the CI run of commit 21065e9, before the layout, the graded trim and the production codes. The model rows run the real-number model on thresholds and parameters that the linearity and params benches measure on the extracted slices.

| Row | Limit | Schematic, worst corner (CI of 21065e9) | Drawn slices, tt | Drawn slices, worst corner | Bench |
|---|---|---|---|---|---|
| Track-and-hold SFDR, 0.8 Vpp at 96.875 MHz | at least 40 dB | 47.2 dB (ff_hot) | 55.4 dB | 52.6 dB (ff_hot) | th |
| Comparator delay from PHI_L rising to Q, 12.5 mV overdrive about taps 16 and 17 at code 0, PHI_B and PHI_T on 100 fF (PMOS-input slices latch on the earlier PHI_LB, and the T/H loads both phases more, so the converter's slices are slower) | at most 1.5 ns | 0.57 ns (ss_cold) | 0.94 ns | 1.30 ns (ss_cold) | comparator |
| Comparator delay, drawn slices alone, from each type's own latch clock to Q, phases from 50 ohm sources with a 0.43 ns preamp window, longer than the clock generator's | at most 1.5 ns | not drawn | 0.93 ns | 1.32 ns (ss_cold) | slice (`signoff/nelta_slice.toml`) |
| Trim span in each direction, nominal die | at least 30 mV | 37.8 mV (ss_hot) | 38.0 mV | 36.3 mV (ss_hot) | trim |
| Trim span on every die, 10 samples (own row) | at least 30 mV | not built | 26.2 mV | 24.9 mV (ss_hot), not met | trim_diagnostics |
| Offset after trim, PMOS-input slice, 3 sigma of 40 samples | within 6 mV | -6.6 mV (ff_hot), no value at ss_cold | -3.0/+4.0 mV | -4.5/+5.1 mV (ss_cold) | trim |
| Offset after trim, NMOS-input slice, 3 sigma of 40 samples | within 6 mV | +6.1 mV (tt), no value at ss_cold | -5.6/+5.0 mV | -6.5/+5.2 mV (ss_cold), not met | trim |
| Preamp tail current fall over the tap, trim range and 3 sigma (own rows) | at most 5 % | not built | 0.36 % and 0.81 % | 0.86 % and 2.49 % (ss_cold) | comparator |
| Bias current 2 us after a 1 us supply ramp | 0.98 to 1.02 | 1.00 | 1.00 | 1.00 | startup |
| Bias loop overshoot after a current step (own row) | at most 0.1 | not built | below 2e-7 | below 3e-7 | startup |
| Codes absent from the 128-sample ramp, ramp samples off the ideal quantizer (0.25 LSB tolerance) | 0 and 0 | 0 and 0 (tt) | 0 and 0 | | ramp |
| Sine samples off the ideal quantizer (0.25 LSB tolerance), codes absent from the sine | 0 and 0 | 0 and 0 (tt) | 0 and 0 | | sine |
| Largest code error, 128-sample sine | at most 1 LSB | 1 LSB (all) | 1 LSB | 1 LSB (every corner) | sine |
| Analog power, ladder included | at most 16 mW | 6.97 mW (tt) | 12.4 mW | | sine |
| Trim-wiring run (own row) | 0 slices | not built | 0 | | wiring |
| DNL after trim, code density, model, 6 samples a corner | within 0.5 LSB | not built | 0.63 LSB (CI of 88be033) | 0.95 LSB (ff_hot), over 0.5 LSB on 9 of 24 runs, not met (CI of 88be033) | linearity |
| INL after trim, end-point, model, 6 samples a corner | within 0.5 LSB | not built | 0.501 LSB (CI of 88be033) | 0.81 LSB (ff_hot), over 0.5 LSB on 6 of 24 runs, not met (CI of 88be033) | linearity |
| SNDR at 96.92 MHz, model, 6 samples a corner | at least 26.5 dB | not built | 30.8 dB (CI of 53f8aaf) | 29.46 dB (ff_hot, CI of 88be033) | linearity |
| SNDR at 20.36 MHz, model (stretch) | at least 28.5 dB | not built | 30.8 dB (CI of 53f8aaf) | 29.9 dB (ff_hot, CI of 53f8aaf), met in the CI of 88be033 | linearity |
| Model against transistors, SNDR of the 128-sample sine | within 1.5 dB | not built | 0.05 dB | 0.55 dB (ff_hot) | sine |
| T/H pole in track (own row) | at least 0.33 GHz | not built | 1.52 GHz | 1.24 GHz (ss_hot) | params |
| Held gain error (own row) | -3.9 % to -0.8 % | not built | -1.79 % | -1.87 % (ff_hot) | params |
| Encoder late-slice check (own row) | 0 misses | 0 | 0 (logic) | | encoder_late |
| Encoder output bits unknown after reset | 0 | not built | 0 (logic) | | encoder |
| Encoder bubble bench around the model, failures | 0 | not built | 0 (logic) | | encoder |
| Encoder setup and hold slack at 200 MHz, slow and fast Liberty | at least 0 ns | not built | 0.109 ns and 0.263 ns | | flow |
| Encoder routing DRC and antenna violations | 0 | not built | 0 | | flow |
| Encoder power at tt_025C_1v80 | at most 16 mW | not built | 0.213 mW | | flow |
| Total power, analog and encoder (goal) | at most 16 mW | not built | 12.58 mW | | sine, flow |

A sample counts as a match for either of two neighbouring codes when it lies within 0.25 LSB (6.25 mV) of the threshold between them. A sine with 0 samples off can thus have thresholds up to 0.25 LSB from their ideal values; the stepped ramp places its samples 0.26 to 0.74 LSB into each code, outside that band, so 0 samples off the ramp puts every threshold, as its samples saw it, within 0.26 LSB of its ideal value. The comparator bench times all four cases from PHI_L rising to Q at half supply, although the PMOS-input slices latch on PHI_LB falling, which comes first (1.13 ns against 1.15 ns after CLK at tt, clkgen bench), and it loads PHI_B and PHI_T with 100 fF, less than the T/H presents (the clkgen bench puts 250 fF and 200 fF there for the T/H and its wire), so its preamps are released earlier and have longer to settle. Both make its figures read low for the slices in the converter, and no run of the project times the slices inside the converter.

Slice 16 is now a PMOS-input slice, since its tap sits at 0.791 V, below the 0.8 V under which the specification puts PMOS-input pairs, and the comparator and trim benches take their taps from the nominal ladder at the corner (taps 16 and 17, the worst headroom of each type). The NMOS-input slice's offset after trim misses its row at ss_cold by 0.47 mV, and the trim span on 2 to 3 of 10 dies falls below 30 mV at every corner, because the replica preamps spread each die's step by 13 % (PMOS-input) to 20 % (NMOS-input) sigma. The regeneration time constant, a stretch row, is 184 ps at ss_cold against 50 ps, and the code-0 drift and the trim step at ss_cold and ff_hot miss the offset budget's stretch rows. The encoder is placed and routed by the stock OpenROAD flow and meets its timing, violation and power rows, and its reset test leaves no output bit unknown. For the model rows the linearity bench measures each die's thresholds on the extracted slices and runs the real-number model (`model/`) on them, and the encoder bench runs around the model. All four planted faults are built and run in CI: a trim sign and a sampling capacitor in the circuits, a majority term in the encoder and a ring contact in the slice layout. Every open item, with its reason, is in `signoff/pending`, and CI prints that list.

The sines at the other corners stay within 1 LSB (2 samples off the ideal quantizer with its 0.25 LSB tolerance and one code absent at ff_hot, none at ss_cold and ss_hot, SNDR 31.2 dB to 31.8 dB), and the analog power reaches 16.2 mW at ff_hot, where the specification states power at typical only.

The CI run of commit 88be033 exited 0 after 115.5 minutes of wall time on 8 cores and 731 simulation core-minutes, against the house limits of 40 minutes and 220 core-minutes with the model and the 45 minutes and 320 core-minutes aimed at (open item run_budget). A machine of this kind that runs the same benches 1.4 times slower would run past the 120-minute limit of CI. The sign-off of `signoff/nelta.toml` ended in SIGNOFF OPEN with 27 of its 31 rows met. Rows dnl, inl, offset_after_n and trim_range_die stay open, each with its reason in `signoff/pending`, and all 24 linearity runs gave values, so rows sndr and sndr_low were judged and met. The faults check caught all three planted faults of that configuration in 421 s (slice_trim_sign, th_sample_cap and encoder_majority_term), and `signoff/nelta_slice.toml` signed off with its layout fault. On this machine a run among eight in parallel takes two to three times as long as alone (run_budget), and signoff queues the records after the trim runs and the trim-wiring record after the linearity runs (run_order).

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

Each trim code is sign and magnitude. Bit 3 set raises the slice's threshold and bit 3 clear lowers it, in both slice types. Bits 2:0 select one of eight graded magnitudes, 0, 1, 2, 3, 4.5, 6.5, 9.5 and 11.5 units of about 3.6 mV (PMOS-input) and 4.0 mV (NMOS-input) at the input on the drawn slices (tt, mean of 40 samples in the trim bench of the CI run of commit 12aca9d).

## Layout of the repository

| Path | Contents |
|---|---|
| `spice/` | One hand-written subcircuit per block; `nelta_core.spice` is generated by `scripts/make_core.py` |
| `layout/` | The Magic script that draws both slices and their 31-slice array, and the script that renders the layout PNGs in `doc/` (`make layout-png`) |
| `rtl/` | The encoder in SystemVerilog |
| `flow/` | The stock OpenROAD flow's configuration, SDC and timing and power scripts for the encoder (`make encoder-flow`, driven by `scripts/encoder_flow.py`) |
| `model/` | The real-number model of the converter in SystemVerilog, around the encoder RTL, run in Icarus by `nelta/model.py`; its parameters come from `nelta/params.py` and its thresholds from the linearity bench, `nelta/die.py` |
| `benches/` | ngspice decks of every bench, the encoder's late-slice check, reset test, bubble bench and replay testbench; `th_load.inc` is generated from the slice netlists by `scripts/make_th_load.py` |
| `nelta/` | Measurement code and drivers of the command benches (production search, converter records, trim wiring, spectra, code matching, stimulus phase, the linearity bench, the model's parameters, code density, model runs, the datasheet's data), with tests in `tests/` and the planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `doc/` | Design review, design notes and datasheet; the datasheet's plots and its table of rows are generated from a CI run's outputs by `scripts/datasheet_plots.py` and `scripts/datasheet_rows.py` (`make datasheet`) |

## Tools

The project needs ngspice 45, Icarus Verilog 13, Magic, Netgen, KLayout (with its Python module for the PNGs), OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME` (platform sky130hd), Python 3 with NumPy and Matplotlib, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every row of the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list in `signoff/pending`.

## Use

On a fresh machine of this kind, two commands do all the set-up that they need:

- `make convert` draws both slices into `build/layout/` (every bench simulates their extraction), finds the production trim codes and converts the 128-sample 96.875 MHz sine on transistors at the typical corner, and prints the figures, the SNDR among them.
- `make test` runs the tests of the measurement code and the netlist generator (this is the command that CI runs).

`make layout` draws the slices alone.

`make bench-NAME CORNER=ss_cold` runs one bench at one corner (NAME is one of th, comparator, clkgen, trim, trim_diagnostics, startup, ladder, ramp, sine), `make wiring` runs the trim-wiring run, `make encoder-checks` and `make encoder-flow` run the encoder's reset test and bubble bench and its place-and-route, `make linearity-sweep CORNER=tt` runs all 40 mismatch samples of a corner through the linearity bench and the model (200 to 300 core-minutes, not part of CI), `make datasheet OUT=... RUN=...` makes the datasheet's plots and table of rows from a CI run's outputs, and `make signoff` runs the whole sign-off. CI (`.ci/run`) runs the tests, builds the layout and then runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending`, each bench's run time, the simulation core-minutes and the wall time.
