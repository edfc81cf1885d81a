Design review
=============

The plan was read against the specification by readers with no part in it, and the first cut
was read again in the same way. Each finding below names the case that fails, its severity, the
fix that the design carries and the run that covers it. Figures come from ``signoff run
signoff/matlo.toml``, each with its bench. The benches simulate the extracted layout of
matlo_ea (the OTA, the generator and Cc) and the schematic netlists of every other block, so a
figure of a bench that holds matlo_ea (accuracy, noise, psrr, stability, wake, iq, shutdown,
system, loadstep, ripple, droop, pass, pgtrip and the wake-up and supply benches) comes from the
extracted core, and the figure of any other block bench from the schematic.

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
       every corner. Measured: NWP 0.386 to 0.395 V, NWT 0.394 to 0.397 V and NWC 0.375 to 0.384 V at -20 C; NWP 0.317 to 0.320 V, NWT 0.321 to 0.322 V and NWC 0.306 to 0.307 V at 85 C, over the tt, ss and ff transistors.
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
       Bench pgcomp, row ``pgcomp_offset``: the mean less and plus three sigma span -1.14 to +1.62 mV over 20 mismatch samples at tt,
       and row ``pgcomp_offset_hot`` -1.24 to +1.62 mV at ff_hot. Bench wake_trim, rows ``wake_trim_*``, wakes at codes 0 and 7 with a DC
       offset between FBO and FBI that the trim search answers with those codes (-21.2 mV for code 0, +14.2 mV for code 7):
       38.5 to 42.5 us, overshoot at most 0.40%, PGOOD error at most 0.013%, at the four corners and 0 and 2 mA.
   * - R4
     - VIN arriving while EN is high skips the soft start and VOUT follows VIN.
     - serious
     - A VIN-good detector holds the clamp and discharge on and the bias off, and joins EN in
       the sequencer's reset.
     - Bench vgood, rows ``vgood_*``. Bench vinramp, rows ``vinramp_overshoot`` and
       ``vinramp_pgood_early``: VIN from 0 V in 10 us with EN high and 1 mA gives no overshoot at the
       four corners, and PGOOD rises 33.5 to 37.5 us after the ramp with VOUT within 0.002% of its
       final value. The 1 ms ramp, ``make ramps`` outside CI, gives an overshoot of 0.19 to 0.28% and
       PGOOD during the ramp with VOUT within 0.27% of its final value, at the four corners.
   * - R5
     - Flops that never reset, or a clock stopped in GOOD, leave PGOOD high with VOUT low.
     - serious
     - PGOOD is the registered flag AND the live comparator, the shifters rest in the safe
       state with DVDD absent (or with BAD high), and VIN_OK is held low until DVDD is in the
       range where the sequencer's flops work, so EN may be high while DVDD ramps (see C9).
     - Shifter safe state: bench ls, row ``ls_safe``. Bench dvdd, rows ``dvdd_*``: DVDD ramped
       with EN low and then EN raised, DVDD removed while regulating and returned for a second
       wake. PGOOD falls with DVDD, the shifters rest in their safe state, the current from VIN
       with DVDD absent is at most 15.9 nA, and the second wake takes 38.5 to 42.5 us. Bench
       clkstop, rows ``clkstop_*``: with the clock stopped in GOOD a droop clears PGOOD within
       2.8 to 3.5 ns. Bench logic, row ``logic_bench``: 64 random register states with the clock
       stopped never give PGOOD with PG_CMP low. Row ``logic_reset``: a DVDD ramp with every
       register unknown and VIN_OK held low, with EN low and with EN high, leaves no output
       unknown. Bench dvdd_en (see C9) ramps DVDD with EN high on the transistors.
   * - R6
     - Without forward bias the comparator's tail keeps about 0.05 V at ss_cold and 1.5 V.
     - serious
     - The comparator's pair gets its own well NWC from a third generator leg.
     - Bench pgcomp, row ``pgcomp_headroom``. Measured: 0.43 V at ss_cold and 1.5 V, the lowest of the four corners.
   * - R7
     - A pass device sized at ss_cold needs its gate below 0.45 V at ss_hot, 1.5 V and 2 mA.
     - serious
     - Pass PMOS of 1240 um by 0.5 um (620 um in the first cut, widened for the load step, see C4), so that its gate stays above 0.45 V at 2 mA and code 7 at every corner.
     - Bench pass, row ``pass_gate``. Measured: 0.569 V at ss_cold, 2 mA and code 7, the lowest of the four corners. Shutdown leakage: bench shutdown, row ``shutdown``. Measured: 2.7 to 18.8 nA with EN low over the four corners.
   * - R8
     - A 120 kOhm divider draws 9.0 uA at ss_hot.
     - minor
     - A 104 kOhm rppd string.
     - Bench pass, row ``divider_current``, with VOUT at the lowest trimmed output. Measured: 10.18 uA at ss_hot, 12.43 uA at ff_hot.
   * - R9
     - The OTA noise budget left out the folding sinks.
     - minor
     - The sinks are long, low-gm devices on their own bias line VBNS.
     - Bench noise, row ``noise``. Measured in the first cut: 49.0 uVrms at tt and 1 mA, above the 36 uVrms budget. The input pair and the folding sinks gave most of it, flicker noise below 1 kHz. Now 39.0 uVrms on the extracted core, see C1.
   * - R10
     - The clamp lifts the gate fast enough that Cc kicks VOUT up on shutdown.
     - minor
     - The clamp is two 8 um by 0.45 um PMOS, and the 0.7 kOhm discharge takes the current that Cc passes to VOUT as the gate rises.
     - Bench shutdown prints ``kick_mv``. Bench en_pulse, rows ``en_pulse_*``: EN low for 2 us
       in the soft start and while regulating. Measured: kick at most 3.3 mV, overshoot at most
       0.36%, PGOOD cleared while EN is low and never early (error at most 0.012%).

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
     - Bench seq_smoke, row ``seq_smoke``, with a 200 ns droop. Measured: ``errors = 0`` and ``restart_ok = 1`` at the four corners. Bench clkstop,
       rows ``clkstop_droop`` and ``clkstop_pgood_delay``: with the clock stopped in GOOD, a droop clears PGOOD at once (2.7 to 3.5 ns from the comparator)
       at the four corners. Bench logic, row ``logic_bench``: droops of 100 to 800 ns in GOOD, and a
       droop with the clock stopped, clear PGOOD with the comparator, and PGOOD returns only after a
       new count (32.5 to 33.7 us after the comparator).
   * - S3
     - The level shifter's weakest case is slow transistors at -20 C with VIN at 2.0 V against
       DVDD at 1.08 V, where the latch is strongest against the pull-down.
     - serious
     - The pull-downs are 4 um wide against 0.5 um by 2 um latch devices.
     - Bench ls at ss_cold with VIN at 2.0 V, rows ``ls_worst_*``. Measured: 0.87 ns rising and 4.61 ns falling, safe state held.
       Bench wake at the same crossing, rows ``wake_worst_*``: 39.5 us, overshoot at most 0.27%, PGOOD error at most 0.0098%.
   * - S4
     - The generator's diode in this kit is a vertical PNP whose collector is the substrate,
       so its emitter current is taken from the node it references.
     - minor
     - Each leg is a pnpMPA with its collector at VSS, and the tail carries the NWP leg's
       emitter and divider current on top of the pair.
     - Bench bbgen prints ``nwp_leg_ua`` and ``nwc_leg_ua``, rows ``bbgen_nwp_leg`` and
       ``bbgen_nwc_leg``. Measured: the NWP leg takes 1.12 to 1.53 uA and the NWC leg 0.50 to 0.74 uA.

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - Noise margin over temperature. The noise bench at 1 mA gave 49.0 uVrms at tt, 58.6 at
       ss_hot, 56.2 at ff_hot and 44.4 at ss_cold, against 60 uVrms, before the extracted core
       and the mismatch spread. Flicker noise of the input pair and the folding sinks below
       1 kHz gave most of it.
     - serious
     - Device area for flicker noise: the pair from 2 x 40 um by 1 um to 120 um by 3 um, the
       sinks from 1 um by 8 um units to 36 um by 16 um, the loads to 192 um by 4 um. The
       divider's current is unchanged.
     - Bench noise, row ``noise`` at tt and project row ``noise_corners`` at every corner, both
       on the extracted core. Measured: 39.0 uVrms at tt, 34.5 to 46.8 uVrms over the four
       corners (ss_hot highest). The schematic gave 39.2, 34.6, 47.0 and 46.2 uVrms at tt, ss_cold,
       ss_hot and ff_hot before the core was drawn.
   * - C2
     - Wake-up margin. VOUT was within 1% about 28 us after EN at tt, yet PGOOD rose at 53.5 us,
       54.5 us at the slowest corner, so the settling count set the margin.
     - minor
     - The count is sized from the slowest settling into 1% of the final value, measured from RUN:
       10.7 to 19.2 us over the corners, 0 to 2 mA, five mismatch samples and the shifters' worst
       crossing. A count of 28 cycles leaves at least 5 us between that moment and PGOOD.
     - Bench wake, rows ``wake_time``, ``wake_count_margin`` (at least 5 us, every corner and
       load) and ``wake_count_margin_spread`` (five mismatch samples at ss_hot and 2 mA, the
       slowest case). Measured: wake 38.5 to 42.5 us, margin 10.6 us at least over the corners
       and 9.8 us over the samples. The trim-code runs of R3 give the same wake times.
   * - C3
     - A VIN ramp from 0 V with EN high stopped ngspice at ss_cold before the first time point.
       The operating point search at VIN = 0 V failed at the detector's input PNP, with every
       node at NaN.
     - serious
     - None in the circuit. The operating point exists, with every VIN-domain node at 0 V. The
       detector's sense nodes, tied to the rest only through unbiased junctions and the shunt
       conductances, are carried towards 0 V through ever smaller values, which become
       subnormal numbers when cold and end in NaN in a device evaluation (see the design
       failures). The VIN-ramp bench starts its transient from every node at 0 V (``uic``),
       which differs from that point only in the DVDD domain, and the ramp still starts at 0 V.
     - Bench vinramp, rows ``vinramp_overshoot`` and ``vinramp_pgood_early``, at every corner.
       Measured: no overshoot, PGOOD 33.5 to 37.5 us after the ramp, never early. At ss_cold a
       run from the operating point, found with subnormal numbers flushed to zero in a scratch
       run, gave the same 36.5 us and no overshoot.
   * - C4
     - Load transient. At tt a 0 to 1 mA step in 1 us pulled VOUT down by 229 mV and releasing
       2 mA lifted it to 1.506 V, with PGOOD dropping on every step. The stretch row asks for a
       droop of at most 150 mV on the 0.1 to 1 mA step.
     - serious
     - Three recorded attempts. The pass device was widened from 620 um to 1240 um, which cut the
       gate swing that a step needs (droop at ss_hot 180 to 147 mV). Twice the tail and sink
       current gave 178 to 154 mV in a separate trial, and was not kept, because it spends
       about 8 uA of the quiescent budget and lowers the phase margin. Cc was cut from 40 pF to
       32 pF, which raised the OTA's slew rate at the gate (147 to 141 mV). No new circuit entered
       the loop, so no architecture review was needed.
     - Bench loadstep, project stretch row ``droop_transistors`` (at most 150 mV). Measured on
       the extracted core: 103 to 142 mV droop and 113 to 149 mV release over the four corners for
       0.1 to 1 mA and back, and 220 to 313 mV and 229 to 282 mV for 0 to 2 mA and back. PGOOD
       still drops on both steps at every corner, because any droop above 3% of 1.2 V (36 mV)
       trips the comparator. That is left open, with the figures in the datasheet. Bench model,
       stretch row ``droop``: 100.3 to 139.1 mV on the model over the four corners.
   * - C5
     - The EN shifter had no safe state. Its FORCE was tied to VSS, so with DVDD collapsed ENV
       stayed at VIN and the detector drew 1.24 to 1.73 uA from VIN with EN low.
     - serious
     - The detector's DVDD-absent node, buffered as DVDD_LOW, drives the EN shifter's FORCE, so
       ENV is held low while DVDD is absent.
     - Bench dvdd, rows ``dvdd_shutdown`` and ``dvdd_safe``, at every corner. Measured: at most
       15.9 nA from VIN with DVDD removed after a run (ff_hot), and the shifters in their safe state.
   * - C6
     - Spreads that CI did not sample. Over 20 mismatch samples at ff_hot the detector drew up
       to 2.27 uA at mean plus three sigma against 2 uA, the comparator's rising trip reached
       -2.52 mV at ss_hot against 2.5 mV, and the NWC leg 1.02 uA against 1 uA.
     - minor
     - The detector's self-biased loop, its mirror and the comparator tail went from 2 um2 to
       32 um2 devices and its resistor from 225 to 300 kOhm. The comparator pair went to 64 um by
       6 um and its load to 9.2 um by 31 um. The NWC leg's sink went to 8 um by 6 um.
     - Rows with 20 mismatch samples at their worst corner: ``vgood_current_spread`` (bench
       vgood_idd, ff_hot, 2.0 V) 1.58 uA, ``pgcomp_offset_hot`` (ss_hot and ff_hot) -1.24 to
       +1.62 mV, ``bbgen_nwc_leg_spread`` (ss_hot and ff_hot) 0.80 uA at most.
   * - C7
     - Benches that could not finish. The vgood bench stopped with a time step too small at
       the detector's PNP in 11 of 160 runs, and the pass bench at its operating point at
       ss_cold with VIN 2.0 V, best-case passives and 2 mA.
     - minor
     - The pass and OTA benches settle the loop in a transient and reload it with that state
       as a ``.nodeset``. Every configuration now solves with gear integration, gmin of
       1e-13 and the default charge tolerance, which ends the stalls at the kit's pnpMPA. The
       detector's enabled current is taken from a short bench of its own, vgood_idd.
     - Benches vgood, vgood_idd and pass at every corner, and ``make crossings``. Measured: the
       pass bench at ss_cold, 2.0 V and best-case passives gives 1.075 V at the gate and 12.67 uA
       in the divider. The long vgood bench still stopped in one of 20 mismatch samples at ff_hot
       (sample 9, as BAD fell at 14.6 ms), so its current is no longer sampled there. That stall
       is not mended and no row runs the long bench on mismatch samples.
   * - C8
     - A droop in the clock after PGOOD first rose did not restart the count. ``armed`` took the
       good flag one clock late, so a comparator low between the edge that set the flag and the
       next edge cleared the flag before ``armed`` saw it. PGOOD then returned 3.1 to 3.9 us after
       the comparator, for droops 100 to 900 ns after the first PGOOD.
     - serious
     - ``armed`` sets on the same edge and condition as the good flag.
     - Bench logic, row ``logic_bench``, droops of 150 ns starting 100, 300, 500, 700 and 900 ns
       after the first PGOOD. Measured: PGOOD back 32.9 to 33.7 us after the comparator, each
       after a new count of 28 cycles. The RTL before the repair fails 14 checks of the bench.
       Bench seq_smoke at the four corners: ``restart_ok = 1``.
   * - C9
     - With EN high while DVDD ramped, VIN_OK rose to 0.6 V with DVDD near 0.6 V at ss_cold. Its
       output stage on DVDD cannot hold it low while DVDD is below the NMOS threshold (a scratch
       run at ss_cold gave 0.40 V on VIN_OK at 0.54 V of DVDD), and DC sweeps of the detector
       released it at 0.58 to 0.81 V of DVDD over the corners and VIN. The sequencer's reset, EN
       AND VIN_OK, can then stay high while its flops power up, and BIAS_EN, RUN and SEL start
       unknown (10 of 11 output bits unknown in Icarus).
     - minor
     - The DVDD-absent node X of the VIN-good detector pulls VIN_OK low from VIN through a new
       NMOS, and its pull-down was weakened to 0.15 um by 20 um with a keeper whose current falls
       with DVDD, so VIN_OK is released only once DVDD has passed 0.72 to 0.95 V. A sg13g2_dfrbp_1
       resets and captures from 0.5 V at ss_cold and fails at 0.4 V (scratch run of the cell
       alone). The RTL needs no change.
     - Bench vgood, project row ``vgood_dvdd_release`` (0.7 to 1.0 V): 0.729 V at ss_hot, 0.771 V at
       ss_cold, 0.887 V at tt and 0.942 V at ff_hot. Bench dvdd_en, rows ``dvdd_en_*``: DVDD ramped
       in 5 us with EN high at the four corners. Measured: VIN_OK reads high only once DVDD has
       reached its full level, and PGOOD rises 37.0 to 42.0 us after DVDD passes 90%, with no
       overshoot. Bench logic, row ``logic_reset``: a DVDD
       ramp with every register unknown, VIN_OK held low and EN high leaves no output unknown.
   * - C10
     - TRIM was sampled every clock. A change while regulating moved SEL, and with it the target,
       by up to 7% with PGOOD high. TRIM moving from 4 to 3 across a clock edge gave code 0 for
       one cycle in the logic bench.
     - minor
     - The code is taken once, on the edge that enters BIAS, and held until reset.
     - Bench logic, row ``logic_bench``: a TRIM change while running, its bits 2 to 6 ns apart
       across a clock edge, leaves SEL, PGOOD and the model's VOUT unchanged for 20 us, and the
       next wake takes the new code. Every code from 0 to 7 is woken in the same bench.
   * - C11
     - EN low, VIN ramped from 0 V in 10 us: VOUT reached 0.38 to 0.74 V, GATE lagging VIN.
     - serious
     - Clamp 8 um by 0.45 um, discharge 0.7 kOhm.
     - Bench vinramp_off, row ``vinramp_off_vout``: 0.55 to 4.8 mV.
   * - C12
     - VIN ramped in 200 us with EN high, or VREF rising at PGOOD, leaves VOUT over 1% off with
       PGOOD high; code 0 on an error-free part gives no PGOOD.
     - serious
     - Datasheet conditions on EN, trim and VREF.
     - None.

Findings on the reference noise filter
--------------------------------------

The plan's section on the reference noise filter was read by one reader with no part in it,
before anything was built, and the three departures of the built cell from it (a dummy of the
bypass, a second dummy of S2 and a switch that holds X while bypassed) were read afterwards by
another. Figures come from the clean-clone run of ``signoff run signoff/matlo.toml`` at the four
corners. The filter is not drawn, so the figures of the refilt and refilt_line benches come from
its schematic, and benches that hold the core simulate matlo_ea from its extraction.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - fs of 250 kHz with C1 of 1 pF and C2 of 40 pF puts the corner at 995 Hz, and a 1 Hz corner
       at that fs needs C1 near 1 fF, where S1's overlap charge alone leaves 47 mV of offset.
     - serious
     - C1 of 0.2 pF with half-size dummies, fs of 1.25 kHz from PH1 and PH2 one clock wide and one
       clock apart every 800 cycles, C2 of 40 pF.
     - Bench refilt, row ``refilt_corner`` (at most 2 Hz): 0.996 to 1.002 Hz over the four corners. Bench logic, row
       ``logic_bench``: the phases' width, spacing and period.
   * - F2
     - C1 samples the reference through about 15 kOhm, so the reference's noise up to some 16 MHz
       folds into the band, 160 times its density at 1.25 kHz.
     - serious
     - An anti-alias RC of 13 MOhm of rhigh and 20 pF (pole near 610 Hz) between the pin and S1,
       and an estimate that adds the sampled noise at X, spread over fs/2.
     - Bench noise, rows ``refilt_noise_reference`` (at most 60 uVrms with 1 uV/rtHz behind the
       pin): 36.05 to 48.71 uVrms, ``noise`` and ``noise_corners`` with the filter's own noise: 36.04 to 48.70 uVrms, of which the running filter's own noise is 5.4 to 7.1 uVrms, both
       estimates. ``make refnoise``, a seeded transient of the filter alone at tt, gives the reference's
       share at VREFF within 15% of the estimate from 50 Hz up (0.142 against 0.168 uVrms), and
       0.550 against 0.374 uVrms from 10 Hz, where its 200 ms record has few bins.
   * - F3
     - Input pairs on VREFF that changed their bias state while the bypass is open would leave
       their charge on C2 for seconds.
     - serious
     - Nothing on VREFF changes its bias state while SB is open. The OTA and the comparator are
       biased from BEN and settle during the wake with SB closed.
     - Bench wake, row ``refilt_bypass_step`` (at most 1 mV): 0.004 to 0.133 mV at 0, 1 and 2 mA, and ``refilt_bypass_pgood``,
       PGOOD held through the opening at every corner and load.
   * - F4
     - A short with FILT set once and kept left VREFF 12 mV high after the wells returned, and
       PGOOD rose at +2.4%.
     - serious
     - FILT is the registered good flag, cleared with PG_CMP, so SB closes on every droop and
       opens only after a new count.
     - Bench droop, rows ``refilt_droop_dropped`` and ``refilt_droop_vreff`` (within 0.1 mV of the
       reference over 10 us after PGOOD returns from a 0 to 2 mA step): PGOOD and FILT fall at every corner, and VREFF then lies within 0.024 to 0.062 mV. Bench logic:
       FILT low from PG_CMP's fall until the next good flag, also with the clock stopped.
   * - F5
     - The corner range, the noise claim and the offset budget disagreed, and wide S1 and S2 raise
       the offset and the ripple.
     - minor
     - Corner at most 2 Hz, noise as a total, offset within 0.25 mV, S1 and S2 at 0.3 um by
       0.45 um. The quiet leak is counted in the offset. A still copy of the built cell reads 1.4 to
       2.8 fA into VREFF at its quiet state, and the later reading found 8.4 fA from a 4 um bypass
       alone at 85 C, against the 1 fA of this finding.
     - Bench refilt, rows ``refilt_offset``: 0.013 to 0.026 mV, ``refilt_supply``: 0.17 to 0.60 nA. Bench ripple,
       row ``refilt_ripple`` (at most 10 uV at VOUT): 2 to 4 uV peak to peak. C1 settles with time constants of
       4.0 to 15.6 ns.
   * - F6
     - The switches' gates swing to VIN, so the offset moves with VIN, beyond what PSRR at 10 Hz
       allows.
     - serious
     - A row bounds the change. With these switches it is small without dummies (+7 to +9 uV): the
       injections of S1 and S2 onto X cancel in the charge per period. The -15 and -60 uV of the
       earlier trial did not reproduce.
     - Bench refilt, row ``refilt_offset_change`` (within 30 uV): +6.9 to +8.6 uV. Bench refilt_line, row
       ``refilt_vin_step``, a free VREFF through a 0.5 V step of VIN: 3.2 to 4.2 uV.
   * - F7
     - A 260 us anti-alias time constant leaves C0 behind a reference that rises with VIN, and the
       running filter pulls VREFF toward it for a second.
     - minor
     - The bypass also shorts the anti-alias resistor.
     - Bench vinramp, row ``refilt_vinramp_vreff`` (within 0.25 mV from the first good flag to
       100 us after it, the reference rising with VIN): 0.055 to 0.096 mV.
   * - F8
     - Reading the quiet leak from the holding source's current, which C2's series resistors
       resolve only to 3.5 fA, put 15 to 60 uV of noise into the offset, and the offset's change
       read -53.5 uV at ff_hot.
     - serious
     - The leak comes from a still copy fed through 100 GOhm.
     - Bench refilt at the four corners, as F6.
   * - F9
     - A dummy of the bypass on VREFF, its gate at VIN while the filter runs, coupled 114 to 147 ppm
       of a VIN step onto the free VREFF, -69 dB at VOUT at 10 Hz.
     - serious
     - The dummy is removed and SB narrowed from 4 um to 1 um.
     - Bench refilt_line, row ``refilt_vin_step``: 3.2 to 4.2 uV. Bench refilt: SB's opening moves VREFF by -20 to -53 uV.
