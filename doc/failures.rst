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
10 kHz. The pseudo-resistors are PMOS in weak inversion with the gate at VSS,
whose conductance rises at ff_hot with the gate current. The balance of input
area, 1/f noise and gate current is open.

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
at tt instead of 77 MOhm. The pseudo-resistor gate needs a bias that tracks
VCMI, so that the resistance stays near 40 MOhm over corners, low enough for
the gate current and high enough for the noise (item 6). Open.

16. Operating points found only by the transient fallback
---------------------------------------------------------
The sign-off run notes that the operating points of the noise, stab, chop
and start benches converged only through ngspice's transient fallback, so a
node may float or be unsettled there. The held-phase figures (noise, phase
margins, a0, gp_shift) therefore rest on operating points that are not yet
checked node by node. Open.

17. ELT current sinks below 50 nA at the fast hot corner
--------------------------------------------------------
An ELT of a = 3.25 um, L = 0.5 um carries 100 nA at Vgs = 24 mV at ff_hot,
so a 25 nA sink would need a negative Vgs and a diode replica sits out of
saturation. The RRL's sinks are degenerated by 3 MOhm of rhigh (0.1 V),
which lifts the source instead, and every unit sink copies one replica.

18. RRL loop gain spread over corners
-------------------------------------
With rhigh degeneration in both the integrator pair and Gm5, the loop gain
follows 1/R squared and the bias current, and the block runs gave 0.58 of
the tt loop gain at ss_cold and 2.2 times it at ff_hot. The pair's
degeneration is now two PMOS in weak inversion at Vds near zero, biased
from a replica, so it conducts like the bias current over UT and tracks the
OTA's gm. Gm5 keeps rhigh, because a weak-inversion device saturates at its
own current and would limit the correction range. The spread left, about
0.6 to 1.9 of tt in chopped step runs, is open.

19. Chopped RRL loop rings with the capnet pseudo-resistors
-----------------------------------------------------------
With 10 nA forced into XP and out of XN at tt, the ripple envelope after
HOLD release overshoots by about 24 % and rings at about 2 kHz, although the
held loop has 61 deg of margin. The same run with the capnet
pseudo-resistors replaced by 40 MOhm resistors settles without overshoot
at tt, ss_cold and ff_hot, so the ringing comes from the 4.6 MOhm (3.5 kHz)
corner of the present capnet pseudo-resistors (item 15). Open until capnet
has its tracking gate bias.

20. Held-phase operating point of the stab bench unsettled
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

21. Transient stop at the 0.7 ms clock edge with the new RRL
------------------------------------------------------------
The chop and wake decks at tt stop with 'timestep too small' at 0.7 ms,
while HOLD is still high. At that instant only the clock generator's input
stage moves. The same deck with 1 fF more on each sense-node wire load runs
through, so the stop is the edge-dependent failure of item 8 and not a
fault of the RRL. The RRL figures of this landing come from decks run by
hand with a 50 ns maximum step.

