* ----------------------------------------------------------------------------
* riegel_pins.spice : test stand-in for the macro with known pin currents
* ----------------------------------------------------------------------------
* A test of the supply bench puts this subcircuit in place of the macro. Each
* input pin draws through its own resistor to VSS, and READY follows PD
* inverted.

.subckt riegel VDD VSS INP INN OUTP OUTN VCM CLK PD READY
* pin loads
RVDD   VDD  VSS   1G
RVCM   VCM  VSS   1G
RPD    PD   VSS   1G
RCLK   CLK  VSS   1G
RINP   INP  VSS   100Meg
RINN   INN  VSS   100Meg

* outputs and READY
ROUTP  OUTP VSS   1G
ROUTN  OUTN VSS   1G
BREADY READY VSS  V = V(VDD, VSS) - V(PD, VSS)
.ends riegel
