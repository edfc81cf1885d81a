Drawn core
==========

The error amplifier ``matlo_ea`` is drawn in Magic by ``layout/matlo_ea.tcl`` on the PDK's own
device generators. The script reads every device from the device lists (``cells/matlo_ota.net``,
``cells/matlo_bbgen.net`` and the ``cap_cmim`` lines of ``spice/matlo_ea.spice``) by instance
name, and places rows from the sizes that it finds there, so a change of W, L or fingers needs
only a rerun. A device that the floorplan does not name stops the script with an error, as does
a floorplan entry that the lists do not hold.

.. image:: img/matlo_ea_layout.png
   :width: 60%

Floorplan
---------

The rows are placed from the bottom up, each inside its own guard ring, with a routing channel
between neighbouring rows.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Row
     - Devices
     - Arrangement
   * - sinks
     - XMNA, XMNB
     - units of two fingers, interleaved, with dummies at both ends; wrapped onto more lines
       when a line passes 170 um
   * - cascodes
     - XMCA, XMCB
     - as the sinks
   * - legs
     - XQP, XRP1, XRP2, XMP; XQT, XRT1, XRT2, XMT; XQC, XRC1, XRC2, XMC; XMR0
     - each generator leg as its pnpMPA, its two rppd in series and its sink; the row lies
       directly below the pair's well, with the NWP leg beneath the pair and the NWT leg next to it
   * - pair
     - XMPA, XMPB
     - common centroid on two lines (A B B A over B A A B) with dummies, in the n-well NWP
   * - tail
     - XMT, XMTR
     - the tail in units of the reference's size with the reference in the middle, in the n-well NWT
   * - pcascodes, loads
     - XMKA, XMKB; XMLA, XMLB, XMEP
     - interleaved as the sinks, in an n-well on VIN
   * - Cc
     - the ``cap_cmim`` lines of ``matlo_ea``
     - plates in a grid above the rows; the first node of the lines is the top plate

Each well and each substrate ring is tied only to the body net that the device lists give its
devices. The pnpMPA is the generator's vertical PNP, whose collector ring ties the substrate
beside it. Every rppd of ``b`` bends is drawn as ``b + 1`` straight segments of length ``l``,
joined at alternate ends.

Wiring uses one layer a direction. Pins leave on Metal2 (gates up, sources and drains down),
channel tracks run on Metal3, and each net has one Metal4 trunk at the left edge. The plates of
Cc are joined on Metal5 and TopMetal1 by narrow straps, because Metal5 wider than 30 um needs
slits. Every port of ``matlo_ea`` and the internal nets CSP, NWP and NWT are labelled on their
trunks, so that testbenches can probe them.

Workarounds
-----------

Magic's ``cap_cmim`` generator stops at 30 um, so the plates come from the PDK's KLayout PCell
(``layout/cmim.py``) and are read in after ``gds readonly true``. Magic leaves EXTBlock (111/0)
out of its GDS, so ``layout/extblock.py`` adds it over every rppd body. Magic keeps running after
a Tcl error, so the script catches every error and exits with a failure, and the Makefile removes
the GDS before each run and requires it afterwards.

Building and checking
---------------------

``make layout`` writes ``build/layout/matlo_ea.gds`` and the schematic that LVS compares,
``build/lvs/matlo_ea.spice``. That schematic is the hand-written ``matlo_ea`` over the OTA and
generator netlists with their estimated wire loads left out, because a drawn block carries its
extracted wiring instead. ``make layout-png`` redraws the picture above.

``signoff run signoff/matlo_ea.toml`` checks DRC, LVS and extraction, runs the testbench ``ea``
on the extracted netlist at three corners and measures two of the PDK's rules with
``matlo/rules.py``:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Rule
     - Check
   * - LU.b
     - every part of an N+ area outside an n-well lies within 20 um of a contacted P+ substrate tie
   * - wide-line space
     - Metal1 beside a line wider than 0.3 um, 0.22 um; Metal2 to Metal5 beside a line wider than
       0.39 um, 0.24 um; both over a parallel run above 1 um. 0.6 um where width and run pass
       10 um. TopMetal2 beside a line wider than 5 um over a run above 50 um, 5 um

The layer numbers come from the PDK's layer properties (``sg13g2.lyp``). In
``signoff/matlo.toml`` the benches of the regulator simulate the extracted ``matlo_ea``.

Results
-------

From ``signoff run signoff/matlo_ea.toml`` on the drawn core:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Check
     - Result
   * - DRC, PDK deck
     - no violation
   * - LVS
     - 30 devices and 13 ports match
   * - extraction
     - 3332 fF of wiring capacitance, no wiring resistance
   * - area
     - 129,417 um2
   * - NWP forward bias, testbench ``ea`` on the extraction, row ``ea_fbb_nwp``
     - 0.316 to 0.395 V over tt, ss_cold and ff_hot
   * - LU.b and wide-line space, rows ``lu_b`` and ``wide_space``
     - 0 violations each
   * - planted fault ``joined_wells`` (the pair's well tied to VIN in the script)
     - caught by LVS

The extraction is capacitance only, so the series resistance of the wiring is not in any
figure of the regulator.
