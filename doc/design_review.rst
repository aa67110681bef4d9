Design review
=============

The plan was reviewed before design by readers who had only the specification, the locked rows and the plan. A
second reading of the plan added cases S1 and S2. This table keeps each finding with the fix taken and the bench or
run that covers it. The last column names the bench or run and what the chain shows in the CI run that the README
names: on the extracted core for the whole-macro benches, and on the schematic for the limiter, loops, startup_slow
and vce benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and status
   * - R1
     - Stage gain ignored the npn13G2 emitter resistance (28.5 ohm at Nx = 1), so a stage gave 8.2 to 8.9 dB and
       drifted -0.7 dB cold and +0.6 dB hot.
     - blocks slope and conformance
     - Pairs of 8 separate instances a side, loads sized for 10 dB with re and the real load, 0.1 dB drift budget
       a stage.
     - limiter bench at every corner (project row limiter_drift), slope and law rows. The loaded tile drifts
       -0.105 dB at slow_cold, -0.085 dB at slow_hot and -0.157 dB at fast_cold against 27 C, which misses the
       budget at the two cold corners and is on the pending list; the slope reads 20.19 to 20.63 mV/dB.
   * - R2
     - Bias npn13G2s under PMOS mirrors sat near VDD - Vsg (2.4 to 2.6 V at 3.6 V), and an npn13G2 follower output
       device would see up to 3.2 V.
     - blocks vce
     - hv NMOS cascodes on the delta-Vbe collectors and on the follower output device, whose cascode gate follows
       VOUT. The start-up clears the cascodes' zero-current state.
     - vce bench over all 305 npn13G2 at 3.6 V at every corner (highest 1.34 V, at fast_cold), startup bench at
       every corner (every ratio 1).
   * - R3
     - Rectifier spare collectors tied to VDD see about 1.8 V at any supply.
     - blocks vce
     - Spare collectors return to a diode-connected hv PMOS in the summer, matched to the summer input.
     - vce bench.
   * - R4
     - The worst core VCE comes with signal: LIM1's RF-side device at the negative peak of -10 dBm sees
       VDD - VB + Vbe, and the plan used 0.98 V for Vbe at -40 C where the kit gives 0.88 V.
     - eats margin
     - VDD - VB held within 0.5 V at every temperature by the ptat cell (0.43 to 0.48 V).
     - vce bench takes the maximum over a whole run with no input, -10 dBm at 0.7 and 1.95 GHz, and the step.
   * - R5
     - REC0 on the LIM1 input node would sit 0.6 V above the follower level, saturate and lose the top 20 dB.
     - blocks conformance at the top
     - REC0 takes RFIN through its own cmim and is biased at the follower level (VF from the ptat cell).
     - law and slope rows at -15 and -10 dBm, vce bench.
   * - R6
     - A model averaging each rectifier over a sine reads saturated steps 8 to 33 % low.
     - blocks model agreement and slope
     - The rectifier tables come from transient runs of the loaded limiter tile at 1.95 GHz, so they hold the
       limited waveform, and the stage tables from the drawn core at the same levels. The codes in
       trim/codes.spice were written by make trim after the model agreement row was met at tt.
     - model bench (model_agreement at tt, -0.05 to +0.38 dB in the CI run), the trim inside the model_law bench
       (trim_codes, no stale code at tt, slow_hot and fast_cold), and the slope rows on the transistors with the
       trimmed codes.
   * - R7
     - Six idling rectifiers put VOUT at 1.78 V at -10 dBm, above what the output passes at 3.0 V.
     - blocks the top of the law at 3.0 V
     - A seventh, undriven rectifier is mirrored onto the sum and takes four of the six standing currents off it;
       the two left keep VOUT above the follower's 0.4 V floor at -55 dBm (doc/failures.rst, Law compressed below
       -48 dBm).
     - law rows at slow_cold and slow_hot at -10 dBm, supply and vce benches.
   * - R8
     - Rsum sat in series with the Sallen-Key's first resistor, so the filter fell to 106 MHz at slow_hot.
     - blocks response at slow_hot
     - The filter uses Rsum and the SUM node capacitance (0.3 pF) as its first section.
     - step bench at slow_hot, ripple bench at fast_cold.
   * - R9
     - The trim failed good parts on flat sweep ends, and LIM5_CODE was left undefined.
     - eats margin
     - Rules written into the trim's description (monotonic test only from -50 to -10 dBm, LIM5_CODE from the law
       below the last knee or held at mid-scale).
     - tests/trim.test: flat ends and a dip at the top pass, a step under 10 mV from -50 to -10 dBm fails, and
       LIM5_CODE was held with its reason when one segment below the last knee was not 3 dB inside the sweep. The
       knees gave way to the stage trim from measured sensitivities (R18), and the LIM5 case is a listed miss.
   * - R10
     - CPU time was estimated, not measured.
     - eats margin
     - Levels held 10 ns, the reference sweep skipped at 27 C and 3.3 V.
     - measured: 499 s of CPU for one tt sweep on the extracted core (3 min 54 s on the first chain's schematic),
       83 to 87 min for the whole CI run on 8 cores and about 455 min of CPU. The extraction first made a sweep
       1.8 times slower, until the fingers of each transistor were joined. Recorded in the README.
   * - S1
     - The rsil termination drifts from 57 to 74 ohm at slow process between 27 and 125 C, which raises the pad
       voltage by about 1 dB hot and lowers it by 1 dB cold. An intercept coefficient taken from limiter runs alone
       leaves this uncorrected, and a model without the source and termination divider is wrong hot and cold.
     - blocks conformance at the temperature ends
     - The law bench drives the whole chain through 50 ohm, so the divider is in every transistor figure. The
       intercept coefficient was set to 0.31 mV/K on Rsum from whole-chain law runs at the four corners (the limiter
       runs alone asked for 0.56 mV/K). The model carries the 50 ohm source and the termination, whose resistance
       it takes from the drawn core's pad at 1.95 GHz in each block run.
     - law rows at every corner (-1.04 dB worst, at slow_hot), and the intercept bench (project row
       intercept_balance, 0.20 dB at tt), which fits the coefficient from whole-chain runs at -40, 27 and 125 C
       through 50 ohm. The coefficient is now 0.33 mV/K, between the bench's fit at tt (0.276 mV/K) and the
       centre of the temperature corners. The model bench reads rterm at tt from the drawn core, and its row
       compares the model, divider included, with the whole chain driven through 50 ohm.
   * - S2
     - A 1 us supply ramp can start the bias through the displacement current of the bias lines, so a dead start-up
       would pass. A board regulator rising in 10 ms gives none of that help.
     - blocks start-up
     - The startup bench adds a 10 ms ramp and two runs at settled supply that begin in each zero-current state
       (core off, cascodes off), held by bench clamps and released at 1 us. Every ratio is printed and judged.
     - startup bench at every corner.

Review of the landed design
---------------------------

The design as landed at commit ab712bd was read again, with operating points, step, sweep and model decks of the
readers' own. R11 to R17 are the findings on the circuits, the benches and the cost of CI, R18 to R21 those on the
model and the trim, and R23 the one on the datasheet; R22, on the core's drawing, comes with its redraw. The status
column gives the runs of each repair by bench and corner, on the extracted core unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and status
   * - R11
     - The ptat start-up let go when NB was high, yet with the core off NB had no DC path, because its cascode MNC0
       takes its gate from the dead NC line. A leak into NB could hold the start-up released with the core off. The
       30 Gohm solver shunt chose NB = 0.
     - blocks start-up
     - The start-up senses a quarter-size copy of the mirror in an NMOS diode, which falls to VSS whenever pb is
       dead, and a device on the kick line holds NB at VSS while the kick is on. No configuration sets rshunt; the
       transient operating point ramps the supply where newton, gmin and source stepping fail.
     - startup bench, with a case that holds the core off while 10 nA leaks into NB: 1 at the four corners, against
       -1.6e-11 on the old ptat at tt. Project row startup_bias bounds the settled core voltage (0.071 to 0.124 V at
       the four corners). The whole macro's operating point on the extracted core converges without the shunt at the
       four corners, one mismatch sample only through the ramped transient operating point. The vce deck at slow_hot
       and 3.6 V finds none (vce on the pending list), nor does the crossing ff_hot_high_wcs (crossed-op).
   * - R12
     - Slope sigma over mismatch 1.40 % (0.28 mV/dB), spread over the ptat pair, the SB and NB references, the fold
       and ZTAT mirrors and MP4; sample 4 about 4 sigma low.
     - blocks slope_mismatch
     - Sample 4 traced by device group (doc/failures.rst): the rectifier outputs, the fold mirror, the ptat cell
       and the ZTAT and SB references all err the same way. Larger MOS references: the NB leg four times wider, the
       ZTAT mirror and pair at l = 2 um, the fold mirror at 0.75 um. The ptat pair at 16 and 128 units lost the
       fast_cold operating point beside the start-up's NB clamp and stays at 8 and 64. The rectifier outputs stay
       single units, since more would mean a redrawn core.
     - slope_mismatch, ten samples at tt with the typical codes: 19.32 to 20.30 mV/dB around a nominal 20.07 mV/dB
       in the clean-clone CI run of commit 30d22fe, met. The sigma aimed for (0.15 mV/dB) is not reached.
   * - R13
     - The spare-collector line sat 0.28 to 0.38 V below the limiter outputs, suspected of soft saturation and of
       the 0.46 dB tail at slow_hot.
     - blocks step_settle
     - Ruled out by two step runs at slow_hot (self-heating off: 0.43 and 0.51 dB; spare line 0.3 V higher: 0.41
       and 0.46 dB). The tail was the follower's overshoot inside the Sallen-Key loop; the follower is faster, and
       a cmim bootstraps its cascode gate to the output. The spare return is unchanged.
     - step_settle in the clean-clone CI run of commit 30d22fe: met at tt and slow_cold, 0.118 to 0.200 dB at
       slow_hot and up to 0.130 dB at fast_cold, where a creep before the filter follows kicks of NC and of the fold
       cascode bias (step_settle on the pending list). The faster follower raised the 0.7 GHz ripple over its limit
       at tt, slow_cold and fast_cold (ripple on the pending list).
   * - R14
     - Sweep levels were read before VOUT settled: a 20 ns hold moved slow_hot levels by up to 7.4 mV.
     - eats margin
     - Every sweep deck prints the mean of each half of its window, four input periods each, and its script prints
       the change. Levels are held 20 ns: at 10 ns a tt level still moved 2.2 mV across its window, at 20 ns 0.23 mV
       at tt and 0.24 mV at slow_hot.
     - project rows law_settling, intercept_settling and model_settling, 0.5 mV on every level of every sweep, all
       met in the clean-clone CI run of commit 30d22fe.
   * - R15
     - Figures that passed on a broken circuit: the step thresholds from the run's own swing, the startup ratio
       against an operating point that may be dead too, the law reference's temperature never read.
     - hides faults
     - Rows on the step's swing and on the settled core voltage; the law script requires the reference sweep's own
       temperature and supply.
     - project rows step_swing and startup_bias; tests/benches.test (a reference at 125 C fails); tests/decks.test
       runs the control sections of the s11, loops and step decks on circuits of known reflection, phase margin and
       rise time.
   * - R16
     - CI took 466.5 CPU-minutes and started sign-off at -j 8 whatever the cores.
     - blocks landing
     - Sign-off starts at -j $(nproc). The law bench gives the slope rows, so the slope bench is gone; the vce run
       ends 5 ns after the step back; the limiter steps at 5 ps; the core's configuration simulates the finger-joined
       extraction; shorted dummy bipolars leave the extraction.
     - measured clean-clone run in the README; ci-time on the pending list while over 200 CPU-minutes.
   * - R17
     - The replica sinks on SUM ran in triode at idle, 4.6 % under their reference at tt.
     - eats margin
     - Their cascodes take the current from the fold output, where they have 1.7 to 2.6 V, and the sinks sit at
       0.33 to 0.50 V against saturation voltages of 0.21 to 0.24 V.
     - law at -45 dBm; the sinks read +0.2 to +0.4 % against their reference at the four corners (operating points).
   * - R18
     - The stage trim looks for knees that this law does not show, so it held every stage code at 8, even with
       +0.8 and -0.8 dB planted on two stages of the model.
     - blocks the trim's purpose
     - The stage codes come from measured sensitivities: one sweep a stage with its code moved by 4, the offset and
       slope taken out over -50 to -10 dBm, least squares with a ridge toward mid-scale, each code tried one either
       way, then SLOPE_CODE; eight to ten sweeps (doc/failures.rst, Stage trim from measured sensitivities).
     - tests/trim.test: soft laws and the tt model with planted stage errors, whose law error the trim lowers; the
       sharp-knee staircases and one soft single-stage case are listed misses (tests/misses). trim_codes on the
       model_law bench. On the extracted core the trimmed codes take the law error at 27 C and 3.3 V from 0.17 to
       0.12 dB rms at tt and from 0.18 to 0.13 dB at slow (README, Production trim; fast: withdrawn, since the
       earlier figure was not reproduced on the landed design).
   * - R19
     - The model read about 0.3 dB high at tt, because blocks::fundamental divides by the whole window but
       integrates only between the samples inside it, and the two idle currents left on Rsum are not scaled with
       the slope code. blocks.tcl has no test, and the model's case file has rsource equal to rterm.
     - eats margin
     - The window is integrated over straight pieces cut at its ends, the standing currents scale with the slope
       code, and f0 and Q are read between frequency points; tests/blocks.test holds known answers for the window,
       the termination, f0 and Q, the share fit and a missing or garbled dac log. The model's case file has a
       30 ohm termination, so a swap of rsource and rterm fails model/tb.sv.
     - model_agreement at tt -0.26 to 0.13 dB with every stage code at 8 (signoff sim run) and -0.26 to 0.41 dB
       with the trimmed codes in the clean-clone CI run of commit 8b16274, met but short of the 0.15 dB aimed for,
       with the model's slope about 1 % high (model-corners on the pending list).
   * - R20
     - The model is compared with the transistors at tt alone, yet judged at every corner, and its block runs cost
       as much as a chain sweep.
     - hides a fault
     - The block decks and the chain take 15 ps trapezoidal steps under klu, and the trim runs inside model_law on
       its reference block runs, so the trim bench and its three block sets are gone.
     - The model against the transistors from -45 to -10 dBm reads 0.56 to 2.17 dB low at slow_hot and 0.35 to
       0.97 dB high at fast_cold (signoff sim runs of the model bench): model-corners on the pending list. The model
       bench at tt took 746 s of CPU against 1,280 s before.
   * - R21
     - The model fault changed only the hand-written chain, not the model's own output section, and cost a whole
       model bench.
     - weak fault
     - Not repaired yet.
     - open: the fault replica_on_sum is caught by the chain's figures, not by the model's.
   * - R23
     - The datasheet mixed figures of three runs and did not mark their source or status.
     - misleads the user
     - Characteristics and Open items follow the run of commit 8740622; figures no run of the landed design gave
       are withdrawn.
     - open: the frequency, supply, layout and plot figures come from older runs.

Review of the repairs
---------------------

The repairs as landed at commit 0dd40f3 were run again from a clean clone, and one reader ran short decks of the
output section and the sweeps. R24 to R28 are its findings. The status column gives the runs of this repair on the
extracted core unless it says otherwise; the loops and vce benches run their cells on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by, and status
   * - R24
     - The follower sat at the edge of oscillation wherever VOUT is in use (2.6 deg at 0.65 V and 5.3 deg at
       1.24 V at tt), and multiplied the 1.4 GHz ripple of a 0.7 GHz input from SUM to VOUT by 2.5 to 2.7.
     - blocks ripple
     - The follower's Miller cmim at 12 um with a 120 um rsil zero resistor. The Sallen-Key's Q lowered for the
       slower follower at slow_hot: less C1 (17 um), more C2 (20 um) and a shorter R2 (5 um) to keep f0
       (doc/failures.rst, Follower ringing at the output levels in use; Sallen-Key overshoot with the slower
       follower).
     - in the clean-clone CI run of commit 188bf45: follower_stability 61.9 to 75.5 deg at the three levels of
       every corner (fast_cold lowest); ripple 5.5 to 8.8 mV at tt, 6.3 to 8.9 mV at slow_cold, 2.1 to 4.5 mV at
       slow_hot and 12.7 to 17.5 mV at fast_cold (ripple met, off the pending list). The stretch row response_fall_fast is now missed at tt and slow_cold (2.41 ns against
       2.2 ns), since the fast_cold ripple bounds f0.
   * - R25
     - The follower's margin was read at idle only (0.23 V), with the first 0 dB crossing, so a follower that rings
       at the levels in use passed.
     - hides a fault
     - The loops deck draws a DC current from SUMIN, found by a secant search, to set VOUT at 0.6, 0.95 and 1.3 V,
       and prints the margin at every 0 dB crossing of each; the project row follower_level bounds the distance
       from each level (5 mV).
     - follower_stability on the follower of commit 0dd40f3: 4.9 to 11.5 deg at tt (scratch signoff sim run), so
       it fails; tests/decks.test runs the deck on a circuit of known margin at three levels and on one with three
       crossings.
   * - R26
     - The vce deck found no operating point at slow_hot and 3.6 V.
     - blocks vce
     - Bisected on op decks to the ptat base driver: MF drained into the VB line and, with the NB sink overdriven,
       pulled VB to 0.59 V. MF now drains to VDD, and a copy (MF2, RA2) sinks the CTAT part of the VB drop
       (doc/failures.rst, VCE bench's operating point at slow_hot).
     - vce in the clean-clone CI run of commit 188bf45: 1.184, 1.249, 1.134 and 1.232 V at tt, slow_cold, slow_hot
       and fast_cold (vce met, off the pending list).
   * - R27
     - The creep after a step was put down to the bias lines shared by the cascodes whose drains swing with the
       output and those that set currents.
     - blocks step_settle
     - Step runs at fast_cold that saved the bias lines and split the summing currents traced the creep to the
       self-heating of the single-unit rectifier output devices; the kicks of NC and of the fold cascode bias
       cancel part of it. Own gate lines for the follower sink cascodes and MS4 were drawn and tried: 0.114 and
       0.158 dB at slow_hot, but the fast_cold step lost its operating point, so they were not kept
       (doc/failures.rst, Creep after the steps traced to the rectifier self-heating; Own gate lines for the
       output cascodes). Doubling the rectifier devices (0.016 and 0.091 dB at fast_cold in a scratch run) is a
       change to the drawn core.
     - step_settle in the clean-clone CI run of commit 188bf45: met at tt, slow_cold and fast_cold (0.092 dB at
       most), 0.166 and 0.180 dB at slow_hot (on the pending list with its three attempts).
   * - R28
     - One law sweep cost about 505 s of CPU, and the law's 17 sweeps more than CI's whole budget; the 10 ps gear
       steps read every level 0.9 to 3.0 mV low.
     - blocks landing on two cores
     - The law, intercept and step decks integrate trapezoidally at a 15 ps ceiling and the law, intercept,
       step, ripple and vce decks factor under klu. The law's reference sweep sets the supply as a parameter of a
       fresh circuit, since under klu the slow process lost its operating point after alter vdd. The 20 ns hold
       stays, since the creep of R27 is not repaired.
     - on the tt sweep against 5 ps gear steps: levels within 0.2 to 0.5 mV (gear at 10 ps: 0.9 to 3.0 mV), slope
       20.114 against 20.126 mV/dB, 354 s of CPU against 706 s (signoff sim runs of commit 0dd40f3's circuit).
       The clean-clone CI run of commit 188bf45 took 344.0 CPU-minutes against 499.9 for commit 30d22fe, with
       every row as before (README, CPU time); ci-time on the pending list.
