riegel model bench: capacitances of capnet, chop_in and pfl
* ----------------------------------------------------------------------------
* model_capnet.sp : capacitors of the signal path at 10 kHz
* ----------------------------------------------------------------------------
* Deck of the model bench. riegel/model.py writes it out with the corner's
* header and cells in front. Every port is held by a source at its operating
* level, the input chopper is open, and the PFL sits in phase 1 on its own
* phase nets. Each .ac drives one node and reads the currents of the others.

* levels; VCMI is about 0.3 V, near enough for the junctions
.param vcmi = 0.3
VAP    AP     0  dc {vcm}     ac 0
VAN    AN     0  dc {vcm}     ac 0
VGP    GP     0  dc {vcmi}    ac 0
VGN    GN     0  dc {vcmi}    ac 0
VFP    FP     0  dc {vcm}     ac 0
VFN    FN     0  dc {vcm}     ac 0
VINP   INP    0  dc {vcm}     ac 0
VINN   INN    0  dc {vcm}     ac 0
VOUTP  OUTP   0  dc {vcm}     ac 0
VOUTN  OUTN   0  dc {vcm}     ac 0
VCMI   VCMI   0  dc {vcmi}
VGATE  GATE   0  dc {vcmi}
VCOM   VCM    0  dc {vcm}
VHOLD  HOLD   0  dc 0
VCPG   CPG    0  dc 0
VFPG1  FPG1   0  dc {vdd}
VFPG2  FPG2   0  dc 0

XCAP   AP AN GP GN FP FN VCMI GATE HOLD 0        capnet
XCHIN  INP INN AP AN CPG CPG HOLD VCM 0          chop_in
XPFL   OUTP OUTN INP INN FPG1 FPG2 HOLD VCM 0    pfl

.control
set numdgt = 12
let w = 2 * pi * 10k

* AP: its own capacitance and Cin to GP
alter VAP ac = 1
ac lin 1 10k 10k
let c_ap  = -imag(i(VAP)) / w
let c_in  = imag(i(VGP)) / w
print c_ap
print c_in
alter VAP ac = 0

* FP: Cfb to GP
alter VFP ac = 1
ac lin 1 10k 10k
let c_fb  = imag(i(VGP)) / w
print c_fb
alter VFP ac = 0

* GP: its own capacitance
alter VGP ac = 1
ac lin 1 10k 10k
let c_gp  = -imag(i(VGP)) / w
print c_gp
alter VGP ac = 0

* INP: its own capacitance and Cpf to OUTP
alter VINP ac = 1
ac lin 1 10k 10k
let c_inp = -imag(i(VINP)) / w
let c_pf  = imag(i(VOUTP)) / w
print c_inp
print c_pf
alter VINP ac = 0
.endc
.end
