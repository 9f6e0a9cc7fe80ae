.. ---------------------------------------------------------------------------
.. crossings.rst : shortest benches at the corner crossings
.. ---------------------------------------------------------------------------

Corner crossings
================

1. Crossings
------------

The specification's ranges let process, supply, temperature and the passives
cross in ways that the three sign-off corners do not. ``crossings/crossings.toml``
adds the five crossings below to the sign-off configuration, and
``make crossings`` runs the shortest bench of each block at each of them,
outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_hot
     - ss
     - 1.08
     - 70
     - wcs
   * - ff_cold
     - ff
     - 1.32
     - 0
     - bcs
   * - ff_hot_low
     - ff
     - 1.08
     - 70
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08
     - 0
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32
     - 70
     - wcs

2. Results
----------

The ron bench ran at the crossings with the input chopper as drawn and
extracted (``make crossing-ron``, previous landing). Its figures are given
below against the 4.5 kOhm of the project row ``ron_in``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - ron_in (kOhm)
   * - ss_hot
     - 0.716
   * - ff_cold
     - 0.133
   * - ff_hot_low
     - 0.338
   * - ss_cold_bcs
     - 0.920
   * - ff_hot_wcs
     - 0.141

The noise, stab and start benches ran at the crossings with the circuit of
this landing (``make crossing-noise crossing-stab crossing-start``), with
the drawn cells extracted. The table below gives their figures against the
rows' limits: noise_10k 80 nV/rtHz, gp_shift 20 mV, pm_dm 60 deg, pm_cm 45
deg, pm_rrl 45 deg, a0 80 dB and startup 250 us. "none" marks a held RRL
loop that gave no unity crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - noise_10k (nV/rtHz)
     - gp_shift (mV)
     - pm_dm (deg)
     - pm_cm (deg)
     - pm_rrl (deg)
     - a0 (dB)
     - startup (us)
   * - ss_hot
     - 62.5
     - 39.7
     - 89.9
     - 65.4
     - none
     - 94.5
     - 61.4
   * - ff_cold
     - 56.2
     - 262.4
     - 90.5
     - 60.6
     - none
     - 83.7
     - 50.1
   * - ff_hot_low
     - 63.9
     - 90.4
     - 90.0
     - 60.8
     - none
     - 86.3
     - 41.6
   * - ss_cold_bcs
     - 53.6
     - 41.1
     - 89.3
     - 61.0
     - 108.4
     - 97.6
     - 41.3
   * - ff_hot_wcs
     - 62.0
     - 148.3
     - 91.4
     - 65.7
     - none
     - 78.3
     - 64.4

noise_10k, pm_dm, pm_cm and startup are met at every crossing. a0 misses
at ff_hot_wcs, as it does at ff_hot (``doc/failures.rst`` item 44). The
noise and stab benches find their operating points only through ngspice's
transient fallback at the crossings too, so gp_shift reads unsettled
levels and the held RRL loop gives a crossing only at ss_cold_bcs, as it
gives one only at ss_cold among the sign-off corners (items 33, 37 and 45). These misses stand in
``signoff/pending`` under ``crossings``.
