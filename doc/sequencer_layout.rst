Sequencer layout
================

The sequencer matlo_seq is synthesised, placed and routed in sg13g2_stdcell by the stock
OpenROAD flow, as installed under ``FLOW_HOME``. ``make flow`` runs ``flow/run.sh``, which reads
``rtl/matlo_seq.sv`` with the flow's SystemVerilog front end, runs the flow with every working
folder under ``build/flow``, and then times the routed layout. It prints ``slack_ns`` (the worst
setup or hold slack over both corners) and ``violations`` (the detailed router's DRC markers
plus the nets that fail the antenna check after routing), and exits non-zero without figures when
a step stops, a report is missing or a line cannot be read. The flow's own thread count follows
``NUM_CORES``, which defaults to the machine's core count. The router's seed is fixed.

.. image:: img/matlo_seq_layout.png
   :width: 50%

Constraints
-----------

The constraints in ``flow/constraint.sdc`` name ports only, so they hold across changes to the
register names of the RTL. A 5% derate, early and late, is applied to cell and net delays, and
the clock uncertainty is 0.25 ns for setup and 0.05 ns for hold.

.. list-table::
   :header-rows: 1
   :widths: 18 22 20 40

   * - Port
     - Driver or load
     - Delay
     - Reason
   * - CLK
     - sg13g2_buf_2
     - period 1000 ns
     - 1 MHz clock from the logic around MATLO
   * - TRIM[2:0]
     - sg13g2_buf_2
     - 0 to 500 ns
     - static while EN is high, so half a period is a loose budget
   * - EN, VIN_OK, PG_CMP
     - sg13g2_buf_2 (EN), sg13g2_inv_1 (VIN_OK, PG_CMP)
     - at most 10 ns from the pin, no hold check
     - asynchronous; each meets a synchroniser or an asynchronous clear, and PG_CMP also reaches
       PGOOD through a gate and FILT, PH1 and PH2 through their registers' clears. VIN_OK and
       PG_CMP come from small hv inverters on DVDD.
   * - BIAS_EN, RUN, SEL[7:0], PGOOD, PH1, PH2, FILT
     - 10 fF
     - 0 to 5 ns
     - each output drives one sg13g2_buf_2 (about 3 fF); the buffer and the level shifter behind
       it take up to about 5 ns

Flow settings
-------------

The flow repairs timing at the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty
corners with a hold margin of 0.1 ns. The core is filled to 30%, with a placement density of 0.6.
The clock tree's clusters hold 8 sinks at most, because the Liberty's fanout limit of 8 applies to
the clock too. Routing tracks follow the cells' grid, 0.48 um across and 0.42 um up on Metal1 to
Metal5, with a global routing layer adjustment of 0.3. Fill uses sg13g2_fill_1 and sg13g2_fill_2
only.

Timing
------

Each corner is timed in its own OpenROAD session, which reads the final database, that corner's
Liberty file and the same constraints, propagates the clock and extracts the parasitics with the
flow's OpenRCX rules. Both corners use that one set of rules, so the RC spread between corners is
covered only by the 5% net derate. The session enables the registers' clear-to-output arcs, which
OpenSTA skips by default. Without them, the fall of FILT, PH1 and PH2 with PG_CMP, and the clearing
of every registered output by EN or VIN_OK, would not be timed. A session also checks the
constraints (no unclocked register, no input or output without a delay, no unconstrained endpoint)
and counts slew, capacitance and fanout violations.

.. list-table::
   :header-rows: 1

   * - Corner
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

The setup slack of both corners is set by the 10 ns bound from VIN_OK to PH2 less the 5 ns
output delay. That path passes the clear of the reset synchroniser and then the clear of PH2.
The hold slack of both corners is set by a short path between two registers (droop to
droop_sync), which the flow repaired to its 0.1 ns margin at the fast corner.
The routed layout has 199 cells (fill excluded) with 3440 um\ :sup:`2` of cell area on a die of
134 um by 134 um, no DRC marker after detailed routing and no antenna violation. The figures come
from the routed layout with extracted parasitics (bench flow run alone by ``signoff sim
signoff/matlo.toml flow`` on eight cores, which no analog corner changes).
