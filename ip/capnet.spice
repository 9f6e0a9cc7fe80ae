* ----------------------------------------------------------------------------
* capnet.spice : input and feedback capacitors, input bias
* ----------------------------------------------------------------------------
* Cin/Cfb = 41.4 sets 32 dB. At each chopper edge the swapped Cfb and Cpf
* share charge between the outputs, and the loop recovers with its 3 us time
* constant, which takes about 4 % off the period-averaged gain at tt. Top plates face the OTA inputs, because the bottom
* plate carries the larger parasitic and AP, FP are driven nodes.
* The pseudo-resistors are PMOS in weak inversion whose gate PSEUDO_GATE
* comes from a replica in bias. It sits one replica Vsg below VCMI, so the
* resistance follows the reference current and not VCMI or the threshold.
* They carry the input pair's gate current with GP, GN within 13 mV of VCMI,
* and their current noise at 10 kHz adds to the input noise.

.subckt capnet AP AN GP GN FP FN VCMI PSEUDO_GATE HOLD VSS

* input capacitors, 10 pF
XCINP  GP  AP  cap_cmim w=81.65u l=81.65u
XCINN  GN  AN  cap_cmim w=81.65u l=81.65u

* feedback capacitors, 242 fF
XCFBP  GP  FP  cap_cmim w=12.65u l=12.65u
XCFBN  GN  FN  cap_cmim w=12.65u l=12.65u

* pseudo-resistors, 350 MOhm at tt and 280 MOhm at ff_hot; W/L of 1/72
* against the replica's 80 sets the ratio, 1 um width keeps the tracking
XMRP  GP  PSEUDO_GATE  VCMI  VCMI  sg13_lv_pmos w=1u l=72u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRN  GN  PSEUDO_GATE  VCMI  VCMI  sg13_lv_pmos w=1u l=72u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* hold reset
* elt a=2 l=0.13 c=0 form=ps  GP to VCMI
XM1 GP HOLD VCMI VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps  GN to VCMI
XM2 GN HOLD VCMI VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.3 c=0 form=ps  FP to FN, outputs near VCM
XM3 FP HOLD FN VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u

* bottom plates and wires, estimated
CBAP  AP  VSS  70f
CBAN  AN  VSS  70f
CBFP  FP  VSS  5f
CBFN  FN  VSS  5f
CWGP  GP  VSS  20f
CWGN  GN  VSS  20f

.ends capnet
