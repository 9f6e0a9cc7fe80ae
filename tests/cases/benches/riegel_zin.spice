* ----------------------------------------------------------------------------
* riegel_zin.spice : test stand-in for the macro with a known input load
* ----------------------------------------------------------------------------
* A test of the wake bench's input current puts this subcircuit in place of
* the macro. From PD falling, 80 MOhm appear between INP and INN, so the
* electrode capacitors first carry the new current and hand it over to the
* electrode resistors with their 2.4 ms time constant. The input impedance
* is 80 MOhm at every instant. The output is 40 times the input.

.subckt riegel VDD VSS INP INN OUTP OUTN VCM CLK PD READY
* load, on as PD falls
BLOAD  INP  INN   I = V(INP, INN) / 80e6 * (1 - V(PD, VSS) / V(VDD, VSS))
CLOAD  INP  INN   10p

* output and READY
EOUTP  OUTP VCM   INP INN  20
EOUTN  OUTN VCM   INP INN  -20
BREADY READY VSS  V = V(VDD, VSS) - V(PD, VSS)
.ends riegel
