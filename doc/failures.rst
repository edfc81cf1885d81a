Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from the schematic, in runs of
the bench that each entry names through ``signoff sim``, or, where none is named, in design decks
of the bias mirror, error amplifier and pass stage in a closed loop that were run by hand and are
not part of the project.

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

A load step from 2 mA to 0 in 1 us lifts VOUT to about 1.52 V at tt, and only the divider's
current brings it back, over about 10 us. The OTA can move the gate through Cc at only about
0.2 V/us, so VOUT carries the gate up through Cc. No limit of the specification covers this
step, and it is left open. The accuracy search orders its points so that the load only steps up.
