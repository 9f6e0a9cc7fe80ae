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

The CMFB (``layout/cmfb.tcl``) mixes ELTs with the kit's PMOS and rhigh
generators in one row (``layout/block.tcl`` and ``layout/parts.tcl``). Each
terminal goes up or down on a Metal2 strap as the cell's plan says, and
straps of different nets closer than M2.b stop the run before anything is
written. A PMOS has gate contacts at both ends but a via on one only, and its
drain and source leave on the other end, where the contact's Metal1 lies in
their path but no Metal2. A diode-connected device joins drain and gate on
one strap. Each PMOS has the generator's guard ring, tied on a via at one of
its left corners. The rhigh resistors are straight, without a contact bar and
without the generator's guard ring, whose pSD lies 0.27 um from the
resistor's own where the kit's deck asks 0.31 um (Rhi.b needs the resistor's
pSD and nSD to be one shape). The cell's substrate ring ties the substrate
and is joined to the VSS bus. The drawn cell is flattened without the
generators' labels before its ports are labelled, and inner nets carry no
label, because Magic writes every label as text on one GDS layer and reading
the GDS back makes each a port.

Magic leaves nSD and EXTBlock of rhigh out of the GDS, so neither the kit's
deck nor Magic's own GDS reader would see a resistor. ``layout/implants.py``
adds both as the resistor grown by 0.18 um after Magic writes the GDS, and
fails where the pSD under them is not the same shape. Every check below reads
the GDS, extraction included.

The cells drawn so far are shown below, made by ``make layout-picture``.

.. image:: layout_core.png
   :alt: chop_in, chop_fb and cmfb side by side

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
   * - cmfb
     - 6, a = 1.95, l = 0.3, inner
     - 87.9 x 70.9
     - 72 Gat.f
     - 6 Gat.f
     - match
     - +7.8 %

Gat.f forbids bent gates, and a ring gate is bent by construction (failures
item 18). No other rule of either deck is broken. The CMFB's height is set
by its four 51 um resistors, and its area of 6,236 um2 is mostly empty
channel above the shorter devices. The OTA and the other blocks are not
drawn.

3. Checks
---------
Each target below runs single-threaded over ``LAYOUT_CELLS`` and fails on any
error, with one exception. Every ELT breaks the kit's Gat.f, which no ring
gate can meet (failures item 18). Gat.f on ELT gates stays open in
``signoff/pending`` with a reason that starts with 'tool:', and both DRC
targets stand in for signoff's drc: ``python3 -m riegel.drc`` passes a cell
whose only errors are Gat.f markers lying on drawn ELT ring gates, prints
their count, and fails on any other rule, on a Gat.f marker off every ring
gate, and on a report that is missing or garbled.

.. list-table::
   :header-rows: 1

   * - Target
     - Check
   * - ``make layout``
     - draws the cells and writes the LVS schematics
   * - ``make layout-drc-magic``
     - Magic's full rule deck, Gat.f on ELT ring gates set apart
   * - ``make layout-drc-klayout``
     - the kit's KLayout deck, main and extra rules, density left out, Gat.f
       on ELT ring gates set apart
   * - ``make layout-lvs``
     - netgen with ``layout/netgen_setup.tcl``: the kit's setup, ELT widths
       within 10 %
   * - ``make layout-widths``
     - ``python3 -m riegel.drawn widths``: Magic's W/L beside Giraldo's of
       the drawn ring, for every ELT
   * - ``make layout-rules``
     - ``python3 -m riegel.rules``: LU.b for every point of N+ Activ, and
       the wide-metal spacing rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR
   * - ``make layout-check``
     - all of the above but the picture
   * - ``make layout-picture``
     - ``doc/layout_core.png`` from the GDS files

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
is 17 % above Giraldo's, beyond netgen's 10 %, so ELTs keep c = 0. The
widths of the CMFB's ELTs are given below, from ``make layout-widths``. The
cell labels its ports only, so the table names each device by its place in
the row, left to right.

.. list-table::
   :header-rows: 1

   * - Device
     - Gate
     - Channel
     - Giraldo W/L
     - Magic W/L
     - Excess
   * - XMNSC
     - SENSE_TOP
     - SENSE_TOP, SENSE
     - 27.82
     - 30.00
     - +7.8 %
   * - XMNS
     - SENSE
     - SENSE, VSS
     - 27.82
     - 30.00
     - +7.8 %
   * - XMNRC
     - REFERENCE_TOP
     - REFERENCE_TOP, REFERENCE
     - 27.82
     - 30.00
     - +7.8 %
   * - XMNR
     - REFERENCE
     - REFERENCE, VSS
     - 27.82
     - 30.00
     - +7.8 %
   * - XMNMC
     - SENSE_TOP
     - VCTRL, VCTRL_MIRROR
     - 27.82
     - 30.00
     - +7.8 %
   * - XMNM
     - SENSE
     - VCTRL_MIRROR, VSS
     - 27.82
     - 30.00
     - +7.8 %

5. Junctions of inner-drain ELTs
--------------------------------
The inner drain of the CMFB's ELTs is drawn as the schematic gives it. The
source ring is drawn 0.34 um wide, the narrowest that holds a contact beside
the gate, where ``riegel/elt.py`` assumes 0.30 um. The figures below compare
the schematic's line with Magic's extraction of one ELT with a = 1.95 um and
l = 0.3 um. Magic's ps counts the edge along the gate, 10.2 um, and the two
sides of the gate exit, where the schematic counts the outer edge alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Drawn, Magic
     - Drawn, outer edge
   * - ad (um2)
     - 3.8025
     - 3.8025
     - 
   * - pd (um)
     - 7.80
     - 7.80
     - 
   * - as (um2)
     - 3.42
     - 3.83
     - 3.83 (+11.9 %)
   * - ps (um)
     - 12.60
     - 23.20
     - 12.92 (+2.5 %)

6. Sign-off
-----------
``signoff/core.toml`` is a configuration of kind analog on ihp-sg13g2. It
lists the drawn cells with their GDS from ``make layout`` and the LVS
schematics, and holds one row of its own, ``ron_in`` through
``benches/ron.sp`` on the extracted chop_in, at most 4.5 kOhm. Its run gives
the results below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - open: Gat.f on every ELT, 7, 4 and 6 markers
   * - lvs
     - open: ELT widths held to 1 %, see section 4
   * - pex
     - pass, three cells
   * - spec
     - ron_in 0.245 kOhm at tt, 0.904 at ss_cold, 0.139 at ff_hot
   * - faults
     - both caught

Two faults are planted. ``tests/faults/pmos_gate_via_landing.patch`` draws
each PMOS gate via without its Metal1 landing, which the kit's deck catches
as V1.c1 in cmfb. ``tests/faults/link_via_missing.patch`` leaves out the via2
that joins a net's two buses, which cuts XMPV from VCTRL and which
``make layout-lvs`` catches. signoff's lvs cannot catch it while the ELT
widths keep every cell open there.
