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

The table below gives each row of the specification and the project's own rows, with the corners at which it was
run, the value nearest its limit and where that value was found. The Source column names what was simulated. The
whole-macro benches (law, slope, intercept, step, ripple, s11, supply and startup) run the drawn core from its
extraction, with the bias, DAC, summer, filter and follower cells on their schematics. The limiter, loops,
startup_slow and vce benches run leaf cells on their schematics, and the model rows run the real-number model.
Stretch rows are printed and gate nothing. The table comes from the sign-off run <<run>>.

.. include:: characteristics.rst

Transfer function
-----------------

VOUT follows

   VOUT = S (P\ :sub:`in` - P\ :sub:`0`)

where S is the slope in mV/dB, P\ :sub:`in` the available input power in dBm and P\ :sub:`0` the intercept, the
input power at which the fitted line crosses 0 V. The slope bench fits the line from -45 to -10 dBm in 5 dB steps,
and the law rows judge each level against the line of the same process at 27 C and 3.3 V. At tt the CI run of
commit b23479f (``bash .ci/run`` in a clean clone, slope bench, extracted core, mid-scale codes) gave 20.19 mV/dB and
an intercept of -69.7 dBm, from these levels:

.. list-table::
   :header-rows: 1
   :widths: 20 20

   * - Pin (dBm)
     - VOUT (V)
   * - -45
     - 0.4951
   * - -40
     - 0.5990
   * - -35
     - 0.7031
   * - -30
     - 0.8048
   * - -25
     - 0.9072
   * - -20
     - 1.0073
   * - -15
     - 1.1058
   * - -10
     - 1.1995

Supply and temperature
----------------------

Every figure in this table was taken on the extracted core at mid-scale codes. The supply runs are
``signoff sim signoff/moult.toml law --corner tt --at vdd=3.0,3.6`` on commit b23479f.

.. list-table::
   :header-rows: 1
   :widths: 30 44 26

   * - Change
     - Effect
     - Run
   * - VDD from 3.3 to 3.0 V, tt, 27 C
     - VOUT 2.7 to 3.3 mV lower at every level from -45 to -10 dBm (-0.13 to -0.16 dB)
     - law bench, supply runs
   * - VDD from 3.3 to 3.6 V, tt, 27 C
     - VOUT 2.5 to 3.2 mV higher at every level (+0.13 to +0.16 dB)
     - law bench, supply runs
   * - 27 to -40 C, tt, 3.3 V
     - VOUT 8.5 mV lower on average from -45 to -15 dBm (-0.42 dB)
     - intercept bench, CI run of b23479f
   * - 27 to 125 C, tt, 3.3 V
     - VOUT 0.2 mV lower on average from -45 to -15 dBm (-0.01 dB)
     - intercept bench, CI run of b23479f
   * - -40 to 125 C, ss with wcs passives, 3.0 V
     - slope 20.24 mV/dB at -40 C and 20.25 mV/dB at 125 C
     - slope bench at slow_cold and slow_hot, CI run of b23479f

The supply moves the intercept by about 0.5 dB/V (10 mV/V at VOUT), evenly over the range. At either end of the
supply range the shift varies by at most 0.7 mV from level to level, which bounds the change of the fitted slope
to 0.03 mV/dB. In the CI run the intercept current gives 0.326 mV/K on Rsum. The intercept bench fits
0.276 mV/K as the coefficient that would put both temperature ends level at tt. The coefficient is set above that
fit, because the hot end of the slow corners reads lower than tt's, and its row (intercept_balance) reads 0.20 dB.

Frequency
---------

The law rows are judged at 1.95 GHz. Across the band the slope falls and the intercept rises with frequency. The
table gives the transfer sweep at tt on the extracted core with mid-scale codes, from ``make frequencies`` on commit
29fe99e, which runs the slope bench with ``--at frf=0.7g,1.95g,2.7g``. At 1.95 GHz it repeats the levels of the CI
run. At 0.7 GHz the slope is above the 21 mV/dB that the slope row allows at 1.95 GHz.

.. list-table::
   :header-rows: 1
   :widths: 16 16 18 18 18

   * - Frequency (GHz)
     - Slope (mV/dB)
     - Intercept (dBm)
     - VOUT at -45 dBm (V)
     - VOUT at -10 dBm (V)
   * - 0.7
     - 21.35
     - -70.1
     - 0.5334
     - 1.2775
   * - 1.95
     - 20.19
     - -69.7
     - 0.4951
     - 1.1995
   * - 2.7
     - 19.79
     - -68.4
     - 0.4589
     - 1.1493

Trim
----

The trim sets the five stage gain codes and the slope code for each process, and the host applies them as static
pins. The benches take the codes of each process from trim/codes.spice through the corner's process_index
(0 typical, 1 slow, 2 fast).

The production trim (trim/trim.tcl) runs at 27 C and 3.3 V on sweeps of VOUT from -60 to 0 dBm in 1 dB steps. It
locates the knees of the staircase, where the step-to-step rise drops. When it finds the knees of REC0 to REC4 and
their segments lie within 8 to 12 dB, it steps LIM1_CODE to LIM4_CODE until the segments are equal, and sets
LIM5_CODE from the law below the last knee or holds it at mid-scale with the reason written. It then steps
SLOPE_CODE until the least-squares slope from -45 to -10 dBm is 20 mV/dB. It runs four rounds of stage and slope
codes, one of the slope code alone and a final sweep. A missing or non-numeric reading, a sweep of the wrong length
or levels, or a rise under 10 mV in a 1 dB step from -50 to -10 dBm stops it with a message, while flat ends and
dips outside that window pass.

In verification the trim runs on the real-number model of each process, with the model's tables taken from block
runs at 27 C and 3.3 V of that process (``make trim``). On this design the law has no staircase that the trim can
read: the model shows three knees at tt and slow, and at fast five knees whose segments are 6 to 13 dB. The trim
therefore holds every stage code at mid-scale, writes that down, and sets the slope code.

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
     - 8
     - 8
     - 8
     - 8
     - 8
     - 14
     - 19.99
   * - slow
     - 8
     - 8
     - 8
     - 8
     - 8
     - 14
     - 19.94
   * - fast
     - 8
     - 8
     - 8
     - 8
     - 8
     - 15
     - 20.09

The codes come from ``make trim`` on the sources of commit f4dd392, which holds the trim/codes.spice it wrote.
The trim bench of every CI run repeats the trim at tt, slow_hot and fast_cold and counts the codes that differ
(row trim_codes).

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

The plots are drawn by ``make plots`` from the sign-off run <<run>>. Every curve comes from the extracted core, with
the other cells on their schematics.

.. figure:: transfer.png

   VOUT against input power at 1.95 GHz at the four corners (law bench, extracted core, run <<run>>).

.. figure:: law_error.png

   Law error against the 27 C, 3.3 V line of the same process, with the conformance limit of 1.5 dB (law bench,
   extracted core, run <<run>>).

.. figure:: step.png

   VOUT for a -40 to -10 dBm step at 1.95 GHz and for the step back, in ns from each input edge (step bench,
   extracted core, run <<run>>).

.. figure:: ripple.png

   Peak-to-peak ripple of VOUT at 0.7 GHz at each level, with the 20 mV limit (ripple bench, extracted core,
   run <<run>>).

.. figure:: s11.png

   S11 from 0.7 to 2.7 GHz at the die pad with a 100 fF pad, with the -10 dB limit (s11 bench, extracted core,
   run <<run>>).

Open items
----------

These rows of signoff/pending are still open.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Reason
   * - limiter_drift
     - The loaded limiter tile drifts -0.157 dB at fast_cold and -0.105 dB at slow_cold against 27 C, past its
       budget of 0.1 dB a stage (schematic). At -40 C the npn13G2 emitter resistance alone takes about -0.11 dB a
       stage, and bcs passives and HBT make it worse.
   * - step_settle
     - At slow_hot VOUT is still 0.457 dB from its final value 10 ns after the rise and 0.675 dB after the fall,
       past the 0.1 dB of the row (extracted core). The cause is not traced. The Sallen-Key filter, slowest there,
       is the first suspect.
   * - model_agreement
     - The real-number model and its bench are not built yet.
   * - model
     - The real-number model with its testbench, and the benches model and model_law, are not built yet. The
       model must carry the 50 ohm source and the termination divider.
   * - trim
     - The production trim, its tests and its bench are not built yet, so the codes are mid-scale for every
       process.
   * - faults
     - The planted faults, two in circuits and one in the layout, are not built yet.
   * - conformance-margin
     - The law meets the conformance limit at every corner, but reads down to -1.04 dB at slow_hot on the
       extracted core, a margin of 0.46 dB against the 0.5 dB aimed for before the trim. One intercept coefficient
       cannot follow both the tt ends and the slow corners, whose wcs resistors and 3.0 V supply take the hot end
       about 0.6 dB lower.
   * - crossed-op
     - At the crossing ff_hot_high_wcs (fast MOS, wcs passives and HBT, 125 C, 3.6 V), outside the sign-off
       corners, the whole macro finds no operating point in the startup, s11 and slope benches. No missing bias
       state has been shown.
