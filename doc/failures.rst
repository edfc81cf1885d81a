Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from runs of the bench that each
entry names through ``signoff sim``, on the schematic or, where the bench holds matlo_ea, on its
extracted layout, or, where no bench is named, from design decks of the bias mirror, error
amplifier and pass stage in a closed loop that were run by hand and are not part of the project.

Bias mirror did not start at ss_cold
------------------------------------

The IBIAS pin rose to 12 V at ss_cold in the bias bench. The input cascode takes its gate from
VBNC, which is made from the mirror's own PMOS current, so with every line at zero the 5 uA had
no path. An NMOS from IBIAS to VBNC now lifts VBNC until the cascode conducts, and turns off in
normal operation, where VBNC sits above IBIAS.

Slow wake from incomplete steering in the OTA
---------------------------------------------

The first OTA had folding sinks of 3 uA and then 4 uA against a tail of 5 uA and 7 uA. With FB
far below VREF the whole tail went into one fold node, which rose to the common-source node, so
the common source rose too and the other input device conducted. The output then sank 1.9 uA
instead of the sink current, and VOUT took 36 us to reach 99% after RUN. The sinks now carry
9 uA each, above the whole pair current at every corner, and VOUT reaches 99% about 13 us after
RUN.

Output noise above the limit
----------------------------

The loop with sinks on VBN gave 62 uVrms at tt and 1 mA, above the 60 uVrms limit. The sinks
ran in moderate inversion with a gm near that of the input pair and gave about 60% of the noise
power. They are now 1 um by 8 um units in strong inversion on their own bias line VBNS, which
gave 43 uVrms. Widening them to 9 uA for the steering above raised this to 49 uVrms.

Operating points of the whole core
----------------------------------

An ``.op`` of the whole core reached false points, for example VOUT at 0.53 V with the gate at
0.79 V at ss_cold, where a transient from the same state settles at 1.199 V. Without the VIN-good
detector the same operating point converged, so its start-up sends gmin and source stepping
astray. With an ideal current source as the load the same search also found VOUT at -14 V. The
benches now load VOUT with an NMOS mirror, which cannot pull VOUT below VSS, and the
small-signal benches settle the regulator in a transient, then reload the circuit with every
node of the last point as a ``.nodeset``. The accuracy search uses settled points of one
transient in place of operating points.

Slow start of the VIN-good detector
-----------------------------------

At ss_hot and 1.5 V the detector took 15 us to clear BAD, because its rising threshold of
1.44 V was only 60 mV below the rail, and the wake at ss_cold and 2 mA took 55.5 us. The threshold
is now near 1.35 V and the detector's comparator bias 200 nA instead of 50 nA, which gives a
start of 2.7 to 6.5 us.

Solver stall in the VIN-good detector
-------------------------------------

Transients stopped with a time step too small at the detector's input PNP when BAD fell at the
moment the bias lines were enabled. Filter capacitors on its sense nodes did not help. The
settling sequence of the benches now enables the bias 11 us after EN, as the sequencer does, and
the accuracy deck sets ``trtol=1``.

Shutdown current from the comparator's common source
----------------------------------------------------

To keep the generator's wells defined while disabled, both common-source nodes were first pulled
to VIN with BIAS_EN low. The shutdown bench then read 10.5 to 35 uA, because the comparator's
pair conducted from CSC into its own NMOS load. Only the OTA's common source CSP is now pulled
up, whose pair drains into folding sinks that are off, and shutdown reads 3.5 nA at tt and
11.6 nA at ff_hot.

Pass gate below 0.45 V at ss_cold
---------------------------------

With the pass device at 560 um the gate sat at 0.448 V at ss_cold, 1.5 V, 2 mA and code 7, not
at ss_hot as the plan expected. The device is now 620 um wide.

Overshoot on load release
-------------------------

A load step from 2 mA to 0 in 1 us lifted VOUT to about 1.52 V at tt in the first cut, and only
the divider's current brought it back, over about 10 us. The OTA can move the gate through Cc
at only about 0.2 V/us, so VOUT carries the gate up through Cc. With the wider pass device and
the smaller Cc of the load-step repairs below, the loadstep bench reads a release of 229 to
282 mV over the four corners on the extracted core. No limit of the specification covers this
step, and it is left open. The accuracy search orders its points so that the load only steps up.

Noise margin at the hot corners
-------------------------------

The noise bench gave 58.6 uVrms at ss_hot and 56.2 uVrms at ff_hot against 60 uVrms, before
any extraction or mismatch. The pair, the folding sinks and the loads were still sized for
matching and headroom, so their flicker noise set the figure below 1 kHz. All three now carry
several times the gate area (pair 120 um by 3 um, sinks 36 um by 16 um, loads 192 um by 4 um),
which gives 34.5 to 46.8 uVrms over the corners on the extracted core.

Wake-up set by the settling count
---------------------------------

PGOOD rose 53.5 us after EN at tt, 25 us after VOUT was within 1%, because the count of 40
cycles had been chosen before any settling was measured. The wake bench now prints the
settling time from RUN and the margin to PGOOD, and the count is 28 cycles, which leaves at
least 9.8 us over the corners, loads and mismatch samples.

Droop on a fast load step
-------------------------

A 0.1 to 1 mA step in 1 us drooped 180 mV at ss_hot with the 620 um pass device and 40 pF of
Cc, because the OTA slews the gate at about 0.2 V/us and the step needs more gate swing than
that in 1 us. Doubling the pass width halved the swing that the step needs (147 mV). Doubling
the tail and the sinks gave 154 mV from 178 mV in a trial, but cost about 8 uA of quiescent
current and phase margin, and was dropped. Cutting Cc to 32 pF raised the slew rate and gave
141 mV, within the 150 mV of the stretch row at every corner.

Overshoot of VBN at bias enable
-------------------------------

When BIAS_EN rose, VBN rose to about 1.4 V for a few hundred nanoseconds before it settled,
because the mirror's cascode line VBNC started from VSS while VBP was still at VIN. The cascode
line is now lifted from VIN by a pair of start-up devices while VBP is high, so VBN no longer
overshoots.

Solver stalls at the pnpMPA
---------------------------

Transients of the whole core stopped with a time step too small at the kit's pnpMPA, in the
detector and in the generator, at moments that moved with the step limit and the charge
tolerance. Raising the charge tolerance per bench moved the stall elsewhere. A gmin of 1e-13
with the default charge tolerance, gear integration and a trtol of 1 ends them in every bench.
The accuracy bench still repeats a stalled run with a smaller step limit before the sample
fails. The benches with the sequencer first kept a global step limit of 20 ns: with 0.1 us the
wake bench stalled at ss_cold and 1 mA at a generator pnpMPA 28.9 us into the run, and the
EN-pulse bench at ss_hot at the detector's bias line just after EN fell in the soft start. The
limit is now kept only where a stall was seen, as the next entries describe. The settling
transients of the psrr and stability benches run with 0.2 us steps at every corner without a
stall. The loadstep bench stalled at tt at 180 us, where its load leaves zero, with 1 us steps (at
the generator's pnpMPA) and with 0.5 us steps (at the detector's), and runs with 0.2 us.

Kick of VOUT when EN falls in the soft start
--------------------------------------------

EN low for 2 us during the soft start lifted VOUT by 18 to 42 mV, because the clamp pulls the
gate to VIN through Cc faster than the 20 kOhm discharge can hold VOUT while the pass device
turns off. A 5 kOhm discharge (rppd 1 um by 19.4 um, with a 16 um switch) holds the kick to
1.6 to 2.5 mV. The shutdown current is unchanged, because the discharge path is off with EN
high and draws from VOUT only.

Shutdown current read too early after DVDD falls
------------------------------------------------

The dvdd bench read 1.18 uA from VIN at ss_hot with DVDD absent, against 1 uA, in a window 15 to
25 us after DVDD fell. The current was still falling then, and reads 4.2 nA 45 to 55 us
after DVDD fell. The bench now holds DVDD off for 55 us and reads it in that later window.

Safe state of the EN shifter
----------------------------

The EN shifter's FORCE was tied to VSS, so when DVDD collapsed while regulating, EN and its
complement both fell to 0 V and the latch kept ENV at VIN. The detector stayed enabled and drew
1.24 uA from VIN at tt with EN low. The detector's DVDD-absent node, buffered as DVDD_LOW, now
drives that FORCE.

Spread of the detector, the comparator and the NWC leg
------------------------------------------------------

Over 20 mismatch samples the detector drew 2.27 uA at ff_hot at mean plus three sigma, the
comparator's rising trip reached -2.52 mV at ss_hot, and the NWC leg 1.02 uA, each against its
row. Each used minimum-area devices where a few millivolts of threshold spread move the
result. The detector's self-biased loop, mirror and comparator tail went to 32 um2 devices and
its resistor to 300 kOhm, the comparator pair to 64 um by 6 um with a 9.2 um by 31 um load, and
the NWC leg's sink to 8 um by 6 um.

Operating point at VIN = 0 V
----------------------------

A VIN ramp from 0 V with EN high stopped ngspice at ss_cold before the first time point, after
gmin and source stepping failed at the detector's input PNP, with every node at NaN. The
operating point exists, and every VIN-domain node is at 0 V in it. The detector's sense nodes
(TOP, HYS, T, A, B and E) are tied to the rest of the circuit only through junctions at zero bias
and the shunt conductances, and the iterations carry them towards 0 V through ever smaller
values. When cold these reach the subnormal range of floating point, and a device evaluation
then returns NaN. A temperature sweep from 0 C moved the sense nodes from 1.7e-250 V to
1.7e-300 V at -15 C and failed at -16 C. With subnormal numbers flushed to zero in a scratch run,
the same search found the point in about 2 s, and the ramp from it gave the same figures as the
bench. A 10 kOhm path from each sense node to VSS did not help, and the sequencer's co-simulation
plays no part, so the circuit is unchanged. The VIN-ramp bench starts from every node at 0 V
(``uic``), which differs from the operating point only in the DVDD domain.

Operating points of the pass and OTA benches
--------------------------------------------

The pass bench found no operating point at ss_cold with VIN at 2.0 V, best-case passives and
2 mA. It now settles the loop in a transient and reloads it with that state as a ``.nodeset``,
as the small-signal benches do, and the OTA bench does the same. The OTA bench simulates the
schematic leaf cells, because extraction renames the tail's internal node that it probes.


VIN_OK during a DVDD ramp with EN high
--------------------------------------

With EN high while DVDD ramped, VIN_OK rose to 0.6 V with DVDD near 0.6 V at ss_cold, so the
sequencer's reset could end before its flops were working. The detector's output stage runs on
DVDD and cannot hold VIN_OK low while DVDD is below the NMOS threshold, and the detector released
VIN_OK at 0.58 to 0.81 V of DVDD. The DVDD-absent node now pulls VIN_OK low from VIN through its
own NMOS. Its pull-down was weakened and given a keeper whose current falls with DVDD, so VIN_OK
is released at 0.72 to 0.95 V over the corners, where the sequencer's flops work (from 0.5 V at
ss_cold).

Droop in the first clock after PGOOD
------------------------------------

In the logic bench a 150 ns droop that started 100 to 900 ns after PGOOD first rose did not
restart the settling count, and PGOOD returned 3.1 to 3.9 us after the comparator. The ``armed``
flag took the good flag one clock late, so the comparator cleared the good flag before ``armed``
was set. ``armed`` now sets on the same edge and condition as the good flag, and PGOOD returns
32.9 to 33.7 us after the comparator, after a new count.

Trim code sampled while running
-------------------------------

The trim decoder loaded SEL on every clock. A TRIM change while regulating moved the target with
PGOOD high, and a change across a clock edge gave another code for one cycle. SEL is now loaded
on the edge that enters BIAS and held until reset.

Operating point of the error amplifier's characterisation
---------------------------------------------------------

An operating point of the bias mirror and matlo_ea with the OTA output held at the pass gate's
voltage failed. With the input 0.3 V below VREF, gmin and source stepping failed at the
generator's pnpMPA, and with both inputs at VREF every node came out NaN after 64 s. The model
bench now settles these blocks in a 40 us transient with the bias enabled at 2 us, reloads the
last point as a ``.nodeset``, and sweeps the input outwards from the balanced point in both
directions.

Pass gate capacitances of the wrong sign
----------------------------------------

With the pass gate fed through 1 kOhm, the gate's RC phase times gm2 dominated the imaginary
currents and gave Cgs = -20.6 pF and Cgd = +22.7 pF. With the gate held directly, gm2's own phase
lag of about 28 ps still gave Cgd = -0.29 pF, which the model rejects. The capacitances are now
taken from the current into the held gate while VIN or VOUT is driven, which gm2's phase does not
enter: Cgs = 1.91 pF and Cgd = 0.21 pF at tt.

Stall at the detector's PNP on an ideal EN step
-----------------------------------------------

After the DVDD-absent detector was changed, the EN-pulse bench stopped with a time step too small
at the VIN-good detector's unit pnpMPA at tt and 0 mA, in both of its runs, at the moment EN fell
and the detector was disabled. The bench switched EN with an ideal step through 1 kOhm. With the
same circuit, a scratch run either of the detector's earlier pull-down or of its earlier keeper
finished, so the stall is a numerical one at that edge. EN is now driven through a
sg13g2_buf_1 on DVDD, as in the DVDD bench, which gives it a real edge, and both runs finish.

Clock edges stepped over without a step limit
---------------------------------------------

With the 20 ns limit of the sequenced benches lifted, PGOOD rose 36 ns late at ss_hot and at
ss_cold with VIN at 2.0 V. Once a step could exceed about 50 ns, ngspice dropped the breakpoint at
the end of the clock's rising edge at 31.5 us, 34.5 us and several later edges, took the 5 ns edge
in one step of 20 to 40 ns, and so showed it late to the sequencer's bridge. The limit had hidden
this. Every bench with a clock now carries a second pulse source whose corners lie at the ends of
the clock's edges, and which sets the end of each rising edge from the falling edge before it.
PGOOD then rises 1.5 ns earlier than with the limit, because the edge is sampled more finely.

Stall at the comparator's trip without a step limit
---------------------------------------------------

Without a step limit the wake bench stopped with a time step too small at ss_cold, 2 mA and VIN
at 2.0 V, at the generator's pnpMPA 27.9 us into the run, 400 ns after PGFB crossed VREF and before
PG_CMP rose, when a step of 28 ns met the comparator's slow trip. A limit of 250 ns failed the same
way, and 100 ns passed. The sequenced benches now keep the 20 ns limit from VOUT at 1.1 V until
1 us after PG_CMP rises, and clkstop from its load step until 1 us after PGOOD falls.

Stall in the EN-pulse bench with long steps
-------------------------------------------

With the 20 ns limit lifted, the EN-pulse run at ss_cold in the soft start stopped at 20.1 us with
a time step too small at the VIN-good detector's pnpMPA, just before VOUT reached 0.3 V. The step
that crossed 0.3 V took in the trigger, the timer and the EN fall at once, and no smaller step
converged after the rejected one. Limits of 100 ns and 200 ns failed at the same point, and an EN
fall at the same time from a plain time condition passed. The bench now runs with steps of up to
50 ns and crosses each edge of the EN pulse in steps of 20 ns.

Catch of the Cc fault by the noise bench
----------------------------------------

With Cc returned to VSS the loop oscillates through the noise bench's settling transient (VOUT at
50 us is 1.48, 1.07, 1.20 and 0.84 V at tt, ss_cold, ss_hot and ff_hot), so the ``.nodeset``
taken from its last point is a snapshot of that oscillation. With 20 ns steps the operating-point
search from it fails at ff_hot, and ngspice's transient operating point finds VOUT at 0.69 V,
where the noise is 548 uVrms. With 0.2 us steps the search converges at once to the regulating
equilibrium at 1.199 V, whose noise is at most 55.1 uVrms at any corner, so the fault passes. A
catch by the noise row therefore rested on the path of the search and not on the loop.

The noise bench now also prints VOUT's peak-to-peak over the last 10 us of its settling transient
(``settle_pp_uv``), long enough to hold a full period of an oscillation at 100 kHz, and row
``noise_settle`` bounds it at 4000 uV at every corner at 1 mA. The fault's entry names that row.
The transient keeps its 20 ns steps and now stores its output from 40 us on the 0.2 us grid
(``option interp``), so the raw file for the ``.nodeset`` stays small. The settled point and both
noise rows read as before (39.02 uVrms at tt on the clean core, 58.38 uVrms at tt under the
fault). The measure runs after the raw file is written, because a result taken before it is
written out as a node and comes back as a ``.nodeset``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Clean core
     - Cc fault
   * - tt
     - 16.3 uV
     - 906 mV
   * - ss_cold
     - 40.7 uV
     - 311 mV
   * - ss_hot
     - 588 uV
     - 28.0 mV
   * - ff_hot
     - 13.1 uV
     - 1238 mV

The clean core's largest figure, at ss_hot, is the tail of its wake, still creeping by 0.6 mV
towards 1.1987 V at 40 us. At ss_hot the faulted loop rings down at about 300 kHz instead of
oscillating on, and still moves 28 mV in the window.

Operating points of the accuracy samples from a settled guess
-------------------------------------------------------------

To spare each accuracy sample its own wake, the core of each corner is woken once without
mismatch and its settled node voltages are given to every sample. As ``.nodeset`` lines they left
Newton's method short of the operating point for three of the first five samples at typical, and
ngspice fell back to gmin and source stepping and then to its transient operating point, which
leaves latches undefined. Given as ``.ic`` lines, which are held while the operating point is
found and released at the start of the transient, every sample at ss_cold started at once and
settled to its own draw in the first 15 us segment, within 10 uV of the wake's figures. A run whose
operating point still needs stepping wakes from zero as before.

Accuracy points after a code step
---------------------------------

The accuracy bench read VOUT 14 us after each code or load step, when about 40 uV of a tail with a
time constant near 1.5 us was left after a 2 mA step. That reading moved by up to 30 uV (0.0025%)
when the flat code lines were given vertices 5 ns after each segment boundary instead of 1 us,
with the same waveforms, because each vertex restarts the time step. The sources now have
vertices only where their level changes, and the code lines switch in 5 ns.

Filter outputs untimed from PG_CMP
----------------------------------

The first flow run with FILT, PH1 and PH2 met every slack (4.540 ns setup at the slow corner), but
OpenSTA found no path from PG_CMP to FILT, because it skips the registers' clear-to-output arcs by
default. The fall of FILT with PG_CMP, which closes the filter's bypass, was therefore not timed.
The timing sessions now enable those arcs. The worst setup path became VIN_OK through the clears of
the reset synchroniser and of PH2, at 2.927 ns at the slow corner and 4.136 ns at the fast one.

Logic bench did not compile with a default array pattern
--------------------------------------------------------

The logic bench stopped at compilation in Icarus with a syntax error on an unpacked array that was
initialised with a default pattern. The array is now initialised with an explicit list.

Shrinking the noise settle's raw file
-------------------------------------

With the noise bench's settle stored from 40 us, a ``linearize`` of the transient kept the raw file
small, but it added a plot, so ngspice numbered the noise plots one higher. ``setplot noise2`` then
selected the spectrum, and the noise figure was empty. ``cutout`` did not keep to its time range
and dropped the last point. The bench now sets ``option interp`` before the transient, which
stores the output on the 0.2 us grid in the same plot and keeps the last point at 50 us.

Reference filter bench's offset from the bench's own leak
---------------------------------------------------------

The refilt bench read an offset of -11.7 mV at tt, and X leaked about -1 pA. The configuration's
rshunt of 1e12 puts 0.5 pA on every 0.5 V node, 0.4 fC per fs period on X and VREFF, as large as
C1 times 10 mV. The deck's own ``.option`` line, which comes after the configuration's and
overrides it, raises rshunt to 1e30, and X then leaks -5 to +0.5 fA. The same leak ramped VOUT by
about 25 uV a period in the ripple bench, which raises rshunt for its run too.

Reference filter bench without an operating point
-------------------------------------------------

With every switch open X floats, and the refilt bench's operating point failed and fell back to a
transient start with X at 0.03 V. The bench gives X its start value at VREF with ``.ic``.

Filter bench results lost across runs
-------------------------------------

The refilt bench runs its deck several times with alterparam and reset, and the results of the
first runs were lost, because each transient starts a new plot and ``let`` vectors belong to the
plot in use. The running results are kept in the ``const`` plot. A ``setplot new`` for the
charge data placed before the figures hid every figure, and every row read "not measured". The
data are now written after the figures.

Corner row voided by the planted fault
--------------------------------------

The settling time constant of C1 was first measured from crossings of X. Under the planted fault
with S2 on PH1 those crossings never happened, the run was voided and the corner row read "not
measured" instead of missed. The settling is now measured from the area under the settling error,
which cannot fail.

Filter offset that moved with the time step
-------------------------------------------

The refilt bench first integrated the holding source's current over a whole fs period. Its offset
moved with the largest time step through the quiet 800 us (+19 uV at tt with 1 us, -10 uV with
0.1 us), on currents of femtoamperes. The charge was then integrated across the second period's
edges alone (809 to 822 us) and the quiet leak taken from the holding source's current at the
operating point, but that current resolves only in steps of about 3.5 fA, because C2's five
cap_cmim carry 55 mOhm series resistors on a 0.5 V node, and one step is 15 uV of offset at
ff_hot. The offset's change with VIN read -53.5 uV at ff_hot in a clean-clone run, against 30 uV.
The quiet leak now comes from a still copy of the cell at its quiet state, fed at VREFF through
100 GOhm, whose drop resolves it to attoamperes. The change then reads 8.6 uV at tt and at ff_hot.

Ripple bench without an operating point
---------------------------------------

The ripple bench needs reltol 1e-6 for microvolts on a 1.2 V output, and at that tolerance gmin
and source stepping failed, even from the settled state as a ``.nodeset``, and ngspice fell back
to a transient start. The bench now settles at the configuration's tolerances, reloads the
circuit with the settled node voltages as ``.ic`` (``matlo.nodeset`` with ``ic``) and only then
tightens reltol and raises rshunt.

Bypass opening left VREFF off by 0.12 mV
----------------------------------------

With the bypass SB at 4 um, its gate charge left VREFF 63 to 183 uV low as it opened (refilt
bench, four corners and the crossings), and the droop bench read VREFF 0.115 mV from the
reference after PGOOD returned at tt, against 0.1 mV. A half-size dummy of SB on VREFF, driven by
FILT, took the charge back (SB's opening then moved VREFF by -0.2 to -17 uV), but its gate sits at
VIN while the filter runs, and its channel coupled 114 to 147 ppm of a VIN step onto the floating
VREFF, 57 to 74 uV for 0.5 V, which decays only with the filter's 160 ms. SB is now 1 um wide,
with no dummy. Its opening moves VREFF by -36 uV at tt and -53 uV at ff_hot, the droop bench reads
0.024 to 0.062 mV, and the refilt_line bench bounds VREFF's move through a VIN step.

Ripple from S2's edges
----------------------

With S2's dummy on X alone the ripple bench read 11 uV peak to peak at VOUT at tt, against 10 uV,
with VOUT's peak at PH2's falling edge. S2's channel charge moves VREFF by about 5 uV at each of
its edges. Moving the dummy from X to VREFF raised the offset to 1.42 mV and its change with VIN
to 747 uV, because the charge that S2 leaves on X at its turn-off is charge that C1 keeps from
VREFF. S2 now has a half-size dummy on each side, and the ripple reads 7 uV at tt with the offset
unchanged.

Glitch on the VREF pin as the bypass opens
------------------------------------------

The droop and VIN-ramp benches first compared VREFF with the VREF pin and read 15 mV, from a
nanosecond kick of the pin as the bypass's gate falls, through the pin's 1 kOhm. Both benches
now compare VREFF with the reference at its source, ahead of the pin's resistor.

C1 left floating through the wake
---------------------------------

The ripple bench read 13 uV peak to peak at ss_cold, against 10 uV, with VREFF stepping -3.9 uV at
the second transfer. X floats while the bypass is closed and had leaked to about 0 V, so the first
PH1 dumped C1's missing charge onto C0 and pulled the anti-alias node down by 5 mV, which then
recovered with its 260 us time constant and was still 0.8 mV low at the second transfer. The
refilt bench did not see it, because it starts X at VREF. A minimum switch MSX from X to VREFF,
driven by FILTB like the bypass, now holds X at VREFF while the filter is bypassed.

Noise bench's operating point at ss_hot
---------------------------------------

The noise bench's operating points at ss_hot failed gmin and source stepping and came from
ngspice's transient fallback, once the bench carried the filter's capacitance copy, whose X and
VREFF have no path but the configuration's rshunt. Both nodes now have 1 TOhm to the copy's
reference source, which changes C1 at 1 kHz by 0.1%, and the operating points converge.

Transient check of the noise estimate too slow
----------------------------------------------

The first transient check ran the whole analog core with the seeded reference noise, and 4 ms
of it took over 7 CPU-minutes, so 200 ms would have taken hours. It now runs the filter alone,
whose VREFF the estimate describes before the loop's transfer. At the refilt bench's tolerances
each step of the noise generator still took tens of time points through the pin's picosecond
time constant. The generator's samples now pass through a 1 us time constant, and the
transient runs at reltol 1e-5, about 10 s a millisecond at tt.

VOUT lifted while VIN ramps with EN low
---------------------------------------

With EN low and VIN ramped from 0 V in 10 us, VOUT peaked at 0.38 to 0.74 V once VIN was inside
its range, at no load and 1 mA over the four corners (bench vinramp_off). The clamp, 1 um by
2 um behind its switch, gave about 6 uA, which is what moving Cc with VIN against a VOUT held
near 0 V takes, so GATE lagged VIN by 0.6 V and the pass device conducted into the 5 kOhm
discharge. Neither the shutdown bench, which starts from a regulated output, nor the vinramp
bench, which ramps VIN with EN high, showed it.

Both clamp devices at 8 um by 0.45 um left 37 to 55 mV, because the current that moves Cc flows on
into VOUT, and 6.4 uA in 5 kOhm is 32 mV. A 1 kOhm discharge with the same clamp left 6.1 to 6.7
mV, and 9.9 mV at ss with 2.0 V and wcs passives. The discharge is now 0.7 kOhm (rppd 6 um by 16 um
with a 48 um switch), which leaves 0.55 to 4.8 mV at the four corners and 6.6 mV at the worst of
the three crossings run with it (ss_hot at 2.0 V). The EN-pulse kick in the soft start rose from
1.6 to 2.5 mV to 2.6 to 3.3 mV. Below about 0.9 V of VIN the clamp and the discharge switch still
have too little gate drive, and the bench prints the peak that VOUT reaches there.
