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
     - ``gp_shift`` (noise bench operating point, since this landing the
       chop bench's period averages)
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
     - every transient run now gives its figure, a stopped run being rerun with a smaller step limit (D4, item 52); the cause of the stops is not found (item 8)
   * - R2
     - Gate-at-VSS pseudo-resistors spread from 4.6 MOhm to 0.44 GOhm, so
       noise_10k is 198 to 351 nV/rtHz and gp_shift 125 mV.
     - The pseudo-resistors take their gate from a replica of VCMI at a small set current (bias port PSEUDO_GATE), 352 MOhm at tt. The input pair is 160 um2 in 1 um fingers, and the VCMI replica uses the pair's fingers (``doc/failures.rst`` items 30 to 33).
     - ``noise_10k``, ``gp_shift``; noise bench group table, with the OTA's devices grouped by their nets so that the extracted OTA is grouped too
     - noise_10k met, 56.4, 55.9 and 64.2 nV/rtHz from transient operating points, input pair 52 to 54 % of the noise power; gp_shift 0.21 to 3.60 mV from the chopped run, a lower bound of the settled shift (D5), pending as gp_shift_settling
   * - R3
     - RRL integrator with a DC gain of about 2, so offset reaches 278 uV
       and ripple 529 mVpp, and pm_rrl has no crossing.
     - A cascoded gm-C integrator with a 40 um2 PMOS pair, chopped pair and sinks, 53 dB of DC gain at tt (``doc/failures.rst`` items 12 and 34 to 38). rrl_overshoot is taken from the mismatch wake runs.
     - ``offset``, ``ripple``, ``pm_rrl``, ``rrl_overshoot``
     - offset 0.53 to 8.99 uV and ripple 11.8 to 17.8 mVpp in all 18 runs, within the limits, the offset averaged over a window in which it still drifts by up to 4 uV (pending as chop_window_settling); the offset came from the OTA's boosters, and the NMOS chopper now sits at the cascode drains (items 41 and 44); pm_rrl met, 86.8 to 89.5 deg with the sense transfer taken at 10 kHz (D6)
   * - R4
     - At ss_cold the NMOS cascode has about 50 mV at the low output, so the
       gain at +5 mV is 2.5 % low.
     - PMOS gain boosters on a replica that holds the cascode sources at a
       PTAT reference near 0.2 V (``doc/failures.rst`` items 27 and 28).
       The cascode has 292 mV at ss_cold at zero input.
     - new row ``gain_range`` (+5 to +4 mV, wake bench), ``a0``
     - gain_range 32.16, 32.12 and 32.10 dB, met; a0 93.3, 98.8 and 79.4 dB at tt, ss_cold and ff_hot, the last short by 0.6 dB since the chopper moved (item 44); pending
   * - R5
     - At ss_cold the output still falls 0.11 mV a period at the end of the
       wake deck, so settling taken from the last two periods is early.
     - The wake measurement fails when the output moves more than 0.1 mV
       over its last five periods. Cpf is now Cfb's twin, which raised the
       input impedance from 75 to 140 MOhm at tt (wake bench, on the
       resistor current alone, see D2).
     - ``wakeup``, ``wakeup_mm``, ``wakeup_pulse``; the 15 ms run of
       ``doc/failures.rst`` item 42
     - wakeup 1.0, 0.95 and 1.0 ms, met; wakeup_mm and wakeup_pulse 0.98 ms in four of six samples, and samples 4 and 6 fail the drift check by 0.010 and 0.008 mV at the second wake-up, where in sample 4 the RRL still converges from the release step on its sense nodes (items 40 and 47); pending
   * - R6
     - Power-down current counted from VDD alone; the PFL's VCM clamps leak
       7.8 nA at ff_hot.
     - The supply bench sums the current of every pin (D3). The PFL's
       output-side clamps are stacks of three ELTs.
     - ``i_pd`` at ff_hot
     - met, 10.45 nA at ff_hot from every pin (VDD 6.2, VCM 1.5, PD 1.2, CLK 0.6, INP and INN 0.44 each)
   * - R7
     - The swapped Cfb and Cpf pull the outputs by about 76 mVpp at each
       chopper edge at +5 mV, unseen at zero input.
     - Printed as the stretch row ``glitch_range`` from the wake bench at
       +5 mV. Not yet reduced.
     - ``glitch_range`` (stretch)
     - printed, 114.9, 120.7 and 107.6 mVpp on the fold of D1; not reduced (``doc/failures.rst`` item 40)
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

4. Review of the drawn core
---------------------------

The landing that drew the OTA, the CMFB and both choppers was reviewed from
a sign-off run on a clean clone, with a few runs of the review's own. Its
findings D1 to D8 concern the measurements and the runs, D9 to D15 the
circuit and the layout, and D16 the documents. The table below holds each
finding taken up so far with its fix, the test or run that covers it and
its status. Figures in the status column come from the sign-off run of
this landing (the ``.ci/run`` named in the README), unless they name
another run.

.. list-table::
   :header-rows: 1
   :widths: 5 27 30 20 18

   * - No.
     - Finding
     - Fix
     - Test or run
     - Status
   * - D1
     - Ripple read at half its size: the fold on 200 points a period
       stepped over the spike of about 1 us after each chopper edge.
     - ``measure.fold`` folds on every phase at which the simulator wrote
       a time point (``doc/failures.rst`` item 53). glitch_range takes the
       same fold.
     - ``test_folded_pp_keeps_a_1us_spike`` (15 mVpp, the old fold read
       11.67), ``test_folded_pp_on_simulator_steps``; ``ripple``,
       ``glitch_range``
     - fixed: ripple 13.6 to 15.6, 15.5 to 17.8 and 11.8 to 13.6 mVpp at tt, ss_cold and ff_hot, met in all 18 runs; glitch_range 114.9, 120.7 and 107.6 mVpp, stretch, not reduced (R7)
   * - D2
     - Input impedance read 2.3 times high from the electrode resistors'
       current alone.
     - Each pin is fed through a 0 V source in ``benches/common.sp``, and
       the wake benches take the whole pin current (item 39).
     - ``test_wake_input_impedance_of_known_load`` (80 MOhm stand-in, the
       old measure read 137.2); ``zin``
     - fixed: zin 85.1, 91.6 and 74.6 MOhm at tt, ss_cold and ff_hot, met; the older figures of item 39 were not rerun
   * - D3
     - Power-down current left out the INP and INN pins.
     - The supply bench sums the mean current of every pin, in the active
       figure too.
     - ``test_supply_sums_every_pin`` (12.45 nA stand-in, 3.45 without the
       inputs); ``i_pd``, ``i_active``
     - fixed: i_pd 10.45 nA at ff_hot, of which INP and INN 0.44 nA each; i_active 13.18 uA at tt; both met
   * - D4
     - Transient runs that stop give no figure (ss_cold chop samples 2 and
       3, wake).
     - The transient benches are command benches of
       ``riegel/transient.py``, which runs each deck with a 50 ns step
       limit and reruns a stopped run from the start with 25 and then
       10 ns, saying so on stderr (item 52). A second ``tran`` in the deck itself is voided by
       signoff. The cause of the stops is not found (item 8).
     - ``tests/test_transient.py``; every transient row of ``signoff run``
     - fixed for the figures: every transient run gives its figure at every corner and sample; chop at ss_cold samples 2 and 5 stop with 50 ns and finish with 25 ns; the cause of the stops stays open (item 8)
   * - D5
     - gp_shift read from held operating points that never settle.
     - Taken from the chop bench's period averages of GP, GN and VCMI over
       its window, at every corner and sample (item 45).
     - ``tests/test_post.py`` chop cases with known shifts; ``gp_shift``
     - open: 0.21 to 3.60 mV over every corner and sample, which signoff passes, but a lower bound of the settled shift, since GP and GN still rise in the window (4.9 mV over 4.2 to 5.0 ms in a 5 ms scratch run at tt, where the window reads 1.3 mV); the settled shift is not shown within 20 mV at ff_hot samples 3 and 4; pending as gp_shift_settling
   * - D6
     - pm_rrl measured on the held loop, where the sense corner cancels the
       integrator.
     - The held loop with the sense transfer taken at 10 kHz,
       T(f) = T_held(f) |H_s(10 kHz)| / H_s(f), stated in the stab deck
       (item 46).
     - ``tests/test_measure.py`` loop behind an 850 Hz high-pass;
       ``pm_rrl``
     - met: 89.3, 86.8 and 89.5 deg at tt, ss_cold and ff_hot; the held sense corner lies near 10 kHz at tt, where the held operating point puts the sense nodes 149 mV above REFERENCE
   * - D7
     - The planted chop_in slip reaches no run, because chop_in is
       simulated as drawn.
     - A second slip on a block simulated as a schematic:
       ``tests/faults/bias_decap_pins.patch`` writes the VCMI decoupling
       device with drain and gate swapped, so its 5.9 pF leave VCMI.
     - ``[[fault]]`` on ``spec:startup``; the chop_in slip stays a listed
       miss
     - caught by the sign-off run's fault check (startup 350 us at every corner in a patched copy, against 42 to 59 us); the chop_in slip stays a listed miss
   * - D8
     - CPU time of ``.ci/run`` over 160 minutes.
     - The 50 ns step limit only on reruns was tried (D4), but 24 of 36
       first runs stopped without it, mostly at the 0.7 ms edge, so the
       first run keeps the limit (item 52).
     - ``.ci/run`` with ``time``; README section 2 lists each bench's run
       time
     - open: 269 CPU minutes (user) and 42 min 40 s on eight cores in the final CI of this landing, about 135 minutes on two cores; ci_cpu_time pending
   * - D16
     - Datasheet allowed output loads below 2 pF, where pm_cm fails, and
       called the sequencer's standard-cell NMOS ELTs.
     - Output load stated as 2 pF. ELT sentence limited to the analog
       blocks and the sequencer's output drivers.
     - documents only
     - fixed
