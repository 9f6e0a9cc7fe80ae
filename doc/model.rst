.. ---------------------------------------------------------------------------
.. model.rst : real-number model of the front-end and its bench
.. ---------------------------------------------------------------------------

Real-number model
=================

1. Design
---------
``model/riegel.sv`` models the macro in real numbers for Icarus Verilog 13
with ``-g2012``. Its module ``riegel_model`` has the pins of the SPICE top
``riegel`` in the same order. It instantiates the sequencer ``seq`` of
``rtl/seq.sv`` with N_HOLD = 6 and N_READY = 2, so HOLD and READY come from
the sequencer's own counts. The sequencer's clock is CLK gated by PD, as
clkgen on the cut supply VDDD gives it, and its reset is BIAS_OK and not PD,
as in ``ip/power.spice``. The reset starts high and falls at time zero, as
the co-simulation's bridge gives it, so READY is never unknown.

The signal path is a network of capacitors with the nodes GP, GN, OUTP and
OUTN. Each capacitor keeps its charge, and at each chopper edge its plates
move to the nodes of the new phase, as the switches of chop_in, chop_fb and
pfl connect them. The charge of every node is conserved across the edge,
so the swapped Cfb and Cpf share charge with the output load in zero time.
Between edges the OTA is a chopped transconductance GM with the output
conductance GM / A0, and the loop restores the output with its closed-loop
time constant. The period-averaging loss of the gain follows from these
capacitances and the loop bandwidth alone. The pseudo-resistors tie GP and
GN to VCMI, which sets the high-pass corner with Cfb.

The model takes a fixed step STEP between events and solves each edge as a
step of zero length. A step of STEP uses a linear map of each phase made
once at the start, so a step costs about 60 Icarus statements. The table
below gives the equations in the order of the model.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
   * - Input chopper
     - AP = INP, AN = INN in phase 1 (CLK high), crossed in phase 2
   * - Feedback chopper
     - FP = OUTN, FN = OUTP in phase 1, straight in phase 2
   * - PFL
     - Cpf 1 between INP and OUTP in phase 1, INN and OUTN in phase 2
   * - Node charge
     - sum of C (V_node - V_plate) at each solved node, kept across an edge
   * - OTA
     - I_OUTP = m GM (GP - GN + v_n + v_os) / 2 - (OUTP - VCM) GM / A0, m = +1 or -1
   * - Slew limit
     - GM (GP - GN + v_n + v_os) held to ISLEW
   * - Common mode
     - GM_CMFB ((OUTP + OUTN) / 2 - VCM) drawn from each output
   * - Input bias
     - (GP - VCMI) / RPSEUDO drawn from GP
   * - Input current
     - charge of the plates at INP after a step less their charge before it
   * - Offset
     - OFFSET in series with the pins
   * - Ripple
     - v_os = RIPPLE beta / 2 at the OTA input, beta = CFB / (CIN + CFB + CP)
   * - Noise
     - v_n = CIN / (CIN + CFB + CP) x input noise, white plus seven relaxation processes for 1/f
   * - Swing
     - OUTP, OUTN held within VOUT_LOW and VOUT_HIGH

The noise is the input-referred held-phase density NOISE_WHITE^2 (1 +
NOISE_CORNER / f), moved to the OTA input, where the output chopper moves
it to the odd harmonics of 10 kHz. Its 1/f part comes from relaxation
processes two a decade from 300 Hz to 300 kHz and is flat below, because
only the band around the odd harmonics reaches the baseband. The
generator is seeded by SEED.

In power-down the outputs are at VSS, READY is low and the reference is
off. BIAS_OK rises T_START after PD falls and falls with PD. From BIAS_OK
until the sequencer releases HOLD the outputs are shorted at VCM, GP and GN
sit at VCMI, AP, AN and the PFL plates sit at VCM, and no input current
flows. HOLD falls on a CLK rising edge, so the network starts in phase 1.

2. Ports
--------
The model has the ports of the SPICE top, in the same order.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - VDD, VSS
     - input real
     - supply, VSS the reference of every node
   * - INP, INN
     - input real
     - electrode inputs, loaded by the input charge below
   * - OUTP, OUTN
     - output real
     - differential output, 2 pF load included in CLOAD
   * - VCM
     - input real
     - common-mode reference
   * - CLK
     - input logic
     - 10 kHz chopper clock, phase 1 while high
   * - PD
     - input logic
     - power-down, active high
   * - READY
     - output logic
     - low in power-down, high N_READY periods after HOLD falls

The variables below serve the testbenches. The electrode pair
``model/electrode.sv`` reads the input charge through hierarchical
references in its port list.

.. list-table::
   :header-rows: 1

   * - Variable
     - Unit
     - Meaning
   * - input_charge_p, input_charge_n
     - C
     - charge drawn from INP and INN since time 0
   * - input_current_p, input_current_n
     - A
     - mean input current over the last step
   * - supply_current
     - A
     - I_ACTIVE when PD is low, I_POWER_DOWN otherwise
   * - stepped
     - event
     - triggered after each step and each edge

3. Parameters
-------------
The defaults are the typical corner. Fitted ones come from the model bench
at tt (section 5), the others from README section 2 and the netlists.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Source
   * - STEP
     - 0.5 us
     - time base, 200 steps a period
   * - CIN, CFB, CPF
     - 10.013 pF, 242.06 fF, 242.06 fF
     - capnet and pfl at 10 kHz
   * - CBOTTOM, CWIRE
     - 118.8 fF, 81.2 fF
     - AP and INP less Cin and Cpf, switches and wires included
   * - CP
     - 740.7 fF
     - admittance of GP in the held loop at 10 kHz
   * - CLOAD
     - 2.489 pF
     - output capacitance, 0.1 to 3 MHz, less Cfb in series and Cpf
   * - CIN_MISMATCH, CFB_MISMATCH
     - 0
     - (P - N) / mean
   * - A0
     - 24.32e3
     - OTA gain in the held loop at 1 Hz, RRL output open
   * - GM
     - 57.61 uS
     - the model's held loop given the transistors' 68.2 kHz bandwidth
   * - ISLEW
     - 4 uA
     - OTA tail current
   * - GM_CMFB
     - 14 uS
     - CMFB pair at 0.5 uA in weak inversion, I / (n UT), not fitted
   * - VOUT_LOW, VOUT_HIGH
     - 0.25 V, 0.75 V
     - output swing of the architecture's plan
   * - RPSEUDO
     - 1.170 GOhm
     - admittance of GP in the held loop at 1 Hz
   * - VCMI
     - 0.5425 V
     - operating point
   * - OFFSET, RIPPLE
     - 7.0 uV, 8.4 mVpp
     - worst of the six tt mismatch samples of the chop bench
   * - NOISE_WHITE, NOISE_CORNER
     - 36.50 nV/rtHz, 14.34 kHz
     - held .noise, 5 to 100 kHz
   * - SEED
     - 1
     - noise generator
   * - T_START
     - 58.6 us
     - reference start-up row at tt
   * - I_ACTIVE
     - 13.15 uA
     - operating point
   * - I_POWER_DOWN
     - 9.6 nA
     - ff_hot, the one corner that the supply bench measures

4. Testbenches
--------------
``model/electrode.sv`` is an electrode pair, R parallel C from each source
to its pin, 51 kOhm and 47 nF by default. Each side steps its capacitor
with the charge that the model draws. MISMATCH raises R and C of the P
side and lowers those of the N side by half of it each.

``model/model_tb.sv`` drives the model through the electrode pair and
writes each step, or with ``+average=1`` each period's mean, as time, vin,
vout, ready, pd, vpin and iin. Fitted parameters come in by defparam from
``model_parameters.svh`` when FITTED is defined. The plusarg ``+case``
names the stimulus.

.. list-table::
   :header-rows: 1

   * - Case
     - Differential source
     - Common-mode source
   * - gain
     - +1 mV, then -1 mV from 1.425 ms
     - none
   * - wake
     - +5 mV, then +4 mV from 2.4 ms
     - none
   * - dm50
     - AMPLITUDE at 50 Hz
     - none
   * - cm50
     - none
     - AMPLITUDE at 50 Hz
   * - sine
     - AMPLITUDE at FREQUENCY
     - none
   * - file
     - t and vin of ``+source=FILE``
     - none

5. Model bench
--------------
The command bench ``model`` (``python3 -m riegel.model``) runs at every
corner in the run folder that signoff gives. It writes its decks from
``benches/model_capnet.sp``, ``benches/model_held.sp`` and, at tt,
``benches/model_gain.sp``, each with the corner's header and cells in
front, and runs them in ngspice on one thread.

* ``model_capnet.sp`` holds every port of capnet, chop_in and pfl at its
  level and reads Cin, Cfb, Cpf and the capacitance of AP, GP and INP at
  10 kHz.
* ``model_held.sp`` runs the blocks with CLK held high as
  ``benches/noise.sp`` does. Its .noise runs with the RRL closed. Its .ac
  runs with the RRL output opened, as the OTA gain of ``benches/stab.sp``,
  and gives the closed-loop gain, the OTA gain in the loop, the charge
  balance of GP and the output impedance.
* ``model_gain.sp`` repeats ``benches/gain.sp``, +1 mV then -1 mV through
  the electrode model, run by ``riegel/transient.py`` with a 50 ns step
  limit and smaller ones on a rerun.

From these the bench fits the parameters of section 3 and writes them to
``model_parameters.svh`` and ``model_fit.txt`` in the run folder. The
model's held loop then matches the transistors' held closed-loop gain
within 0.03 dB from 0.1 Hz to 100 kHz at tt. The model runs the gain case
at steps of 0.25 and 0.125 us without noise, and the two gains must agree
within 0.01 dB. The gain is the period-averaged gain of the gain bench.

The CMRR run takes the capacitor spread from the kit's card. The bench
finds the ``_mismatch`` twin of the header's capacitor section, reads
agauss(1, 0.01) and its 1 / sqrt(area in um2) scaling, and sets CIN_MISMATCH
to +3 sigma and CFB_MISMATCH to -3 sigma of a P against N pair of the drawn
areas, +0.052 % and -0.335 %. The electrodes differ by 20 % on both R and C.
Three runs without noise share every step, with 1 mV differential at 50 Hz,
10 mV common mode at 50 Hz and no input. The differences of the runs with
a tone and the run without one are fitted over two whole cycles from 20 ms
with a cubic baseline. CMRR is the differential gain over the gain from
common mode to differential output. The figure moves by less than 0.01 dB
from a step of 0.5 us to one of 0.25 us.

6. Results
----------
The figures below come from ``signoff sim signoff/riegel.toml model
--corner CORNER`` of this landing, with every block as a schematic but the
drawn chop_in, chop_fb, cmfb and ota as extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Model gain (dB)
     - 32.177
     - 32.156
     - 32.106
   * - Transistor gain (dB)
     - 32.158
     -
     -
   * - Gain error (dB, row model_gain, at most 0.2)
     - 0.020
     -
     -
   * - CMRR at 50 Hz (dB, row cmrr_50, at least 80)
     - 102.0
     - 93.9
     - 97.0
   * - OTA gain A0 in the held loop
     - 24.3e3
     - 73.7e3
     - 3.54e3
   * - RPSEUDO (GOhm)
     - 1.17
     - 0.32
     - 0.51

The model's own runs at tt with a step of 0.125 us give the figures below
beside those of the transistor benches in README section 2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - Wake-up at +5 mV (ms)
     - 1.000
     - 1.00
   * - Input impedance at +5 mV (MOhm)
     - 138
     - 85.1
   * - Edge glitch at +5 mV (mVpp)
     - 74.3
     - 114.9
   * - Gain from +5 to +4 mV (dB)
     - 32.18
     - 32.16

The transistor figures of input impedance and glitch take the whole pin
current and the fold on the simulator's time points (design review D1 and
D2). The model's input impedance lies 1.6 times above them and its glitch
35 % below, so the model's PFL and edge glitch are not yet fitted to the
transistors.

Each part of the bench took the wall and CPU time below at tt, one run at a
time beside the work of other projects on the same machine.

.. list-table::
   :header-rows: 1

   * - Part
     - Wall (s)
     - CPU (s)
   * - capnet deck
     - 0.2
     - 0.2
   * - held deck, four transient operating points
     - 88.9
     - 88.8
   * - model gain, two steps
     - 1.7
     - 1.7
   * - model CMRR, three runs
     - 14.5
     - 14.5
   * - transistor gain, tt only
     - 264.0
     - 262.9

7. Limits of the model
----------------------
The model has no switch resistance, no non-overlap gap and no charge
injection, so its edge glitch comes from charge sharing alone. Its only
nonlinearities are the slew limit and the swing limits, which a 5 mV input
does not reach, so its THD is zero within numerical error. The held
operating points of the block runs come from ngspice's transient fallback,
and GP sits 105 mV below VCMI at tt in the .ac run, so RPSEUDO and A0 rest
on an unsettled bias. Coarser steps lower the model's gain, by 0.03 dB at
0.5 us, 0.09 dB at 2 us and 0.26 dB at 5 us.
