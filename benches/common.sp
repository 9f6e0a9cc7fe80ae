* ----------------------------------------------------------------------------
* common.sp : macro, electrode model, clock and loads
* ----------------------------------------------------------------------------
* A bench defines the supply VDD, the electrode-side sources SP and SN, the
* power-down drive PDS, the top netlist and the sequencer's d_cosim model
* seq_vvp, then includes this file.

* common-mode reference, 1 kOhm and 10 pF of decoupling
VCMS  VCMS 0    {vcm}
RVCM  VCMS VCM  1k
CVCM  VCM  0    10p

* electrode model, 51 kOhm in parallel with 47 nF on each input
REP   SP   ELP  51k
CEP   SP   ELP  47n
REN   SN   ELN  51k
CEN   SN   ELN  47n

* Each input pin is fed through a 0 V source, so that i(VINP) and i(VINN)
* read the whole current into the pin, the capacitor's share included.
VINP  ELP  INP  0
VINN  ELN  INN  0

* chopper clock, 10 kHz, 10 ns edges through 1 kOhm
VCLK  CLKS 0    PULSE(0 {vdd} 0 10n 10n 49.99u 100u)
RCLK  CLKS CLK  1k
RPD   PDS  PD   1k

* macro and its loads, 2 pF on each output
XDUT  VDD 0 INP INN OUTP OUTN VCM CLK PD READY  riegel
CLP   OUTP 0    2p
CLN   OUTN 0    2p
CLR   READY 0   100f
