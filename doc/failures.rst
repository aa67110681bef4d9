Design failures
===============

Each entry is a failure met while building the chain, with its cause and the fix taken. Figures come from
schematic simulations of the block named, unless an entry says that they come from the extracted core.

Limiter, tail DAC and rectifier
-------------------------------

Stage gain high on the first cut
   A 400 ohm load gave 10.38 dB at tt in the loaded limiter tile. The load was cut to 382 ohm (rsil l = 54.5 um),
   which gives 10.02 dB.

Rectifier step short
   Ten unit sinks a pair gave a step of 173 uA, because the limited 1.95 GHz waveform is a rounded square that
   delivers about 69 % of a tail instead of the ideal 7/9. Twelve units a pair give 206 uA.

Spare-collector diode too narrow
   A 20 um PMOS diode sat at VDD - 1.33 V and left the large rectifier devices at 0.34 V collector-emitter.
   Widened to 40 um in the bench stand-in, and matched by the summer's SPARE diode.

Hot gain drift over budget
   The tile gain falls 0.18 dB at tt and 125 C and 0.25 dB at slow_hot, against a budget of 0.1 dB. The pair's own
   gain at 1.95 GHz falls 0.085 dB and the follower loss rises 0.09 dB, so the drift comes from the rsil RC poles
   and the followers' 1/gm, not from re. One follower a side instead of two did not help.

Bias
----

Zero-current states would not simulate from an initial condition
   A run at settled VDD that started from .ic with uic stopped at its first time point with a step too small in
   the npn13G2 instances (the self-heating temperature limit received NaN). The startup bench instead holds each
   state with bench clamps through a 100 ns ramp and releases them at 1 us.

Start-up overdrove the core cascodes
   A strong start-up device (w = 1 um, l = 2 um) pulled the mirror gate hard, the cascode gate overshot and Q2
   reached 1.70 V collector-emitter at fast_cold. The start-up device is now w = 0.5 um, l = 10 um (about one leg
   current) and the cascode-gate diode is four times wider, which lowers the gate by 0.15 V. The worst start-up
   VCE is 1.365 V.

Start-up reference taken with the clamps closed
   The clamp control source had no DC value, so the reference operating point had the core clamped and the ratio
   read 1e12. The control source now has a DC value of 0.

Start-up released by a leak on NB
   The start-up let go when NB was high, but with the core off NB had no path of its own to a rail, because its
   cascode MNC0 takes its gate from the dead NC line. A leak from VDD, such as the drain junction of MP4 when hot,
   could then hold the start-up released with the core off. The startup bench now holds the core off, sets NB to VDD
   until 0.5 us and leaks 10 nA into it, and releases the core at 1 us. On the ptat of commit ab712bd the bias read
   -1.6e-11 of its settled value at tt, with NB still at 3.30 V at 3 us. The start-up now senses a quarter-size
   copy of the mirror (MS4) in an NMOS diode (MS5), which falls towards VSS whenever pb is dead, and a device on the
   kick line (MS6) holds NB at VSS while the kick is on. The same case reads 1 at all four corners, with NB at
   0.25 mV before the release at tt.

   The floating NB also slowed the 10 ms ramp of startup_slow. On the old ptat, with the shunt, a run at tt took
   15,150 time points and 384 s of CPU, and NB rose to 0.42 V during the ramp. With the new start-up it takes 1,307
   points and 34 s, NB stays under 19 mV, and the start-up lets go at nearly the same point of the ramp (1.91 ms
   before, 1.69 ms now). The old start-up without the shunt takes 15,075 points and 408 s, and the new one with
   the shunt 1,241 points and 32 s, so the time went with the old start-up, not with the shunt.

Output side
-----------

Follower phase margin 38 deg
   The Miller-compensated second stage was too slow (200 uA, l = 1 um) and the nulling resistor was near 1/gm.
   Fixed with 400 uA, l = 0.5 um and a larger rsil nulling resistor, giving 78 deg on the follower alone.

Single-stage follower could not reach 1.6 V
   The driver node must sit at VOUT + Vbe (up to 2.5 V at 3.0 V), which starves a PMOS pair. The follower now has
   two stages, with an NMOS common-source stage driving the npn13G2 base.

Cascode bias off its rail
   A PMOS diode of w = 1 um, l = 6 um needed 3.1 V at 25 uA and left the summer cascodes fully on. Resized to
   w = 1.6 um, l = 1 um.

SUMIN pulled to VDD - 1.76 V at 1.8 mA
   A cascode bias only 1.38 V below VDD pushed the fold mirror into deep triode. The bias now sits about 1.65 V below
   VDD, which still leaves the cascode in saturation at 0.3 mA.

Fold gain 0.97
   Channel-length modulation in the six NMOS replica sinks against the swing on SUM. Fixed to 0.985 with l = 2 um.
   A cascode was not used because SUM must reach 0.4 V.

Follower loop broken at INN read nothing useful
   With INN held, the path through C1 and R2 back to INP is a positive loop that oscillates on its own. The loop is
   broken at the follower's output pin, where both paths pass, and read by double injection.

Follower output device saturated at VOUT = 1.6 V, slow_cold, 3.0 V
   Body effect in the hv NMOS cascode (bulk at VSS) puts its source at 1.76 V with the gate at VDD, so the npn13G2
   is saturated at the top of the output range. The law needs 1.4 V, which is reached. Mended later by an isolated
   body (Follower output saturated at 3.0 V and -40 C, below).

Overshoot after the step at slow_hot
   step_settle read 0.41 and 0.46 dB at slow_hot on the extracted core, which the review put down to the eight-unit
   rectifier devices saturating softly on the low spare line. Two scratch step runs ruled that out: with the
   self-heating of every npn13G2 off (selft = 0) the row read 0.43 and 0.51 dB, and with the spare line held 0.3 V
   higher 0.41 and 0.46 dB. VOUT instead overshot the -10 dBm level by 39 mV about 6 ns after the step and
   undershot the -40 dBm level by 27 mV after the step back. The follower's input pair gave 0.35 mS at slow_hot
   against a 10 um square Miller cmim, so inside the Sallen-Key loop the follower lost 1 dB and 27 deg at 150 MHz.
   With an ideal follower the same filter and summing resistor overshot 3.8 % and settled within 8 ns, and with the
   real one 9.5 %, still 0.7 % off at 10 ns. The pair now runs at 200 uA and is twice as wide, with a 7 um square
   cmim, and the row reads 0.065 and 0.086 dB at slow_hot.

Follower output device at 1.91 V after the faster follower
   With the faster input pair, the vce bench read 1.91 V on the follower's output devices at fast_cold and 3.6 V.
   On the turn-on to -10 dBm at 0.7 GHz VOUT rose to 1.78 V in 5 ns, ahead of the cascode gate, which 25 uA
   charges, so the output devices saturated (0.07 V), the loop lost hold and VOUT overshot before falling back past
   the collector. The same run with the cascode's terminals as they were read the same, so the terminal mend was
   not the cause. A 25 um cmim from the cascode gate to the output carries fast steps to the gate, and the bench
   reads 1.31 V there. The follower's phase margin is 83 deg at fast_cold and 136 deg at slow_hot, and
   with the cmim step_settle reads at most 0.095 dB at tt, 0.092 dB at slow_cold and 0.094 dB at slow_hot.

Creep after the steps at the cold corners
   With the overshoot gone, step_settle read 0.092 dB at slow_cold and 0.129 dB at fast_cold before the cascode
   gate cmim, and 0.187 dB at fast_cold with it. Each is set by a creep of 2 to 4 mV over the tens of ns after a
   step, which the final value of the level still carries. A
   scratch run at fast_cold that saved the bias lines found SUM creeping as VOUT does, so the creep comes before
   the filter. NC jumps 10 mV with the sign of each VOUT step and recovers over about 20 ns, and the limiter tail
   cascodes follow it. The fold cascode bias jumps 45 mV and recovers over about 10 ns. The follower's 60 sink
   cascodes have their gates on NC and their drains on VOUT. Taking their gate from NC through a 26 kohm rppd with
   a 30 um cmim to VSS moved the row from 0.086 to 0.056 dB at slow_hot but from 0.129 to 0.179 dB at fast_cold,
   so it was taken out. The PTAT intercept cascode (MPIC) also has its drain on SUM and was not checked.
   Not mended.

Creep after the steps traced to the rectifier self-heating
   A step run at fast_cold with zero-volt sources in the summing paths found the core's rectifier current at SUMIN
   about 4 uA above its final value 9 ns after the fall to -40 dBm, relaxing over about 20 ns, while the replica
   and intercept currents stayed steady. With the self-heating of the rectifier npn13G2s turned down (selft =
   0.001) the excess was gone, and with it off in the limiters nothing changed. At -10 dBm the single-unit device
   of each rectifier pair carries the whole tail for half of every cycle, and it stays warm after the fall. The
   kicks that VOUT gives NC (10 mV, through the 60 follower sink cascodes, lowering the limiter tails 0.12 % at
   11 ns) and the fold cascode bias (45 mV, through MS4) pull the other way and hide part of it. step_settle at
   fast_cold read 0.008 and 0.130 dB as drawn, 0.083 and 0.118 dB with the rectifier self-heating off, 0.007 and
   0.171 dB with NC held by 1 uF and 0.051 and 0.147 dB with the fold cascode bias held by 1 uF (scratch step
   runs on the extracted core, with the follower and filter of commit 0dd40f3).

Own gate lines for the output cascodes
   The follower's sink cascodes were given their own gate line (a 100 uA copy of the NC diode with a 20 um cmim)
   and MS4 its own copy of the fold cascode branch without a cmim. NC then moved 0.8 mV at a step and the fold
   cascode bias 14 mV, and step_settle read 0.021 and 0.180 dB at fast_cold, 0.009 and 0.045 dB at slow_cold and
   0.028 and 0.040 dB at tt with the follower and filter of commit 0dd40f3, because the thermal creep was no longer
   hidden. With the compensated follower and the new filter the same change read 0.114 and 0.158 dB at slow_hot,
   and the step bench lost its operating point at fast_cold in gmin stepping, source stepping and the ramped
   transient operating point. Moving MS3 onto the new line as well had lost the fast_cold operating point too. The
   lines stay shared, because the change moves the worst corner from slow_hot to fast_cold without lowering the
   worst figure. A scratch run with every rectifier npn13G2 doubled, which halves the power of each device, read
   0.016 and 0.091 dB at fast_cold with the separate lines, and moved the -10 dBm level by about +11 mV. That is
   a change to the drawn core.

Tail after the step at slow_hot not from REC0's coupling or self-heating
   After the compensated follower and the new filter, step_settle at slow_hot read 0.166 and 0.180 dB on the
   extracted core, from a tail that peaks 4 mV above the final value 8 to 9 ns after the rise and decays with a
   time constant of about 6 ns. REC0's bias resistors at 5 um instead of 20 um (1.5 ns against 6 ns with its
   coupling) read 0.153 and 0.162 dB on the schematic core, every npn13G2 without self-heating 0.173 and
   0.208 dB, and the rectifiers alone without it 0.172 and 0.206 dB, so neither is the cause. The run of the
   schematic core as drawn was stopped after 22 minutes of CPU without a result. A run that saved the bias lines
   found the fold cascode bias 22 mV high after the rise and 20 mV low after the fall, recovering over about
   8 ns, and NC 11 mV high, recovering over about 10 ns. Part of the tail is the filter's own damping: the output-section deck with current drawn from SUMIN
   overshoots 2.1 mV at slow_hot and is 1.8 mV off 10 ns after the step.

VCE bench's operating point at slow_hot
   At slow_hot and 3.6 V the vce bench found no operating point: newton gave NaN from the npn13G2 self-heating on
   its first steps, dynamic gmin stepping stalled near 2 uS, and source stepping and the ramped transient
   operating point failed too. Bisected on op decks, the stall was the ptat's base driver: MF drained into the VB
   line, and with the NB sink overdriven at 3.6 V and 125 C it pulled VB down to 0.59 V, which starved the core's
   references. MF now drains to VDD, and a copy of it (MF2) with its own resistor (RA2) sinks the CTAT part of the
   VB drop that MF's drain carried before. The op found the point in 9 of 10 perturbed starts against 1 of 9 before,
   and the vce bench reads 1.184, 1.249, 1.134 and 1.260 V at tt, slow_cold, slow_hot and fast_cold (schematic
   cells with the extracted core, signoff sim runs of the bench at each corner).

VCE bench's operating point lost under klu with the trimmed codes
   With the stage codes of the least-squares trim, the vce bench (every leaf on its schematic at 3.6 V) found no
   operating point at slow_hot and fast_cold under klu: newton, gmin and source stepping and the ramped transient
   operating point all failed (clean-clone CI run of commit b877536), where the same deck had converged at every
   corner with the stage codes at 8. Without klu, in the same 15 ps trapezoidal steps, it converged at both and
   read 1.1321 and 1.2313 V, the same as 10 ps gear steps (signoff sim runs). The vce deck no longer sets klu.

Replica sinks in triode at idle
   SUM idles at 0.20 to 0.27 V, which left the cascodes of the four replica sinks at 0.06 to 0.08 V against a
   saturation voltage of 0.17 to 0.23 V, and the sinks 4.6 % under their reference at tt. A cascoded NMOS sink does
   not fit there: with sink and cascode four times wider the pair still needed about 0.3 V. The sinks now take
   their current from the fold output (the source of MS4), where the cascodes have 1.7 to 2.6 V. The cascode gate
   diode and the triode device under it are narrower, which puts the sinks at 0.33 to 0.50 V against 0.21 to
   0.24 V.

Follower cascode drawn reversed
   The follower's cascode MC had its drain on the collector node and its source on VDD, with the bulk on the drain
   terminal. The symbol is now mirrored, so that source and bulk sit on the collector node.

Follower ringing at the output levels in use
   The loops bench read the follower at its idle point only, where VOUT sits at 0.23 V, and took the first 0 dB
   crossing: 106.6 deg at 402 MHz at tt. With VOUT set at 0.6, 0.95 and 1.3 V by a DC current drawn from SUMIN and
   every crossing read, the same follower gave 4.9 to 11.5 deg at 1.4 to 1.7 GHz at tt (`signoff sim
   signoff/moult.toml loops --corner tt`, schematic). Its loop gain lay on a shelf within a few dB of 0 dB from
   300 MHz to 1.6 GHz, because the zero of the 250 um rsil nulling resistor (1.75 kohm) on the 7 um Miller cmim sat
   below the crossing. On an output-section deck with 100 uA of 1.4 GHz ripple drawn from SUMIN, the ringing
   follower put 17.0 mV on VOUT at tt, against 5.4 mV with a 10 um cmim and 3.0 mV with a 12 um cmim on a 120 um
   nulling resistor. A 10 um cmim on the 250 um resistor read 73 to 77 deg but kept the shelf, with under 2 dB of
   gain margin at 1.6 GHz. The cmim is now 12 um square and the nulling resistor 120 um long (0.84 kohm), which
   gives 61.9 to 75.5 deg at the three levels and four corners with the filter below, and the ripple bench reads
   5.5 to 8.7 mV at tt and 12.7 to 17.5 mV at fast_cold (schematic).

Sallen-Key overshoot with the slower follower
   With the follower compensated, the output-section deck (275 to 690 uA drawn from SUMIN, 0.62 V at VOUT)
   overshot 53 mV at slow_hot on the old filter (schematic), because the follower's lag inside the Sallen-Key raises its Q.
   Less C1 and more C2 at about the same product lower Q at the same f0, and a shorter R2 raises f0 again (slow_hot):

   ================= ========= ========= ============== =================
   C1, C2, R2 length rise (ns) fall (ns) overshoot (mV) off at 10 ns (mV)
   ================= ========= ========= ============== =================
   22, 15.5, 11 um   2.61      2.71      53.2           3.5
   19, 18, 7 um      2.80      2.96      15.3           2.8
   18, 19, 5 um      2.85      3.03      7.0            2.3
   17, 20, 5 um      3.15      3.34      2.1            1.8
   17, 20, 11 um     4.05      4.23      0.7            0.8
   ================= ========= ========= ============== =================

   The filter now has C1 17 um and C2 20 um square and R2 5 um long. The ripple limits how far f0 can rise, since
   the fast_cold ripple (17.5 mV) grows about as f0 squared. In the chain at slow_hot the step rises in 3.19 ns and
   falls in 3.74 ns on the extracted core, and the fall at tt takes 2.41 ns, so the stretch response rows that the
   ringing follower met at tt and slow_cold are missed. The fold mirror adds 0.17 ns to the rise and 0.25 ns to the
   fall at tt (output-section deck, current drawn from SUMIN against current put into SUM), because its pole
   slows at the lower current of the -40 dBm level.

Whole chain
-----------

Law low at slow_cold with the planned intercept current
   With a PTAT intercept current of 169 uA (0.56 mV/K on Rsum), the first chain read 1.5 to 2.2 dB low at slow_cold
   and 0.5 to 1.0 dB high at slow_hot against the 27 C, 3.3 V line, so the whole chain drifts much less than the
   limiter knee alone. Its output moved about -36 mV at -40 C and +18 mV at 125 C, which a coefficient of about
   0.31 mV/K splits evenly. The intercept mirror was cut from 6.75 to 3.75 units (94 uA at 27 C). The constant part
   of the intercept does not enter the law error, which is taken against a line of the same process.

Slope spread over mismatch
   The first chain read 19.1 to 22.2 mV/dB over ten mismatch samples at tt, with the typical codes. Every rectifier
   tail and every limiter tail copied one small reference device (w = 2 um, l = 1 um, about 5 % of current
   spread each), and the slope DAC's 1 uA unit sinks (w = 0.5 um, l = 2 um) ran in weak inversion. The slope DAC
   sinks and the ZTAT reference now use l = 8 um at the same ratio, and the SB reference is eight units at eight
   times the current. The slope DAC's output mirror was also set to 1.95 of the sum, which moved the
   tt slope from 20.5 to 19.9 mV/dB at the mid-scale code. The spread fell to 19.0 to 21.2 mV/dB, still two samples
   of ten outside, and stays on the pending list.

Eight-unit NB reference broke the operating point
   Making the NB reference eight units at 200 uA, fed by an eight times wider PMOS mirror on the PTAT gate line,
   narrowed the slope spread a little (19.5 to 21.4 mV/dB), but the operating point of the whole chain then failed
   at fast_cold and at tt with 3.6 V, and the 10 ms ramp stopped at 4.7 ms. The change was taken out.

Ten millisecond supply ramp of the whole macro stops in ngspice
   A 10 ms ramp of VDD over the whole macro stops near 0.7 V (about 2.1 ms) with a time step too small in an
   npn13G2, with time step limits of 20 and 5 us, with trap integration and with looser tolerances. With a 1 us
   limit it ran for over ten minutes of CPU without finishing and was stopped. The kit's HBT model runs
   self-heating, and its temperature limit receives NaN while the devices barely conduct. The 10 ms ramp is run
   instead on the bias cells with the MOS loads of their bias lines (startup_slow), and the whole macro is started
   from each zero-current state at settled supply (startup). A larger gmin (1e-10) was tried and stopped unfinished.
   It was not pursued, because its leakage is of the order of the displacement current that the slow ramp must be
   free of.

Corners, mismatch and layout
----------------------------

Slope spread from the ptat core, not the NB reference
   Ten mismatch samples of the first chain spread the slope from 19.0 to 21.2 mV/dB. Bias-only runs over 20 to 40
   fixed seeds traced it: every tail and the intercept current spread 4.4 to 4.6 % together, and with the
   mismatch of the ptat core's npn13G2s switched off (the kit's mm_ok=0) the tails spread 1.5 %. The kit gives each
   npn13G2 a 10 % area mismatch whatever its size, and the small side of the delta-Vbe pair was one unit. It is
   now eight units against 64, with the small side at four times the current density, so the pair works at ln 32.
   The NB reference is four series stages of four units (a single device four times as long broke the tails'
   temperature law), the ZTAT output mirror is four times wider and the SB reference has 16 units. The tails now
   spread 1.5 % and the rectifier tails 1.25 %, and the slope spreads 19.26 to 20.14 mV/dB (sigma 0.30) over the
   ten samples on the schematic. Note that mm_ok=0 also moves the draws of every later device, so those runs with
   the ptat core's mismatch off were other samples as well (Sample 4 low by many groups at once, below).

Slow tail after level changes
   After a -40 to -10 dBm step VOUT dipped and crept for 20 ns, and after the step back it settled only after
   about 60 ns. Bench runs with the rectifier currents read through zero-volt sources showed the rectifier sum
   flat within 1 uA from 2 ns after the step, while the replica sink current jumped by 76 uA and relaxed over
   about 10 ns. The six l = 2 um replica sinks on SUM were kicked through their gate-drain capacitance by the
   0.6 V step of SUM. Turning off the HBT self-heating, halving the interstage coupling and holding NB, NC, VB, VF,
   SB, SC and the fold cascode bias with 20 pF each did not change the tail. The sinks now have NMOS cascodes
   whose gate comes from its own branch off NB (a diode over a triode device, 0.2 V across the sinks, decoupled
   by 1.35 pF). A first version that took the cascode gate's current from the fold cascode bias moved the tail to
   that line, which is kicked by the wide fold cascodes, so the branch has its own PMOS mirror.

Sweep levels read while they still moved
   The transfer sweeps held each level 10 ns and averaged its last 4 ns. With the window split into two halves of
   four input periods, the tt sweep of the extracted core (`signoff sim signoff/moult.toml law --corner tt`) moved
   0.32 to 2.16 mV from one half to the other, always downwards, so a 5 dB step leaves a tail of about 4.5 ns. With
   `--at hold=20n` the change was 0.23 mV at most and the levels read 1.3 to 2.5 mV lower, and with 40 ns 0.14 mV
   and a further 0.2 to 1.9 mV lower. A 20 ns hold passes the 0.5 mV check at tt and at slow_hot, and sweeps now
   hold every level 20 ns. The check does not see a creep much slower than the window, which still moves the low
   levels by about 2 mV between 20 and 40 ns.

Intercept moving with the supply
   The rectifier currents fell 0.6 % from 3.3 to 3.0 V, which moved the intercept about 0.3 dB. The rectifier
   tail sinks' bottom devices sat at 0.33 V drain-source, near triode, so their cascodes passed the swing of the
   emitters at low gain. The SC diode is now w = 1 um, l = 2 um, which lifts SC by 0.3 V, and the slope DAC's
   output mirrors are cascoded. The rectifier tail current now moves 0.15 % for 0.3 V.

Top of the range compressed
   At -10 dBm the law sat 0.3 to 0.5 dB under the line at every supply and temperature. The rectifier sum rose
   93.1 uA from -15 to -10 dBm at 3.0 V and 93.3 uA at 3.3 V, so the fold's headroom was not the cause: the top
   step is short because no detector sits above REC0 to add its onset there. The fold is now twice as wide
   anyway, which raises SUMIN by 0.17 V and keeps the rectifier output devices further from saturation when hot.

Follower output saturated at 3.0 V and -40 C
   Body effect held the hv NMOS cascode's source near 1.76 V. The cascode now sits in an isolated p-well
   (the kit's isolbox) with its body on its source, and the output device keeps 0.44 V collector-emitter at
   VOUT = 1.6 V, slow_cold, 3.0 V.

NC line kicked by level changes
   When the input came on, NC rose 19 mV and NB 3 mV, and both crept back over tens of ns (NB with a time constant
   of 50 to 60 ns), which the tails passed to the stage gains. The NC line now runs at 100 uA from a 64 um PMOS
   source into a narrower diode (w = 4 um, l = 1.8 um), which keeps the tail DACs' bottom devices out of triode and
   recovers in tens of ns, and NB and NC each get a 40 um cmim to VSS. A creep of about 4 mV at VOUT over 100 ns
   is left from NB; the step bench's settling row reads it.

REC0's coupling too small for the drawn input
   On the first extracted core the top of the law compressed: the wiring of the RFIN line and of REC0's inputs
   loads the divider that REC0's coupling cmims make with its bias resistors and the device's input. A sweep of
   the coupling on the schematic at tt moved the law error at -10 dBm from -0.36 dB (12 um) to -0.02 dB (16 um) and
   +0.15 dB (20 um). The caps are now 20 um, which the extracted wiring pulls back towards the line.

Whole-macro runs on the extracted core over their time limits
   Magic extracts each finger of a MOS as a device of its own, so the core's 44 transistors became 608 PSP
   instances, and a tt sweep of the macro took 967 s of CPU against 499 s with the same transistors joined. The
   intercept run at tt passed the 30 minutes that a run may take, and the whole CI run passed its 120. The
   extraction is now reduced as the schematic draws it: layout/reduce.tcl joins the fingers of each device into
   one device with ng fingers, with the widths and junctions added up, and signoff checks the result against the
   schematic and Magic's capacitance. At tt the slope read 20.164 mV/dB on it and 20.169 on Magic's own netlist.
   The long benches also get more than 30 minutes a run.

Start-up bench stopped at the fast hot crossings
   The bench's clamp held the ptat core's base at 0.8 V until release, which drove the 72 core devices hard enough
   at 125 C and fast process that the run stopped. The clamp now holds 0.6 V.

VCE bench stopped on the follower's isolated well
   The bench walks the netlist for every npn13G2 and refuses any subcircuit that it does not know, and it met the
   kit's isolbox that the follower's cascode now sits in. The isolbox is a diode structure with no npn13G2 in it,
   and the walk passes over it now.


Law low at slow_hot after the intercept coefficient was halved
   The coefficient was halved to 0.153 mV/K from whole-chain runs at tt on the schematic, which then read 0.67 dB
   high at 125 C and 0.63 dB low at -40 C. On the extracted core of commit c36fb13 the law at slow_hot read -1.90
   to -1.23 dB, past the limit, while slow_cold and fast_cold stayed within -0.23 to +0.48 dB. Runs of one level
   (-25 dBm, 30 ns) on the same netlists read 22 mV low at tt and 125 C against 27 C and 5 mV high at -40 C, so the
   hot end had lost about 0.9 dB since that fit. The NC line, REC0's coupling, the slope DAC ratio and the
   extraction all changed in between, and which of them moved the hot end is not traced. In the same runs the wcs
   resistors took a further 8 mV off the hot end and 3.0 V another 3.5 mV, while the slow MOS, the wcs HBT and the
   wcs capacitors moved it under 1 mV. With the mirror at 4.25 units (0.369 mV/K on Rsum, read by the intercept
   bench) slow_hot read -0.91 to -0.22 dB, but the intercept bench put the tt ends 0.37 dB apart, past the 0.25 dB
   of its row, and fitted 0.278 mV/K, which would leave slow_hot near -1.36 dB. The wcs resistors and the low supply
   take the hot end of the slow corners lower than tt's, which one coefficient cannot follow. The mirror is back at
   3.75 units (0.33 mV/K), which meets both rows: the coefficient sits between the tt fit and the centre of the
   three temperature corners, at the cost of conformance margin at slow_hot: in the CI run of commit b23479f
   slow_hot reads -1.04 to -0.43 dB and the intercept balance 0.20 dB.

VCE bench's operating point at slow_cold and 3.6 V
   With the intercept mirror at 3.75 units, the vce bench (every leaf on its schematic) found no operating point
   at slow_cold and 3.6 V: gmin stepping, source stepping and the transient operating point failed, with ngspice
   reporting the substrate diode of the isolbox under the follower's cascode. The same deck had converged with
   the mirror at 1.85 units. A 1 Tohm shunt on every node (ngspice's rshunt) lets dynamic gmin stepping finish;
   it carries 4 pA at most.

Model and trim
--------------

Slow-corner sweeps spent their time factoring the matrix
   A whole-macro sweep at slow_cold took 2214 s of CPU against 452 s at tt for the same 10050 time points and 15 %
   more Newton iterations. ngspice's solver, Sparse 1.3, refused the small pivots of the cold matrix under its
   default thresholds and left 49,429 fill-ins against 12,500 at tt, and factoring took 1637 s. KLU kept 9,157
   fill-ins and ran the sweep in 379 s with the same levels to the last digit, but lost the operating point at
   fast_cold and on three of the ten mismatch samples at tt; a 1 Tohm shunt on every node mended fast_cold and one
   of the samples, not the other two. Sparse with
   pivtol = 1e-20 and pivrel = 1e-6 kept 5,168 fill-ins and ran the sweep in 430 s at slow_cold and 435 s at
   fast_cold, with the same levels to the last digit (`signoff sim signoff/moult.toml slope` on commit 29fe99e with
   the options changed), but the s11 bench's operating point at fast_cold failed under it, as it now does under
   the default thresholds since the replica change. pivtol = 1e-20 alone keeps 5,785 fill-ins, and a 2 ns run at
   slow_cold takes 29 s against 124 s.

Operating point at fast_cold lost after the replica change
   With four replica sinks, the whole macro's operating point at fast_cold failed in the law and slope benches of
   a CI run (gmin stepping, source stepping and the transient operating point), and the s11 bench's failed under
   the default pivot thresholds too. The kit's npn13G2 self-heating turns the first Newton steps into NaN, and
   which start recovers changes with small changes of the circuit and the options. A shunt of 300 Gohm on every node
   left the law, slope, step and ripple benches failing there and one of 100 Gohm the s11 bench; 30 Gohm (0.12 nA at 3.6 V) lets every bench's
   operating point converge at every corner, the ten mismatch samples at tt and the vce bench's at 3.6 V included
   (operating points of each bench's deck from the run at mid-scale codes). Every configuration then set pivtol =
   1e-20 and rshunt = 3e10, and the vce bench's own 1 Tohm shunt is gone.

Operating point without the solver shunt
   The 30 Gohm shunt gave NB, which had no DC path with the core off, a path to VSS. Without it, an operating
   point of the whole macro (extracted core) at fast_cold on the ptat of commit ab712bd failed in gmin stepping,
   source stepping and the transient operating point, after 8.4 min of CPU. With the start-up that senses a copy
   of the mirror (Start-up released by a leak on NB) the same deck converges in gmin stepping at tt, slow_cold,
   slow_hot and fast_cold. No configuration sets rshunt now.

   The vce bench at slow_cold and 3.6 V (every leaf on its schematic) still failed, in gmin stepping, source
   stepping and ngspice's default transient operating point, with NaN from the npn13G2 self-heating, while an op
   deck of the same circuit that differed only in its RF source converged in gmin stepping. With gmin = 1e-13,
   itl1 = 1000, noopiter, or gminsteps and srcsteps at 100, gmin and source stepping failed again, and each run
   was stopped in the default transient operating point after a few minutes. The transient operating point now
   ramps the supply over 1 us and runs to 3 us (optran 1 1 1 10n 3u 1u), so the circuit's own start-up settles the
   state as in the startup bench, and it finds the same RP voltage (0.0708983 V) as the op deck that converged. It
   runs only where the three earlier methods fail. It ramps the time-zero value of a pwl source, so the startup
   deck's operating point at ff_hot_high_wcs came out with VDD at 0 V and RP at 1.6e-14 V, which the startup_bias
   row caught. The startup decks now set their supply ramps after the operating point.

   At the crossing ff_hot_high_wcs the op deck converged in gmin stepping with MS4 and MS5 alone, and fails in
   gmin stepping, source stepping and the ramped transient operating point once MS6 is added, at w = 1 um, l = 2 um
   and at w = 0.5 um, l = 10 um. Without MS6 the leak case of the startup bench stops on a time step too small in an
   npn13G2 of REC3 just after the release, at tt and fast_cold, because NB is still at VDD. MS6 stays, and the
   crossing has no operating point yet.

Operating point of 32 slope DACs
   The model's first DAC deck held one slope DAC at each code, and its operating point ran for minutes in dynamic
   gmin stepping without converging, as did 32 codes stepped by alter and op and a dc sweep of the code. A transient
   that stepped the code every 10 ns read codes 8 and 16 high, because the bias lines had not settled after a
   change of several bits. The slope DAC's sinks are binary-weighted widths, so the deck now reads codes 0, 16 and
   31 and puts the others on the line through the ends, and it fails when code 16 lies more than 0.5 % off that
   line (it lies within 0.01 %).

DC sweep of the output section stalled
   A dc sweep of a current added at SUMIN restarted gmin stepping at every point, because the kit's npn13G2
   self-heating gives NaN on the first Newton steps. The summer's table now comes from a transient staircase of
   the added current, 100 uA a step, each level held 6 ns.

Model from leaf cells read the drawn core high
   With every stage taken from the tile of leaf cells, the model read 0.6 to 1.9 dB above the transistor chain at
   tt, and 0.5 to 0.8 dB below the same chain on the core's schematic (`signoff sim signoff/moult.toml model
   --corner tt`, with and without `--schematic`). The extracted wiring loads the limiter outputs with 43 to 55 fF
   and the bases with about 40 fF, against the 15 fF that the tile carries, and takes the stage gains down.
   The model's stage tables now come from the drawn core itself, driven through 50 ohm and read at each limiter
   output. The rectifier tables still come from the tile, and the core's sum takes 0.998 of what they predict at
   its stage amplitudes.

Tables put a ripple of their own spacing into the law
   Straight pieces in log amplitude, and then cubic pieces on points 4 dB apart, gave the model's law a ripple of
   up to 2 mV/dB with the tables' own period, which the trim read as knees. The tables are now monotone cubics on
   points 2 dB apart, and the law's rise varies smoothly between 19 and 22 mV/dB over -50 to -10 dBm.

Law compressed below -48 dBm
   The follower does not follow below about 0.4 V, and with the replica taking all six idle currents off the sum
   VOUT read 0.33 V at -55 dBm and rose 13 mV/dB from -55 to -50 dBm at tt. The replica now takes four idle
   currents off, so two (about 140 uA) stay on Rsum. Both the idle current and Rsum follow rsil over temperature,
   so the added 0.14 V does not move with it. VOUT is 0.43 V at -55 dBm and 1.34 V at -10 dBm at tt on the
   extracted core.

Knees too faint for the trim
   The trim compares the segments between the knees of REC0 to REC4. On the model at tt the law's rise varies by
   under 1 mV/dB between knees, and the trim finds three knees, not five. A stage's tail code also moves its
   limiting level, which the rectifiers follow, so two codes on LIM3 raise the law by 3.0 to 4.8 mV at every
   level, and the shape of the law changes by under 0.1 dB. The trim held LIM1_CODE to LIM5_CODE at mid-scale when it
   could not find the five knees, and trimmed SLOPE_CODE alone, until the stage trim from measured sensitivities
   below replaced the knees.

Stage trim from measured sensitivities
   Since the law shows no knees, the trim now moves each stage code by 4 from mid-scale, takes the offset and slope
   out of each sweep over -50 to -10 dBm and solves for the codes by least squares with a ridge toward mid-scale.
   On the model it took the law error from 0.100 to 0.055 dB rms at tt (0.257 to 0.155 dB peak), from 0.111 to
   0.068 dB at slow and from 0.086 to 0.057 dB at fast, with codes 3, 11, 8, 10 and 9 at tt. On the extracted core
   at 27 C and 3.3 V the law from -45 to -10 dBm in 5 dB steps went from 0.174 to 0.124 dB rms at tt and 0.181 to
   0.131 dB at slow (fast: withdrawn, since the earlier figure was not reproduced on the landed design), but the
   trimmed slope read 19.82 mV/dB at tt where the model gave 20.02, because the model's slope is about 1 % high,
   one SLOPE_CODE. The ten mismatch samples then read 19.16 to 19.93 mV/dB (signoff sim runs of the law bench with
   the new codes). On the synthetic staircases with sharp knees the least-squares optimum is not equal stage gains,
   so those test cases stay as listed misses. The ridge of 2e-5 dB squared a code squared was chosen from runs at
   5e-6 to 5e-5 on the tt model with planted errors: below it LIM1 ran to code 0 on the nominal part, above it the
   law error fell less than half as far.

Model read high from its window bookkeeping
   blocks::fundamental integrated only between the samples inside a window but divided by the whole window, so a
   constant read 0.985 in the idle window and about 0.995 at the levels: each rectifier's rise read about 0.7 uA
   high, about 0.2 dB on VOUT. The summer table, taken at SLOPE_CODE 16 with two standing currents on Rsum, was not
   corrected for those currents at other codes (+0.13 dB at code 14). The integral now runs over straight pieces
   cut at the window's ends, the two standing currents scale with the slope code, and the output section's f0 and
   Q are read between the frequency points around 90 degrees. model_agreement at tt went from 0.076 to 0.325 dB
   (CI run of commit 30d22fe, chain in 10 ps gear steps) to -0.260 to 0.126 dB (signoff sim run of the model bench,
   chain and block runs in 15 ps trapezoidal steps), which leaves the model's slope about 1 % high and short of the
   0.15 dB aimed for. With the trimmed stage codes it reads -0.26 to 0.41 dB, 8 mV high at -10 dBm (clean-clone CI
   run of commit 8b16274). At slow_hot the model reads 0.56 to 2.17 dB below the transistors from -45 to -10 dBm, and at
   fast_cold 0.35 to 0.97 dB above them, so the model misses the drift at those corners over the whole window, not
   only below -45 dBm (signoff sim runs of the model bench at those corners with the trimmed codes).

Slope over mismatch below the limit after the trim
   At mid-scale codes the ten mismatch samples at tt read 19.11 to 20.53 mV/dB around a nominal 20.25 mV/dB. The trim
   sets SLOPE_CODE 14 at tt for 20.0 mV/dB on the model, the transistors then read 19.86 mV/dB, and in the CI run of
   commit 30fee1c the samples read 18.72 to 20.13 mV/dB, sample 4 below the 19 mV/dB limit. That sample lies 1.14
   mV/dB below the nominal slope, so it would miss even at exactly 20.0 mV/dB. The row stands on the pending list.

Sample 4 low by many groups at once
   Sample 4 of the slope bench at tt read 18.717 mV/dB against 19.860 nominal, and a deck with the same seed
   read it again to the last digit. The kit's mm_ok = 0 takes a device's draws out of the sequence, which moves
   every later device's draw, so each group was taken out instead through a copy of the kit's subcircuit whose
   mismatch terms are multiplied by zero, which keeps the sequence. With the mismatch of one group off the sample
   read 19.043 mV/dB for the single-unit rectifier outputs (Q2 and Q4 of the six rectifiers and the replica),
   18.941 for the fold mirror (MS1 to MS4 and MSP), 18.897 for the ptat cell, 18.860 for the ztat and the slope
   DAC together, 18.769 for the five tail DACs, and 19.320 for every cell outside the core. The core's other
   devices take the remaining 0.21 mV/dB. No group explains the sample alone. It lies low because the rectifier
   outputs (0.33 mV/dB), the fold mirror (0.22), the ptat cell (0.18) and the ZTAT and SB references (0.14) all
   err the same way.

   The references outside the core were made larger: the ptat pair 16 units against 128 (since back at 8 and 64,
   Larger ptat pair lost the operating point beside the NB clamp), the NB leg and its
   stack carry four times the current on four times the width, the ZTAT output mirror runs at l = 2 um, the
   ZTAT pair and its load have four times the area, and the fold mirror runs at l = 0.75 um with the same w/l.
   With the SB reference also at 64 units and four times the current, the ten samples read 19.15 to 20.48 mV/dB
   (sigma 0.38) around a nominal 19.945 mV/dB, sample 4 lowest, and slow_hot read 20.003 mV/dB (`signoff sim
   signoff/moult.toml slope --corner tt --samples 10`, and the same at slow_hot with `--samples 0`). The extra ptat units move the
   draws of every cell after the ptat cell, so samples before and after the change differ there by more than the
   sizes. With only the rectifier outputs mismatched, samples 1, 4 and 5 read -0.006, -0.326 and +0.171 mV/dB
   off the nominal, about 0.2 mV/dB rms from that group alone. They and the core's other devices were not
   changed, because the core would have to be redrawn.

SB reference at four times the current lost the operating point at fast_cold
   With the SB reference at 64 units and its mirror from the slope DAC's sum at four times the current, the
   slope bench found no operating point at fast_cold (dynamic and true gmin stepping, source stepping and the
   transient operating point failed). The same deck with the old slope DAC and every other change kept
   converged in dynamic gmin stepping, as did the deck with every old cell. The SB reference is back at 16
   units. The slope then reads 19.946 mV/dB at tt and 20.404 at fast_cold nominal, and sample 4 reads 19.145
   (its deck rerun by hand with the SB reference changed back). The other nine samples were not rerun.

Larger ptat pair lost the operating point beside the NB clamp
   With the start-up's NB clamp (MS6) and the larger references together, the law bench found no operating point
   at fast_cold (gmin stepping, source stepping and the ramped transient operating point failed, on the sources of
   commit b36e230). An op deck at fast_cold converged with the ptat pair back at 8 and 64 units (rptop 0.070807 V),
   and with the NB leg back at its old size and the pair at 16 and 128 (0.070659 V). The pair is back at 8 and 64
   units, which also saves the CPU of 72 npn13G2 instances in every whole-macro run, and the NB leg keeps four
   times its width. With it the op deck converges at tt, slow_cold, slow_hot and fast_cold.
