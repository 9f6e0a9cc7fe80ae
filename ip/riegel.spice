* ----------------------------------------------------------------------------
* riegel.spice : ECG front-end top, wiring only
* ----------------------------------------------------------------------------
* The leaf blocks come from their own files (signoff supplies them to each
* bench). The sequencer runs through d_cosim, so a bench defines the model
* seq_vvp that ip/seq.spice refers to.

.subckt riegel VDD VSS INP INN OUTP OUTN VCM CLK PD READY
XANALOG VDD VSS INP INN OUTP OUTN VCM CLK PD READY CKSEQ RSTN HOLD_SEQ READY_SEQ VDDD riegel_analog
XSEQ    CKSEQ RSTN HOLD_SEQ READY_SEQ VDDD VSS                           seq
.ends riegel

* ----------------------------------------------------------------------------
* Analog part
* ----------------------------------------------------------------------------
* Every block but the sequencer. The held-phase benches (noise, stab) drive its
* sequencer ports with the logic's settled levels.

.subckt riegel_analog VDD VSS INP INN OUTP OUTN VCM CLK PD READY CKSEQ RSTN HOLD_SEQ READY_SEQ VDDD

* supply, with the clock on the digital header so its edges stay off VDDA
XPOWER  PD BIAS_OK HOLD_SEQ READY_SEQ VDDA VDDD RSTN HOLD READY VDD VSS  power
XCLK    CLK HOLD PH1 PH1B PH2 PH2B PG1 PG2 CKSEQ VDDD VSS                 clkgen
XBIAS   VCMI PSEUDO_GATE BIAS_OK IBOTA IBCM IBRRL VDDA VSS               bias

* signal path
XCHIN   INP INN AP AN PG1 PG2 HOLD VCM VSS                               chop_in
XCAP    AP AN GP GN FP FN VCMI PSEUDO_GATE HOLD VSS                      capnet
XOTA    GP GN OUTP OUTN VCTRL XP XN IBOTA PH1 PH1B PH2 PH2B HOLD VDDA VSS ota
XCHFB   OUTP OUTN FP FN PH1 PH2 VSS                                      chop_fb
XPFL    OUTP OUTN INP INN PG1 PG2 HOLD VCM VSS                           pfl

* loops
XCMFB   OUTP OUTN VCM VCTRL IBCM VDDA VSS                                cmfb
XRRL    OUTP OUTN XP XN PH1 PH1B PH2 PH2B HOLD IBRRL VDDA VSS            rrl

* wire loads between blocks, estimated
CWPG1   PG1   VSS  150f
CWPG2   PG2   VSS  150f
CWPH1   PH1   VSS  50f
CWPH2   PH2   VSS  50f
CWOUTP  OUTP  VSS  40f
CWOUTN  OUTN  VSS  40f
CWHOLD  HOLD  VSS  100f
CWVDDA  VDDA  VSS  200f

.ends riegel_analog
