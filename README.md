MOULT
=====

MOULT is an RF successive-detection logarithmic amplifier, a hard macro on IHP SG13G2. It is the power detector of
an analog predistortion loop in a small-cell transmitter. It senses 0.7 to 2.7 GHz at its 50 ohm input and gives
20 mV/dB at VOUT, from a 3.0 to 3.6 V supply and from -40 to 125 C. It has no digital logic: its trim codes are
static pins.

Five AC-coupled npn13G2 limiters amplify the input. Six full-wave rectifiers read the input and each limiter
output, and their currents are folded onto a 1 kohm rsil summing resistor, less the standing current of a seventh,
idle rectifier. A PTAT intercept current is added there. A second-order Sallen-Key follower, whose first resistor
is the summing resistor, filters the sum into VOUT. Each limiter tail comes from its own 4-bit current DAC, and a
5-bit DAC scales the rectifier currents, which are VBG over an rsil resistor, to set the slope.

```
RFIN --+-- term 50R -- VSS
       +-Cc-> LIM1 -> LIM2 -> LIM3 -> LIM4 -> LIM5
       +-Cc-> REC0    REC1    REC2    REC3    REC4    REC5        (core)
       REC0..REC5 --> summer fold --+-- Rsum 1k -- VSS
       idle replica x 6 ----------->|
       PTAT intercept ------------->+-- Sallen-Key (Rsum first) -- follower --> VOUT
ptat + start-up -> NB/NC (5 x tail_dac, follower sinks), VB, VF, intercept
VBG -> ztat (VBG across rsil) -> slope_dac (SLOPE_CODE) -> SB/SC (rectifier tails)
```

Results
-------

The table gives every row of the specification and the project's own rows as measured on the schematic netlists
(no layout is drawn yet), at the four sign-off corners. Every figure comes from the sign-off run of `.ci/run`
named under the table (`signoff run signoff/moult.toml`, report in `build/signoff/moult/spec/`), and the table was
printed from that run's `values.csv` by `tclsh benches/results.tcl`. Where a bench prints a figure at several levels
or samples, the cell gives its range. Rows on the model print nothing yet, because the model is not built.

| Row | Limit | Unit | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|---|
| conformance | >= -1.5, <= 1.5 | dB | -0.32 to 0.191 | -1.28 to -0.64 | -0.631 to -0.084 | -0.404 to -0.019 |
| slope | >= 19.0, <= 21.0 | mV/dB | 19.93 | 19.72 | 19.93 | 20.13 |
| slope_mismatch | >= 19.0, <= 21.0 | mV/dB | 18.99 to 21.16 |  |  |  |
| function_tt | >= 50, <= 150 | mV | 91.88 to 102 |  |  |  |
| function | >= 50, <= 150 | mV | 91.88 to 102 | 91.78 to 101 | 90.6 to 103.3 | 93.75 to 103.4 |
| response_rise | <= 4.0 | ns | 2.377 | 2.619 | 3.386 | 1.696 |
| response_fall | <= 4.0 | ns | 2.482 | 2.673 | 3.516 | 1.804 |
| response_rise_fast (stretch) | <= 2.2 | ns | 2.377 | 2.619 | 3.386 | 1.696 |
| response_fall_fast (stretch) | <= 2.2 | ns | 2.482 | 2.673 | 3.516 | 1.804 |
| ripple | <= 20 | mV | 11.16 to 12.66 | 8.933 to 12.18 | 7.134 to 13.84 | 12.13 to 14.05 |
| s11 | <= -10 | dB | -20.9 | -19.17 | -13.7 | -13.51 |
| vce | <= 1.5 | V | 1.19 | 1.256 | 1.143 | 1.237 |
| supply_current | <= 30 | mA | 15.02 to 17.56 |  |  |  |
| startup | >= 0.95, <= 1.05 |  | 1 | 1 | 1 | 1 |
| follower_stability | >= 45 | deg | 95.86 | 86.55 | 111.3 | 83.23 |
| ztat_stability | >= 45 | deg | 58.49 | 60.77 | 58.89 | 59.63 |
| limiter_drift | >= -0.1, <= 0.1 | dB | 0 | -0.003619 | -0.1442 | -0.07873 |
| startup_slow | >= 0.95, <= 1.05 |  | 1 | 1 | 1 | 1 |

Run: `bash .ci/run` in a clean clone of commit bd52e94 on 2026-12-19, verdict SIGNOFF OPEN. An earlier run of the
same circuits (commit 41899da) gave the same figures. The rows
limiter_drift (loaded limiter tile gain against 27 C, 0.1 dB budget a stage) and startup_slow (10 ms supply ramp)
are the project's own. slope_mismatch is ten fixed-seed mismatch samples at tt, and vce is taken at 3.6 V at every
corner.

Rows that are not met, and parts not built yet, are listed with their reasons in `signoff/pending`, which CI
prints. The codes are mid-scale for every process, so these figures are untrimmed.

The law at the four corners from the same run (bench law, schematic), drawn by `make plots`, which needs gnuplot (Debian's gnuplot-nox):

![VOUT against input power](doc/transfer.png)

![Law error against the 27 C, 3.3 V line](doc/law_error.png)

The transfer curve at tt from the same run (bench slope, schematic):

| Pin (dBm) | VOUT (V) |
|---|---|
| -45 | 0.5062 |
| -40 | 0.6081 |
| -35 | 0.7085 |
| -30 | 0.8094 |
| -25 | 0.9111 |
| -20 | 1.0111 |
| -15 | 1.1083 |
| -10 | 1.2002 |

CPU time
--------

One transfer sweep at tt (bench slope, eight levels held 10 ns each at 1.95 GHz, 85 ns of transient on the whole
macro) took 3 min 54 s of CPU on the first chain, from `signoff sim signoff/moult.toml slope --corner tt
--samples 0` on this 8-core machine. The whole `.ci/run` of the run named above took 19 min 23 s on 8 cores and 124 min of CPU, and the earlier
run of the same circuits took 31 min 26 s and 220 min of CPU. The longest
single runs are the law sweeps at the slow corners (two sweeps each) and the 10 ms ramp at the cold corners. A
2-core machine was not tried; by the CPU totals it would need one to two hours.

Running it
----------

The project needs the `signoff` command (the sign-off tool of this workplace), ngspice 45, xschem and the IHP SG13G2
kit under `$PDK_ROOT`, as installed on the machine image; `.ci/run` installs the Debian packages it uses (tcl and
make). Only a verdict of SIGNOFF PASS, the last line of `signoff run`, is signed off; SIGNOFF OPEN
means that every miss is on the list in `signoff/pending`.

On a fresh machine, the first command installs what the project uses and runs the tests, and the second runs the
main job, a transfer sweep at tt printed as VOUT against input power:

    bash .ci/run
    make sweep

`.ci/run` netlists every schematic, runs the Tcl tests (`make test`), runs `signoff run signoff/moult.toml`
whole, prints `signoff/pending` and fails on SIGNOFF FAIL or ERROR.

Ports
-----

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input, 50 ohm rsil to VSS on chip; the source is AC-coupled off chip |
| VOUT | output | log output, 0.4 to 1.6 V into 1 kohm and 2 pF |
| VBG | input | bandgap voltage from the host, 1.20 V, gate input |
| LIM1_CODE[3:0] to LIM5_CODE[3:0] | input | stage gain codes, static CMOS at VDD levels |
| SLOPE_CODE[4:0] | input | slope code, static CMOS at VDD levels |
| VDD, VSS | supply | 3.0 to 3.6 V |

In SPICE the bus bits are single nodes (LIM1_CODE3 for LIM1_CODE[3]).

Design files
------------

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics and symbols: term, limiter, tail_dac, rectifier, ptat, ztat, slope_dac, summer, follower, filter |
| spice/ | hand-written levels above the leaves: core.spice and moult.spice |
| benches/ | ngspice decks, one a bench, and the Tcl measurement code |
| trim/ | codes.spice, the trim codes by process |
| signoff/ | sign-off configuration, copies of the locked limits and corners, and the pending list |
| tests/ | tcltest suites, with their inputs in tests/cases/ |
| doc/ | design_review.rst, failures.rst, and the plots with their generator (plotdata.tcl, plots.gp, `make plots`) |

Every MOS is a 3.3 V (hv) device. The kit's MOS subcircuit fills in as, ad, ps and pd from w and ng when they are
not given, so every MOS is simulated with its junction areas. Every npn13G2 is one Nx = 1 cell, and a larger device
is several separate instances, because copies made with m share one mismatch draw. Long nets carry estimated wire
loads as the kit's cparasitic. The trim codes in trim/codes.spice are mid-scale for every process and were written
by hand, because the production trim has not run yet.
