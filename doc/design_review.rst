.. ---------------------------------------------------------------------------
.. design_review.rst : review items, their fixes and the runs that cover them
.. ---------------------------------------------------------------------------

Design review
=============

1. Items
--------

The table below holds each fault found in the plan before design, with its
failing case, its severity, the fix, the test or run that covers it and its
status in this landing. Rows named in the last column are rows of
``signoff/riegel.toml``. A status of pending means that the row stands in
``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 20 14

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - HOLD traps chopped charge when only GP, GN are reset and the choppers
       run, so the open-loop output rails and Cfb stores about 1 V.
     - blocks wakeup, ripple
     - HOLD is a full reset. Both chopper phases are gated low by clkgen,
       AP, AN are clamped to VCM and shorted, FP is shorted to FN, GP, GN
       sit at VCMI, the outputs are shorted and the RRL integrator is
       reset. Release follows the sequencer's clock edge.
     - ``wakeup`` at +5 mV; ``wakeup_mm`` with 6 samples at +5 and -5 mV
     - wakeup 0.95 ms at tt, ss_cold run stopped; wakeup_mm not built; pending
   * - 2
     - Power-down leakage of long-L NMOS blockers and gate current of
       devices left on.
     - blocks i_pd
     - PMOS headers of L = 0.5 um cut VDDA and VDDD. The HOLD driver's output
       stage draws from VDDA, so no HOLD gate is held at VDD in power-down.
     - ``i_pd`` at ff_hot (supply bench)
     - met, 6.2 nA at ff_hot
   * - 3
     - Input switches nearly off at mid-rail at ss_cold.
     - risks noise_10k
     - VCM = 0.45 V. Input switches are pseudo-symmetric ELTs of
       L = 0.13 um (0.9 kOhm at ss_cold). Output-side switches use
       L = 0.3 um.
     - ``ron_in`` (ron bench) at every corner
     - met, 0.92 kOhm worst at ss_cold
   * - 4
     - Electrode tail against wake-up at the range limit.
     - blocks wakeup
     - PFL with Cpf = 0.9 Cfb, double-chopped between the input and output
       pairs.
     - ``wakeup`` at +5 mV; ``zin`` from the mean input current
     - 75 MOhm at tt, 66 at ff_hot, ss_cold run stopped; pending
   * - 5
     - Sequencer reset from BIAS_OK alone misses a short PD pulse.
     - minor
     - rst_n = BIAS_OK and not PD, asserted at once, released through two
       flip-flops.
     - Icarus test with a 1 us PD pulse (tests/test_seq.py); a wake run with
       a 20 us PD pulse is not built
     - Icarus case passes, wake run pending
   * - 6
     - Gate current without a DC path shifts GP and leaves RRL nodes dead in
       held runs.
     - risks ss_cold rows
     - PMOS pseudo-resistors in weak inversion to VCMI, their gate from a
       replica in bias at 0.25 uA (280 to 350 MOhm), an input pair of
       10 um fingers with 9 to 47 pA of gate current, and RRL sense nodes
       with PMOS pseudo-resistors to a reference (failures items 6, 15, 32).
     - ``gp_shift`` (noise bench operating point)
     - 2.8 mV at tt and -12.7 mV at ff_hot from true operating points; the
       bench's transient operating points read 117, 20 and 218 mV
       (failures item 33); pending
   * - 7
     - RRL integrator offset sets a ripple floor.
     - risks ripple
     - The integrator pair (PMOS, 40 um2 a device) is chopped by the
       demodulator at its drains, and the integrator's tails and sinks are
       chopped too, so their offsets leave as 10 kHz triangles on Cint.
     - ``ripple`` with mismatch; ``ripple_3sigma`` stretch row
     - 0.87 and 5.0 mVpp at tt in two mismatch runs by hand; pending
   * - 8
     - The held RRL loop is not the chopped one.
     - risks ripple, wakeup
     - Crossover set near 1 kHz from chopped step runs, RRL reset in HOLD,
       Cs 4 times the pair's gate. The chopped loop rings with the present
       capnet pseudo-resistors (failures item 36).
     - ``pm_rrl`` held; ``rrl_overshoot`` after release, 6 samples
     - pm_rrl met at every corner; rrl_overshoot 28 % at tt in one mismatch
       run by hand, 3 % with 40 MOhm capnet stand-ins; pending
   * - 9
     - Gain arithmetic: loop-gain error, electrode loading and averaging
       too early.
     - minor
     - Gain boosters on the NMOS cascodes for A0, PFL for loading, Cfb set
       for the measured gain (failures item 14), averaging windows that
       start about 0.2 ms after release and after the step.
     - ``a0`` from the stab bench; ``gain`` and ``gain_tt``
     - gain_tt met (31.99 dB); a0 72.2 dB at ss_cold; pending
   * - 10
     - signoff's lvs holds sizes to 1 %, while Magic's mean-edge W of an ELT
       is 8 to 10 % above Giraldo's.
     - blocks the drawn core's lvs
     - s/L of at least 6.5 on every ELT, Magic's W printed beside Giraldo's.
     - tests/test_elt.py over every ELT in ip/
     - test passes; layout not drawn
   * - 11
     - 1/f noise left out of the noise budget at 10 kHz.
     - risks noise_10k
     - Budget carries each device's 1/f at 10 kHz.
     - noise bench, which prints each device group's share of the noise
       power at 10 kHz
     - 57.3, 57.0 and 66.2 nV/rtHz at tt, ss_cold and ff_hot from
       transient operating points, 59.6 and 69.9 at tt and ff_hot from true
       ones; input-pair 1/f is 21 % of the power at tt; pending on
       failures item 33
   * - 12
     - CPU time of waiting out the electrode.
     - risks CI time
     - PFL, transient decks of at most 2.4 ms.
     - README records each bench's time
     - recorded

2. Cases of the second review
-----------------------------

The case below was raised against the plan after the first review.

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 20 12

   * - No.
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 13
     - AP and AN float in HOLD and start near 0 V after power-down, so the
       release pushes GP, GN up by about 0.13 V and starves the input pair.
     - chop_in clamps AP and AN to VCM through two ELT switches while HOLD
       is high (new port VCM).
     - ``wakeup``, which starts in power-down, so AP and AN start from
       0 V and the clamp must charge them
     - fixed; wakeup at tt met

3. Review of the first landing
------------------------------

The first landing was reviewed from the netlists, the waveforms and the logs
of a sign-off run, with a few runs of the review's own. The table below
holds each finding with its fix, the run that covers it and its status.
Figures in the status column come from the sign-off run of this
landing, unless they name another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 29 20 16

   * - No.
     - Finding
     - Fix
     - Test or run
     - Status
   * - R1
     - Whole-macro transients stopped at clock edges with 'timestep too
       small, cause unrecorded' (12 runs of the sign-off).
     - Traced on the start bench at tt (``doc/failures.rst`` item 8). The
       stop stays with the gate-current model off and with no digital
       event at the edge, and goes with a maximum step of 1 us or 50 ns.
       KLU names r3_cmc resistor nodes as singular where Newton fails.
       Every transient deck runs KLU, rshunt = 1e12 and a 50 ns limit.
     - every transient row of ``signoff run`` at every corner and sample
     - open: 3 of 35 transient runs still stop, all at ss_cold (chop samples 2 and 3 at 0.1 and 0.5 ms, wake at 2.3 ms); a held-clock scratch deck stops at HOLD release on a NaN that goes with the kit's NMOS gate current switched off (item 8); pending
   * - R2
     - Gate-at-VSS pseudo-resistors spread from 4.6 MOhm to 0.44 GOhm, so
       noise_10k is 198 to 351 nV/rtHz and gp_shift 125 mV.
     - The pseudo-resistors take their gate from a replica of VCMI at a small set current (bias port PSEUDO_GATE), 352 MOhm at tt. The input pair is 160 um2 in 1 um fingers, and the VCMI replica uses the pair's fingers (``doc/failures.rst`` items 30 to 33).
     - ``noise_10k``, ``gp_shift``; noise bench group table, with the OTA's devices grouped by their nets so that the extracted OTA is grouped too
     - noise_10k met, 56.4, 55.9 and 64.2 nV/rtHz from transient operating points, input pair 52 to 54 % of the noise power; gp_shift pending, the bench reads 15 to 208 mV from unsettled operating points, because the held phase leaves two differential modes without a DC path (items 33 and 45)
   * - R3
     - RRL integrator with a DC gain of about 2, so offset reaches 278 uV
       and ripple 529 mVpp, and pm_rrl has no crossing.
     - A cascoded gm-C integrator with a 40 um2 PMOS pair, chopped pair and sinks, 53 dB of DC gain at tt (``doc/failures.rst`` items 12 and 34 to 38). rrl_overshoot is taken from the mismatch wake runs.
     - ``offset``, ``ripple``, ``pm_rrl``, ``rrl_overshoot``
     - offset 0.5 to 8.8 uV and ripple 5.6 to 12.0 mVpp where runs finish, two ss_cold samples stopped; the offset came from the OTA's boosters, and the NMOS chopper now sits at the cascode drains (items 41 and 44); pm_rrl 88.1 deg at ss_cold, at tt and ff_hot the held loop gain stays below unity because the sense corner lies above the loop's crossover (items 45 and 46); pending
   * - R4
     - At ss_cold the NMOS cascode has about 50 mV at the low output, so the
       gain at +5 mV is 2.5 % low.
     - PMOS gain boosters on a replica that holds the cascode sources at a
       PTAT reference near 0.2 V (``doc/failures.rst`` items 27 and 28).
       The cascode has 292 mV at ss_cold at zero input.
     - new row ``gain_range`` (+5 to +4 mV, wake bench), ``a0``
     - gain_range 32.16 and 32.10 dB at tt and ff_hot, the ss_cold run stopped; a0 93.3, 98.8 and 79.4 dB at tt, ss_cold and ff_hot, the last short by 0.6 dB since the chopper moved (item 44); pending
   * - R5
     - At ss_cold the output still falls 0.11 mV a period at the end of the
       wake deck, so settling taken from the last two periods is early.
     - The wake measurement fails when the output moves more than 0.1 mV
       over its last five periods. Cpf is now Cfb's twin, which raised the
       input impedance from 75 to 140 MOhm at tt (wake bench).
     - ``wakeup``, ``wakeup_mm``, ``wakeup_pulse``; the 15 ms run of
       ``doc/failures.rst`` item 42
     - wakeup 1.0 ms at tt and ff_hot, the ss_cold run stopped at 2.3 ms; wakeup_mm and wakeup_pulse 0.98 ms in four of six samples, and samples 4 and 6 fail the drift check by 0.010 and 0.008 mV at the second wake-up, where in sample 4 the RRL still converges from the release step on its sense nodes (items 40 and 47); pending
   * - R6
     - Power-down current counted from VDD alone; the PFL's VCM clamps leak
       7.8 nA at ff_hot.
     - The supply bench sums VDD, VCM, PD and CLK. The PFL's output-side
       clamps are stacks of three ELTs.
     - ``i_pd`` at ff_hot
     - met, 9.6 nA at ff_hot from all four pins (VDD 6.2, VCM 1.5, PD 1.2, CLK 0.6)
   * - R7
     - The swapped Cfb and Cpf pull the outputs by about 76 mVpp at each
       chopper edge at +5 mV, unseen at zero input.
     - Printed as the stretch row ``glitch_range`` from the wake bench at
       +5 mV. Not yet reduced.
     - ``glitch_range`` (stretch)
     - printed, 82.2 and 72.0 mVpp at tt and ff_hot, the ss_cold run stopped; not reduced (``doc/failures.rst`` item 40)
   * - R8
     - Start-up 350 us at ss_cold; A0 72.2 dB at ss_cold, and 78.3 dB in a
       block run against 116.5 dB in the sign-off bench at ff_hot.
     - The held-phase gain at ff_hot is 79.5 dB from 300 Hz to 2 kHz and
       rises below 100 Hz to 123 dB, a doublet of the gain boosters, so
       the block run read the plateau and the bench the boosted DC gain.
       The cascode fix of R4 raised a0 at ss_cold. The start-up read the
       chopper edges' kicks on VCMI in HOLD, and VCMI is now decoupled
       with 5.9 pF (``doc/failures.rst`` item 43).
     - ``a0``, ``startup``
     - startup met, 58.6, 50.6 and 42.2 us at tt, ss_cold and ff_hot; a0 pending at ff_hot (79.4 dB), where the output chopper switches' gate current loads the outputs (item 44)
   * - R9
     - The stab bench repeats the wiring of riegel_analog and could drift
       from it.
     - ``tests/test_stab_wiring.py`` compares every instance, net and wire
       load of the bench with ``ip/riegel.spice``.
     - pytest
     - fixed
   * - R10
     - ``make test`` stopped with 'No module named pytest' on a fresh
       machine.
     - ``make test`` and ``make bench`` install ``requirements.txt`` first.
     - ``.ci/run`` with an empty HOME
     - fixed
