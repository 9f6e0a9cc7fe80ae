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
drain voltage. Raising the fold nodes costs swing at ss_cold. Open, listed.

6. Input gate current against the pseudo-resistors
--------------------------------------------------
The PSP model gives the 210 um2 input devices 0.1 nA of gate current at tt
and 0.2 nA at ff_hot, ten times the design review's estimate. A pseudo-
resistor that carries ten times that current with 20 mV of drop is a few
megohm, whose current noise on 10 pF alone exceeds the 80 nV/rtHz limit at
10 kHz. The input pair is now sixteen 10 um fingers of L = 1 um (160 um2 a
device), whose net gate current is 9 pA at tt and 47 pA at ff_hot (item 19),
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
short as its measurement allows (2.1 ms for gain). Open.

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
ripple stops at 780 mVpp. An amplifier-based integrator is the fix, not yet
built. Earlier versions also failed because ELT loads at a few nA still
conduct 9 nA at Vgs = 0, and because an NMOS switch on the sense nodes needs a
DC path too low for 10 kHz sensing. The demodulator therefore sits at the
pair's drains and every NMOS carries at least 100 nA.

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
still transient ones (item 20).

16. Operating points found only by the transient fallback
---------------------------------------------------------
The sign-off run notes that the operating points of the noise, stab, chop
and start benches converged only through ngspice's transient fallback, so a
node may float or be unsettled there. The held-phase figures (noise, phase
margins, a0, gp_shift) therefore rest on operating points that are not yet
checked node by node. Item 20 gives the cause for GP and GN. Open.

17. VCMI replica at the wrong Vsg
---------------------------------
The VCMI replica was a quarter of an input device at the same current
density, but it set VCMI 0.15 V high against the pair's own Vsg, so the OTA
tail kept 0.18 V at tt instead of the intended 0.3 V. The kit's PMOS
threshold depends strongly on finger width: a 37.5 um device needs 0.42 V of
Vsg at 0.5 uA, a 150 um device 0.54 V at 2 uA, the same current density.
The replica ``XMPR`` is now four fingers of the pair's 10 um, and the tail
keeps 0.37 V at tt and 0.29 V at ss_cold.

18. Pseudo-resistor noise above 4kT/R
-------------------------------------
At a drain-source voltage of a few mV the PSP model gives the weak-inversion
pseudo-resistor a channel noise current about 1.9 times 4kT/R, so a first
choice of 145 MOhm at tt (91 MOhm at ff_hot) gave 33 and 51 nV/rtHz at the
input from the pseudo-resistors alone. The resistance was raised 2.4 times
(L from 30 to 72 um), which the gate current still allows (item 19).

19. Gate current out of GP at ff_hot
------------------------------------
The net gate current of the narrow-finger pair flows into GP at tt (9 pA)
but out of it at ff_hot (47 pA), where the drain-overlap current dominates.
Out of GP the pseudo-resistor works in its saturating direction, where the
shift is -Vt ln(1 - Ig/If) rather than Vt ln(1 + Ig/If), so the resistance
is set for ff_hot: 284 MOhm gives -12.7 mV there.

20. Held-phase operating points stay transient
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
