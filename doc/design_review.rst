Design review
=============

The plan was read against the specification by readers with no part in it. Each finding
below names the case that fails, its severity, the fix that the design carries and the run
that covers it. Figures come from the schematic netlists of this project, run through
``signoff`` with the configuration ``signoff/matlo.toml``, and each names its bench.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A PMOS tail in the input pair's forward-biased well forward biases its own source
       junction from VIN by 0.55 V or more and pins the well, so the pair loses its forward
       bias everywhere but ss_cold.
     - serious
     - Two wells, NWP for the pair from its common-source node and NWT for the tail from VIN,
       each with its own generator leg.
     - Bench bbgen, rows ``fbb_nwp_*``, ``fbb_nwt_*``, ``fbb_nwc_*`` at -20 C and 85 C on
       every corner. Measured: NWP 0.386 to 0.395 V, NWT 0.394 to 0.397 V and NWC 0.380 to 0.388 V at -20 C; NWP 0.317 to 0.320 V, NWT 0.321 to 0.322 V and NWC 0.307 to 0.310 V at 85 C, over the tt, ss and ff transistors.
   * - R2
     - A tail reference diode outside the forward-biased well lets the tail current grow
       2 to 2.6 times under forward bias.
     - serious
     - The tail's reference diode sits beside the tail in NWT.
     - Bench ota, row ``ota_tail``. Measured: 7.19 to 7.48 uA over the four corners, against 7.5 uA.
   * - R3
     - A power-good tap that moves with the trim code trips at the untrimmed error, so PGOOD
       never rises on a sample trimmed up by 3%.
     - serious
     - One fixed tap at 97% of 1.2 V (the code 1 node of the divider), and a comparator with a
       3-sigma offset below 2.5 mV.
     - Bench pgtrip, row ``pg_trip``. Measured: PG_CMP rises at 96.95 to 97.00% of 1.2 V over the four corners.
       Bench pgcomp, row ``pgcomp_offset``: the mean less and plus three sigma span -2.26 to +1.92 mV over 20 mismatch samples at tt. The wake bench at codes 0 and 7 is pending.
   * - R4
     - VIN arriving while EN is high skips the soft start and VOUT follows VIN.
     - serious
     - A VIN-good detector holds the clamp and discharge on and the bias off, and joins EN in
       the sequencer's reset.
     - The detector is built (bench vgood, rows ``vgood_*``). The system run with VIN ramps of
       10 us and 1 ms with EN high is pending.
   * - R5
     - Flops that never reset, or a clock stopped in GOOD, leave PGOOD high with VOUT low.
     - serious
     - PGOOD is the registered flag AND the live comparator, the shifters rest in the safe
       state with DVDD absent (or with BAD high), and EN is low while DVDD ramps.
     - Shifter safe state: bench ls, row ``ls_safe``. The logic bench from forced register
       states and the DVDD ramp with a stopped clock are pending.
   * - R6
     - Without forward bias the comparator's tail keeps about 0.05 V at ss_cold and 1.5 V.
     - serious
     - The comparator's pair gets its own well NWC from a third generator leg.
     - Bench pgcomp, row ``pgcomp_headroom``. Measured: 0.44 V at ss_cold and 1.5 V with NWC 0.39 V forward of CSC, 0.83 V at tt.
   * - R7
     - A pass device sized at ss_cold needs its gate below 0.45 V at ss_hot, 1.5 V and 2 mA.
     - serious
     - Pass PMOS of 620 um by 0.5 um, sized so that its gate stays above 0.45 V at 2 mA and code 7 at every corner.
     - Bench pass, row ``pass_gate``. Measured: 0.467 V at ss_cold, 2 mA and code 7, the lowest of the four corners (ss_hot is not the worst, see the design failures). Shutdown leakage at ff_hot: bench shutdown. Measured: 3.5 nA at tt and at most 31 nA (ss_hot) with EN low.
   * - R8
     - A 120 kOhm divider draws 9.0 uA at ss_hot.
     - minor
     - A 104 kOhm rppd string.
     - Bench pass, row ``divider_current``, with VOUT at the lowest trimmed output. Measured: 10.18 uA at ss_hot, 11.32 uA at tt.
   * - R9
     - The OTA noise budget left out the folding sinks.
     - minor
     - The sinks are long, low-gm devices on their own bias line VBNS.
     - Bench noise, row ``noise``. Measured: 49.0 uVrms at tt and 1 mA, above the 36 uVrms budget and within the 60 uVrms limit. The input pair and the folding sinks give most of it, flicker noise below 1 kHz.
   * - R10
     - The clamp lifts the gate fast enough that Cc kicks VOUT up on shutdown.
     - minor
     - The clamp's pull-up is a 1 um by 2 um PMOS, weaker than the 20 kOhm discharge.
     - Bench shutdown prints ``kick_mv``. Measured: 0.01 to 0.02 mV at the four corners. A quick EN return is pending.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A VIN_OK output at the VIN level drives 1.2 V standard cells.
     - serious
     - VIN_OK has an output stage of hv devices on DVDD, and reads low when every VIN-domain
       node is at 0 V.
     - Bench vgood, rows ``vgood_vin_follow`` and ``vgood_vin_absent``. Measured: met at the four corners.
   * - S2
     - A droop shorter than a clock period, or one with the clock stopped, is missed by the
       synchroniser, so the good flag stays set and the count never restarts.
     - serious
     - A low on the comparator clears the good flag and sets a droop flop, both
       asynchronously. The droop flop passes its own synchroniser and restarts the count.
     - Bench seq_smoke, row ``seq_smoke``, with a 200 ns droop. Measured: ``errors = 0`` and ``restart_ok = 1`` at the four corners. The stopped-clock case
       waits for the logic bench.
   * - S3
     - The level shifter's weakest case is slow transistors at -20 C with VIN at 2.0 V against
       DVDD at 1.08 V, where the latch is strongest against the pull-down.
     - serious
     - The pull-downs are 4 um wide against 0.5 um by 2 um latch devices.
     - Bench ls at ss_cold with VIN at 2.0 V, rows ``ls_worst_*``. Measured: 0.94 ns rising and 4.55 ns falling, safe state held.
   * - S4
     - The generator's diode in this kit is a vertical PNP whose collector is the substrate,
       so its emitter current is taken from the node it references.
     - minor
     - Each leg is a pnpMPA with its collector at VSS, and the tail carries the NWP leg's
       emitter and divider current on top of the pair.
     - Bench bbgen prints ``nwp_leg_ua`` and ``nwc_leg_ua``, rows ``bbgen_nwp_leg`` and
       ``bbgen_nwc_leg``. Measured: the NWP leg takes 1.12 to 1.53 uA and the NWC leg 0.56 to 0.79 uA.
