MATLO datasheet
===============

MATLO is a 1.2 V low-noise linear regulator hard macro on IHP SG13G2. It runs from VIN of 1.5
to 2.0 V over -20 to 85 C, supplies 0 to 2 mA into its own 200 pF cap_cmim output capacitor, and
its feedback divider draws at least 10 uA. Its sequencer runs from the chip's 1.2 V logic supply
DVDD at 1 MHz.

Every figure in this datasheet comes from ngspice through the benches of ``signoff/matlo.toml``.
The error amplifier matlo_ea (the OTA, the body-bias generator and Cc) is drawn, and a bench that
holds it simulates its extracted layout with every other block from its schematic (xschem leaf
cells with estimated wire loads, and the hand-written levels above them). Such a figure is marked
as from the extracted core. A block bench that holds no matlo_ea simulates the schematic alone.
The behavioural model's figures are marked as from the model. The sequencer's checks run its RTL
in Icarus, and its timing comes from its routed layout.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - VIN
     - supply
     - 1.5 to 2.0 V
     - input rail and analog supply
   * - VSS
     - supply
     - 0 V
     - ground and substrate
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - sequencer and trim decoder
   * - VREF
     - input
     - 0.5 V
     - reference from a 1 kOhm source, into the reference filter, whose output drives two gates
   * - IBIAS
     - input
     - about 0.62 V
     - 5 uA into an NMOS cascode diode, from a 1 kOhm source
   * - EN
     - input
     - DVDD
     - enable, low resets the sequencer asynchronously
   * - CLK
     - input
     - DVDD
     - 1 MHz clock
   * - TRIM[2:0]
     - input
     - DVDD
     - static output trim, 1% a step, code 0 is -4%, code 4 nominal, code 7 is +3%
   * - VOUT
     - output
     - 1.2 V
     - regulated output
   * - PGOOD
     - output
     - DVDD
     - power good

EN may be high while DVDD ramps, because VIN_OK is held low until DVDD has passed 0.72 to
0.95 V, and the sequencer's reset lasts until then.

Operation
---------

With EN low the pass gate is clamped to VIN, the bias, divider and generator are off, and VOUT
is discharged through 0.7 kOhm. When EN and VIN_OK are both high, the sequencer releases its
reset after two cycles, sets BIAS_EN for four cycles while the wells settle, and then sets RUN,
which releases the clamp. The OTA slews the gate down through Cc and VOUT rises at about 0.1 V/us.
PGOOD rises once the settling count of 28 cycles from RUN is done and the comparator has been
high for two synchronised cycles. PGOOD is the registered flag AND the live comparator, so a droop
clears it at once. A droop also restarts the count, even a droop shorter than a clock period.

The VIN-good detector, enabled by the shifted EN, holds the shifters in their safe state (clamp
and discharge on, bias off) while VIN is below about 1.35 V or DVDD is absent, and its VIN_OK
output, on DVDD, joins EN in the sequencer's reset. The core carries fourteen level shifters,
thirteen for the sequencer's outputs and one for EN, which enables the detector. The detector's
DVDD-absent node (DVDD_LOW) forces the EN shifter, so that the detector is disabled and draws no
current while DVDD is absent. The same node pulls VIN_OK low from VIN, because VIN_OK's own
output stage on DVDD cannot hold it low while DVDD is below the NMOS threshold. VIN_OK is
released once DVDD has passed 0.72 to 0.95 V (bench vgood, row ``vgood_dvdd_release``), where
the sequencer's flops work: a sg13g2_dfrbp_1 resets and captures from 0.5 V at ss_cold.

Trim code c selects tap c of the divider and sets the target to 1.2 V times (1 + (c - 4)/100).
The comparator reads one fixed tap, the code 1 node, at 97% of 1.2 V, whatever the code.
The trim brings the macro's own error back to 1.2 V. The trip is 97% of 1.2 V times VREF/0.5 V
at every code, so a code that leaves VOUT below it gives no PGOOD: a part with no error at code 0
fails the wake-up, as does a code below 4 chosen to trim out a high reference.

The OTA and the comparator take the reference as VREFF, through the reference noise filter. The
filter is bypassed, with VREFF tied to the VREF pin, while the good flag is low: in reset, through
the wake, and from any fall of PG_CMP until a new count has passed. Once the good flag sets, FILT
opens the bypass and the phases PH1 and PH2 move C1's charge onto C2 once every 800 cycles, which
low-passes the reference at about 1 Hz (see the section on the filter).

VREF must be at its final value by the time PGOOD rises. The filter's bypass opens then, VREFF
follows VREF only at the filter's 1 Hz corner, and the comparator reads the same VREFF, so a
reference still rising at that moment leaves VOUT off by its remaining error while PGOOD is high.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - matlo_bias
     - NMOS cascode diode for IBIAS with a start-up device, and the lines VBN, VBNC, VBNS (low-gm
       sinks), VBP and VBPC, pulled off when disabled. Unit devices carry 0.5 uA: NMOS 4 um by
       2 um, PMOS 8 um by 2 um, low-gm NMOS 1 um by 8 um.
   * - matlo_bbgen
     - three legs, each a pnpMPA with its collector at VSS across a 1 MOhm or 2 MOhm rppd divider
       with its tap at the well, sunk by VBN: NWP from the pair's common source, NWT from VIN,
       NWC from the comparator's common source
   * - matlo_ota
     - input pair 120 um by 3 um in NWP, tail 56 um by 2 um at seven times its reference diode
       in NWT, folding sinks of 9 uA at 36 um by 16 um, cascoded PMOS load of 192 um by 4 um
   * - matlo_pass
     - pass PMOS 1240 um by 0.5 um, gate clamp of two 8 um by 0.45 um PMOS, discharge through
       0.7 kOhm, 104 kOhm rppd divider with foot switch, FB mux, 24 cap_cmim of 74.5 um square
       (200 pF)
   * - matlo_pgcomp
     - PMOS pair of 64 um by 6 um in NWC with a 9.2 um by 31 um load, tail of four VBP units,
       small hysteresis, DVDD output stage that reads low when unbiased
   * - matlo_vgood
     - delta-Vbe VIN sense with hysteresis, self-biased comparator of 32 um2 devices on 300 kOhm,
       DVDD-absent detector with its DVDD_LOW output, BAD output on VIN and VIN_OK output on DVDD
   * - matlo_ls
     - DVDD to VIN level shifter with a FORCE input that holds OUT low and OUTB high
   * - matlo_ea
     - OTA, generator and Cc of 32 pF in four cap_cmim of 73 um square, drawn in Magic
       (see the layout description)
   * - matlo_refilt
     - reference noise filter: 13 MOhm rhigh and 20 pF anti-alias RC, S1 and S2 of 0.3 um by
       0.45 um with half-size dummies, C1 of 0.2 pF and C2 of 40 pF in cap_cmim, the bypass SB and
       MSR and the hold switch MSX, closed while FILTB is high
   * - matlo_core
     - every analog block, fourteen level shifters, the VIN-good detector and the reference filter
   * - matlo_seq
     - sequencer in SystemVerilog, simulated in Icarus through d_cosim, and placed and routed in
       sg13g2_stdcell by the stock OpenROAD flow
   * - matlo_ldo
     - behavioural model of the regulator in Verilog-A, compiled by OpenVAF

Results
-------

.. results start
Generated by tools/results.py from ``signoff run signoff/matlo.toml``, at the four corners of the specification. The view column tells whether the bench simulates the extracted layout of matlo_ea (extracted core) or the schematic netlists alone.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Values over the corners
     - Unit
     - Bench
     - View
   * - vout_accuracy: VOUT error from 1.2 V after trim, 0 to 2 mA; trim chosen per sample at typical, then held
     - at least -1.5, at most 1.5
     - -0.4442 to 0.1208
     - %
     - accuracy
     - extracted core
   * - vout_untrimmed: VOUT error from 1.2 V before trim (code for 0%), 0 to 2 mA, reported
     - reported
     - -0.4442 to 0.1208
     - %
     - accuracy
     - extracted core
   * - noise: output noise 10 Hz to 100 kHz at 1 mA, noiseless reference, from .noise
     - at most 60
     - 40
     - uVrms
     - noise
     - extracted core
   * - psrr: PSRR from VIN at 1 kHz, 1 mA
     - at least 30
     - 37.14 to 40.4
     - dB
     - psrr
     - extracted core
   * - phase_margin: loop phase margin, 0 to 2 mA
     - at least 45
     - 60.23 to 87.63
     - deg
     - stability
     - extracted core
   * - wake_time: wake-up from EN rising to PGOOD rising, 1 mA
     - at most 60
     - 38.5 to 42.5
     - us
     - wake
     - extracted core
   * - quiescent: quiescent current from VIN at no load
     - at most 50
     - 39.39
     - uA
     - iq
     - extracted core
   * - shutdown: current from VIN with EN low
     - at most 1
     - 0.002834 to 0.01919
     - uA
     - shutdown
     - extracted core
   * - droop: droop for a 0.1 to 1 mA load step in 1 us, on the model
     - at most 150
     - 100.4 to 139.2
     - mV
     - model
     - model, against the extracted core
   * - function_typ: VOUT error through a whole sequence with the sequencer acting: wake, 0 to 2 mA, shutdown, wake again
     - at least -1.5, at most 1.5
     - -0.07233 to -0.06283
     - %
     - system
     - extracted core
   * - wake_overshoot: VOUT overshoot above its final value on wake-up
     - at most 3
     - 0 to 0.3561
     - %
     - wake
     - extracted core
   * - pgood_early: VOUT error from its final value at the moment PGOOD rises
     - at least -1, at most 1
     - -0.002753 to 0.0136
     - %
     - wake
     - extracted core
   * - discharge: VOUT after EN has been low for 50 us, starting from a regulated output
     - at least -12, at most 12
     - -0.000355 to 0.006887
     - mV
     - shutdown
     - extracted core
   * - model_psrr: model PSRR at 1 kHz, 1 mA, less the transistors' at the same corner
     - at least -3, at most 3
     - -0.0551 to 0.0079
     - dB
     - model
     - model, against the extracted core
   * - logic_bench: failed checks of the sequencer's self-checking bench
     - at most 0
     - 0
     - 
     - logic
     - RTL in Icarus
   * - logic_reset: sequencer outputs unknown after reset, in Icarus
     - at most 0
     - 0
     - 
     - logic
     - RTL in Icarus
   * - flow_slack: setup and hold slack of the routed sequencer at the slow and fast corners, 5% derate
     - at least 0
     - 0.1219
     - ns
     - flow
     - routed sequencer
   * - flow_routing: router violations of the routed sequencer
     - at most 0
     - 0
     - 
     - flow
     - routed sequencer
   * - dvdd_wake_time: EN rising to PGOOD rising after DVDD came up with EN low, first and after DVDD was removed and returned
     - at most 60
     - 38.5 to 42.5
     - us
     - dvdd
     - extracted core
   * - dvdd_wake_overshoot: VOUT overshoot above its final value on each wake of the DVDD sequence
     - at most 3
     - 8.343e-05 to 0.01109
     - %
     - dvdd
     - extracted core
   * - dvdd_pgood_early: VOUT error from its final value when PGOOD rises on each wake of the DVDD sequence
     - at least -1, at most 1
     - -0.0003337 to 0.01109
     - %
     - dvdd
     - extracted core
   * - dvdd_pgood_off: PGOOD below half of the present DVDD 1 us after DVDD falls through half its level, and whenever DVDD is above half its level until EN is raised again
     - at least 1
     - 1
     - 
     - dvdd
     - extracted core
   * - dvdd_safe: with DVDD removed while regulating: ENV, BIAS_EN, RUN and the filter's phases shifted low, BAD high and the filter's bypass closed
     - at least 1
     - 1
     - 
     - dvdd
     - extracted core
   * - dvdd_discharge: VOUT 50 us after DVDD was removed while regulating
     - at least -12, at most 12
     - -5.348e-05 to 0.001118
     - mV
     - dvdd
     - extracted core
   * - dvdd_shutdown: current from VIN with DVDD absent, before DVDD first comes up and after it was removed while regulating
     - at most 1
     - 0.002391 to 0.01589
     - uA
     - dvdd
     - extracted core
   * - dvdd_en_release: DVDD at which VIN_OK first reads high, with EN high while DVDD ramps; the sequencer's flops reset and capture from 0.5 V at ss_cold
     - at least 0.7
     - 1.08 to 1.32
     - V
     - dvdd_en
     - extracted core
   * - dvdd_en_wake_time: DVDD reaching 90% of its level to PGOOD rising, with EN high while DVDD ramps
     - at most 60
     - 37.01 to 42.01
     - us
     - dvdd_en
     - extracted core
   * - dvdd_en_overshoot: VOUT overshoot above its final value on the wake with EN high while DVDD ramps
     - at most 3
     - 8.343e-05 to 0.009425
     - %
     - dvdd_en
     - extracted core
   * - dvdd_en_pgood_early: VOUT error from its final value when PGOOD rises on the wake with EN high while DVDD ramps
     - at least -1, at most 1
     - -0.0003337 to 0.009425
     - %
     - dvdd_en
     - extracted core
   * - vinramp_overshoot: VOUT overshoot above its final value while VIN ramps from 0 V in 10 us with EN high
     - at most 3
     - 0.0005006 to 0.01143
     - %
     - vinramp
     - extracted core
   * - vinramp_off_vout: VOUT's peak with EN low once VIN, ramped from 0 V in 10 us, is within its range
     - at most 12
     - 0.5529 to 4.779
     - mV
     - vinramp_off
     - extracted core
   * - vinramp_pgood_early: VOUT error from its final value when PGOOD first rises after a 10 us VIN ramp with EN high
     - at least -1, at most 1
     - 0.0003337 to 0.01143
     - %
     - vinramp
     - extracted core
   * - clkstop_droop: with the clock stopped in GOOD, a 0.1 to 2 mA step in 100 ns trips the comparator and PGOOD falls
     - at least 1
     - 1
     - 
     - clkstop
     - extracted core
   * - clkstop_pgood_delay: PG_CMP falling to PGOOD falling with the clock stopped
     - at most 100
     - 2.75 to 3.46
     - ns
     - clkstop
     - extracted core
   * - vgood_idd_enabled: BAD low 38 us after ENV rises at a good VIN, so that the current is taken enabled
     - at least 1
     - 1
     - 
     - vgood_idd
     - schematic
   * - vgood_current_spread: current from VIN when enabled, mean less and plus three sigma over mismatch samples
     - at most 2
     - 1.38 to 1.582
     - uA
     - vgood_idd
     - schematic
   * - en_pulse_regulating: PGOOD high when EN falls 5 us after PGOOD first rose, so that the pulse starts from a regulated output
     - at least 1
     - 1
     - 
     - en_pulse
     - extracted core
   * - en_pulse_ramping: VOUT in percent of its final value when EN falls as VOUT passes 0.3 V, so that the pulse falls in the soft start
     - at least 1, at most 90
     - 25.05 to 25.05
     - %
     - en_pulse
     - extracted core
   * - en_pulse_cleared: PGOOD low from 0.5 us after EN falls until EN returns
     - at least 1
     - 1
     - 
     - en_pulse
     - extracted core
   * - en_pulse_kick: VOUT's rise above its value at the EN fall while EN is low, held within 1% of the output
     - at most 12
     - 0.667 to 3.345
     - mV
     - en_pulse
     - extracted core
   * - en_pulse_overshoot: VOUT overshoot above its final value from the EN fall to the end of the wake that follows
     - at most 3
     - 0.2138 to 0.3555
     - %
     - en_pulse
     - extracted core
   * - en_pulse_pgood: VOUT error from its final value when PGOOD first rises after the EN fall
     - at least -1, at most 1
     - 0.004253 to 0.01126
     - %
     - en_pulse
     - extracted core
   * - bias_sink: current of one nmos unit on VBN and VBNC
     - at least 0.45, at most 0.55
     - 0.4994 to 0.4997
     - uA
     - bias
     - schematic
   * - bias_source: current of one pmos unit on VBP and VBPC
     - at least 0.45, at most 0.55
     - 0.4993 to 0.4999
     - uA
     - bias
     - schematic
   * - bias_vbn_off: VBN with BIAS_EN low, while IBIAS still flows
     - at most 0.05
     - 0.01237 to 0.02234
     - V
     - bias
     - schematic
   * - bias_vbp_off: VIN less VBP with BIAS_EN low
     - at most 0.05
     - 0
     - V
     - bias
     - schematic
   * - bias_ibias_off: IBIAS pin with BIAS_EN low, so the reference current keeps a path to VSS
     - at most 0.3
     - 0.05717 to 0.07665
     - V
     - bias
     - schematic
   * - fbb_nwp_cold: forward bias of the pair's well NWP at -20 C
     - at least 0.35, at most 0.45
     - 0.3862 to 0.3952
     - V
     - bbgen
     - schematic
   * - fbb_nwt_cold: forward bias of the tail's well NWT at -20 C
     - at least 0.35, at most 0.45
     - 0.3944 to 0.3973
     - V
     - bbgen
     - schematic
   * - fbb_nwc_cold: forward bias of the comparator's well NWC at -20 C
     - at least 0.35, at most 0.45
     - 0.3753 to 0.3842
     - V
     - bbgen
     - schematic
   * - fbb_nwp_hot: forward bias of NWP at 85 C
     - at least 0.25, at most 0.35
     - 0.317 to 0.32
     - V
     - bbgen
     - schematic
   * - fbb_nwt_hot: forward bias of NWT at 85 C
     - at least 0.25, at most 0.35
     - 0.321 to 0.3221
     - V
     - bbgen
     - schematic
   * - fbb_nwc_hot: forward bias of NWC at 85 C
     - at least 0.25, at most 0.35
     - 0.3055 to 0.3073
     - V
     - bbgen
     - schematic
   * - bbgen_nwp_leg: current that the NWP leg takes from the pair's common source, emitter and divider
     - at most 2
     - 1.121 to 1.53
     - uA
     - bbgen
     - schematic
   * - bbgen_nwc_leg: current that the NWC leg takes from the comparator's common source
     - at most 1
     - 0.5011 to 0.7366
     - uA
     - bbgen
     - schematic
   * - ota_tail: OTA tail current, within 10% of its 7.5 uA design value (seven times the 1 uA reference at the tail's own drain voltage)
     - at least 6.75, at most 8.25
     - 7.187 to 7.484
     - uA
     - ota
     - schematic
   * - noise_corners: output noise 10 Hz to 100 kHz at 1 mA, noiseless reference, at every corner, with the running reference filter's own noise added as an estimate
     - at most 60
     - 36.04 to 48.7
     - uVrms
     - noise
     - extracted core
   * - noise_settle: VOUT peak to peak over the last 10 us of the noise bench's 50 us settling transient at 1 mA, whose last point is the guess for the operating point
     - at most 4000
     - 12.33 to 521.5
     - uV
     - noise
     - extracted core
   * - droop_transistors: droop for a 0.1 to 1 mA load step in 1 us, on transistors
     - at most 150
     - 103.6 to 142.8
     - mV
     - loadstep
     - extracted core
   * - wake_count_margin: PGOOD rising less the time at which VOUT last enters 1% of its final value, on wake-up
     - at least 5
     - 10.67 to 18.31
     - us
     - wake
     - extracted core
   * - wake_count_margin_spread: settling count's margin over mismatch samples at the slowest corner and load
     - at least 5
     - 9.619 to 11.5
     - us
     - wake
     - extracted core
   * - pass_gate: pass gate at 2 mA with VOUT at the top of the trimmed band (code 7)
     - at least 0.45
     - 0.5688 to 1.286
     - V
     - pass
     - extracted core
   * - divider_current: divider current with VOUT at the lowest output after trim, 1.182 V
     - at least 10
     - 10.18 to 12.43
     - uA
     - pass
     - extracted core
   * - pg_trip: VOUT at which PG_CMP rises, in percent of 1.2 V, with the fixed tap
     - at least 96.5, at most 97.5
     - 97.01 to 97.05
     - %
     - pgtrip
     - extracted core
   * - ls_delay_rise: IN rising to OUT rising
     - at most 50
     - 0.5361 to 1.361
     - ns
     - ls
     - schematic
   * - ls_delay_fall: IN falling to OUT falling
     - at most 50
     - 3.993 to 9.535
     - ns
     - ls
     - schematic
   * - ls_safe: OUT low and OUTB high with FORCE high, and with DVDD absent
     - at least 1
     - 1
     - 
     - ls
     - schematic
   * - ls_release: OUT follows IN again once FORCE falls
     - at least 1
     - 1
     - 
     - ls
     - schematic
   * - ls_static: static current from VIN in either state
     - at most 10
     - 0.06202 to 0.1576
     - nA
     - ls
     - schematic
   * - ls_worst_rise: IN rising to OUT rising at the shifter's worst case
     - at most 50
     - 0.8652
     - ns
     - ls
     - schematic
   * - ls_worst_fall: IN falling to OUT falling at the shifter's worst case
     - at most 50
     - 4.615
     - ns
     - ls
     - schematic
   * - ls_worst_safe: safe state at the shifter's worst case
     - at least 1
     - 1
     - 
     - ls
     - schematic
   * - vgood_rise: rising VIN threshold
     - at least 1.25, at most 1.45
     - 1.319 to 1.371
     - V
     - vgood
     - schematic
   * - vgood_fall: falling VIN threshold, below the 1.5 V rail
     - at least 1.2, at most 1.45
     - 1.294 to 1.337
     - V
     - vgood
     - schematic
   * - vgood_hysteresis: hysteresis of the VIN threshold
     - at least 15, at most 60
     - 24.66 to 34.12
     - mV
     - vgood
     - schematic
   * - vgood_current: current from VIN when enabled
     - at most 2
     - 0.7511 to 1.482
     - uA
     - vgood
     - schematic
   * - vgood_off_current: current from VIN with ENV low
     - at most 50
     - 0.1855 to 3.682
     - nA
     - vgood
     - schematic
   * - vgood_startup: ENV rising to BAD falling at a good VIN
     - at most 10
     - 2.54 to 6.91
     - us
     - vgood
     - schematic
   * - vgood_env_off: BAD high and VIN_OK low with ENV low
     - at least 1
     - 1
     - 
     - vgood
     - schematic
   * - vgood_dvdd_absent: BAD high with DVDD absent
     - at least 1
     - 1
     - 
     - vgood
     - schematic
   * - vgood_low_vin: BAD high through slow and fast VIN ramps below the threshold
     - at least 1
     - 1
     - 
     - vgood
     - schematic
   * - vgood_vin_absent: VIN_OK low with VIN absent
     - at least 1
     - 1
     - 
     - vgood
     - schematic
   * - vgood_vin_follow: VIN_OK follows BAD
     - at least 1
     - 1
     - 
     - vgood
     - schematic
   * - vgood_dvdd_release: DVDD at which BAD falls as DVDD returns: above the 0.5 V at which the sequencer's flops work at ss_cold, below the lowest DVDD
     - at least 0.7, at most 1
     - 0.7288 to 0.9423
     - V
     - vgood
     - schematic
   * - pgcomp_trip: INP less INN at the rising trip
     - at least -1, at most 1
     - 0.1342 to 0.2909
     - mV
     - pgcomp
     - schematic
   * - pgcomp_offset: rising trip, mean less and plus three sigma over mismatch samples, so that the fixed tap holds within 0.5%
     - at least -2.5, at most 2.5
     - -1.135 to 1.618
     - mV
     - pgcomp
     - schematic
   * - pgcomp_hysteresis: hysteresis referred to the input
     - at least 1, at most 3.5
     - 2.176 to 2.845
     - mV
     - pgcomp
     - schematic
   * - pgcomp_headroom: VIN less the pair's common source, with NWC forward biased
     - at least 0.3
     - 0.4269 to 1.136
     - V
     - pgcomp
     - schematic
   * - pgcomp_unbiased: OUT low with VBP at VIN
     - at least 1
     - 1
     - 
     - pgcomp
     - schematic
   * - pgcomp_current: current from VIN
     - at most 3
     - 1.984 to 2.003
     - uA
     - pgcomp
     - schematic
   * - refilt_corner: corner fs C1 / (2 pi C2) of the reference filter, C1 from the slope of the charge per fs period against VREFF and C2 from the charge of a slow 10 mV step
     - at most 2
     - 0.9961 to 1.002
     - Hz
     - refilt
     - schematic
   * - refilt_offset: VREFF less VREF at which the running filter moves no charge per fs period, leakage included
     - at least -0.25, at most 0.25
     - 0.01318 to 0.02634
     - mV
     - refilt
     - schematic
   * - refilt_offset_change: change of the filter's offset as VIN moves from 1.5 to 2.0 V, since the switches' gates swing to VIN
     - at least -30, at most 30
     - 6.881 to 8.645
     - uV
     - refilt
     - schematic
   * - refilt_supply: current that the filter's three level shifters draw from VIN, averaged over one fs period with the phases running
     - at most 200
     - 0.1746 to 0.5986
     - nA
     - refilt
     - schematic
   * - refilt_vin_step: largest move of VREFF, running and free, over the 110 us from a VIN step from 1.5 to 2.0 V in 10 us, which the gates and dummies at VIN couple onto C2
     - at most 30
     - 3.2 to 4.2
     - uV
     - refilt_line
     - schematic
   * - seq_smoke: failed checks of the sequencer's smoke run through d_cosim
     - at most 0
     - 0
     - 
     - seq_smoke
     - schematic
   * - pgcomp_offset_hot: rising trip at the hot corners, mean less and plus three sigma over mismatch samples
     - at least -2.5, at most 2.5
     - -1.238 to 1.621
     - mV
     - pgcomp
     - schematic
   * - bbgen_nwc_leg_spread: current of the NWC leg at the hot corners, mean plus three sigma over mismatch samples
     - at most 1
     - 0.6349 to 0.8002
     - uA
     - bbgen
     - schematic
   * - wake_trim_time: wake-up from EN rising to PGOOD rising at 2 mA, which settles slowest, at codes 0 and 7 with an output error that selects them
     - at most 60
     - 38.5 to 42.5
     - us
     - wake_trim
     - extracted core
   * - wake_trim_overshoot: VOUT overshoot above its final value on wake-up at codes 0 and 7
     - at most 3
     - 8.341e-05 to 0.3997
     - %
     - wake_trim
     - extracted core
   * - wake_trim_pgood: VOUT error from its final value when PGOOD rises at codes 0 and 7
     - at least -1, at most 1
     - -0.004754 to 0.01258
     - %
     - wake_trim
     - extracted core
   * - wake_worst_time: wake-up from EN rising to PGOOD rising at 1 mA, slow and cold with VIN at 2.0 V against DVDD at 1.08 V
     - at most 60
     - 39.5
     - us
     - wake
     - extracted core
   * - wake_worst_overshoot: VOUT overshoot on wake-up, slow and cold with VIN at 2.0 V against DVDD at 1.08 V
     - at most 3
     - 0.009755 to 0.266
     - %
     - wake
     - extracted core
   * - wake_worst_pgood: VOUT error from its final value when PGOOD rises, slow and cold with VIN at 2.0 V against DVDD at 1.08 V
     - at least -1, at most 1
     - 0.007837 to 0.009755
     - %
     - wake
     - extracted core
   * - refilt_ripple: VOUT's peak-to-peak over one fs period at 1 mA with the filter running, phases from the bench
     - at most 10
     - 3 to 4
     - uVpp
     - ripple
     - extracted core
   * - refilt_bypass_step: VOUT's largest move within 5 us of the bypass opening at the first good flag of the wake, which holds the filter's first phases
     - at most 1
     - 0.005 to 0.133
     - mV
     - wake
     - extracted core
   * - refilt_bypass_pgood: PGOOD high from its first rise to the end of the wake run, through the bypass opening
     - at least 1
     - 1
     - 
     - wake
     - extracted core
   * - refilt_droop_dropped: the 0 to 2 mA step in 1 us drops PGOOD and FILT, so that the bypass closes
     - at least 1
     - 1
     - 
     - droop
     - extracted core
   * - refilt_droop_vreff: VREFF less the reference over the 10 us after PGOOD returns from the 0 to 2 mA step
     - at most 0.1
     - 0.02378 to 0.06179
     - mV
     - droop
     - extracted core
   * - refilt_vinramp_vreff: VREFF less the reference from the first good flag to 100 us after it, with VIN ramped from 0 V in 10 us and the reference coming up with it
     - at most 0.25
     - 0.05451 to 0.09627
     - mV
     - vinramp
     - extracted core
   * - refilt_noise_reference: output noise 10 Hz to 100 kHz at 1 mA with the filter running and a reference of 1 uV/rtHz white behind the pin's 1 kOhm; an estimate, because ngspice has no periodic noise analysis
     - at most 60
     - 36.05 to 48.71
     - uVrms
     - noise
     - extracted core

.. results end

Wake-up and the settling count
------------------------------

The count of 28 cycles is sized from the slowest settling that the wake bench measures: VOUT
reaches 1% of its final value 10.7 to 19.1 us after RUN over the four corners, 0 to 2 mA, five
mismatch samples at ss_hot and 2 mA, and the shifters' worst crossing. The margin from that
moment to PGOOD is at least 9.8 us (rows ``wake_count_margin`` and ``wake_count_margin_spread``,
at least 5 us), and the wake-up takes 38.5 to 42.5 us against the 60 us limit, also at codes 0
and 7 with an output error that the code trims back to 1.2 V. These figures come from the
extracted core, in ``signoff run signoff/matlo.toml``.

Load steps
----------

The loadstep bench steps the load from 0.1 to 1 mA and back, then from 0 to 2 mA and back, each
edge in 1 us, on the extracted core. The table is from ``signoff run signoff/matlo.toml``. The 0.1 to 1 mA droop is also the project's stretch row
``droop_transistors`` (at most 150 mV). PGOOD falls on every one of these steps at every corner,
because each droop exceeds the 3% (36 mV) that the power-good tap allows, and it returns after
a new settling count.

.. list-table::
   :header-rows: 1

   * - Corner
     - droop, 0.1 to 1 mA (mV)
     - release, 1 to 0.1 mA (mV)
     - droop, 0 to 2 mA (mV)
     - release, 2 to 0 mA (mV)
   * - tt
     - 112.5
     - 122.9
     - 241.0
     - 250.7
   * - ss_cold
     - 103.0
     - 112.8
     - 219.7
     - 229.5
   * - ss_hot
     - 142.3
     - 148.6
     - 313.3
     - 282.2
   * - ff_hot
     - 128.0
     - 138.9
     - 274.9
     - 282.6

Mode changes
------------

Each mode change runs at the four corners, on the extracted core, in a bench of its own. The
figures are from ``signoff run signoff/matlo.toml``, except the 1 ms ramp:

.. list-table::
   :header-rows: 1

   * - Case
     - Bench and rows
     - Result
   * - VIN from 0 V to its corner value in 10 us, EN high, 1 mA
     - vinramp, ``vinramp_*``
     - overshoot at most 0.012%, PGOOD 33.5 to 37.5 us after the ramp and never early
   * - VIN from 0 V in 1 ms, EN high, 1 mA
     - ``make ramps``, outside CI
     - overshoot 0.22 to 0.29%, PGOOD 41 to 270 us before the ramp ends with VOUT within
       0.29% of its final value (``make ramps``, 2026-12-26)
   * - VIN from 0 V to its corner value in 10 us, EN low, no load and 1 mA
     - vinramp_off, ``vinramp_off_vout``
     - VOUT at most 4.8 mV once VIN has passed 1.5 V. Below about 0.9 V of VIN the clamp and the
       discharge switch have too little gate drive to hold GATE at VIN against Cc, and VOUT
       peaks at 17 to 119 mV with VIN at 0.65 to 0.89 V (printed by the bench).
   * - DVDD ramped in 5 us with EN already high, 1 mA
     - dvdd_en, ``dvdd_en_*``
     - VIN_OK reads high only once DVDD has reached its level, wake 37.0 to 42.0 us from DVDD at
       90%, overshoot at most 0.0095%, PGOOD error at most 0.0095%
   * - DVDD ramped with EN low, then EN raised; DVDD removed while regulating; DVDD and the clock
       returned
     - dvdd, ``dvdd_*``
     - PGOOD falls with DVDD, shifters in their safe state, at most 15.9 nA from VIN with DVDD
       absent, second wake 38.5 to 42.5 us, overshoot at most 0.012%
   * - clock stopped in GOOD, then a droop
     - clkstop, ``clkstop_*``
     - PGOOD falls 2.8 to 3.5 ns after the comparator, with no clock edge
   * - EN low for 2 us in the soft start and while regulating
     - en_pulse, ``en_pulse_*``
     - kick at most 3.3 mV, overshoot at most 0.36%, PGOOD cleared and never early (error at
       most 0.012%)
   * - wake with the fixed power-good tap, at codes 0 and 7 with an output error that the code
       trims back to 1.2 V
     - wake_trim, ``wake_trim_*``
     - 38.5 to 42.5 us, overshoot at most 0.40%, PGOOD error at most 0.013%
   * - wake slow and cold with VIN at 2.0 V against DVDD at 1.08 V
     - wake, ``wake_worst_*``
     - 39.5 us, overshoot at most 0.27%

With EN high, VIN ramps of 10 us and 1 ms are covered. A 200 us ramp fails: PGOOD rises while VIN
still ramps, with VOUT more than 1% above its final value. A supply that ramps between 10 us and
1 ms must raise EN once VIN has settled.

The transients of these benches take their steps from the edges of their sources, with no
global step limit. A limit of 20 ns is kept only where it is needed: in the sequenced wake
benches while the comparator trips, where a longer step stalled the solver, in the clock-stop
bench from its load step until PGOOD falls, whose delay it measures, and across the edges of the
EN pulse, which otherwise runs with steps of at most 50 ns. A second pulse source marks the ends
of the clock's edges, because ngspice drops some of them once steps grow. The wake, DVDD,
VIN-ramp and EN-pulse benches end once their figures are decided, a few microseconds after PGOOD
rises, and a run in which PGOOD never rises goes to its full length and fails. The shutdown,
quiescent-current, system and clock-stop benches keep their fixed windows. The DVDD benches scale
their clock source by DVDD, as a driver on DVDD would, where a buffer on DVDD first gave edges of
0.2 ns that took two thirds of their time points (dvdd bench at tt, extracted core, through
``signoff sim``).

The DVDD bench with EN high shows the analog side of the power-up reset. Its sequencer runs in
Icarus through d_cosim, whose state does not follow DVDD, so the logic side is the reset test of
the sequencer's own bench (see below). The VIN-ramp bench starts its transient from every node at 0 V, because ngspice's
operating point search at VIN = 0 V fails at ss_cold on subnormal numbers (see the design
review).

Reference noise filter
----------------------

The reference reaches the OTA and the comparator through matlo_refilt as VREFF. An anti-alias RC
(R0, 13 MOhm of rhigh, into C0, 20 pF) feeds the sampling switch S1. Once every 800 clock cycles
(fs = 1.25 kHz) PH1 closes S1 for one cycle and charges C1 (0.2 pF) to the anti-alias node A, and
one cycle after PH1 falls PH2 closes S2 for one cycle and shares C1 with C2 (40 pF) on VREFF. Each
period moves C1 times (VA - VREFF) onto C2, which is a resistor of 1/(fs C1), 4 GOhm, and with C2
a corner of fs C1/(2 pi C2), about 1 Hz. The anti-alias pole near 610 Hz keeps the reference's
noise up to the switches' bandwidth from folding into the band.

While the good flag is low (in reset, through the wake, and from any fall of PG_CMP until a new
count has passed) FILT is low, and the bypass SB ties VREFF to the VREF pin, MSR shorts R0 and MSX
ties X to VREFF, so that C1 holds the reference's charge when the first PH1 comes. The wake, its
count and the wake rows are then those of an unfiltered reference, C0 follows a reference that
rises with VIN, and any droop returns the charge that the input pairs' gates moved onto VREFF
through SB within microseconds. FILT, PH1 and PH2 each pass
through a level shifter of their own, whose forced safe state (DVDD absent or BAD high) closes
the bypass and holds both phases low.

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - R0
     - rhigh, 0.5 um wide, 40 segments of 109.2 um
     - 13 MOhm, with C0 a pole near 610 Hz at tt, below fs/2 (about 490 Hz and 850 Hz at the
       high and low resistance corners, worked from the rhigh model's sheet resistance)
   * - C0
     - three cap_cmim of 66.5 um square
     - 20 pF
   * - S1, S2
     - sg13_hv_nmos 0.3 um by 0.45 um
     - near minimum, for a small charge per edge; C1 settles with a time constant of 15.6 ns or
       less (ss_hot), under a tenth of a phase
   * - MD1, MD2, MD3
     - sg13_hv_nmos 0.15 um by 0.45 um, source and drain shorted
     - half-size dummies: MD1 and MD2 on X on PH1B and PH2B take back the charge that S1 and S2
       leave on C1, MD3 on VREFF on PH2B takes back what S2 moves on C2 at each edge
   * - C1
     - cap_cmim of 11.5 um square
     - 0.2 pF, so that the charge per period over C1 stays well under the offset's limit
   * - C2
     - five cap_cmim of 73 um square
     - 40 pF, each under the 5,625 um2 that MIM.g allows
   * - SB
     - sg13_hv_nmos 1 um by 0.45 um
     - its opening moves VREFF by tens of microvolts with no dummy, whose gate would sit at VIN
       while the filter runs and couple VIN onto VREFF; 4.6 kOhm at tt, so that its noise with C2
       stays small while the filter is bypassed
   * - MSR
     - sg13_hv_nmos 1 um by 0.45 um
     - shorts R0 while bypassed
   * - MSX
     - sg13_hv_nmos 0.3 um by 0.45 um, gate FILTB
     - holds X at VREFF while bypassed

The rows below hold every corner, in the clean-clone run of ``.ci/run`` at commit 36f6d39
(``signoff run signoff/matlo.toml``). The corner, offset, offset change, VIN step and supply
current come from block benches of the filter's schematic with its three level shifters: refilt holds VREFF with a bench source and reads the charge per fs period
at VREFF and VREFF plus and minus 10 mV (its slope gives fs C1, its zero the offset, the quiet
leak counted), and refilt_line steps VIN by 0.5 V with VREFF free. The others come from benches
that hold the whole core with the extracted matlo_ea: ripple drives the phases from its own
sources, wake, droop and vinramp run the sequencer.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Limit
   * - corner fs C1/(2 pi C2) (``refilt_corner``)
     - Hz
     - 0.9998
     - 0.9961
     - 0.9965
     - 1.002
     - at most 2
   * - offset of VREFF from VREF, running (``refilt_offset``)
     - mV
     - 0.0252
     - 0.01813
     - 0.01318
     - 0.02634
     - at least -0.25, at most 0.25
   * - offset change, VIN 1.5 to 2.0 V (``refilt_offset_change``)
     - uV
     - 8.645
     - 7.447
     - 6.881
     - 8.607
     - at least -30, at most 30
   * - free VREFF through a 0.5 V step of VIN (``refilt_vin_step``)
     - uV
     - 3.7
     - 3.2
     - 3.2
     - 4.2
     - at most 30
   * - ripple at VOUT, 1 mA (``refilt_ripple``)
     - uVpp
     - 3
     - 3
     - 3
     - 4
     - at most 10
   * - VOUT move at the bypass opening, 0 to 2 mA (``refilt_bypass_step``)
     - mV
     - 0.092
     - 0.051
     - 0.065
     - 0.133
     - at most 1
   * - VREFF less the reference after a droop (``refilt_droop_vreff``)
     - mV
     - 0.04204
     - 0.02378
     - 0.02462
     - 0.06179
     - at most 0.1
   * - VREFF less the reference after a VIN ramp (``refilt_vinramp_vreff``)
     - mV
     - 0.07484
     - 0.05525
     - 0.05451
     - 0.09628
     - at most 0.25
   * - VOUT noise, noiseless reference, with the filter's own (estimate) (``noise_corners``)
     - uVrms
     - 40
     - 36.04
     - 48.7
     - 47
     - at most 60
   * - VOUT noise, 1 uV/rtHz reference (estimate) (``refilt_noise_reference``)
     - uVrms
     - 40.01
     - 36.05
     - 48.71
     - 47.01
     - at most 60
   * - filter's supply current from VIN (``refilt_supply``)
     - nA
     - 0.2397
     - 0.1746
     - 0.1969
     - 0.5986
     - at most 200

ngspice has no periodic noise analysis and its devices are silent in a transient, so every noise
figure with the filter running is an estimate (``matlo/refnoise.py``, after the noise bench). The
regulator's .noise with the bypass closed gives its own noise and the transfer from the reference
to VOUT. A copy of the filter with S1 closed gives the noise at X, 126 to 165 uVrms over the
corners (about kT/C1) from 0.1 Hz to 10 GHz, to which S2's own sample adds kT/C1, and the
transfer of the reference to X. These samples, white over fs/2, pass the recursion VREFF += C1/(C1+C2) (X - VREFF) and are held for a
period, and the loop's transfer takes them to VOUT, where they add in power to the regulator's own
noise. C1 and C2 come from their admittance at 1 kHz. The closed bypass's own noise stays in the
regulator's figure, which overstates the estimate, because the running filter has none. The
filter adds 5.4 to 7.1 uVrms at VOUT, and a reference of 1 uV/rtHz behind the pin adds under
1 uVrms, where it would add some 760 uVrms without the filter.

``make refnoise`` checks the estimate once at tt with a transient of the filter alone, with its
three level shifters and the reference fed by a seeded generator through the pin's 1 kOhm (``make
refnoise`` in this work tree, 200 ms of record after 20 ms, 38 CPU-minutes). The generator runs at
a hundred times 1 uV/rtHz, and the figures are scaled back, because the path is linear. Its
devices are silent, so it checks the reference's share, which the estimate takes through the
samples at X, the filter's recursion and the hold:

.. list-table::
   :header-rows: 1

   * - Band at VREFF
     - Transient (uVrms)
     - Estimate (uVrms)
   * - 10 Hz to 100 kHz
     - 0.550
     - 0.374
   * - 50 Hz to 100 kHz
     - 0.142
     - 0.168

From 50 Hz up the two agree within 15%, and from 1 kHz up within 3%. Below 50 Hz the record
holds only a few 5 Hz bins, into which the filter's far larger power below 10 Hz leaks through
the window, so the 10 Hz figure is bounded within a factor of 1.5 only. At the loop's gain of
about 2.4, even the transient's figure is 1.3 uVrms at VOUT, which adds 0.02 uVrms to the
40.0 uVrms at tt.

The filter's capacitors take C0 13,267 um2, C1 132 um2 and C2 26,645 um2 of cap_cmim, and R0
about 4,400 um2 of rhigh at a 1 um pitch, about 44,500 um2 in all before spacing. The filter is
not drawn, so this is the devices' area, not a layout's.

Crossings
---------

``make crossings`` runs the block benches (bias, bbgen, ota, pass, pgtrip, pgcomp, vgood, ls,
refilt, refilt_line), outside CI, at seven crossings that the ranges allow: the three supply and
temperature crossings of the sign-off corners, and slow and fast transistors against the opposite
passives from ``signoff/crossings/matlo_crossings.toml``. The pass and pgtrip benches hold the
extracted core, the others the schematic. Every row of those benches was met at every crossing,
the sampled rows with 20 mismatch samples each. The reference filter's benches were run at the
seven crossings with the filter as it stands, and its rows read: corner 0.997 to 1.002 Hz,
offset 0.014 to 0.034 mV, offset change 7.4 to 9.6 uV, VIN step 3.1 to 4.3 uV and supply 0.17
to 0.61 nA. Figures of note of the other benches, from an earlier run of the target:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 C, 1.5 V, best-case passives
     - ff, -20 C, 2.0 V, best-case passives
     - ss, -20 C, 2.0 V, worst-case passives
     - ss, -20 C, 1.5 V, best-case passives
     - ss, -20 C, 2.0 V, best-case passives
     - ff, 85 C, 2.0 V, worst-case passives
     - ff, 85 C, 1.5 V, worst-case passives
   * - OTA tail current (uA)
     - 7.27
     - 7.68
     - 7.58
     - 7.27
     - 7.58
     - 7.48
     - 7.27
   * - pass gate at 2 mA, code 7 (V)
     - 0.778
     - 1.206
     - 1.075
     - 0.569
     - 1.075
     - 1.286
     - 0.778
   * - divider current (uA)
     - 12.43
     - 12.67
     - 10.37
     - 12.66
     - 12.67
     - 10.18
     - 10.18
   * - power-good trip (% of 1.2 V)
     - 96.99
     - 97.01
     - 97.07
     - 96.98
     - 97.01
     - 97.08
     - 97.05
   * - comparator rising trip, 3 sigma of 20 samples (mV)
     - 1.63
     - 1.56
     - 1.65
     - 1.65
     - 1.64
     - 1.61
     - 1.62
   * - comparator headroom (V)
     - 0.637
     - 1.012
     - 0.926
     - 0.418
     - 0.917
     - 1.137
     - 0.637
   * - NWP leg (uA)
     - 1.53
     - 1.05
     - 1.12
     - 1.08
     - 1.08
     - 1.48
     - 1.48
   * - NWC leg, 3 sigma of 20 samples (uA)
     - 0.80
     - 0.54
     - 0.54
     - 0.52
     - 0.52
     - 0.76
     - 0.76
   * - VIN-good rising threshold (V)
     - 1.371
     - 1.323
     - 1.319
     - 1.325
     - 1.325
     - 1.366
     - 1.366
   * - VIN-good current (uA)
     - 1.21
     - 1.21
     - 0.98
     - 0.93
     - 1.21
     - 1.20
     - 0.98
   * - VIN-good start (us)
     - 3.16
     - 2.29
     - 4.04
     - 4.32
     - 3.42
     - 2.94
     - 3.67
   * - shifter delay, rise (ns)
     - 0.76
     - 0.45
     - 0.87
     - 1.14
     - 0.79
     - 0.59
     - 0.85
   * - shifter delay, fall (ns)
     - 6.65
     - 3.02
     - 4.61
     - 7.87
     - 4.48
     - 4.12
     - 6.87

Behavioural model
-----------------

matlo_ldo (``model/matlo_ldo.va``, compiled by OpenVAF) is the regulator's loop in Verilog-A with
the terminals VIN, VSS, VREF and VOUT and the internal nodes GATE and FB. The error amplifier
drives GATE with a transconductance that saturates smoothly at the OTA's largest output currents,
because OpenVAF is continuous-time only:

- I(GATE) = Isource tanh(gm1 vd / Isource) for vd > 0, else Isink tanh(gm1 vd / Isink), where
  vd = V(FB) - V(VREF) - vos.
- The amplifier's output draws gout1 (V(GATE) - vgate0 - kvin (V(VIN) - vin0)) from GATE, with
  cout1 from GATE to VSS, so its open-circuit output follows VIN by kvin.
- Cc lies between VOUT and GATE.
- The pass current is ispec ln²(1 + exp((Vsg - vth)/(2 nvt))) (1 + (Vsd - vsd0)/VA)
  tanh(Vsd / 20 mV), with an Early voltage VA = early ((Isat + 1 nA)/iref)^early_slope, so its
  transconductance and output resistance follow its current. cgs lies from GATE to VIN and cgd
  from GATE to VOUT.
- The divider at code 4 is rdiv (1 - beta) above FB and rdiv beta below it, and Cout lies from
  VOUT to VSS.

The model bench (``python3 -m matlo.model``) takes every parameter from block simulations of the
transistors at the corner being run: the pass block's divider with the pass device off, a sweep
and a small-signal run of the pass device at 1 mA plus the divider current, and the bias mirror
with matlo_ea (extracted) with its output held at the pass gate's voltage, settled in a transient
and then swept and driven in ac. It then runs the transistors' PSRR bench and the model's, both
at 1 kHz and 1 mA, and the model's 0.1 to 1 mA load step in 1 us with the same NMOS mirror load as
the transistor benches.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Taken from
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - gm1 (uS)
     - OTA ac, both inputs at VREF
     - 50.59
     - 57.19
     - 39.63
     - 42.42
   * - Isource, Isink (uA)
     - OTA input swept to +-0.3 V
     - 6.15, 6.58
     - 6.14, 6.45
     - 5.60, 5.90
     - 5.87, 6.54
   * - vos (uV)
     - zero crossing of that sweep
     - -4.0
     - -3.9
     - -9.1
     - -5.0
   * - gout1 (nS)
     - OTA output driven
     - 4.13
     - 4.72
     - 4.98
     - 3.89
   * - kvin
     - VIN driven, OTA output held
     - 1.008
     - 0.992
     - 0.963
     - 1.009
   * - cout1 (pF)
     - OTA output capacitance less Cc
     - 0.23
     - 0.24
     - 0.24
     - 0.23
   * - Cc (pF)
     - VOUT driven into the held OTA output
     - 32.05
     - 35.24
     - 35.25
     - 28.86
   * - vgate0 (V)
     - pass gate at 1 mA plus the divider
     - 1.049
     - 0.643
     - 0.738
     - 1.369
   * - ispec (uA), vth (V), nvt (mV)
     - fit through gm2 at 1 mA, 20 uA to 3 mA
     - 151.9, 0.580, 34.2
     - 114.3, 0.687, 29.0
     - 165.4, 0.567, 40.9
     - 194.8, 0.454, 40.8
   * - worst error of that fit
     - same
     - 1.6%
     - 1.4%
     - 1.2%
     - 1.3%
   * - early (V), early_slope
     - gds2 at 1 mA, Vsd sweeps at 0.1 mA
     - 16.1, 0.149
     - 6.34, -0.087
     - 4.99, -0.177
     - 20.1, 0.167
   * - cgs, cgd (pF)
     - current into the held gate
     - 1.91, 0.21
     - 1.90, 0.21
     - 1.84, 0.22
     - 1.93, 0.22
   * - rdiv (kOhm), beta
     - divider at code 4, pass device off
     - 104.4, 0.41694
     - 114.0, 0.41696
     - 116.1, 0.41713
     - 95.1, 0.41698
   * - Cout (pF)
     - VOUT capacitance less cgd
     - 200.7
     - 220.8
     - 220.8
     - 180.7
   * - PSRR at 1 kHz, 1 mA, model (dB)
     - model
     - 40.23
     - 40.40
     - 37.15
     - 39.61
   * - PSRR at 1 kHz, 1 mA, transistors (dB)
     - extracted core
     - 40.28
     - 40.40
     - 37.14
     - 39.66
   * - model less transistors (dB)
     - row ``model_psrr``
     - -0.047
     - +0.004
     - +0.006
     - -0.058
   * - droop, 0.1 to 1 mA in 1 us (mV)
     - model, stretch row ``droop``
     - 110.0
     - 100.3
     - 139.1
     - 125.5
   * - droop on the transistors (mV)
     - extracted core, bench loadstep
     - 112.5
     - 103.0
     - 142.3
     - 128.0

The parameters and figures are from ``signoff run signoff/matlo.toml`` (bench model).

The model's PSRR lies within 0.06 dB of the transistors' at the four corners (row
``model_psrr``, within 3 dB), and halving gm1 moves it by 6.1 dB, while kvin and gout1 barely
enter at 1 kHz. The model droops 100.3 to 139.1 mV on the 0.1 to 1 mA step (stretch row ``droop``,
at most 150 mV), against 103.0 to 142.3 mV on the transistors (bench loadstep). On the whole record
of the loadstep bench at tt, the transistors took 111.1 s and the model 0.52 s, a ratio of 213
(``make model-speed`` at 2026-12-25, one ngspice thread each; a recorded figure, not a gate). The
model has no limit on how far GATE can swing and no inner poles of the OTA, and it is compared
with the transistors only at 1 kHz and on that step.

Sequencer
---------

The sequencer's self-checking testbench runs its RTL in Icarus around a SystemVerilog model of the
analog side (VOUT slewing at 0.065 to 0.12 V/us after RUN and settling, a comparator at 97% of
1.2 V that reads low while unbiased, and the VIN-good detector). Its cases are the wake order and
timing, PGOOD never before both the count and the comparator, every trim code, droops shorter than
a clock period in GOOD and just after the first PGOOD, a droop with the clock stopped, EN glitches,
EN low and VIN_OK low in each state, a TRIM change while running, 64 random register states
with the clock stopped, and the filter's outputs: FILT equal to the good flag, low in reset,
through the wake and from PG_CMP's fall until the next good flag, even with the clock stopped,
and PH1 and PH2 each one clock wide, PH2 rising two clocks after PH1, one pair every 800 clocks,
never together and never while FILT is low, the first PH1 one clock after FILT rises. The reset test ramps DVDD with every register unknown and VIN_OK held low,
with EN low and with EN high, and fails on any unknown output from reset through a wake. Both run
in the bench logic, rows ``logic_bench`` (1066 checks, none failed) and ``logic_reset``.

The sequencer is placed and routed in sg13g2_stdcell by the stock OpenROAD flow (``make flow``),
and each Liberty corner is timed on the routed layout with its extracted parasitics and a 5%
derate. The constraints, flow settings and picture are in the sequencer's layout description.

.. list-table::
   :header-rows: 1

   * - Liberty corner
     - Setup slack (ns)
     - Hold slack (ns)
     - Slew, capacitance and fanout violations
   * - slow, 1.08 V, 125 C
     - 2.927
     - 0.365
     - 0
   * - fast, 1.32 V, -40 C
     - 4.136
     - 0.122
     - 0

The routed sequencer has 199 cells with 3440 um2 of cell area, and the detailed router left no
DRC marker and no antenna violation (rows ``flow_slack`` at 0.122 ns and ``flow_routing`` at 0,
bench flow in the clean-clone ``signoff run signoff/matlo.toml``). The timing sessions enable the
registers' clear-to-output arcs, so that the fall of FILT, PH1 and PH2 with PG_CMP is timed. Setup
is bound by the 10 ns allowed from VIN_OK, through the clears of the reset synchroniser and of PH2,
less the 5 ns output budget, and hold by a register-to-register path that the flow repaired to
its 0.1 ns margin at the fast corner.

Layout
------

matlo_ea is drawn in Magic by ``layout/matlo_ea.tcl`` on the PDK's device generators, and the
layout description gives its floorplan, checks and extraction. It is DRC clean in the PDK's deck,
matches its schematic in LVS, and covers 129,417 um2 (configuration ``signoff/matlo_ea.toml``).

.. image:: img/matlo_ea_layout.png
   :width: 50%

Plots
-----

The plots are drawn by ``tools/plots.py`` from benches at tt on the extracted core, except the
filter's charge per period, which comes from its schematic (bench refilt). They were redrawn
with the filter in place. The noise plot is the regulator's .noise with the filter bypassed, the
first part of the noise estimate. The filter's own noise lies mostly below 10 Hz and is not drawn.

.. image:: img/wake_tt.png
.. image:: img/loop_tt.png
.. image:: img/noise_tt.png
.. image:: img/loadstep_tt.png
.. image:: img/psrr_tt.png
.. image:: img/refilt_charge_tt.png

Planted faults
--------------

Each fault is a deliberate slip kept as a patch under ``tests/faults``, which the sign-off run
applies to a copy of the project before it reruns the row named here.

.. list-table::
   :header-rows: 1

   * - Fault
     - Slip
     - Caught by
   * - ``bias_units_doubled``
     - twenty units in the bias mirror's input diode instead of ten, so every VBN unit, the OTA
       tail and gm1 carry about half their current
     - row ``bias_sink``: 0.2505 uA against 0.45 to 0.55 uA at the four corners. In a scratch run
       at tt the model's PSRR fell from 40.23 to 35.97 dB and the transistors' from 40.28 to
       36.02 dB, so ``model_psrr`` follows the fault (-0.05 dB either way)
   * - ``cc_to_vss``
     - Cc returned to VSS instead of VOUT, so the poles no longer split
     - row ``noise_settle``: VOUT moves 950, 306, 15.8 and 1246 mV peak to peak over the last
       10 us of the noise bench's settling transient at tt, ss_cold, ss_hot and ff_hot, against
       at most 4000 uV (the clean core moves 12.3 to 520 uV). The loop oscillates through the
       settle, and at ss_hot it rings down. The noise rows depend on the operating-point search
       after the settle, and under the fault they pass at three corners (39.4 to 57.2 uVrms) and
       fail at ff_hot only (637 uVrms). With the entry naming the phase margin row instead, an
       earlier clean-clone run measured phase margins down to -10.5 deg under the same fault; that
       row takes sixteen runs where this one takes four
   * - ``pgood_from_count``
     - PGOOD taken from the settling count alone
     - row ``logic_bench``: 220 failed checks
   * - ``joined_wells``
     - the input pair's well tied to VIN in the layout script of matlo_ea
     - LVS of matlo_ea (configuration ``signoff/matlo_ea.toml``)

Open items
----------

Every part of the specification is built. ``signoff/pending`` holds one item. The long vgood
bench stopped in one of 20 mismatch samples at ff_hot in an earlier run (sample 9, as BAD fell),
and no row samples that bench now. The stall is not mended.
