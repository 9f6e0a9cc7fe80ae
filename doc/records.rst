.. ---------------------------------------------------------------------------
.. records.rst : long records of the real-number model
.. ---------------------------------------------------------------------------

Model records
=============

1. Design
---------
Records too long for a transistor run use the real-number model
``model/riegel.sv`` with the parameters that the model bench fits at the
typical corner (``doc/model.rst``). Each record runs ``model/model_tb.sv``
in Icarus through the electrode model, 51 kOhm parallel 47 nF a side, and
writes one line a chopper period. ``python3 -m riegel.records`` computes
the figures, and ``make records`` (``mk/records.mk``) runs the three records
below into ``build/records``. They run outside CI. The figures in section 2
come from one run of each target with the model of this landing, made
before the change to its sequencer's reset at time zero, which does not
touch the signal path.

.. list-table::
   :header-rows: 1

   * - Target
     - Record
     - Model step
   * - ``make record-sine``
     - 10 Hz sine at 1 mV and at 5 mV, THD from harmonics 2 to 5 of the
       period-averaged output over whole sine periods
     - 0.5 us
   * - ``make record-long``
     - 60 s at zero input with the model's seeded noise, its spectrum in
       4 s segments and the noise integrated from 0.5 to 250 Hz
     - 5 us
   * - ``make record-ecg``
     - synthetic ECG of 1 mV R-waves on a 4 mV electrode offset
       (``tests/cases/ecg.txt``, made by ``tests/cases/ecg.py``)
     - 2 us

2. Results
----------
The records gave the figures below. The 60 s record took 27.8 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Record
     - Figure
     - Value
   * - 10 Hz sine, 1 mV and 5 mV
     - gain
     - 32.150 dB at both amplitudes
   * - 10 Hz sine, 1 mV and 5 mV
     - THD
     - about 1e-7 %, the numerical floor
   * - 60 s record
     - integrated input noise, 0.5 to 250 Hz
     - 0.921 uVrms
   * - 60 s record
     - input noise density at 10 Hz
     - 54.8 nV/rtHz
   * - held .noise of the model bench, folded
     - integrated input noise, 0.5 to 250 Hz, estimate
     - 0.851 uVrms from the fitted density, 0.843 uVrms from the transistors'
       held curve
   * - synthetic ECG
     - R-wave at the output for 0.994 mV at the input
     - 40.12 mV, peak output 201 mV

The THD is zero within numerical error, because the model's only
nonlinearities are the OTA's slew limit and the swing limits, which a 5 mV
input does not reach. The distortion of the transistors is therefore not
recorded here, and a transistor run of the sine is not made. The 60 s
record reads 8 % above the .noise estimate. Its 5 us step lowers the
model's gain to 31.895 dB, and the record refers its noise to that gain.
The noise of the clocked transistors is an estimate from .noise in any
case, because ngspice's devices are silent in a transient.
