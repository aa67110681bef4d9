MOULT datasheet
===============

MOULT is an RF successive-detection logarithmic amplifier, a hard macro on IHP SG13G2. It is the power detector of
an analog predistortion loop in a small-cell transmitter. It senses 0.7 to 2.7 GHz at its 50 ohm input and gives
20 mV/dB at VOUT after the production trim, from a 3.0 to 3.6 V supply and from -40 to 125 C. The macro has no
digital logic. Its trim codes are static pins, held by the host.

Block diagram
-------------

::

   RFIN --+-- term 50R -- VSS
          +-Cc-> LIM1 -> LIM2 -> LIM3 -> LIM4 -> LIM5
          +-Cc-> REC0    REC1    REC2    REC3    REC4    REC5        (core)
          REC0..REC5 --> summer fold --+-- Rsum 1k -- VSS
          idle replica x 4 ----------->|
          PTAT intercept ------------->+-- Sallen-Key (Rsum first) -- follower --> VOUT
   ptat + start-up -> NB/NC (5 x tail_dac, follower sinks), VB, VF, intercept
   VBG -> ztat (VBG across rsil) -> slope_dac (SLOPE_CODE) -> SB/SC (rectifier tails)

The input is terminated on chip by a 50 ohm rsil resistor. Five AC-coupled npn13G2 limiters amplify the input by
about 10 dB each. Six full-wave rectifiers read the input (REC0, through its own coupling capacitor) and the output
of each limiter. Their currents are folded onto a 1 kohm rsil summing resistor (Rsum), less four of their six
standing currents, mirrored from a seventh, idle rectifier. The two standing currents left on Rsum keep VOUT above
the follower's 0.4 V floor at -55 dBm. Each rectifier adds its step as the input passes its range, so the sum
follows the logarithm of the input power.

A PTAT intercept current is added on Rsum, and its temperature coefficient holds the law's intercept over
temperature. A second-order Sallen-Key follower, whose first resistor is Rsum, filters the sum into VOUT. Each
limiter tail comes from its own 4-bit current DAC (LIM1_CODE to LIM5_CODE), which sets that stage's gain. A 5-bit
DAC (SLOPE_CODE) scales the rectifier currents, which are derived from VBG across an rsil resistor, and so sets the
slope.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Direction
     - Function
   * - RFIN
     - input
     - RF input, 50 ohm rsil to VSS on chip. The source must be AC-coupled off chip.
   * - VOUT
     - output
     - Log output, 0.4 to 1.6 V into 1 kohm and 2 pF, from 3.0 V up.
   * - VBG
     - input
     - Bandgap voltage from the host, 1.20 V, gate input.
   * - LIM1_CODE[3:0] to LIM5_CODE[3:0]
     - input
     - Stage gain codes, static CMOS at VDD levels.
   * - SLOPE_CODE[4:0]
     - input
     - Slope code, static CMOS at VDD levels.
   * - VDD, VSS
     - supply
     - 3.0 to 3.6 V.

In SPICE the bus bits are single nodes (LIM1_CODE3 for LIM1_CODE[3]). The code pins must be held for as long as
the macro is powered, because no register keeps them.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage (VDD)
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - Input frequency
     - 0.7
     - 1.95
     - 2.7
     - GHz
   * - Input power, available from a 50 ohm source
     - -45
     -
     - -10
     - dBm
   * - VBG
     -
     - 1.20
     -
     - V
   * - Output load resistance
     -
     - 1
     -
     - kohm
   * - Output load capacitance
     -
     - 2
     -
     - pF

The law is specified at 1.95 GHz, and the output load given is the one that every bench drives. The benches drive RFIN from a 50 ohm source through 100 pF, VBG from 1.2 V
through 1 kohm, and each code pin from VDD or VSS through 1 kohm.

Electrical characteristics
--------------------------

Every row is judged at four sign-off corners, which combine the kit's process corners of the MOS devices and of
the passives and bipolars with the ends of the supply and temperature ranges.

.. list-table::
   :header-rows: 1
   :widths: 20 16 28 12 12

   * - Corner
     - MOS
     - Resistors, capacitors, npn13G2
     - VDD (V)
     - Temperature (C)
   * - tt
     - tt
     - typical
     - 3.3
     - 27
   * - slow_cold
     - ss
     - wcs
     - 3.0
     - -40
   * - slow_hot
     - ss
     - wcs
     - 3.0
     - 125
   * - fast_cold
     - ff
     - bcs
     - 3.6
     - -40

The table below gives each row of the specification and the project's own rows at the corners at which it was
run, with the codes of the production trim given under Trim. Where a bench prints a figure at several levels or
samples, the cell gives its range. The whole-macro benches (law, intercept, step, ripple, s11, supply and startup)
simulate the drawn core from its extraction, with the bias, DAC, summer, filter and follower cells on their
schematics. The model benches (model and model_law) run the real-number model on tables from block runs, and the
model bench also runs the chain with the extracted core. The limiter, loops and startup_slow benches run leaf cells
on their schematics, and vce runs every leaf on its schematic at 3.6 V. Stretch rows are printed and gate nothing.
The table is the README's results table, from the sign-off run of commit 8740622 (``bash .ci/run`` in a clean clone
on 2026-12-21, with an empty HOME), whose macro verdict was SIGNOFF OPEN with limiter_drift and step_settle missed
(Open items).

.. list-table::
   :header-rows: 1
   :widths: 22 14 8 14 14 14 14

   * - Row
     - Limit
     - Unit
     - tt
     - slow_cold
     - slow_hot
     - fast_cold
   * - conformance
     - >= -1.5, <= 1.5
     - dB
     - -0.211 to 0.181
     - -0.655 to -0.043
     - -1.103 to -0.653
     - -0.751 to 0.033
   * - slope
     - >= 19.0, <= 21.0
     - mV/dB
     - 19.82
     - 20.1
     - 19.75
     - 20.4
   * - slope_mismatch
     - >= 19.0, <= 21.0
     - mV/dB
     - 19.16 to 19.93
     -  
     -  
     -  
   * - function_tt
     - >= 50, <= 150
     - mV
     - 94.74 to 102.2
     -  
     -  
     -  
   * - function
     - >= 50, <= 150
     - mV
     - 94.74 to 102.2
     - 96.82 to 103.2
     - 93.99 to 102
     - 98.17 to 104.4
   * - response_rise
     - <= 4.0
     - ns
     - 2.111
     - 2.181
     - 3.187
     - 1.432
   * - response_fall
     - <= 4.0
     - ns
     - 2.385
     - 2.382
     - 3.688
     - 1.741
   * - response_rise_fast (stretch)
     - <= 2.2
     - ns
     - 2.111
     - 2.181
     - 3.187
     - 1.432
   * - response_fall_fast (stretch)
     - <= 2.2
     - ns
     - 2.385
     - 2.382
     - 3.688
     - 1.741
   * - ripple
     - <= 20
     - mV
     - 5.362 to 8.822
     - 6.132 to 8.937
     - 2.067 to 4.575
     - 12.37 to 17.85
   * - s11
     - <= -10
     - dB
     - -18.41
     - -17.48
     - -12.94
     - -13.17
   * - vce
     - <= 1.5
     - V
     - 1.183
     - 1.248
     - 1.132
     - 1.231
   * - supply_current
     - <= 30
     - mA
     - 16.16 to 18.63
     -  
     -  
     -  
   * - startup
     - >= 0.95, <= 1.05
     -  
     - 1
     - 1
     - 1
     - 1
   * - follower_stability
     - >= 45
     - deg
     - 68.37 to 71
     - 69.19 to 70.67
     - 72.93 to 75.47
     - 61.89 to 64.19
   * - ztat_stability
     - >= 45
     - deg
     - 57.16
     - 58.73
     - 57.69
     - 57.98
   * - model_agreement
     - >= -0.5, <= 0.5
     - dB
     - -0.2574 to 0.4088
     -  
     -  
     -  
   * - conformance_45db (stretch)
     - >= -1.0, <= 1.0
     - dB
     - -0.147 to 0.277
     - -0.4127 to 0.1407
     - -4.154 to -1.322
     - -0.8034 to 0.3296
   * - intercept_balance
     - >= -0.25, <= 0.25
     - dB
     - 0.038
     -  
     -  
     -  
   * - intercept_settling
     - <= 0.5
     - mV
     - 0.004 to 0.294
     -  
     -  
     -  
   * - startup_slow
     - >= 0.95, <= 1.05
     -  
     - 1
     - 1
     - 1
     - 1
   * - limiter_drift
     - >= -0.1, <= 0.1
     - dB
     - 0
     - -0.1046
     - -0.08562
     - -0.1569
   * - law_settling
     - <= 0.5
     - mV
     - 0 to 0.152
     - 0 to 0.195
     - 0 to 0.276
     - 0.02 to 0.104
   * - step_swing
     - >= 0.5, <= 0.7
     - V
     - 0.5906
     - 0.5995
     - 0.5874
     - 0.6095
   * - step_settle
     - <= 0.1
     - dB
     - 0.033 to 0.064
     - 0.033 to 0.055
     - 0.16 to 0.18
     - 0.013 to 0.093
   * - model_settling
     - <= 0.5
     - mV
     - 0 to 0.215
     -  
     -  
     -  
   * - trim_codes
     - <= 0
     -  
     - 0
     -  
     - 0
     - 0
   * - startup_bias
     - >= 0.05, <= 0.16
     - V
     - 0.09215
     - 0.07084
     - 0.1242
     - 0.07081
   * - follower_level
     - <= 5
     - mV
     - 0.0003652 to 0.0016
     - 8.211e-05 to 0.002385
     - 9.613e-05 to 0.0005903
     - 9.057e-05 to 0.002729

Transfer function
-----------------

VOUT follows

   VOUT = S (P\ :sub:`in` - P\ :sub:`0`)

where S is the slope in mV/dB, P\ :sub:`in` the available input power in dBm and P\ :sub:`0` the intercept, the
input power at which the fitted line crosses 0 V. The law bench fits the line from -45 to -10 dBm in 5 dB steps,
and the law rows judge each level against the line of the same process at 27 C and 3.3 V. The transfer at 1.95 GHz
with the trimmed codes is given under Frequency.

Supply and temperature
----------------------

Every figure in this table was taken on the extracted core with the trimmed codes. The supply runs are
``signoff sim signoff/moult.toml law --corner tt --at vdd=3.0,3.6`` on commit 30fee1c, and the slopes at the slow
corners come from the law bench of the sign-off run of commit 8740622 named under Electrical characteristics.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Change
     - Effect
     - Run
   * - VDD from 3.3 to 3.0 V, tt, 27 C
     - VOUT 2.9 to 3.5 mV lower at every level from -45 to -10 dBm (-0.15 to -0.18 dB)
     - law bench, supply runs
   * - VDD from 3.3 to 3.6 V, tt, 27 C
     - VOUT 2.7 to 3.4 mV higher at every level (+0.14 to +0.17 dB)
     - law bench, supply runs
   * - -40 to 125 C, ss with wcs passives, 3.0 V
     - slope 20.1 mV/dB at -40 C and 19.75 mV/dB at 125 C
     - law bench at slow_cold and slow_hot, sign-off run

The supply moves the intercept by about 0.5 dB/V (10 to 11 mV/V at VOUT), and the slope by 0.02 mV/dB between 3.0
and 3.6 V. Against temperature at tt and 3.3 V, intercept_balance reads 0.038 dB in the sign-off run of commit
8740622 (intercept bench, extracted core), so both temperature ends sit about equally far from the 27 C line.

Frequency
---------

The law rows are judged at 1.95 GHz. Across the band the slope falls and the intercept rises with frequency. The
table gives the transfer sweep at tt on the extracted core with the trimmed codes, from ``make frequencies`` on
commit 30fee1c, which runs the slope bench with ``--at frf=0.7g,1.95g,2.7g``. The intercept is the input power at
which the fitted line crosses 0 V.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 18

   * - Frequency (GHz)
     - Slope (mV/dB)
     - Intercept (dBm)
     - VOUT at -45 dBm (V)
     - VOUT at -10 dBm (V)
   * - 0.7
     - 20.98
     - -76.5
     - 0.6586
     - 1.3894
   * - 1.95
     - 19.86
     - -76.5
     - 0.6207
     - 1.3132
   * - 2.7
     - 19.48
     - -75.2
     - 0.5843
     - 1.2641

Trim
----

The trim sets the five stage gain codes and the slope code for each process, and the host applies them as static
pins. The benches take the codes of each process from trim/codes.spice through the corner's process_index
(0 typical, 1 slow, 2 fast).

The production trim (trim/trim.tcl) runs at 27 C and 3.3 V on sweeps of VOUT from -60 to 0 dBm in 1 dB steps. It
sweeps at mid-scale and once with each stage code moved up by 4, takes the offset and slope out of each sweep over
-50 to -10 dBm, and solves for the five stage codes that best straighten the law by least squares, with a ridge that
holds near mid-scale the codes the law cannot tell apart. It then steps SLOPE_CODE until the least-squares slope from
-45 to -10 dBm is 20 mV/dB, and ends with a sweep at the final codes: eight to ten sweeps in all. A missing or
non-numeric reading, a sweep of the wrong length or levels, or a rise under 10 mV in a 1 dB step from -50 to -10 dBm
stops it with a message, while flat ends and dips outside that window pass.

In verification the trim runs on the real-number model of each process, with the model's tables taken from block
runs at 27 C and 3.3 V of that process (``make trim``, which runs the model_law bench at tt, slow_hot and
fast_cold).

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 14 20

   * - Process
     - LIM1
     - LIM2
     - LIM3
     - LIM4
     - LIM5
     - SLOPE
     - Model slope (mV/dB)
   * - typical
     - 3
     - 11
     - 8
     - 10
     - 9
     - 13
     - 20.02
   * - slow
     - 2
     - 10
     - 8
     - 9
     - 10
     - 13
     - 19.98
   * - fast
     - 6
     - 11
     - 9
     - 9
     - 9
     - 13
     - 20.09

The codes come from the production trim on the model (signoff sim runs of the model_law bench at tt, slow_hot and
fast_cold), written into trim/codes.spice by trim/codes.tcl. The model_law bench of every CI run repeats the trim and
counts the codes that differ (row trim_codes). On the extracted core at 27 C and 3.3 V (law runs on the sources of
the stage trim, as in the README's Production trim) the trim takes the law error from -45 to -10 dBm from 0.174 to
0.124 dB rms at tt and 0.181 to 0.131 dB at slow (fast: withdrawn, since the earlier figure was not reproduced on the
landed design), and the slope reads 19.82, 19.77 and 19.94 mV/dB, about 1 % below the model's.

Layout
------

The drawn core holds the termination, REC0's input coupling, the five limiters and the six rectifiers. It is drawn
in Magic from the kit's npn13G2 cell and its rsil, rppd and cmim PCells, with each differential pair's units
interdigitated between dummies and each rectifier's output unit in the middle of its eight. The core measures
936 by 116.7 um (109,203 um2). The bias, DAC, summer, filter and follower cells have no layout, so no area is given
for the whole macro. They are simulated on their schematics, and the long nets between them and the core carry
estimated wire loads of 10 to 30 fF.

In the CI run of commit b23479f, signoff/core.toml passed DRC, LVS and extraction on the core and found 3,238 fF
of extracted wiring. Its own row, the rise of the summed rectifier current from -40 to -10 dBm at 1.95 GHz, read
604 uA at tt, 673 uA at slow_cold, 408 uA at slow_hot and 909 uA at fast_cold on Magic's netlist (limits 317 to
936 uA). The extraction costs S11 2.5 dB at tt, from -20.9 dB on the schematic to -18.4 dB on the extracted core
(s11 bench at tt, commit 07dfb77).

.. figure:: core.png
   :width: 100%

   The drawn core (build/layout/core.gds), drawn by doc/layout.py with the kit's KLayout layer properties.

Plots
-----

The plots are drawn by ``make plots`` from the sign-off run of commit 30fee1c (``bash .ci/run`` in a clean clone). Every curve comes from the extracted core, with
the other cells on their schematics.

.. figure:: transfer.png

   VOUT against input power at 1.95 GHz at the four corners (law bench, extracted core, run of commit 30fee1c (``bash .ci/run`` in a clean clone)).

.. figure:: law_error.png

   Law error against the 27 C, 3.3 V line of the same process, with the conformance limit of 1.5 dB (law bench,
   extracted core, run of commit 30fee1c (``bash .ci/run`` in a clean clone)).

.. figure:: step.png

   VOUT for a -40 to -10 dBm step at 1.95 GHz and for the step back, in ns from each input edge (step bench,
   extracted core, run of commit 30fee1c (``bash .ci/run`` in a clean clone)).

.. figure:: ripple.png

   Peak-to-peak ripple of VOUT at 0.7 GHz at each level, with the 20 mV limit (ripple bench, extracted core,
   run of commit 30fee1c (``bash .ci/run`` in a clean clone)).

.. figure:: s11.png

   S11 from 0.7 to 2.7 GHz at the die pad with a 100 fF pad, with the -10 dB limit (s11 bench, extracted core,
   run of commit 30fee1c (``bash .ci/run`` in a clean clone)).

Open items
----------

These are the items of signoff/pending as they stand, each with its reason there in one sentence.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Item
     - Reason
   * - limiter_drift
     - The loaded limiter tile drifts past its budget of 0.1 dB a stage against 27 C, -0.157 dB at fast_cold and
       -0.105 dB at slow_cold (schematic, sign-off run of 8740622), because the npn13G2 emitter resistance term
       (gm re, about 0.036 at 27 C) rises 29 % at -40 C while the tail current is nearly flat in temperature.
   * - step_settle
     - At slow_hot VOUT is still 0.160 and 0.180 dB from its final value 10 ns after the rise and the fall (extracted
       core, sign-off run of 8740622, met at the other corners), from the filter's damping with the real follower and
       the kicks of the fold cascode bias and NC, after three recorded attempts.
   * - conformance-margin
     - The law meets the conformance limit at every corner, but at slow_hot it reads -1.103 to -0.653 dB (extracted
       core, sign-off run of 8740622), a margin of 0.40 dB, short of the 0.5 dB aimed for, because the wcs resistors
       and the 3.0 V supply take the hot end of the slow corners lower than tt's.
   * - crossed-op
     - At the crossing ff_hot_high_wcs (fast MOS, wcs passives and HBT, 125 C, 3.6 V), outside the sign-off corners,
       the whole macro finds no operating point.
   * - model-corners
     - The real-number model reads 0.56 to 2.17 dB below the extracted transistors at slow_hot and 0.35 to 0.97 dB
       above them at fast_cold (signoff sim runs of the model bench at those corners), and its slope is about 1 %
       high at tt, which sets SLOPE_CODE one code low; the cause is not traced.
   * - ci-time
     - The clean-clone CI run of commit 8740622 took 274.0 CPU-minutes and 47 minutes on 8 cores, against the 200
       CPU-minutes and 35 minutes aimed for, so a machine of two cores would need about 2.3 hours.
