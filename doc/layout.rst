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

The CMFB (``layout/cmfb.tcl``) and the OTA (``layout/ota.tcl``) mix ELTs
with the kit's PMOS, rhigh and rppd generators in one row
(``layout/block.tcl`` and ``layout/parts.tcl``). Each terminal goes up or
down on a Metal2 strap as the cell's plan says, and straps of different nets
closer than M2.b stop the run before anything is written. Each bus runs
from its first strap to its last, and nets whose buses lie apart share a
track. A PMOS has gate contacts at both ends but a via on one only, and its
drain and source leave on the other end, where the contact's Metal1 lies in
their path but no Metal2. Both gate contacts carry a Metal1 pad of 0.43 by
0.21 um, and below l = 0.5 um the drain and source via columns cover half
the finger (failures item 25). A diode-connected device joins drain and
gate on one strap. Each PMOS has the generator's guard ring, tied on a via
at one of its left corners.

The resistors are straight, without a contact bar and without the
generator's guard ring, whose pSD lies 0.27 um from the resistor's own
where the kit's deck asks 0.31 um (Rhi.b needs the resistor's pSD and nSD
to be one shape). A resistor longer than 30 um is drawn as the fewest odd
number of equal segments on the 5 nm grid, 1.0 um apart, joined end to end
by Metal2 jumpers, so that R1 stays at the top and R2 at the bottom. A plan
may turn a resistor over, and may join the ends of two neighbouring
resistors that share a net by a jumper instead of a bus, as the OTA's
replica chain is joined. The cell's substrate ring ties the substrate and
is joined to the VSS bus.

The plan draws a schematic device whole, or a PMOS in equal parallel units
(keys ``NAME.1`` to ``NAME.N``), so that two devices can be interleaved. A
plan key that names no device draws a dummy of the size of the device or
unit that it names, every terminal on one net. The OTA draws its input pair
in four units a device, ABBA BAAB, and its twelve fold sinks ABBA ABBA
ABBA, each group between two dummies, on VDDA for the PMOS and on VSS for
the ELTs. A substrate strip runs under the OTA's row and joins the ring's
sides, so that every ELT lies within LU.b's 20 um of a tie below a deep
bottom channel.

The drawn cell is flattened without the generators' labels before its
ports are labelled, and inner nets carry no label, because Magic writes
every label as text on one GDS layer and reading the GDS back makes each a
port. Each port is labelled at the left end of its first bus.

Magic leaves nSD of rhigh and EXTBlock of both resistors out of the GDS, so
neither the kit's deck nor Magic's own GDS reader would see a resistor, and
the GDS cannot tell rhigh from rppd. The cell's script lists each
resistor's model and box in ``CELL.resistors``, and ``layout/implants.py``
adds EXTBlock, and nSD over rhigh, as the resistor grown by 0.18 um. It
fails where the pSD under them is not the same shape, where a resistor lies
in no listed box and where a listed box holds none. Every check below reads
the GDS, extraction included.

The cells drawn so far are shown below, made by ``make layout-picture``.

.. image:: layout_core.png
   :alt: chop_in, chop_fb, cmfb and ota side by side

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
     - 99.9 x 29.7
     - 72 Gat.f
     - 6 Gat.f
     - match
     - +7.8 %
   * - ota
     - 27 and 2 dummies, a = 3.25, l = 0.5, inner; a = 6.5, l = 1, inner;
       a = 2, l = 0.3 and 0.13, ps
     - 520.0 x 59.8
     - 348 Gat.f
     - 29 Gat.f
     - match
     - +1.4 to +9.4 %

Gat.f forbids bent gates, and a ring gate is bent by construction (failures
item 18). No other rule of either deck is broken. The CMFB covers 2,971 um2
and the OTA 31,119 um2. The OTA's row holds 37 PMOS, 29 ELTs and 61
resistor segments; its height is set by the segments of 28 um of XRTOP and
XRRF.
The RRL, PFL, capnet, bias, power and clkgen are not drawn.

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
     - draws the cells, writes the LVS schematics and the project's
       extraction
   * - ``make layout-extract``
     - the project's extraction alone, section 5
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
Before netgen compares the netlists, ``python3 -m riegel.drawn undummy``
drops the extracted devices whose gate, drain and source are one net, which
netgen would count as devices. signoff's LVS drops them the same way. The
width table names such a device 'dummy' and does not judge it.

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
   * - 3.25
     - 0.5
     - 0
     - 28.06
     - 30.40
     - +8.3 %
   * - 6.5
     - 1.0
     - 0
     - 28.06
     - 30.70
     - +9.4 %

A ring with cut corners is drawn and extracted as one device, but its width
is 17 % above Giraldo's, beyond netgen's 10 %, so ELTs keep c = 0. The
OTA's cascodes, at s/L = 6.5, come closest to that limit. The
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
l = 0.3 um, and with the ring's own figures as ``riegel/drawn.py`` measures
them on the GDS. Magic's ps counts the edge along the gate, 10.2 um, and the
two sides of the gate exit, where the schematic counts the outer edge alone.
The outer edge of the drawn ring is 12.92 um, less the 0.3 um that the gate
exit crosses.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Drawn, Magic
     - Drawn, own
   * - ad (um2)
     - 3.8025
     - 3.8025
     - 3.8025
   * - pd (um)
     - 7.80
     - 7.80
     - 7.80
   * - as (um2)
     - 3.42
     - 3.83
     - 3.83 (+11.9 %)
   * - ps (um)
     - 12.60
     - 23.20
     - 12.62 (+0.2 %)

6. Project's extraction
-----------------------
The benches simulate each drawn cell from ``build/layout/CELL.extracted.spice``,
which ``make layout-extract`` writes in two steps. Magic extracts the GDS
with ``layout/pex.tcl`` into ``build/layout/pex/``: devices and wiring
capacitance, no resistance, flat, with the settings of signoff's own
extraction. ``python3 -m riegel.drawn extracted`` then puts the ports in the
schematic's order and rewrites each ELT from its ring on the GDS: W is
Giraldo's W/L of the measured a, l and c times l, ad and pd are the inner
diffusion's area and perimeter, and as and ps the source ring's area and its
outer edge, as ``riegel/elt.py`` counts them for the schematic. Each device
is matched to its ring by the corner that Magic's .ext file gives it. The
inner diffusion is the terminal with the shorter gate edge and becomes the
drain. A dummy takes the ring's l, which Magic does not measure on a gate
whose terminals are one net. Every other device and capacitor is kept as
Magic wrote it, capacitors of 0 F dropped. Metal that touches no device,
such as a resistor's body, is tied to ground through 1e15 Ohm. The run
fails on a netlist or .ext file that it cannot read, on ports other than
the schematic's, on an ELT that lies on no ring or a ring with no ELT, on
devices of the netlist that are not those of the .ext file, and on a source
diffusion shared by two rings.

The changes for the rings drawn so far are given below, from
``make layout-extract``. Magic's ad, as and pd equal the ring's own.

.. list-table::
   :header-rows: 1

   * - Cell
     - ELTs
     - W (um), Magic to Giraldo
     - ps (um), Magic to own
     - Wiring (fF)
   * - chop_in
     - 7
     - 8.35 to 8.2366
     - 21.38 to 11.86
     - 41.8
   * - chop_fb
     - 4
     - 9.2 to 8.5458
     - 23.7 to 12.9
     - 18.6
   * - cmfb
     - 6
     - 9.0 to 8.3458
     - 23.2 to 12.62
     - 136.9
   * - ota
     - 1, a = 2, l = 0.13
     - 8.35 to 8.2366
     - 21.38 to 11.86
     - 1,408.6
   * - 
     - 4, a = 2, l = 0.3
     - 9.2 to 8.5458
     - 23.7 to 12.9
     - 
   * - 
     - 17, a = 3.25
     - 15.2 to 14.0297
     - 36.8 to 19.42
     - 
   * - 
     - 5, a = 6.5
     - 30.7 to 28.0595
     - 70.8 to 36.42
     - 

signoff takes the file as the cell's ``extracted`` netlist, in
``signoff/core.toml`` for every cell and in ``signoff/riegel.toml`` for
chop_in, chop_fb and cmfb. It checks that the file matches the schematic,
which it does within 1 % since both carry Giraldo's widths, and that it
holds at least half of the capacitance of signoff's own extraction.

7. Sign-off
-----------
``signoff/core.toml`` is a configuration of kind analog on ihp-sg13g2. It
lists the drawn cells with their GDS, the LVS schematics and the project's
extraction from ``make layout``, and holds one row of its own, ``ron_in``
through ``benches/ron.sp`` on the extracted chop_in, at most 4.5 kOhm. Its
run gives the results below.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - open: Gat.f on every ELT, 7, 4, 6 and 25 markers
   * - lvs
     - open: ELT widths held to 1 %, see section 4
   * - pex
     - pass, four cells, 41.84, 18.61, 136.9 and 1,030 fF
   * - spec
     - ron_in 0.249 kOhm at tt, 0.920 at ss_cold, 0.141 at ff_hot
   * - faults
     - both caught

Two faults are planted. ``tests/faults/pmos_gate_via_landing.patch`` draws
each PMOS gate via without its Metal1 landing, which the kit's deck catches
as V1.c1 in cmfb. ``tests/faults/link_via_missing.patch`` leaves out the via2
that joins a net's two buses on the lower one, which cuts XMPV from VCTRL
and which ``make layout-lvs`` catches. signoff's lvs cannot catch it while
the ELT widths keep every cell open there.
