Design review
=============

The plan was reviewed twice by reviewers who had no part in it and were given only the
requirements and the plan, its second revision once more together with the first cut, and the
release with both slices drawn once more against its netlists, benches and drivers. The tables
below keep every failing case that they could show,
the fix that went into the design, and the bench, row or test that covers it. A case marked
*not yet covered* has no run that shows it today and stands in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A trim search on the decision at the tap stops on one side of the threshold, so the
       residual has a mean of half a step (2.4 mV) and offset after trim reads 6.56 mV at 3 sigma
       with no drift at all.
     - serious
     - The production search ends by keeping, of the two codes that bracket the tap, the one
       whose threshold lies nearer.
     - trim bench, rows offset_after_p and offset_after_n with 40 samples at every corner; the
       residual at 27 C and 1.8 V is printed for every sample (rows trim_residual_p and
       trim_residual_n give its mean).
   * - A constant-gm trim current follows 1/(mu R^2) while the latch gm follows its clocked
       tail, so the range falls to about 27 mV at ss_cold and drift alone exceeds 6 mV.
     - serious
     - Each trim unit is a pair of fingers matched to the latch input devices, driven from a
       ladder-derived difference, so the step is a device ratio times a reference fraction.
     - trim bench prints the step at the corner over its value at 27 C and 1.8 V
       (step_ratio_p, step_ratio_n); rows trim_range, offset_after_p, offset_after_n.
   * - The latch clock from an inverter chain arrives at about 1.15 ns at ss_cold and the
       SR output near 2.65 ns, after the encoder's assumed input time.
     - serious
     - The latch-clock delay is an RC from the preamp's own resistor and capacitor type; the
       encoder's inputs are constrained 2.7 ns late; Gray to binary is a balanced XOR tree.
     - clkgen bench phase table at four corners; row cmp_delay; rows encoder_setup_slack and
       encoder_hold_slack from the stock flow with that SDC (0.109 ns and 0.263 ns, CI run of
       commit d770ed2).
   * - At track resume the bootstrapped gate rises to about 3.09 V while H still holds
       0.4 V, beyond a thin-oxide device's rating.
     - serious
     - Every thin-oxide device is kept within 1.98 V between any two terminals. The bootstrap
       input device is weak, so the gate rises no faster than H.
     - th bench prints the largest terminal voltage of each T/H device at every corner.
   * - The code-match rule cannot see a one-cycle latency slip on the ramp, and on the sine a
       fitted delay of 5.32 ns hides a late output and 5.16 ns an inverted one.
     - serious
     - Latency is fixed at one cycle and never fitted. The aperture delay is fitted within
       0 ns to 0.5 ns and printed.
     - tests of the code-match measurement: a record delayed by one cycle and an inverted
       record are both reported as errors; rows ramp_code_errors and sine_code_errors.
   * - No transistor run drives a non-zero trim code through the core, so a core that wires
       slice k to the wrong TRIM bits passes every row.
     - serious
     - A typical-corner run of the core with a fixed pattern of codes.
     - wiring bench: the core at tt with a pattern that puts every code from -7 to +7 on
       both slice types, each moved threshold bracketed on its own T line (row trim_wiring);
       tests that swap neighbouring TRIM pins in copies of the core netlist; planted fault
       slice_trim_sign (the NMOS slice's sign gates wired as in
       the PMOS slice) is caught by row trim_range.
   * - The planted faults rerun their rows at every corner, which took CI to 34 to 70 minutes.
     - serious
     - Search benches hold a whole sample in one deck; the budget includes the faults. The
       circuit fault that moves a model figure is aimed at the params bench (row th_pole, four
       runs of about a minute), not at the 24 linearity runs.
     - CI prints its wall time and each bench's run time; faults th_sample_cap (row th_pole)
       and encoder_majority_term (row encoder_bench).
   * - Body effect moves the switch threshold by 0.15 V to 0.17 V over the range at ss_cold,
       and a 0.8 GHz bandwidth attenuates 96.875 MHz by 0.73 %.
     - minor
     - The switch sits in a deep n-well pocket whose body follows the input in track; track
       bandwidth at least 1.5 GHz.
     - th bench (bw_ghz, ron_max_ohm), rows th_sfdr and sine_code_errors.
   * - 62 cycles in 128 samples repeat every 64 samples, so a zero-phase sine misses codes;
       the 1984-cycle model record gives 31.60 dB to 32.53 dB depending on phase.
     - minor
     - The 128-sample sine's phase is chosen so that the record holds every code; model
       records use odd cycle counts.
     - row sine_missing_codes; test that an ideal quantizer gives 31.9 dB within 0.3 dB on the
       1985-cycle record.
   * - A pfet_01v8 pair leaves its tail no headroom at tap 15 at ss_cold.
     - minor
     - pfet_01v8_lvt pair with its n-well tied to the common source.
     - comparator bench prints the tail's Vds at taps 16 (PMOS-input, since slice 16 became
       one) and 17 at every corner, and the tail current's fall over each tap's input span
       (rows cmp_tail_fall_p and cmp_tail_fall_n).
   * - 250 uA through the references' source resistance moves the end taps by 0.23 mV per
       ohm.
     - minor
     - Benches drive VREFP and VREFN through 1 ohm each.
     - ladder bench (tap_error_mv), ramp and sine benches.

Second review
-------------

Each case was run on the shortest simulation that could show it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Gray-to-binary logic ahead of the register rank turns one late slice into a 15 LSB
       error: with the binary code registered, a slice that resolves inside the setup window
       can leave 11111 where 15 or 16 is correct.
     - serious
     - The five Gray bits are registered and the XOR tree follows the register, with the
       same latency. A late slice now moves one registered bit, so the code reads as one of the
       two neighbours.
     - encoder_late_slice bench (row encoder_late_slice): the register rank is forced to every
       mix of the old and new sample for each step up and down. The same bench with the binary
       code registered reports 620 misses.
   * - The ladder divider cannot bias the NMOS slices' trim fingers like the latch inputs
       (1.38 V to 1.56 V against at most 1.2 V), so the step moves by some 30 % with supply.
     - serious
     - The fingers are driven from replica preamps (nelta_trimref) whose inputs sit on two
       adjacent taps, so their common mode and gain follow the real preamps.
     - trim bench, step_ratio_p and step_ratio_n at every corner (rows trim_step_ratio_p and
       trim_step_ratio_n); rows trim_range and offset_after_n. The step still moves by 7 % at
       ss_cold and ff_hot, so the case stays open in ``signoff/pending``.
   * - Releasing 31 preamps after sampling kicks the floating held node by most of an LSB.
     - serious
     - Each preamp is neutralized by half-size devices from each input to the opposite output,
       and the input pairs are small (W=6) so the 31 front ends load H far less than Cs.
     - comparator bench (kick_p_uv, kick_n_uv, rows cmp_kick_p and cmp_kick_n, printed); rows
       ramp_code_errors and sine_code_errors on the whole converter. In the converter the larger
       error came from the preamp common sources settling after sampling, which the input pairs
       were made smaller for (design notes).
   * - Returning the bottom plate to ground leaves the top switch's charge on H, 10 mV to
       17 mV on 1 pF.
     - serious
     - No passive dummy on H cancels a charge that moves with minus VIN (two dummy switches and a
       capacitor from PHI_B were tried and cost 8 dB to 12 dB of SFDR). A small capacitor driven
       after sampling sets the held offset, and the ladder's two end segments take up the held
       gain and offset, so each tap equals the held value of an input at its ideal threshold.
     - th bench, err_low_mv and err_high_mv with the preamp front ends as load (rows
       th_error_low and th_error_high, printed); rows ramp_code_errors and sine_code_errors on
       the whole converter, both met at tt.
   * - The same trim sign bit moves PMOS and NMOS thresholds in opposite directions.
     - minor
     - TRIM bit 3 set raises the threshold in every slice; the sign is wired oppositely in
       the two slice types.
     - trim bench, which applies codes +7 and -7 to both slice types and reports the smallest
       span in either direction, so a reversed sign reads as a negative span (row trim_range).

Third review
------------

The first cut was read netlist by netlist with its CI run and a profile of one converter
record, and the second revision of the plan was read against it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim search judges each slice against the ideal threshold, so the production code
       trims away the ladder's designed shift.
     - serious
     - Search and judge against the tap voltage as the nominal ladder sets it.
     - trim bench (searches and judges against taps 16 and 17 of the nominal ladder); the
       converter benches' production search holds each slice at its own nominal tap; rows
       offset_after_p, offset_after_n, ramp_code_errors and sine_code_errors.
   * - A uniform 5.9 mV step leaves 5.1 mV of rounding at 3 sigma, and no uniform step meets
       both the rounding budget and 30 mV of range at ss_hot.
     - serious
     - Graded magnitudes finer near zero.
     - graded magnitudes of 0 to 11.5 units decoded by two finger pairs gated by bit 2; row
       trim_range at every corner, rows offset_after_p and offset_after_n; the trim bench
       prints each sample's code and step.
   * - Mean and code-0 drift were not budgeted, and drift alone is about 4.9 mV at 3 sigma.
     - serious
     - The budget adds the mean linearly; drift gets its own 2.5 mV target.
     - the trim bench prints each sample's code-0 drift (stretch rows trim_drift_p and
       trim_drift_n, 2.5 mV at 3 sigma); rows offset_after_p and offset_after_n.
   * - The replica preamps' own offset scales every step of a die.
     - serious
     - The replica's share of the step below 5 % at 3 sigma.
     - stretch rows trim_step_spread_p and trim_step_spread_n. Not met: eight-unit replica
       devices bring the spread to 12 % to 14 % sigma (``signoff/pending``, replica_offset).
   * - The slow ramp puts slices 7 to 10 9 mV to 15 mV high and slices 25 to 31 low, an error
       that no slice trim can reach.
     - serious
     - Found with probes of H, the taps and the preamp outputs at the latch edge: the preamps
       were released into the held node's swing while the bottom plate floated, and the
       ladder's slowest mode had not settled at the latch. The preamps are now released once
       PHI_B has returned high, the latch clock follows, and the ladder segments are 25 ohm.
       With the drawn slices the thresholds sat 2 mV to 10 mV high again, most of it in the
       PMOS-input preamps' outputs at the latch edge, and the ladder's first and top
       segments were refitted to the thresholds that probes of the core gave (design notes).
     - rows ramp_code_errors and ramp_missing_codes at tt.
   * - A converter record costs 26 to 28 core-minutes and CI 270 core-minutes.
     - serious
     - A record at most 15 core-minutes, found by profiling one cycle.
     - CI prints its simulation core-minutes and wall time. Not met: the encoder now runs in
       Icarus after the transient, which takes the XSPICE devices out, and the records run
       at trtol=3 with device bypass, which gave the same codes as trtol=1 on the ramp and
       the sine at tt (the default of 7 moved 3 to 7 sine codes), but a record on the drawn
       slices still takes about 35 core-minutes; a cycle holds about 246 accepted points at
       trtol=1, 130 of them in the 1.5 ns after the rising edge, and device evaluation takes
       most of the time (design notes; ``signoff/pending``, run_budget).
   * - The th bench with 31 whole slices as load would run past 30 minutes.
     - serious
     - The th bench loads H with the slices' front ends only.
     - row th_sfdr at every corner, with the bench's run time printed by CI.
   * - The th bench copies the front ends device by device, so a resize never reaches it.
     - minor
     - Derive the load from the slice netlists.
     - ``scripts/make_th_load.py`` writes the th bench's load from the slice netlists, and
       ``make test`` fails when the committed copy differs; row th_sfdr.
   * - A production search that runs off the top applies code 8.
     - minor
     - No search applies a code outside -7 to +7.
     - the trim bench and the converter benches' search hold every applied code within -7
       to +7 (a slice still high at +7 keeps +7).
   * - Centring the sine's phase over every corner's fitted delay leaves gaps wider than a
       narrowed code.
     - minor
     - The phase is set for the delay that the tt record fits.
     - row sine_missing_codes at tt; the stimulus picks the phase with the deepest shallowest
       code over the fitted delay plus and minus 10 ps (tests of the stimulus).
   * - The comparator noise estimate integrates the preamp only.
     - minor
     - Include the latch's input pair through the preamp gain.
     - comparator bench: one slice of each type held in its integrating state, the X
       currents' noise referred to the latch input and through the preamp gain (stretch row
       cmp_noise).
   * - The converter's operating point takes 3256 Newton iterations and leaves the SR latches
       at mid-supply.
     - minor
     - Nodesets for the bias, phases, trim references and latches.
     - converter benches; 735 iterations in a 60 ns profile of the tt sine.

Fourth review
-------------

The release with both slices drawn was read netlist by netlist and bench by bench, and its CI
was run again on a clean clone on another machine of the same kind.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The trim and comparator benches hold the taps of the ladder before its refit, so the
       offsets after trim are taken about points 6 mV above the taps and cmp_delay's slow side
       has 3.5 mV to 3.8 mV of overdrive.
     - serious
     - Both benches take their taps from the nominal ladder at the corner.
     - the trim benches read taps 16 and 17 from a deck of the nominal bias, trim reference
       and ladder at the corner and fail when a slice's own tap strays from them; the
       comparator bench sets its held inputs from its nominal ladder's operating point (row
       cmp_tap_drift); rows offset_after_p, offset_after_n and cmp_delay at every corner.
   * - The trim search quits on its sixth widening even when that window held the
       threshold, and a transient that stops early is read as a low decision.
     - serious
     - Test the widening limit only when searching again; a decision counts only when its
       transient reached its end.
     - the shared slice search in ``nelta/search.py`` and its tests; trim benches at every
       corner with every sample run to its end.
   * - trim_range is judged on the nominal die only, while the replica spreads each die's
       step by 12 % to 14 % sigma.
     - serious
     - A project row on the range over the mismatch samples, every sample holding.
     - row trim_range_die of the trim diagnostics bench (10 samples at every corner).
   * - Codes +7, -7, +3 and -3 all have bits 1 and 0 set, so a core that swaps TRIM bits 0
       and 1 passes the trim-wiring run.
     - serious
     - A pattern in which swapped neighbouring bits move a threshold out of its window.
     - row trim_wiring with every code from -7 to +7 on both slice types; tests that swap
       neighbouring TRIM pins in copies of the core netlist. A swap on a single slice that
       carries +4 to +7 still passes (listed by a test).
   * - The ramp's samples at 1/8 and 7/8 LSB lie inside the guard band and can never count
       as errors.
     - serious
     - Samples at 0.26, 0.42, 0.58 and 0.74 LSB from a stepped source.
     - rows ramp_code_errors and ramp_missing_codes at tt; tests of the stepped ramp.
   * - The PMOS-input slices decide 6 mV to 10 mV high in the core against the slice decks,
       and the ladder's refit takes it up without a confirmed cause.
     - serious
     - Confirm the cause with a slice deck whose held input floats on the sampling
       capacitor with the array's load.
     - a run at tt outside CI refuted it: a floating held input moves the thresholds by
       -0.1 mV to -0.8 mV (design notes). The linearity bench now takes the model's
       thresholds from clock cycles of a running transient, where the trim step of a
       PMOS-input slice differs from the production search's while the trim references
       settle (design notes, Model); rows dnl, inl and model_agreement. The cause in the core
       is still not confirmed.
   * - Tap 16 sits at 0.791 V, below 0.8 V, and its NMOS-input slice loses its tail at
       ss_cold for a die 23 mV low before trim.
     - serious
     - Slice 16 with a PMOS-input pair; the comparator bench prints each type's tail current
       fall over its tap, trim range and 3 sigma of offset.
     - rows cmp_tail_fall_p and cmp_tail_fall_n at every corner (at most 5 %).
   * - On another machine of the kind CI took 115 minutes and 745 core-minutes, five minutes
       from its limit.
     - serious
     - A cheaper converter cycle and trim sample, trim diagnostics on fewer samples, a
       measured th step, longest runs first.
     - CI prints its core-minutes and wall time (148 minutes and 1007 core-minutes in
       the CI run of commit 53f8aaf, with the model's benches, on a machine where eight runs
       in parallel each take two to three times as long as alone); ``signoff/pending`` holds
       what is not met (run_budget) and that signoff queues the records after the trim and
       linearity runs (run_order).
   * - The layout script is close to a small placer and router, and 15 fF to 23 fF of wiring
       on each latch node doubles the regeneration time constant.
     - minor
     - No change until the specification is built; then a compact latch.
     - stretch row cmp_tau; row slice_delay.
   * - Analog power rose from 6.97 mW to 12.3 mW at tt and reaches 16.2 mW at ff_hot.
     - minor
     - None needed for the row, which is typical only.
     - row power_analog; goal power_total_mw.
   * - At ss_cold the records start from the PMOS bias loop's low-current state, and no bench
       shows the bias loops' stability.
     - serious
     - Start every converter and search deck from the settled bias and fail a run that has
       not reached it; a stability row for each bias loop.
     - the records, the trim-wiring run and the searches set their nodesets from a deck of
       the nominal bias at the corner and fail when the bias at the first sample or decision
       is away from it; row bias_ringing (step response of each loop) at every corner; the
       sine at ss_cold.
