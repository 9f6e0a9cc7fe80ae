.. ---------------------------------------------------------------------------
.. layout.rst : drawn cells, their checks and ELT sizes
.. ---------------------------------------------------------------------------

Drawn cells
===========

1. Design
---------
Each drawn cell is one Magic Tcl script in ``layout/``, run by ``make layout``
into ``build/layout/CELL.mag`` and ``CELL.gds``. The ELT switches are drawn by
the project's own procedure ``elt::draw`` (``layout/elt.tcl``) from the
``* elt a=.. l=.. c=.. form=..`` comment above each device in the schematic,
so the drawn geometry and the schematic's Giraldo width come from one line.

An ELT is a square inner drain of side a, a ring gate of length l around it
and an outer source ring. Corners are cut at 45 degrees when c is above 0.
The gate leaves the ring across the bottom of the source ring and ends on a
poly contact below the device (failures item 17). The inner form has the
narrowest source ring that holds a contact beside the gate, 0.34 um. The
pseudo-symmetric form (ps) widens the source ring until its area, less the
part under the gate exit, equals the inner area.

The switch cells place their ELTs in one row between two channels of Metal3
buses, one bus a net. Drains rise to the top channel and gates fall to the
bottom one on Metal2 straps; each source goes to the channel its plan names.
A net with a bus in both channels is joined at the right end. A substrate
ring on Metal1 encloses the cell and carries VSS. Every port is labelled on
its bus at the left end, in the schematic's port order.

2. Cells
--------
The cells drawn so far are listed below, with the results of the make
targets of section 3.

.. list-table::
   :header-rows: 1

   * - Cell
     - ELTs
     - Size (um)
     - Magic DRC
     - KLayout DRC
     - netgen LVS
     - Magic W over Giraldo's
   * - chop_in
     - 7, a = 2, l = 0.13, ps
     - 34.9 x 14.7
     - 84 Gat.f
     - 7 Gat.f
     - match
     - +1.4 %
   * - chop_fb
     - 4, a = 2, l = 0.3, ps
     - 21.5 x 12.6
     - 48 Gat.f
     - 4 Gat.f
     - match
     - +7.7 %

Gat.f forbids bent gates, and a ring gate is bent by construction (failures
item 18). No other rule of either deck is broken. The OTA, CMFB and the
other blocks are not drawn.

3. Checks
---------
Each target below runs single-threaded over ``LAYOUT_CELLS`` and fails on any
error.

.. list-table::
   :header-rows: 1

   * - Target
     - Check
   * - ``make layout``
     - draws the cells
   * - ``make layout-drc-magic``
     - Magic's full rule deck
   * - ``make layout-drc-klayout``
     - the kit's KLayout deck, main and extra rules, density left out
   * - ``make layout-lvs``
     - netgen with ``layout/netgen_setup.tcl``: the kit's setup, ELT widths
       within 10 %
   * - ``make layout-widths``
     - ``python3 -m riegel.drawn widths``: Magic's W/L beside Giraldo's of
       the drawn ring, for every ELT
   * - ``make layout-rules``
     - ``python3 -m riegel.rules``: LU.b for every point of N+ Activ, and
       the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR

The LVS schematic is the cell's subcircuit without its wire-load estimates
(capacitors named CW), which are not drawn. Any other capacitor stops the run.

4. ELT widths
-------------
Magic measures a ring gate near the mean of its inner and outer edges, above
Giraldo's width. Its width and Giraldo's for the rings drawn so far are given
below, from ``make layout-widths`` and a probe cell of ``elt::draw``.

.. list-table::
   :header-rows: 1

   * - a (um)
     - l (um)
     - c (um)
     - Giraldo W/L
     - Magic W/L
     - Excess
   * - 2.0
     - 0.13
     - 0
     - 63.36
     - 64.23
     - +1.4 %
   * - 2.0
     - 0.3
     - 0
     - 28.49
     - 30.67
     - +7.7 %
   * - 1.95
     - 0.3
     - 0
     - 27.82
     - 30.00
     - +7.8 %
   * - 2.0
     - 0.13
     - 0.2
     - 51.05
     - 59.92
     - +17.4 %

A ring with cut corners is drawn and extracted as one device, but its width
is 17 % above Giraldo's, beyond netgen's 10 %, so ELTs keep c = 0.
