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

Only the ron bench has been run at the crossings so far (``make crossing-ron``,
with the input chopper as drawn and extracted). Its figures are given below
against the 4.5 kOhm of the project row ``ron_in``. The noise, stab and start
benches are not run at the crossings yet, which ``signoff/pending`` lists.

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
