MOULT
=====

MOULT is an RF successive-detection logarithmic amplifier, a hard macro on IHP SG13G2. It is the power detector of
an analog predistortion loop in a small-cell transmitter. It senses 0.7 to 2.7 GHz at its 50 ohm input and gives
20 mV/dB at VOUT, from a 3.0 to 3.6 V supply and from -40 to 125 C. It has no digital logic: its trim codes are
static pins.

Five AC-coupled npn13G2 limiters amplify the input. Six full-wave rectifiers read the input and each limiter
output, and their currents are folded onto a 1 kohm rsil summing resistor, less four of their six standing currents,
mirrored from a seventh, idle rectifier. A PTAT intercept current is added there. A second-order Sallen-Key follower, whose first resistor
is the summing resistor, filters the sum into VOUT. Each limiter tail comes from its own 4-bit current DAC, and a
5-bit DAC scales the rectifier currents, which are VBG over an rsil resistor, to set the slope.

```
RFIN --+-- term 50R -- VSS
       +-Cc-> LIM1 -> LIM2 -> LIM3 -> LIM4 -> LIM5
       +-Cc-> REC0    REC1    REC2    REC3    REC4    REC5        (core)
       REC0..REC5 --> summer fold --+-- Rsum 1k -- VSS
       idle replica x 4 ----------->|
       PTAT intercept ------------->+-- Sallen-Key (Rsum first) -- follower --> VOUT
ptat + start-up -> NB/NC (5 x tail_dac, follower sinks), VB, VF, intercept
VBG -> ztat (VBG across rsil) -> slope_dac (SLOPE_CODE) -> SB/SC (rectifier tails)
```

Results
-------

The table gives every row of the specification and the project's own rows at the four sign-off corners, with the
codes of trim/codes.spice from the production trim (LIM1_CODE to LIM5_CODE and SLOPE_CODE 3, 11, 8, 10, 9 and 13 at
tt, 2, 10, 8, 9, 10 and 13 on the slow process and 6, 11, 9, 9, 9 and 13 on the fast). Every
figure comes from the sign-off run of `.ci/run` named under the table (`signoff run signoff/moult.toml`, report in
`build/signoff/moult/spec/`), read from the figures that each run of that folder printed.
Where a bench prints a figure at several levels or samples, the cell gives its range.

The whole-macro benches (law, intercept, step, ripple, s11, supply and startup) simulate the drawn core from
its extraction, with the bias, DAC, summer, filter and follower cells on their schematics. The model benches (model
and model_law) run the real-number model on tables from block runs, and the model bench also runs the chain
with the extracted core. The limiter, loops and startup_slow benches run leaf cells on their schematics, and vce runs
every leaf on its schematic at 3.6 V.

| Row | Limit | Unit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| conformance | >= -1.5, <= 1.5 | dB | -0.211 to 0.181 | -0.655 to -0.043 | -1.103 to -0.653 | -0.751 to 0.033 |
| slope | >= 19.0, <= 21.0 | mV/dB | 19.82 | 20.1 | 19.75 | 20.4 |
| slope_mismatch | >= 19.0, <= 21.0 | mV/dB | 19.16 to 19.93 |  |  |  |
| function_tt | >= 50, <= 150 | mV | 94.74 to 102.2 |  |  |  |
| function | >= 50, <= 150 | mV | 94.74 to 102.2 | 96.82 to 103.2 | 93.99 to 102 | 98.17 to 104.4 |
| response_rise | <= 4.0 | ns | 2.111 | 2.181 | 3.187 | 1.432 |
| response_fall | <= 4.0 | ns | 2.385 | 2.382 | 3.688 | 1.741 |
| response_rise_fast (stretch) | <= 2.2 | ns | 2.111 | 2.181 | 3.187 | 1.432 |
| response_fall_fast (stretch) | <= 2.2 | ns | 2.385 | 2.382 | 3.688 | 1.741 |
| ripple | <= 20 | mV | 5.362 to 8.822 | 6.132 to 8.937 | 2.067 to 4.575 | 12.37 to 17.85 |
| s11 | <= -10 | dB | -18.41 | -17.48 | -12.94 | -13.17 |
| vce | <= 1.5 | V | 1.183 | 1.248 | 1.132 | 1.231 |
| supply_current | <= 30 | mA | 16.16 to 18.63 |  |  |  |
| startup | >= 0.95, <= 1.05 |  | 1 | 1 | 1 | 1 |
| follower_stability | >= 45 | deg | 68.37 to 71 | 69.19 to 70.67 | 72.93 to 75.47 | 61.89 to 64.19 |
| ztat_stability | >= 45 | deg | 57.16 | 58.73 | 57.69 | 57.98 |
| model_agreement | >= -0.5, <= 0.5 | dB | -0.2574 to 0.4088 |  |  |  |
| conformance_45db (stretch) | >= -1.0, <= 1.0 | dB | -0.147 to 0.277 | -0.4127 to 0.1407 | -4.154 to -1.322 | -0.8034 to 0.3296 |
| intercept_balance | >= -0.25, <= 0.25 | dB | 0.038 |  |  |  |
| intercept_settling | <= 0.5 | mV | 0.004 to 0.294 |  |  |  |
| startup_slow | >= 0.95, <= 1.05 |  | 1 | 1 | 1 | 1 |
| limiter_drift | >= -0.1, <= 0.1 | dB | 0 | -0.1046 | -0.08562 | -0.1569 |
| law_settling | <= 0.5 | mV | 0 to 0.152 | 0 to 0.195 | 0 to 0.276 | 0.02 to 0.104 |
| step_swing | >= 0.5, <= 0.7 | V | 0.5906 | 0.5995 | 0.5874 | 0.6095 |
| step_settle | <= 0.1 | dB | 0.033 to 0.064 | 0.033 to 0.055 | 0.16 to 0.18 | 0.013 to 0.093 |
| model_settling | <= 0.5 | mV | 0 to 0.215 |  |  |  |
| trim_codes | <= 0 |  | 0 |  | 0 | 0 |
| startup_bias | >= 0.05, <= 0.16 | V | 0.09215 | 0.07084 | 0.1242 | 0.07081 |
| follower_level | <= 5 | mV | 0.0003652 to 0.0016 | 8.211e-05 to 0.002385 | 9.613e-05 to 0.0005903 | 9.057e-05 to 0.002729 |

Run: `bash .ci/run` in a clean clone of commit 8740622 on 2026-12-21, with an empty HOME (every figure the same as
in the clean-clone run of 8b16274, whose trim code it only tidies). Its macro verdict was
SIGNOFF OPEN, with 24 of 26 spec items passed and both planted faults caught, and the core's configuration gave
SIGNOFF PASS. The project rows limiter_drift and step_settle were missed and stand on the pending list with their
reasons. The ten mismatch samples of slope_mismatch read 19.16 to 19.93 mV/dB around a nominal 19.82 mV/dB. The
reference sweeps of the slow corners (27 C, 3.3 V) and mismatch sample 5 found their operating points only in the
ramped transient operating point, which signoff notes. follower_stability reads the follower's margin at 0.6, 0.95
and 1.3 V at VOUT, at every 0 dB crossing, and follower_level bounds how far VOUT sits from each of those levels.

Against the run of commit 188bf45, before the stage trim, the conformance improved at every corner (slow_hot
-1.103 dB against -1.241 dB), while the slope fell about 1.5 % (19.82 against 20.11 mV/dB at tt), because the
model on which the trim runs reads the slope about 1 % high and the trim sets SLOPE_CODE one code lower. The
samples of slope_mismatch moved with it, from 19.42 to 19.16 mV/dB at the lowest, and model_agreement widened
from -0.071 to 0.181 dB to -0.257 to 0.409 dB, the model reading 8 mV high at -10 dBm with the trimmed stage codes
(model-corners on the pending list). Against the run of commit 30d22fe, ripple and vce are now met at every
corner, and the stretch row response_fall_fast, met then at tt (1.958 ns) and slow_cold (2.0 ns), is missed there
now (2.385 and 2.382 ns). The filter's lower Q, which the slow_hot step needs with the compensated follower, slows
the fall; its f0 cannot rise, because the 0.7 GHz ripple at fast_cold (17.9 mV against the locked 20 mV) grows
about as f0 squared, and the old fall times came with that ripple over its limit (doc/failures.rst, Sallen-Key
overshoot with the slower follower). The sweeps integrate in trapezoidal steps of at most 15 ps, which read the
levels 1 to 3 mV higher than the 10 ps gear steps of that run, closer to 5 ps steps.

The rows limiter_drift (loaded limiter tile gain against 27 C, 0.1 dB budget a stage), startup_slow (10 ms supply
ramp), startup_bias (settled core voltage of the startup bench's operating point, which a dead core cannot meet),
step_settle (settling from 10 ns after the step), step_swing (the settled rise that sets the step's thresholds),
law_settling, intercept_settling and model_settling (change of VOUT between the halves of each sweep level's
window, four input periods each), intercept_balance (tilt of the law between -40 and 125 C at tt) and trim_codes
(codes of the trim that differ from trim/codes.spice) are the project's own. slope_mismatch is ten fixed-seed
mismatch samples at tt, and vce is taken at 3.6 V at every corner. Every sweep holds each level 20 ns after a
40 ns first level. Rows that are not met are listed with their reasons in `signoff/pending`, which CI prints.

The same rows at mid-scale codes (every code at 8 and SLOPE_CODE at 16), before the trim, from `signoff run
signoff/moult.toml --only spec` on the sources of commit f4dd392 with trim/codes.spice at mid-scale and the solver
options `pivtol=1e-20 pivrel=1e-6`: under those options the whole macro found no operating point at fast_cold, so
that column is empty (doc/failures.rst, Operating point at fast_cold lost after the replica change). The trim changes
SLOPE_CODE alone, which scales the rectifier currents, so the rows that do not follow the slope differ little.

| Row | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| conformance | -0.32 to 0.195 | -0.713 to -0.182 | -1.242 to -0.417 | |
| slope | 20.25 | 20.34 | 20.35 | |
| slope_mismatch | 19.11 to 20.53 |  |  |  |
| function | 93.96 to 104.1 | 95.24 to 104.4 | 92.99 to 110.3 | |
| response_rise | 2.028 | 2.237 | 2.952 | |
| response_fall | 2.153 | 2.3 | 3.24 | |
| ripple | 8.39 to 13.43 | 9.915 to 14.14 | 3.658 to 10.67 | |
| s11 | -18.38 | -17.45 | -12.94 | |
| vce | 1.256 | 1.27 | 1.143 | |
| supply_current | 16.18 to 18.71 |  |  |  |
| startup | 1 | 1 | 1 | |
| follower_stability | 92.74 | 86.17 | 103.6 | 81.92 |
| ztat_stability | 60.87 | 62.86 | 61.62 | 61.84 |
| step_settle | 0.027 to 0.048 | 0.052 to 0.059 | 0.413 to 0.458 | |

The law at the four corners from the CI run of commit 30fee1c (bench law, extracted core), drawn by `make plots`,
which needs gnuplot (Debian's gnuplot-nox). The plots were not redrawn from the run of 8740622.

![VOUT against input power](doc/transfer.png)

![Law error against the 27 C, 3.3 V line](doc/law_error.png)

The transfer at 1.95 GHz with the trimmed codes is given in the datasheet, under Frequency.

Real-number model
-----------------

model/moult.sv is an envelope model of the macro in SystemVerilog with real ports, run in Icarus (`iverilog
-g2012`). It takes the peak amplitude of the 50 ohm source's open-circuit voltage and the six codes as its pins, and
follows the signal level by level:

| Step | Equation |
|---|---|
| pad | v_pad = rf_emf * rterm / (50 + rterm) |
| stage k | a(k+1) = s_k * G_k(a_k), with a_1 = v_pad and s_k the tail current of LIMk_CODE over that of code 8 |
| rectifier k | i_k = t * R(a(k+1)) for k = 1 to 5, i_0 = t * R0(v_pad), with t the slope DAC's scale of SLOPE_CODE over code 16 |
| sum | d = sum of (i_k - t * R_k(0)), the rectified current less the idle current that the replica takes off |
| output | VOUT = S(d), then a second-order low-pass with the output section's f0 and Q |

G_k, R, R0 and S are tables, interpolated as monotone cubics in log amplitude. They come from block runs that the
benches make at their own corner through sign-off's header and netlist (benches/blocks.tcl), each in its own folder:

| Deck | Gives |
|---|---|
| blocks_dac | the tail DAC's current at each code, and the slope DAC's sink current at codes 0, 16 and 31, whose binary weights put the others on a line |
| blocks_output | S: VOUT against a current added at SUMIN in 100 uA steps, with six idle rectifiers and the replica, and f0 and Q from an ac run at 600 uA |
| blocks_tran | R and R0: the loaded limiter tile (limiter 1 from a 50 ohm source, limiter 2 with its rectifier, limiter 3 as its load, and REC0 on the pad) at 1.95 GHz, 37 levels 2 dB apart |
| blocks_core | G_1 to G_5 and rterm: the drawn core from a 50 ohm source at the same levels, read at the pad and at each limiter output, and the share of the tile's rectifier current that reaches its sum |

The rectifier tables come from the limited waveform at the bench frequency, not from a sine, and the stage tables
from the drawn core, because the extracted wiring takes the stage gains down (doc/failures.rst, Model from leaf
cells read the drawn core high).

The model bench (`model`, tt) makes these runs, runs the model and the transistor chain from -55 to -10 dBm in 5 dB
steps with the codes of its process, and prints the model's error in dB at the chain's own slope (row
model_agreement). The model_law bench runs the model alone from -55 to -10 dBm in 1 dB steps against the line of the
same process at 27 C and 3.3 V (stretch row conformance_45db), and the production trim on that line's block runs
(row trim_codes). The block decks and the chain integrate in trapezoidal steps of at most 15 ps under klu, as the
law bench does. model/tb.sv is a self-checking testbench with known
answers from tests/cases/model_params.txt (`make test` runs it through tests/model.test). `make model` builds
build/model/sweep.vvp, which prints a sweep:

    vvp build/model/sweep.vvp +params=FILE +lim=8,8,8,8,8 +slope=16 +from=-60 +to=0 +step=1

Production trim
---------------

trim/trim.tcl sets the six codes from sweeps of VOUT from -60 to 0 dBm in 1 dB steps, taken at 27 C and 3.3 V. The
stage codes come from measured sensitivities, since this law shows no staircase of knees to read. The trim sweeps
at mid-scale, then once with each stage code moved up by 4, and takes the offset and the slope out of each sweep
over -50 to -10 dBm, leaving the law's shape in dB. It solves for the five code changes that best straighten the
shape by least squares, with a ridge of 2e-5 dB squared a code squared that holds near mid-scale the codes that the
law cannot tell apart, rounds them and tries each one code either way on the same linear model. SLOPE_CODE then
brings the least-squares slope from -45 to -10 dBm to 20 mV/dB, in steps of the LSB that its own sweeps show once
it has moved. A trim makes eight to ten sweeps, the last at the final codes, and reports the law error (rms and
peak over -50 to -10 dBm) at mid-scale and trimmed. A code left at either end of its range, where the solution asks
for more, is reported with a note.

A sweep stops the trim, with a message that names the reading, when a level or a reading is missing or is not a
number, when the levels are not -60 to 0 dBm in 1 dB steps, or when VOUT rises by less than 10 mV in a step from -50
to -10 dBm. Flat ends and dips outside that window pass. tests/trim.test holds the cases: soft laws of tanh stages
with known stage errors, the model of the typical process with stage errors planted in its parameter file
(tests/cases/trim_model_tt.txt), the synthetic staircases with sharp knees, a sweep garbled in the middle of a trim,
and the garbled sweeps of tests/cases/trim_*.txt. On the staircases with sharp knees equal stage gains are not the
least-squares optimum of the law error, so the codes land more than one code from them; those cases, and one soft
case whose code moves half as far as its error asks, stay in as listed misses (tests/misses).

    tclsh trim/trim.tcl vvp build/model/sweep.vvp +params=FILE

runs the trim on any command that prints `pin_dbm = P` and `vout_v = V` for each level and then `sweep_done = 61`,
with `+lim=L1,L2,L3,L4,L5 +slope=S +from=-60 +to=0 +step=1` added for each sweep. The model_law bench runs it on the
model of its process at 27 C and 3.3 V, from the same reference block runs as its law, and prints the codes and the
number that differ from trim/codes.spice (project row trim_codes, zero at one corner of each process), so stale
codes fail CI. `make trim` runs that bench at tt, slow_hot and fast_cold and writes trim/codes.spice, which every
bench includes and which picks the codes by the corner's process_index.

From `signoff sim signoff/moult.toml model_law --corner tt,slow_hot,fast_cold` and law runs at the four corners on
the extracted core, on the sources of the stage trim, the law error over -50 to -10 dBm (model, 1 dB steps) and from
-45 to -10 dBm at 27 C and 3.3 V (extracted core, 5 dB steps, against the stage codes at 8 and SLOPE_CODE 14):

| Process | Codes LIM1 to LIM5, SLOPE | Model, mid-scale | Model, trimmed | Transistors, before | Transistors, trimmed |
|---|---|---|---|---|---|
| typical | 3, 11, 8, 10, 9, 13 | 0.100 dB rms, 0.257 peak | 0.055 rms, 0.155 peak | 0.174 rms, 0.330 peak | 0.124 rms, 0.211 peak |
| slow | 2, 10, 8, 9, 10, 13 | 0.111 rms, 0.276 peak | 0.068 rms, 0.213 peak | 0.181 rms, 0.335 peak | 0.131 rms, 0.219 peak |
| fast | 6, 11, 9, 9, 9, 13 | 0.086 rms, 0.236 peak | 0.057 rms, 0.195 peak | 0.169 rms, 0.331 peak | withdrawn, since the earlier figure was not reproduced on the landed design |

The transistors' slope at 27 C and 3.3 V then reads 19.82, 19.77 and 19.94 mV/dB where the model gives 20.02, 19.98
and 20.09, since the model's slope is about 1 % high (model-corners on the pending list).

Planted faults
--------------

Each fault is a patch in tests/faults/ that sign-off applies to a copy of the project; its first lines say that it
is a deliberate test bug.

| Fault | Slip | Caught by |
|---|---|---|
| replica_on_sum | the idle replica's output wired to SUMIN, as when a rectifier line is copied for it (spice/moult.spice) | model_agreement: the model's summer table comes from its own block run, so the chain leaves the model |
| ztat_compensation | the ZTAT amplifier's compensation cmim drawn 2.5 um square instead of 25 um (xschem/ztat.sch) | ztat_stability (loops bench) |
| load_length | the limiter loads drawn 45.5 um long instead of 54.5 um (layout/core.tcl) | LVS of signoff/core.toml |

MOULT has no logic: its codes are static pins that drive the DAC switches through inverters inside the DAC cells.
So there is no logic fault, no logic bench and no OpenROAD flow.

Intercept against supply and temperature
----------------------------------------

Both from the extracted core at tt with the trimmed codes. Against supply, from `signoff sim signoff/moult.toml law
--corner tt --at vdd=3.0,3.6` on commit 30fee1c: at 3.0 V every level from -45 to -10 dBm reads 2.9 to 3.5 mV below
the 3.3 V sweep (-0.15 to -0.18 dB), and at 3.6 V 2.7 to 3.4 mV above it, so the intercept moves about 0.5 dB/V
(10 to 11 mV/V at VOUT), evenly over the range.

Against temperature, from the intercept bench of the clean-clone run of commit 8740622 named under Results:
intercept_balance (half the difference of the mean law errors from -45 to -15 dBm at -40 and 125 C, 3.3 V, against
the 27 C line) reads 0.038 dB in that run, so both temperature ends sit about equally far from the 27 C line.

Across the band at tt with the trimmed codes (`make frequencies` on commit 30fee1c, extracted core) the slope reads
20.98 mV/dB at 0.7 GHz, 19.86 at 1.95 GHz and 19.48 at 2.7 GHz, and the intercept -76.5, -76.5 and -75.2 dBm.

The drawn core
--------------

layout/core.tcl draws the termination, REC0's input coupling, the five limiters and the six rectifiers in Magic from
the kit's npn13G2 cell and its rsil, rppd and cmim PCells (layout/pcell.py), with each pair's units interdigitated
between dummies and each rectifier's output unit in the middle of its eight. `make layout` builds
build/layout/core.gds. signoff/core.toml runs DRC, LVS and extraction on it, with one row on the core alone
(core_sum_rise, the rise of the summed rectifier current from -40 to -10 dBm): the CI run of commit b23479f gave SIGNOFF PASS,
with DRC, LVS and extraction passing, an area of 109,203 um2 (936 by 116.7 um), 3,238 fF of extracted wiring, and
core_sum_rise at 604 uA at tt, 673 uA at slow_cold, 408 uA at slow_hot and 909 uA at fast_cold (limits 317 to 936
uA), on Magic's netlist. The schematic of the same core reads 633, 705, 425 and 935 uA (`signoff sim
signoff/core.toml core --schematic` on commit b23479f).

![The drawn core](doc/core.png)

Magic extracts each finger of a MOS as a device of its own, which made the core's 44 transistors 608 PSP instances
and a sweep of the macro 1.8 times slower than with the transistors joined. `make layout` therefore also writes
build/layout/core.pex.spice: Magic's netlist with the fingers of each transistor joined into one device with ng
fingers, as the schematic draws them, and the 22 dummy npn13G2 instances, shorted on every terminal, left out, by
layout/reduce.tcl (tests in tests/layout.test). Both configurations name it as the core's extraction, and signoff
checks it against the schematic and against Magic's capacitance before every run; every capacitor of Magic's netlist
is kept. `make layout` gets Magic's own netlist with `signoff extract -D extraction= signoff/core.toml core`, which
empties the variable that names it. At tt the slope read 20.164 mV/dB on the joined netlist and 20.169 mV/dB on
Magic's own, and the eight levels of the sweep agreed within 0.5 mV (the former slope bench at tt on commits 07dfb77
and c36fb13). The core's row at tt read 592.57 uA on the joined netlist in 123 s of CPU and 592.79 uA on Magic's own
in 230 s (`signoff sim signoff/core.toml core --corner tt`, on the sources of commit 9477a88 and on the same without the
extracted key).

The extraction costs S11 at tt 2.5 dB: -20.9 dB on the schematic and -18.4 dB on the extracted core (`signoff sim
signoff/moult.toml s11 --corner tt`, with and without `--schematic`, on commit 07dfb77). `make schematic-figures`
runs the rows that the specification marks extracted on the schematic, and `tclsh benches/results.tcl
build/signoff/moult/spec/values.csv build/signoff/schematic/spec/values.csv` prints them beside the extracted ones;
that run was not made for this commit.

Crossed corners
---------------

crossed/ runs the shortest bench of each block at the crossings of process, passives, supply and temperature that
the sign-off corners leave out (`make crossed`, outside CI). crossed/README.rst gives the corners, the figures and
what missed there.

CPU time
--------

One transfer sweep of the whole macro (bench law at tt, eight levels held 20 ns after a 40 ns first level, 180 ns
of transient at 1.95 GHz) takes about 370 s of CPU on the extracted core in trapezoidal steps of at most 15 ps under
klu, against about 710 s in the 10 ps gear steps used before. The law bench runs one sweep at tt and two at the
other corners, and the ten mismatch samples one each.

The changes to the decks were each checked on one run against the figures before them (`signoff sim
signoff/moult.toml BENCH --corner CORNER`, CPU from `time`). The first six were run on the sources of commit 9477a88
before the circuit repairs, the last five on those of commit 0dd40f3, against a run in 5 ps gear steps where the
integration changed:

| Change | Run | Before | After |
|---|---|---|---|
| law window of eight input periods instead of 4 ns | law, tt, 10 ns levels | 0.6207 to 1.3132 V, 19.86 mV/dB (CI run of 30fee1c) | 0.62069 to 1.31323 V, 19.857 mV/dB |
| levels held 20 ns instead of 10 ns | law, tt | 19.857 mV/dB, conformance -0.321 to 0.195 dB, levels moving up to 2.16 mV | 19.885 mV/dB, -0.305 to 0.186 dB, up to 0.23 mV |
| vce run ends 5 ns after the step back (75 ns, not 85 ns) | vce, slow_cold, 3.6 V | 1.268 V (1,593 s for four corners in the CI run of ab712bd) | 1.2684 V, 312 s |
| limiter tile at 5 ps steps instead of 2 ps | limiter, fast_cold | -0.1568 dB (774 s for four corners in the same run) | -0.1566 dB, 85 s |
| core's configuration on the finger-joined extraction | core, tt | 592.79 uA on Magic's netlist, 230 s | 592.57 uA, 123 s |
| shorted dummy npn13G2 instances left out of the extraction | s11, tt | -18.38 dB | -18.379 dB |
| law in trapezoidal steps of at most 15 ps under klu, not 10 ps gear | law, tt | 5 ps gear: 0.61326 to 1.31463 V, 20.126 mV/dB, 1,326 s; 10 ps gear: 0.9 to 3.0 mV low, 20.069 mV/dB, 706 s | 0.2 to 0.7 mV low, 20.114 mV/dB, window halves within 0.15 mV as before, 354 s |
| the same | law, fast_cold | 10 ps gear: conformance -0.791 to 0.050 dB, 20.624 mV/dB, 2,634 s | -0.787 to 0.077 dB, 20.713 mV/dB, window halves within 0.11 mV, 977 s |
| intercept in the same steps | intercept, tt | 10 ps gear: intercept_balance 0.032 dB, 2,136 s | 0.018 dB, halves within 0.28 mV, 861 s |
| step in the same steps, written on a 10 ps grid | step, tt | 5 ps gear: rise 1.7848 ns, fall 1.9547 ns, swing 0.59737 V, 738 s; 10 ps gear: 315 s | 1.7855 ns, 1.9554 ns, 0.59705 V, 237 s |
| ripple under klu, 20 ps gear as before | ripple, tt | 31.559 mV, 420 s | 31.559 mV, 232 s |

Under klu the slow process found no operating point for the law's reference sweep after `alter vdd`, so that sweep
now sets the supply as a parameter and resets the circuit. The vce run takes the same steps without klu, whose
operating point failed at slow_hot and fast_cold once the stage codes were trimmed (1.1321 and 1.2313 V there in
trapezoidal steps as in 10 ps gear steps, 184 and 207 s against 261 and 290 s). The 20 ns levels stay, because the creep after a step (step_settle on the pending list)
is not repaired; at 10 ns a tt level still moved 2.2 mV across its window, which the settling rows (law_settling,
intercept_settling, model_settling) do not allow.

The clean-clone run named above took 47 minutes (2,828 s) on 8 cores and 274.0 minutes of CPU (16,395 s user and
47 s system, from `time` around `bash .ci/run`), with the macro's spec check done after 2,093 s and its faults after
686 s more; the run of 8b16274, with other runs sharing the machine, took 306.6 minutes of CPU and 54 minutes. The run of commit 188bf45, before the stage trim and the model's 15 ps steps, took 344.0 minutes of CPU,
and that of 30d22fe 499.9. That is still over the 200 CPU-minutes aimed for, which stands on the pending list
(ci-time). Summed over the runs of the spec check, the law took 127 minutes (14 runs), model_law 44 (4), ripple 18
(4), startup 17 (4), vce 17 (4), model 15 (1), step 13 (4), intercept 13 (1), loops 10 (4) and the rest 12.
The clean-clone run of commit 2b81752, which changes documents only, printed the same results table in 18 minutes
(1,079 s) and 103.6 minutes of CPU (6,195 s user and 22 s system) on another, unloaded machine of 8 cores, where the
tt law sweep took 150 s of analysis against about 370 s. The landing CI run of commit 8816b16 took 2,787 s, so
ci-time stays on the pending list until a run on CI's own machine meets it.

Running it
----------

The project needs the `signoff` command (the sign-off tool of this workplace), ngspice 45, xschem, Magic, KLayout
and the IHP SG13G2 kit under `$PDK_ROOT`, as installed on the machine image; `.ci/run` installs the Debian packages
it uses (tcl and make). Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN
means that every miss is on the list in `signoff/pending`.

On a fresh machine, the first command installs what the project uses and runs the tests, and the second runs the
main job, a transfer sweep at tt printed as VOUT against input power:

    bash .ci/run
    make sweep

`.ci/run` netlists every schematic, draws and extracts the core (`make netlists layout`), runs the Tcl tests, the
known-answer decks and the model's testbench (`make test`), runs `signoff run signoff/core.toml` on one core beside
`signoff run signoff/moult.toml` on every core (`-j $(nproc)`), both whole, prints `signoff/pending` and the CPU time
of the run, and fails on SIGNOFF FAIL or ERROR from either. Other targets:

| Target | Does |
|---|---|
| `make model` | builds the model's sweep top into build/model/sweep.vvp |
| `make trim` | runs the production trim on the model of each process and writes trim/codes.spice |
| `make frequencies` | runs the law bench at tt at 0.7, 1.95 and 2.7 GHz and prints slope and intercept |
| `make plots` | redraws the committed plots from the last sign-off run, and the drawn core |
| `make characteristics` | writes doc/characteristics.rst, a table of each row's worst value, corner and source, from the last sign-off run's values.csv |
| `make crossed` | runs the crossed corners (crossed/README.rst) |
| `make schematic-figures` | runs the extracted rows again on the schematic |

Ports
-----

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input, 50 ohm rsil to VSS on chip; the source is AC-coupled off chip |
| VOUT | output | log output, 0.4 to 1.6 V into 1 kohm and 2 pF, from 3.0 V up |
| VBG | input | bandgap voltage from the host, 1.20 V, gate input |
| LIM1_CODE[3:0] to LIM5_CODE[3:0] | input | stage gain codes, static CMOS at VDD levels |
| SLOPE_CODE[4:0] | input | slope code, static CMOS at VDD levels |
| VDD, VSS | supply | 3.0 to 3.6 V |

In SPICE the bus bits are single nodes (LIM1_CODE3 for LIM1_CODE[3]). The follower's output device keeps 0.44 V
collector-emitter at VOUT = 1.6 V at slow_cold and 3.0 V, from a run of the follower with its load on commit 9febd01
(schematic, outside sign-off), since its cascode sits in an isolated well.

Design files
------------

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: term, limiter, tail_dac, rectifier, ptat, ztat, slope_dac, summer, follower, filter |
| spice/ | hand-written levels above the leaves: core.spice and moult.spice |
| layout/ | the core's Magic script (core.tcl), its PCell helper (pcell.py) and the extraction's finger reduction (reduce.tcl) |
| benches/ | ngspice decks, one a bench, and the Tcl measurement code |
| model/ | the real-number model (moult.sv), its sweep top (sweep.sv) and its self-checking testbench (tb.sv) |
| trim/ | the production trim (trim.tcl), the trim codes by process (codes.spice) and their generator (codes.tcl) |
| signoff/ | sign-off configurations (moult.toml, core.toml), copies of the locked limits and corners, and the pending list |
| crossed/ | the crossed-corner configuration and its results |
| tests/ | tcltest suites, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | the datasheet, design_review.rst, failures.rst, and the plots and tables with their generators (plotdata.tcl, plots.gp, layout.py, characteristics.tcl, frequencies.tcl) |

Every MOS is a 3.3 V (hv) device. The kit's MOS subcircuit fills in as, ad, ps and pd from w and ng when they are
not given, so every MOS of the schematics is simulated with its junction areas, and the extracted core carries
Magic's. Every npn13G2 is one Nx = 1 cell, and a larger device is several separate instances, because copies made
with m share one mismatch draw. Long nets outside the core carry estimated wire loads as the kit's cparasitic.
