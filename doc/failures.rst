.. ---------------------------------------------------------------------------
.. failures.rst : design failures met on the way, cause and fix
.. ---------------------------------------------------------------------------

Design failures
===============

Each failure below was met in a simulation of this project. The cause and the
fix are given, or the reason why the item is still open.

1. NMOS mirrors far from their ratio
------------------------------------
The first bias and CMFB mirrors gave 3.7 uA for IBOTA and 35 uA in all. An ELT
in weak inversion gains about 30 % of drain current from 0.3 to 0.7 V of drain
voltage, so mirrors at unequal drain voltages miss their ratio. The mirrors in
``bias`` and ``cmfb`` are cascoded, so each pair works at equal drain voltages.

2. Long ELTs do not switch off at the fast hot corner
-----------------------------------------------------
At L = 1 um an ELT needs only 18 mV of Vgs for 0.25 uA at ff_hot and leaks
0.54 uA at Vgs = 0 V, because the kit's threshold falls with L. Diode replicas
left saturation. Mirrors and sinks use L = 0.3 or 0.5 um, switches 0.13 um.

3. Flicker noise of rhigh in the fold sinks
-------------------------------------------
Degenerating the fold sinks with rhigh raised their noise current from 0.64 to
0.99 pA/rtHz at 10 kHz. The degeneration is rppd.

4. Output common mode pulled by mirror errors
---------------------------------------------
The fold multiplies current errors about three times onto the PMOS top
sources, which set the output common mode 40 to 125 mV low. PMOS mirrors of
L = 4 um, a diode holding the drain of the replica feed and a CMFB tail 20 %
above a quarter of the top current bring it within 5 mV at tt and ss_cold.
ff_hot is still 12 mV high (open).

5. Open-loop gain at ff_hot
---------------------------
The NMOS cascodes have a gain booster, and A0 is 83.8 dB at tt and 82.8 dB at
ss_cold, but 78.3 dB at ff_hot, where the fold sinks keep only 80 to 100 mV of
drain voltage. Raising the fold nodes costs swing at ss_cold. The 78.3 dB was
the gain above the boosters' bandwidth. Item 27 sets the fold nodes from a
reference, which gives the sinks 148 mV at ff_hot.

6. Input gate current against the pseudo-resistors
--------------------------------------------------
The PSP model gives the 210 um2 input devices 0.1 nA of gate current at tt
and 0.2 nA at ff_hot, ten times the design review's estimate. A pseudo-
resistor that carries ten times that current with 20 mV of drop is a few
megohm, whose current noise on 10 pF alone exceeds the 80 nV/rtHz limit at
10 kHz. The input pair is now sixteen 10 um fingers of L = 1 um (160 um2 a
device), whose net gate current is 9 pA at tt and 47 pA at ff_hot (item 32),
and the pseudo-resistors are biased from a replica (item 15).

7. Sequencer without a reset in transients from an operating point
------------------------------------------------------------------
Benches that started from an operating point with PD low found RSTN high at
time zero, so the sequencer's flip-flops were never reset and Icarus drove
unknown levels. Every transient bench now starts in power-down and releases
PD at 20 us, which is how the macro is used.

8. Transient stops at clock edges
---------------------------------
Runs of the whole macro stopped with 'timestep too small' at clock and
power-down edges, with no device named. Three causes were found. The cut
supplies had no decoupling, so each clock edge and the wake-up step rang on
VDDA through the header (fixed, item 9 and the decoupling in ``power``).
Nodes of the PFL and the feedback network floated in HOLD on leakage alone
(fixed, PFL plates clamped to VCM, chop_fb kept running). The third cause is
the gate-current model of the kit's PSP devices: a cut-down deck of the power
block and the clock generator that stops at the power-down edge runs through
once gate current is switched off in a copy of the model cards, for NMOS and
PMOS together but not for either alone. The kit's models are not changed.
Trapezoidal integration, KLU, looser tolerances and ideal capacitors in
place of the MIM devices did not help. Gear integration with reltol 1e-4 and
100 Newton iterations a step runs the gain bench at tt through. Other
settings and the other benches still stop at some edges, and which edge
moves with any change of the netlist, so every transient deck is kept as
short as its measurement allows.

The stops that remained were traced on the start bench at tt, which stops at
0.7 ms, the first clock edge after power-down is released. ngspice gives the
step as 2.5e-19 s, which is its minimum step (1e-11 of the 0.2 us maximum)
cut once more by 8, so Newton failed at every step size down to the floor.
At such steps the companion conductance of every capacitor is so large that
the current test of the devices fails on rounding alone, so the small steps
say nothing about the circuit. The first failing step is a long one into the
edge. The deck still stops at the same edge with the gate-current model off,
with the sequencer's clock input tied low (no digital event at that edge),
and with the d_cosim and bridge delays raised to 10 ns. It runs through with
a maximum step of 1 us or 50 ns, but not 200 ns, and also when the run is
paused before the edge and resumed. These runs found no circuit cause, so
the stop is taken as a path-dependent Newton failure of the long step. Every
transient deck therefore limits the step to 50 ns, which took this deck
through, as it did four stopped runs of the first landing. It
costs about 1.8 times the CPU time of the unlimited step (start bench at tt,
122 s against 67 s for 1 ms). In the sign-off run of the previous landing, with
the new RRL, bias and OTA and the drawn cells extracted, three of
the 36 transient runs still stopped in the same way, all at ss_cold: gain
at 0.7 ms and the chop bench's mismatch samples 2 and 5 at 0.5 and 0.7 ms.
The limit is kept, because the first landing lost 12 runs without it, but
it does not carry every run.

In scratch copies of the three stopped decks, ngspice's KLU solver in place
of Sparse 1.3 carried all three through with the 50 ns limit, about 1.4
times faster. Without the limit, the chop samples ran through and gave the
same figures (224.89 uV and 6.25 mVpp against 224.89 uV and 6.24 mVpp for
ss_cold sample 2). The gain run at ss_cold still stopped at 0.7 ms, and
KLU names the node: 'singular matrix' at S2, the end of clkgen's rhigh
delay line. With that line drawn in rppd it stopped at 2.0 ms, singular at
an inner node of an rhigh in the OTA. Both are end or inner nodes of the
kit's r3_cmc resistors, which warn there that their voltage exceeds vmax.
Limits of 100 and 200 ns stopped at 2.0 and 0.7 ms. In the first sign-off
run with KLU and 50 ns, 2 of 35 transient runs still stopped (chop at
ss_cold sample 4 at 0.7 ms, wake at ss_cold at 2.0 ms). Both ran through
in scratch copies with ``rshunt=1e12``, 1 TOhm from every node to ground,
which adds 0.04 % to the conductance of the 350 MOhm pseudo-resistor
nodes. In scratch copies it moved the offset of chop at tt sample 1 from
30.9056 to 30.9057 uV and the power-down current at ff_hot from 9.481 to
9.505 nA. Every transient deck now sets KLU, rshunt and the 50 ns limit.
In the sign-off run of this landing, with the OTA of item 44, 3 of 35
transient runs still stopped, all at ss_cold and each at a clock edge: chop
samples 2 and 3 at 0.1 and 0.5 ms, and wake at 2.3 ms. In scratch copies
both chop samples ran past their edges with rshunt at 1e10 or with a 25 ns
limit, so the stop still moves with any change and no setting is known to
carry every run. The stopped runs stand in ``signoff/pending``.

A scratch deck found the mechanism. The noise bench's circuit at tt, with
the clock held high and HOLD released by a 1 us ramp (KLU, rshunt, 0.1 us
step limit), stops within 5 s of CPU at 2.604 us, as the power block's HOLDX
begins to rise. With ngspice's debug output on it reports the node VCM as
NaN, so a device evaluation returns NaN and Newton has no solution at any
step, which would explain why no step limit or tolerance carries every run.
With the
kit's PSP gate-current switch (swigate) set to zero for the NMOS card in a
scratch copy of the model cards, the deck runs through 20 ms. Zero for the
PMOS card alone, or switching off impact ionisation or GIDL, does not help.
Gate current left on in any one of chop_fb, cmfb, bias, capnet or pfl, and
off everywhere else, stops the run. In chop_fb either switch with a
terminal on FP stops it, while at the last good point OUTP, OUTN, FP and FN
all sit at 0.469508 V. A single ELT at those biases, at Vds = 0 or at up to
50 V gives finite currents, so the failing bias has not been found. A
rebuild of the kit's PSP source with a print of every non-finite
gate-channel current stops at the same time, and its first prints come when
every terminal voltage is already NaN. The NaN therefore enters through a
derivative or another device, which is not yet found. On a scratch copy
of chop at ss_cold sample 2, which stops again at 100.003 us, the r3_cmc
warnings turned out to come from the first operating-point attempt, not
from the edge. The kit's rhigh and rppd cards leave vmax at its default
of 9.9e9 V, and the warnings appear while that attempt has nodes at NaN,
before gmin stepping recovers. At the last good point before the stop the
largest rhigh voltage is 0.32 V (bias XRM) and no r3_cmc inner node
floats. Ideal resistors in clkgen's delay lines, in that scratch copy only,
moved the stop from 0.1 to 0.7 ms. Whether the three ss_cold stops have the
scratch deck's source of NaN is not shown. The gate current is a real
leakage that sets i_pd and gp_shift, so it stays on in the sign-off and the
kit's cards are not edited. No node of the circuit was found that a
designer would mend. Open.

Five more trials were made on the chop bench at tt, mismatch sample 3,
which stops at the 0.7 ms edge without a step limit (item 52). It still
stopped there with the sequencer's bridge edges at 10 ns instead of 1 ns,
with ``trtol=1``, with the extraction's 73 resistor-body nets tied to ground
by 1 GOhm instead of 1e15 Ohm, and with ``reltol=1e-3``, which reached the
edge in half the CPU time and also stopped sample 1 at 0.95 ms. With
``rshunt=1e10`` in place of 1e12 it ran to 2 ms, so some node has almost no
DC path at that edge. A shunt of 10 GOhm would change the pseudo-resistor
nodes and the pin currents, so it is not used.

A bisection of 51 scratch copies of the same run looked for that node, with
10 to 100 GOhm to ground on sets of nodes and rshunt at 1e12. Ties on every
named node, on the OTA and CMFB alone, or on the other 137 nodes all
carried the run, but smaller sets gave no consistent answer: the PFL's
CLAMP_1A and CLAMP_1B passed at 10 GOhm and stopped at 20 GOhm, and ties on
nets that cannot float, such as VDDA at 100 GOhm or clkgen's CLKB, carried
it too. Every tie moves the whole time grid from the first step, so the
bisection tests the grid as much as the node. rshunt of 1e11 or less ran
through in five of five trials, 3e11 and 1e12 stopped. At the last good
point, the breakpoint at 0.7 ms, HOLD has not yet moved and every saved
vector, internal nodes of the models included, lies between -0.2 and
1.4 V. After the stop every device reads NaN. Setting the kit's induced
gate noise off (swign) changed nothing. In this deck the NaN warnings of
ngspice's debug output that name VCM all come from the first Newton attempt
of the operating point, before gmin stepping, so they say nothing about
the 0.7 ms stop. No node was found that a designer would mend. Open.

9. HOLD gates drawing current in power-down
-------------------------------------------
With HOLD driven from VDD in power-down, every HOLD switch of the cut blocks
would draw gate current, about 2.5 nA/um2 at ff_hot. The output stage of the
HOLD driver draws from VDDA, so HOLD sinks with VDDA in power-down and rises
with it at wake, ahead of the first phase.

10. Always-on logic current at ff_hot
-------------------------------------
The power block draws 8.4 nA in power-down at ff_hot and 1.32 V, against a
7 nA share of the budget, because three minimum ELTs of the PD buffer and the
READY and RSTN clamps keep their gates at VDD and draw about 1.2 nA each.

11. Feedback chopper off at the output swing
--------------------------------------------
An L = 0.13 um ELT switch has 160 kOhm at 0.65 V and ss_cold. The feedback
and PFL switches on the output side use L = 0.3 um (6.8 kOhm there).

12. Ripple-reduction integrator without DC gain
-----------------------------------------------
The first RRL integrator was a degenerated gm-C whose pair drains follow the
integrator nodes through the demodulator. The ELT's drain-voltage
sensitivity acts as a leak of about 0.1 uS across Cint, against 0.22 uS of
gm, so the integrator's DC gain is about 2. With a planted 3 mV offset the
ripple stops at 780 mVpp, and with 30 nA forced into XP and out of XN the
ripple grew to 560 mVpp. Earlier versions also failed because ELT loads at
a few nA still conduct 9 nA at Vgs = 0, and because an NMOS switch on the
sense nodes needs a DC path too low for 10 kHz sensing. The integrator is
now a PMOS pair into cascoded, chopped ELT sinks, whose output resistance
of about 2 GOhm gives 53 dB of DC gain at tt and 43 dB at ff_hot in a
block run.

13. Offset current rails the chopped output
-------------------------------------------
With a 3 mV input-pair offset and no working RRL, the output chopper turns
the offset current into a square wave that rails the outputs (1.53 Vpp).
The ripple rows depend on the RRL (item 12).

14. Averaged gain 4 % low
-------------------------
With Cin/Cfb = 39.7 the period-averaged gain at tt was 31.65 dB. At each
chopper edge the swapped Cfb and Cpf share charge between OUTP and OUTN, and
the loop recovers with its time constant of about 3 us, which takes about
2 % each off the average over a 50 us half period. Removing the PFL raised
the amplifier's own gain by 1.5 % while its input loading rose by 0.6 %.
Cfb is 242 fF and Cpf 218 fF, which put the gain at tt at 32.0 dB. The
share moves with the loop bandwidth over corners.

15. Held-phase noise far above the OTA's own
--------------------------------------------
The OTA with ideal switches gave 57 nV/rtHz at 10 kHz, but the held-phase
.noise of the whole macro gives 198 nV/rtHz at tt. A noise summary at 10 kHz
puts 84 % of the output noise power in the two capnet pseudo-resistors. They
were sized for a source at 0.3 V, but VCMI sits at 0.52 V at tt (0.33 V at
ss_cold, 0.72 V at ff_hot), and with the gate at VSS the device has 4.6 MOhm
at tt instead of 77 MOhm. The gate PSEUDO_GATE now comes from a PMOS replica
in ``bias`` at 0.25 uA, with the pseudo-resistor 1/5760 of its W/L, so the
resistance follows the reference current. A true operating point gives
352 MOhm at tt and 284 MOhm at ff_hot, and the noise at 10 kHz falls to
59.6 and 69.9 nV/rtHz. Fixed, but the benches' own operating points are
still transient ones (item 33).

16. Operating points found only by the transient fallback
---------------------------------------------------------
The sign-off run notes that the operating points of the noise, stab, chop
and start benches converged only through ngspice's transient fallback, so a
node may float or be unsettled there. The held-phase figures (noise, phase
margins, a0, gp_shift) therefore rest on operating points that are not yet
checked node by node. Open.

17. Gate exit through a notch refused by both decks
---------------------------------------------------
The first ELT procedure led the ring gate out through a notch cut in the
source ring, as a probe had shown that Magic then extracts one device. With
the poly filling the notch, KLayout's deck flags Gat.d where the poly abuts
the notch's sides, and Magic flags Gat.c, Gat.d and Act.c there. With 70 nm
of field beside the poly, both decks flag Gat.c and Act.c at the gate's edge
in the gap. The gate now crosses the source ring to its poly contact. That
crossing is a gate from source to source, both decks pass it, and Magic
still extracts the ring as one sg13_lv_nmos, with the same width as with the
notch, because it folds the crossing into the ring device.

18. Every ELT breaks the kit's rule against bent gates
------------------------------------------------------
Gat.f forbids 45 and 90 degree bends of GatPoly over Activ. A ring gate has
four 90 degree bends, or eight 135 degree ones with cut corners, so each ELT
gives one Gat.f error in KLayout's deck (extra rules, which signoff runs) and
twelve in Magic's. No ring geometry avoids it; the corners cannot leave
Activ without putting a field edge under the gate, which the ELT exists to
avoid. chop_in, chop_fb and cmfb are clean in both decks but for these
errors. The specification requires every NMOS to be an ELT, so Gat.f on ELT
gates stays open as a 'tool:' item of ``signoff/pending``. The project's DRC
targets stand in for signoff's: they fail on any other rule and on any Gat.f
marker that does not lie on a drawn ELT ring gate (``riegel/drc.py``).

19. PMOS gate contact beside the drain and source straps
--------------------------------------------------------
The kit's PMOS generator puts a via and Metal2 on each gate contact. A drain
or source strap leaving past that contact runs 0.15 um from its Metal2,
under M2.b. With the contact on one end only, the generator draws the ring
closer on the other end, and Magic flags pSD.i (pFET 0.3 um from the tap)
on every device. The generator now draws both contacts with no via
(viagate 0). The project's via, on a Metal1 landing, goes on the end that
the gate's strap leaves from, and the drain and source leave from the other
end, where the contact has Metal1 only.

20. rhigh that neither deck nor GDS reader recognises
-----------------------------------------------------
Magic wrote the resistors without nSD and EXTBlock, so the kit's deck passed
them unchecked and Magic, reading the GDS back, extracted no resistor. With
the generator's guard ring, Magic's pSD spans the ring and the resistor, so
an nSD drawn over the resistor alone breaks Rhi.b, which asks for pSD and
nSD to be one shape; the ring's own pSD lies 0.27 um from the resistor's,
under the 0.31 um needed to keep them apart. The resistors are now drawn
without the guard ring, the cell's substrate ring ties the substrate, and
``layout/implants.py`` adds nSD and EXTBlock as the resistor grown by
0.18 um. LVS now extracts from the GDS, so a resistor missing there fails.

21. Inner-net labels read back as ports
---------------------------------------
Labels on the CMFB's inner buses named its nets for the width table, but
Magic writes labels and ports to the same GDS text layer, and its
extraction of the GDS made every label a port, so netgen failed on pin
matching. Inner nets carry no label, and the width table of the CMFB names
its devices by their place in the row.

22. Wiring capacitance a hundred times too large
------------------------------------------------
The first run of the project's extraction gave chop_in 4,037 fF of wiring,
where signoff's extraction of the same GDS gave 42 fF. The Magic script
began with 'extract no all', which turns every extraction option off, and
then turned capacitance and coupling back on. The cause within Magic was
not traced. ``layout/pex.tcl`` now uses signoff's settings, and both
extractions give 41.84 fF.

23. Dummy ELTs extracted with a wrong length
--------------------------------------------
The OTA's ELT dummies have every terminal on VSS. Magic reports 'Device has
multiple lengths' for them and extracts l = 0.3 um against the drawn 0.5 um,
with W = 9.46 um and the substrate's area as the source's, so the width
table and the project's extraction refused the cell. A device whose gate is
its only channel net is now a dummy: the width table does not judge it, the
extraction writes it from its ring, and the LVS netlist drops it, as
signoff's LVS does.

24. Resistor segments joined by their pSD
-----------------------------------------
With 0.6 um between the segments of a resistor, Magic's GDS output filled
the 0.24 um between their pSD shapes. The pSD no longer matched the
resistor grown by 0.18 um, so an nSD over rhigh could not have been the
same shape (Rhi.b), and ``layout/implants.py`` refused the cell. Segments
are now 1.0 um apart.

25. PMOS gate contacts at l = 0.13 um
-------------------------------------
The OTA's chopper PMOS broke M1.d on both gate contacts, 0.063 and
0.042 um2 against 0.09 um2, and M2.b and V1.b between the gate via's Metal2
and the ends of the drain and source via columns. Every gate contact now
carries a Metal1 pad of 0.43 by 0.21 um, and below l = 0.5 um the via
columns cover half the finger, centred. A bus with a single strap broke
M3.d in the same cell; a bus is now at least 0.5 um long.

26. rppd and rhigh alike in the GDS
-----------------------------------
Magic writes both resistors as PolyRes under pSD, without nSD or EXTBlock,
so nothing in the GDS tells them apart, and ``layout/implants.py`` would
have put nSD over the OTA's rppd. Each cell's script now lists the model and
box of every resistor it draws, and the implants follow that list.

27. Cascode sources starved at ss_cold
--------------------------------------
The NMOS gain boosters held their cascode sources at their own Vgs above a
fixed rhigh drop, 0.21 V at ff_hot and 0.36 V at ss_cold, while the fold
sinks need about 0.12 V above their sources at every corner. At ss_cold the
cascode kept 63 mV at zero input, the held-phase A0 was 73.6 dB, and the gain
at +5 mV was 2.5 % below that at 1 mV (design review finding R4). An NMOS
booster cannot hold 0.2 V there, because its Vgs alone is 0.21 V. The
boosters are now PMOS on one tail with a replica, whose gate sits at a
reference of PTAT current in rppd and whose drain current sets the boosters'
loads. The cascode sources settle at the reference, 0.175 V at ss_cold,
0.203 V at tt and 0.249 V at ff_hot, and the sinks keep 113 to 148 mV.

28. Booster gain held by ELT loads
----------------------------------
The first PMOS boosters had plain ELT mirror loads. At 0.3 V of drain
voltage an ELT's Early voltage is about 1 V, which held the booster gain near
15 and the held-phase A0 at 80.7 dB at ss_cold. The mirror's diode, a =
6.5 um and l = 1 um, also sat at 8 mV at ff_hot (item 2), so the loads took
far more than the replica's current and the cascode sources fell 97 mV below
the reference. The loads are now cascoded, with the sink unit as the lower
device. The booster gain is 61 to 115 over the corners, A0 is 94.5 dB at
ss_cold, and the cascode sources lie within 9 mV of the reference.

29. Resistor segments longer than the row
-----------------------------------------
XRRF, 756 um long, was drawn as 25 segments of 30.24 um, over the 30 um
limit, which made the OTA's row 2 um taller. Tcl divided the whole number
756 by 25 as integers, to 30. ``layout/block.tcl`` now divides as a double,
and XRRF is drawn as 27 segments of 28 um.

checked node by node. Item 20 gives the cause for GP and GN. Open.

30. VCMI replica at the wrong Vsg
---------------------------------
The VCMI replica was a quarter of an input device at the same current
density, but it set VCMI 0.15 V high against the pair's own Vsg, so the OTA
tail kept 0.18 V at tt instead of the intended 0.3 V. The kit's PMOS
threshold depends strongly on finger width: a 37.5 um device needs 0.42 V of
Vsg at 0.5 uA, a 150 um device 0.54 V at 2 uA, the same current density.
The replica ``XMPR`` is now four fingers of the pair's 10 um, and the tail
keeps 0.37 V at tt and 0.29 V at ss_cold.

31. Pseudo-resistor noise above 4kT/R
-------------------------------------
At a drain-source voltage of a few mV the PSP model gives the weak-inversion
pseudo-resistor a channel noise current about 1.9 times 4kT/R, so a first
choice of 145 MOhm at tt (91 MOhm at ff_hot) gave 33 and 51 nV/rtHz at the
input from the pseudo-resistors alone. The resistance was raised 2.4 times
(L from 30 to 72 um), which the gate current still allows (item 32).

32. Gate current out of GP at ff_hot
------------------------------------
The net gate current of the narrow-finger pair flows into GP at tt (9 pA)
but out of it at ff_hot (47 pA), where the drain-overlap current dominates.
Out of GP the pseudo-resistor works in its saturating direction, where the
shift is -Vt ln(1 - Ig/If) rather than Vt ln(1 + Ig/If), so the resistance
is set for ff_hot: 284 MOhm gives -12.7 mV there.

33. Held-phase operating points stay transient
----------------------------------------------
With pseudo-resistors of a few hundred megohm, Newton's method does not find
the held-phase operating point of the macro from ngspice's zero start at
any corner, and the transient fallback ends after a few microseconds with GP
and GN 100 to 220 mV from VCMI, because below VCMI they slew at the
pseudo-resistors' saturation current, about 0.1 nA into 10 pF. The noise
bench then reads gp_shift of 117, 20 and 218 mV at tt, ss_cold and ff_hot,
and the pseudo-resistors' noise low. The first landing's 125 mV at ss_cold
had the same cause. Tried without success: itl1 up to 20000, gminfactor 2
and 3, rshunt 1e11 to 1e13, nodesets of GP, GN, PSEUDO_GATE, VCMI and the RRL
sense nodes, rail nodesets of every logic node of clkgen and power, gate
current switched off in a copy of the model cards, and optran for 20 ms
(9 minutes for one operating point, GP still 1.3 mV short). A nodeset of
every node taken from an 8 ms transient converges at once at tt and ff_hot,
not at ss_cold, and leaving out the clkgen, power, OTA or bias nodes from
it breaks the convergence. The noise bench now prints op_fallbacks, the
count of such operating points, with a note on stderr. Open.

34. ELT current sinks below 50 nA at the fast hot corner
--------------------------------------------------------
An ELT of a = 3.25 um, L = 0.5 um carries 100 nA at Vgs = 24 mV at ff_hot,
so a 25 nA sink would need a negative Vgs and a diode replica sits out of
saturation. The RRL's sinks are degenerated by 3 MOhm of rhigh (0.1 V),
which lifts the source instead, and every unit sink copies one replica.

35. RRL loop gain spread over corners
-------------------------------------
With rhigh degeneration in both the integrator pair and Gm5, the loop gain
follows 1/R squared and the bias current, and the block runs gave 0.58 of
the tt loop gain at ss_cold and 2.2 times it at ff_hot. The pair's
degeneration is now two PMOS in weak inversion at Vds near zero, biased
from a replica, so it conducts like the bias current over UT and tracks the
OTA's gm. Gm5 keeps rhigh, because a weak-inversion device saturates at its
own current and would limit the correction range. The spread left, about
0.6 to 1.9 of tt in chopped step runs, is open.

36. Chopped RRL loop rings with the capnet pseudo-resistors
-----------------------------------------------------------
With 10 nA forced into XP and out of XN at tt, the ripple envelope after
HOLD release overshoots by about 24 % and rings at about 2 kHz, although the
held loop has 61 deg of margin. The same run with the capnet
pseudo-resistors replaced by 40 MOhm resistors settles without overshoot
at tt, ss_cold and ff_hot, so the ringing comes from the 4.6 MOhm (3.5 kHz)
corner of the present capnet pseudo-resistors (item 15). Open until capnet
has its tracking gate bias.

37. Held-phase operating point of the stab bench unsettled
----------------------------------------------------------
Newton fails on the whole macro in the held phase, and ngspice's default
transient fallback of 10 us leaves the RRL sense nodes about 100 mV off
their reference, because their time constant is about 150 us at tt and
500 us at ss_cold. With the fallback run for 2 ms (``optran 1 1 1 500n 2m
0``) the sense nodes settle and pm_rrl reads 61.3 deg at tt and 60.6 deg at
ff_hot, against 101.3 and 60.7 deg with the default. At ss_cold the long
fallback passes the first analysis and then stops with 'timestep too small'
in every later one, with steps of 0.5, 1 and 10 us alike, so the stab deck
keeps the default fallback and its tt figure rests on an unsettled
operating point. The capnet nodes GP, GN still drift after 2 ms at ss_cold
(time constant about 4 ms). Open.

38. Transient stop at the 0.7 ms clock edge with the new RRL
------------------------------------------------------------
The chop and wake decks at tt stop with 'timestep too small' at 0.7 ms,
while HOLD is still high. At that instant only the clock generator's input
stage moves. The same deck with 1 fF more on each sense-node wire load runs
through, so the stop is the edge-dependent failure of item 8 and not a
fault of the RRL. The RRL figures of that landing came from decks run by
hand with a 50 ns maximum step.


39. Input impedance set by a Cpf short of Cin's charge
------------------------------------------------------
With Cpf = 218 fF the PFL returned about 85 % of the charge that Cin draws,
the input impedance was 75 MOhm at tt, and the electrode's 51 kOhm with its
47 nF added a tail of about 0.15 mV at the output after wake-up. A Cpf of
257 fF overshot and gave -599 MOhm (scratch wake run at tt). Cpf is now
drawn as Cfb's twin, 240 fF, and the input impedance is 140 MOhm at tt
(wake bench). Fixed.

These impedances, like the 188.8 MOhm of the later sign-off runs, took the
input current from the 51 kOhm resistors alone. In the 1.9 to 2.4 ms window
the electrode's 47 nF still carries more than half of it (time constant
2.4 ms), so they read about 2.2 times high. The wake benches now feed each
pin through a 0 V source and take the whole pin current. A rerun of the
previous sign-off run's wake folder at tt gives 85.1 MOhm against 188.8
(resistor current 26.5 pA and capacitor current 33.1 pA, 58.7 pA through
the sources). The 75 and 140 MOhm above were not rerun.

40. Output still moving at the end of the wake deck
---------------------------------------------------
With the drift check of the wake measurement, the wake bench at tt gives no
wake-up time: after READY the period-averaged output at +5 mV falls by about
0.45 mV over 1.2 ms, 0.18 mV over the last five periods before 2.4 ms. The
electrode tail at 140 MOhm accounts for about 0.01 mV of it. Scratch runs
at tt, which ran without the sequencer's image and so without HOLD, showed
the bias nodes still to 20 uV, the RRL integrator's differential voltage
moving with the output, and half the drift gone with the RRL's output
opened. The RRL sees the signal-dependent chopper-edge glitch (the
``glitch_range`` row, about 70 mVpp at +5 mV) as ripple and slowly moves
its correction. Open with the glitch (review finding R7). In the sign-off
run of this landing the drift check left two of the six mismatch wake runs
at tt without a figure: samples 4 and 6 still move 0.110 and 0.108 mV over
their last five periods.

41. Residual offset of the signal path
--------------------------------------
With the new RRL the ripple of every mismatch sample that finished is
within 2.4 to 10.1 mVpp, but the residual offset is 32 to 233 uV at every
corner (sign-off run of the previous landing). In one sample run by hand at tt the
offset stayed at 171 uV with the RRL's output opened, against 199 uV with
it, so the offset is made in the signal path and not by the RRL. Likely
sources are the charge injection of the input and feedback choppers and
the mismatch of the PFL's switches, which the RRL does not see because it
is DC at the output. Traced to the OTA's gain boosters and fixed, item 44.

42. Long wake run at ss_cold
----------------------------
The wake deck was run once outside CI at ss_cold for 15 ms at a steady
+5 mV, with the previous landing's circuit (a copy of the sign-off deck with the
longer stop time, 50 ns step limit). ngspice stopped it with 'timestep too small' at
9.2 ms, the edge failure of item 8. Over the 9.2 ms, READY rose at 1.0 ms
and the period-averaged output fell from 202.47 mV at 1.6 ms to 202.22 mV
at 8.7 ms, a tail of 0.25 mV that slows with time. The wake-up time judged
up to 2.4, 5.0 and 9.2 ms is 0.95 ms each time, so the 2.4 ms deck of the
sign-off gives the same figure as the long run.

43. VCMI kicked by the feedback chopper in HOLD
-----------------------------------------------
The start-up time read 350 us at every corner, the last moment VCMI lay
outside its 1 % band. VCMI itself had settled within 60 us of the supply
ramp, but it dipped by about 13 mV for some 100 ns at every chopper edge
(start bench at tt). In HOLD the clamps tie GP and GN to VCMI and AP, AN
to VCM, while the feedback chopper keeps swapping OUTP and OUTN onto FP
and FN. Each swap moved FP by up to 58 mV, which Cfb passed to GP and so
to VCMI, a node of about 70 kOhm. With 5 pF on VCMI a scratch copy of the
start deck kept VCMI within 3 mV. bias now decouples VCMI with 5.9 pF of
PMOS gate (XMPD, 3 nA of gate leakage at tt). The start-up time is 58.6,
50.6 and 42.2 us at tt, ss_cold and ff_hot (sign-off run of this landing),
and 41 to 64 us at the five crossings. Fixed.

44. Residual offset from the boosters at the chopped fold nodes
---------------------------------------------------------------
The residual offset of item 41 was traced to the OTA's gain boosters. With
the output chopper between the fold nodes and the boosted cascode sources,
each fold node sat at the OUTN branch's cascode source in one phase and at
the OUTP branch's in the other. The boosters hold these two sources apart by
their own offset, mostly the current mismatch of their NMOS loads, so each
fold node stepped by that offset at every edge. The fold sinks have an output
conductance of 1 to 2 uS, so the branch with the higher cascode source drew
more sink current in both phases. This DC current lies after the chopper,
where the RRL does not see it. A smaller part reaches the pair's gates
through its drain-gate capacitance of about 66 fF as a square wave in step
with the chopper. In mismatch sample 5 at tt (108 uV) the cascode sources
sat 2.43 mV apart, the fold nodes stepped by 2.2 and 2.6 mV, and the sink
currents by 2.1 and 5.3 nA. At ff_hot (102 uV) the sources sat 2.29 mV apart
and the sink currents moved by nearly the same fraction of their bias. The
offset therefore barely depends on the corner.

Mismatch was switched off block by block in scratch copies of the sign-off
deck. Each device switched off kept a dummy twin that takes its random
draws, because ngspice draws no number for a device with mm_ok=0 and every
later device would otherwise get other draws. The table gives the offset
of sample 5 at tt with the mismatch of each group switched off.

====================================  ==========
Mismatch off in                       Offset, uV
====================================  ==========
none                                  -107.6
chop_in and chop_fb                   -107.4
OTA                                   -2.8
OTA boosters, loads, cascodes, bias   -4.2
OTA booster loads alone               -15.5
OTA boosters alone                    -96.8
OTA NMOS cascodes alone               -107.4
OTA output chopper switches           -107.5
OTA PMOS side                         -107.2
OTA fold sinks and their bias         -106.3
====================================  ==========

Sample 2 at tt gave -2.7 uV with the OTA's mismatch off and -4.7 uV with
the booster group's off, against 232.7 uV. Each fold node now keeps its own
boosted cascode, and the chopper sits at the cascode drains with L = 0.3 um
switches, as in chop_fb. A booster offset then sets a constant step between
XP and XN, which the chopper turns into ripple for the RRL. In the extracted
OTA rewired to match, the offset is -4.2 to -6.7 uV in samples 1, 2 and 5
at tt, ss_cold and ff_hot, and the ripple is 3.6 to 7.0 mVpp. The offset
without mismatch is -3.4 uV, against -2.3 uV before the change (tt, no step
limit). layout/ota.tcl draws the new wiring, which passes both DRC decks but
for Gat.f, netgen and the project's rules. In the sign-off run of this
landing the offset is 1.2 to 7.0 uV at tt, 0.5 to 8.8 uV at ss_cold and
3.4 to 4.4 uV at ff_hot over the samples that finished, and the ripple 5.6
to 12.0 mVpp, so the offset is fixed. The change cost open-loop gain at ff_hot: the
held-phase gain there is now flat at 79.4 dB down to 1 Hz, where the
boosters' doublet used to lift it to 91.3 dB, so the project row a0 misses
its 80 dB by 0.6 dB at ff_hot (93.3 dB at tt, 98.8 dB at ss_cold, and 78.3
dB at the crossing ff_hot_wcs). The figure rests on a transient operating
point (item 45), and the cause of the lost doublet is not traced. The loss
of a0 at ff_hot is open.

The loss was traced in a block deck of the extracted OTA at ff_hot, with the
stab bench's loads, the clock held in phase 1 and a 1 GOhm, 1 F differential
feedback, so that Newton converges. The deck's operating point has every
cascode, booster and booster load cascode in saturation. The output
conductance of the OTA alone is 7.6 nS a side, and 6.1 nS of it is the gate
current of the conducting chopper switch, whose gate sits at the clock's
high level while its channel sits at the output. The switch's gate current
is 0.97 nA at ff_hot and changes by 6.0 nS per volt of channel voltage, 0.6
nS at tt and 0.06 nS at ss_cold, so only ff_hot loses gain. The boosted
cascode adds 1.2 nS and the PMOS side 0.3 nS. At the cascode sources the
same conductance was negligible beside the fold node's 2 uS, and at the
cascode drains it holds the gain flat at 79.4 dB, with no doublet left. The
block deck's operating point with GP, GN at VCMI gives the same conductances
as with GP, GN 0.2 V lower, as the fallback leaves them, so the loss is real
and not an artifact of the transient operating point. The smallest ELT
(a = 0.85 um, L = 0.13 um, inner form) draws 0.59 nS per volt at ff_hot and needs
92 mV to pass 1.1 uA at 0.65 V at ss_cold, which the cascode drain allows.
In the block deck it lowers the OTA's own output conductance to 2.1 nS a
side, which by the ratio of conductances gives about 90.7 dB in the stab
bench. The schematic, layout and sign-off runs of this change are open. The
chop_fb and pfl switches load each output with another 6.1 nS each at ff_hot
through the same gate current.

A second mend keeps a = 2 um and shortens the four switches to L = 0.13 um
in the pseudo-symmetric form, the device of the OTA's HOLD short. Its gate
conductance is 1.21, 0.12 and 0.01 nS at ff_hot, tt and ss_cold, and its
on-resistance 0.16, 0.28 and 1.06 kOhm, so at ss_cold it drops 53 mV for 1
uA and works as one more cascode. In a scratch copy the OTA's layout script
drew it with Magic and KLayout DRC clean but for Gat.f, a netgen match and
the project's LU.b and wide-metal rules clean. The stab bench at ff_hot on
that extraction gave a0 of 87.2 dB, pm_dm 90.6 deg and pm_cm 60.2 deg. The
stab runs at tt and ss_cold, the offset and ripple of the chop bench and
the noise bench were not run, so the change is not yet in the design.

45. Held phase leaves two differential modes without a DC path
--------------------------------------------------------------
With the clock held and HOLD low, the OTA's differential output has no DC
feedback, because Cfb is its only feedback and the capnet pseudo-resistors
tie GP, GN to VCMI. The RRL integrator has none either, because Cs blocks
DC at its input. Both modes sit at a high open-loop gain on GOhm nodes
(a0 about 97 dB for the OTA), and ngspice's Newton iterates there alternate
by 0.1 to 2.5 mV from step to step, so gmin and source stepping fail.
Scratch decks at tt with ideal clocks and one HOLD a block showed it. With
every block in HOLD the operating point converges by gmin stepping in 5 s.
It still converges with the capnet clamps released while the OTA outputs
stay shorted, and with the OTA short released while FP, FN stay shorted.
It fails with both released, and with the RRL reset alone released. The
pseudo-resistors are therefore not the cause, but they make the fallback
slow. The fallback starts from the last state of source stepping, and
after its default 10 us GP lies 118 mV below VCMI at tt, rising at the
pseudo-resistors' saturation current of about 10 mV/ms. A 3 ms fallback
settled the RRL sense nodes (drift under 3 uV/ms) and left GP 84 mV low.
A 20 ms fallback with a 20 us step ended in NaN after 459 s. A fallback
from all nodes at zero, with or without a supply ramp, ends in NaN at its
first step. An .ic set the start of the fallback only with Newton and
stepping switched off (optran 0 0 0), so a settled start would need an
.ic of every node.

Scratch runs of this landing started the fallback from the operating point
with HOLD high, which converges by gmin stepping. ``optran 0 0 0`` then
runs the transient from that state with HOLD low. At tt a 3 ms fallback left
GP 46 mV below VCMI with the output balanced within 0.3 mV. After 20 ms the
differential output had run to 1.08 V and the fold nodes XP, XN lay 116 mV
apart. A 10 ms fallback at tt and a 20 ms one at ss_cold ended in NaN, as
in item 8. The held
phase therefore has no settled operating point to find, because its
differential modes run away when they are left long enough. A stab deck
that takes every .ac from 20 us of HOLD low after the HOLD operating point
gives at tt and ff_hot pm_dm of 89.6 and 90.2 deg (91.0 and 90.8 deg from
the sign-off's fallback), pm_cm of 63.4 and 60.4 deg (63.5 and 60.4 deg)
and a0 of 93.3 and 79.4 dB, as before. It stops at ss_cold with the NaN of
item 8. A gp_shift taken from one operating point with the capnet clamps
open and every other block in HOLD was planned, which needs a bench that
repeats riegel_analog's wiring with the HOLD net split, and is not built.
Open.

The model bench's held deck (``benches/model_held.sp``) adds one more
case. With the RRL closed, its held .ac at tt gives the OTA a gain of
only 488 (54 dB) in the loop and a closed-loop gain of 31.56 dB. Its
operating point comes from the fallback, and the cause of the lower gain
is not traced. With the RRL output opened, as the stab bench opens it,
the same deck gives 87.7 dB, against stab's 93.3 dB. The model bench
therefore fits A0 with the RRL output opened, and says so in the deck.

gp_shift now comes from the chopped run (design review D5): the chop bench
writes GP, GN and VCMI, and the post takes the larger shift of GP or GN's
period average from VCMI's over the 1.2 to 2.0 ms window, with its drift
from the first to the last period. In a scratch rerun of the previous
sign-off run's chop folder at tt sample 1 it reads 1.31 mV, still rising
by about 0.18 mV a period after HOLD release (drift 1.27 mV over the
window). A copy run to 5 ms gave 3.94 mV over 3 to 4 ms and 4.92 mV over
4.2 to 5.0 ms, with a fitted settled value near 7.4 mV, so the row reads
a lower bound of the shift. In the final CI run of this landing the last
period of the window reads up to 4.73 mV at ff_hot sample 3, against
2.18 mV in its first, and scaled as at tt the settled shift there may come
near 20 mV, which no run shows. The same window also holds the chop
output's drift: the offset of ss_cold sample 6 reads 0.5 uV over the
window and 4.4 uV over its last period, every sub-window under 10.5 uV. A
longer chop deck would settle both, at about 70 CPU seconds per
millisecond and run, which CI's time does not allow now. Both stand in
``signoff/pending`` under keys of their own. The noise bench no longer
prints gp_shift. Open.

46. Held RRL loop below unity at every frequency
------------------------------------------------
The stab deck of item 45 at tt gives a held RRL loop gain of 0.58 from 1 Hz
to about 300 Hz, falling above, so pm_rrl finds no crossing. The sense
pseudo-resistors put the sense corner near 1 kHz by design, above the
roughly 600 Hz at which the chopped RRL loop is estimated to cross unity.
Held, Cs then blocks the DC that the integrator needs, and the loop gain is
the integrator's gain at the corner, flat below it. Chopped, the 10 kHz
ripple lies above the corner, so the chopped loop is not affected. The
design review's plan places the held crossover near 500 Hz, which needs a
sense corner well below it, for example 50 Hz for a held DC gain of
about 12. That takes sense pseudo-resistors about 20 times higher, whose drop for
ten times the integrator pair's gate current must stay under 20 mV, and a
slower recovery of the sense nodes after HOLD (item 47). Not built. Open.

pm_rrl is now the phase margin of the held loop with the sense transfer
taken at the chopping frequency, T(f) = T_held(f) |H_s(10 kHz)| / H_s(f),
where H_s is the held transfer from the differential output to the
differential sense nodes in the same .ac (design review D6). The magnitude
of H_s(10 kHz) is used, because the demodulated loop sees it as a gain.
In ``signoff sim`` runs of the stab bench it reads 89.3, 86.8 and
89.5 deg at tt, ss_cold and ff_hot. The held operating point puts the
sense nodes 149 mV above REFERENCE at tt, so the held sense corner lies
near 10 kHz there and |H_s(10 kHz)| is 0.63, while in a 5 ms chopped run
they settle within 0.1 mV of REFERENCE. With |H_s(10 kHz)| at 0.86 the
margin at tt moves from 89.3 to 89.1 deg. The sense corner is kept.
Closed.

47. Second wake-up still converging in the RRL
----------------------------------------------
In mismatch samples 4 and 6 of wake_mm it is the second wake-up, at -5 mV
after the 20 us power-down pulse, that fails the drift check. The first
wake-up moves 0.078 and 0.067 mV over its last five periods, the second
0.110 and 0.108 mV. The period averages of sample 4 show why, and sample 6
was not traced. At HOLD release
the output steps by about 202 mV within one period, and Cs carries the step
onto the sense nodes, which then differ by about 120 mV. They decay through
the sense pseudo-resistors by about 0.6 a period. The integrator, reset to
zero in HOLD, first jumps with the sign of the signal and then creeps by
steps that shrink by the same factor. The output moves 6 to 8 uV for each mV
of the integrator's voltage, so its tail is the RRL still converging, not
the glitch (the integrator's settled voltage differs by only 7 mV between
+5 and -5 mV). A first attempt holds the sense short for one half period
after HOLD through two latches clocked by PH1 and PH2, so that the sense
nodes open after the output has settled. It was drawn in a scratch copy of
rrl but not run, and it is not in the design. The capnet common mode was
also seen to ramp by about 2.3 mV/ms in both windows. Open.

48. Transient step limit and CPU time
-------------------------------------
Every transient deck runs with a 50 ns step limit (item 8), which costs
about 1.9 times the CPU of a run without it: a chop run at ss_cold took
420 s with the limit and 218 s without it, three runs sharing the machine.
The CPU time of the whole sign-off is over its aim, so three ways to drop
the limit were tried on the chop bench. Without a limit (ngspice then takes
0.2 us as its largest step), samples 3 and 4 of six at tt and samples 1 and
2 of three at ss_cold stopped with 'timestep too small' at 0.7 ms, the clock
edge at which HOLD falls. Sample 3 at ss_cold, which stops at 0.5 ms with
the limit, ran through. With a 100 ns limit, sample 2 at tt stopped at the
same edge. A second transient in the same control block, run with the
50 ns limit after the first had stopped, finished, but signoff voids a run
whose log holds the first one's error, so the rerun gave no figure. A
pulse source of its own with breakpoints every 25 ns from 0.69 to 0.72 ms
carried all four samples at tt past the edge (offset 2.7 to 7.0 uV, ripple
7.6 to 8.3 mVpp), but took 38,700 time points a run against about 26,000
without a limit, so it saved little. The same source with breakpoints every
50 ns from 0.695 to 0.705 ms let samples 3 and 4 stop at 0.7 ms again. The
50 ns limit stays on every transient deck, and CI's CPU time stays over its
aim. Open.

49. Power grid of the sequencer's flow on a small core
------------------------------------------------------
With its core sized from a utilisation target, the stock flow gave the
sequencer a core about 45 um wide and stopped in the power grid step with
PDN-0185, because the platform's TopMetal1 straps need about 54 um of core
width. ``flow/config.mk`` now sets a 95 by 95 um die with a 60 um core.
Closed.

50. Sequencer of the model unknown after the first power-down
--------------------------------------------------------------
The first model fed the sequencer's reset with BIAS_OK and not PD, with
BIAS_OK low from time zero. The reset then never had a falling edge, and
the sequencer's clock was gated off in power-down, so HOLD and READY were
unknown until the first clock edge after PD fell (25 us in the logic
benches). The logic bench and the reset test each counted one failure. The
transistor runs do not show it, because the co-simulation's bridge gives
the reset a falling edge at time zero. The model's reset now starts high
and falls at time zero in the same way, and both benches count none.
Closed.

51. Flow bench and the netlist check of a command bench
-------------------------------------------------------
With ``cell = "seq"``, signoff refused every figure of the flow bench,
because the command never reads ``$SIGNOFF_NETLIST``. The flow reads the
RTL and the kit's Liberty, not a transistor netlist, so the bench has no
``cell`` key. Closed.

52. Transient runs that stop, rerun with a step limit
-----------------------------------------------------
Three transient runs of each sign-off stopped at ss_cold even with the 50 ns
limit (item 8), so offset, ripple, wakeup, zin, gain_range and glitch_range
gave no figure there. A second ``tran`` in the same deck is voided by
signoff, whose check takes any ngspice error in a deck's log as a failed
run. The transient benches (gain, supply, chop, wake, wake_mm, start, and
the model bench's transistor run) are therefore command benches of
``riegel/transient.py``. A run that stops short of its end, or logs an
error, is run again from the start with a smaller step limit, each a fresh
ngspice run. stderr says which attempt stopped, where and with what step,
and ``transient.txt`` in the run folder keeps each attempt with the ngspice
line that stopped it. The figures come from the one run that reached its
end with no error. ``tests/test_transient.py`` tests the ladder on a
stand-in ngspice that stops every run above a given limit.

The first ladder ran each deck with ngspice's own largest step (0.2 us)
and reran with 50, 25 and 10 ns, to keep the limit's CPU time off the runs
that need none. In a ``signoff sim`` of the chop bench at tt, four of six
runs finished without a limit in 204 to 216 s, and against the 50 ns runs
of the previous sign-off their offsets moved by 0.003 to 0.006 uV and their
ripple by 0.01 to 0.1 %. In the first ``.ci/run`` of this landing, however,
24 of the 36 first runs stopped without a limit, all six ff_hot chop runs
and all six wake_mm runs among them, mostly at the 0.7 ms edge where HOLD
falls. The stopped first runs cost 44 of the 241 CPU minutes of the
transient benches, and the run used 296 CPU minutes against 287 for the
landing before. Chop at ss_cold sample 2 stopped again with 50 ns at
0.1 ms and finished with 25 ns (offset 8.99 uV, ripple 15.7 mVpp), so every
transient run of the sign-off gave its figure. The first run now takes the
50 ns limit, and a stopped run is rerun with 25 and then 10 ns. The saving
in CPU time that the review expected is not reached (item 48).

53. Ripple folded on a coarse grid
----------------------------------
The ripple and glitch_range figures folded the output on 200 points a
period, 0.5 us apart, and stepped over the spike of about 1 us that
follows each chopper edge. They read about half the peak-to-peak (tt
sample 1 7.82 mVpp, against 15.41 and 15.48 on 5,000 and 20,000 points).
``measure.fold`` now folds on every phase at which the simulator wrote a
time point, which needs no grid, and a test with a 1 us spike of known
height checks it. Refolded, the previous sign-off run's chop runs read
13.6 to 15.6 mVpp at tt, 15.5 to 17.7 at ss_cold and 11.8 to 13.6 at
ff_hot, and glitch_range 114.9 and 107.6 mVpp at tt and ff_hot. Closed.

54. Model input impedance above the transistors'
------------------------------------------------
With the whole pin current (design review D2), the transistors' input
impedance at +5 mV and tt is 85.1 MOhm, while the model's own runs give
138 MOhm, and the model's edge glitch is 74.3 against 114.9 mVpp. The
model returns more of Cin's charge through its PFL than the transistors
do. The cause is not traced and the model is not refitted. Open.
