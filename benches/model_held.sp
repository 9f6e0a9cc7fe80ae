riegel model bench: held-phase .noise and .ac of the macro
* ----------------------------------------------------------------------------
* model_held.sp : noise, closed loop, OTA and output transfers, held phase
* ----------------------------------------------------------------------------
* Deck of the model bench. riegel/model.py writes it out with the corner's
* header and cells in front. The blocks are wired as in riegel_analog, CLK
* held high (phase 1) with HOLD low and READY high, through the electrode
* model with noiseless resistors. Every analysis finds its own operating
* point, through ngspice's transient fallback (toolchain notes, held phase).
* The .noise runs with the RRL closed, as benches/noise.sp. The .ac runs
* with the RRL output opened by RBRKP and RBRKN, as the OTA gain of
* benches/stab.sp, because with the RRL closed the held operating point
* leaves the OTA at about 54 dB instead of its 93 dB (failures item 45).

VDD    VDD   0     {vdd}
VCMS   VCMS  0     {vcm}
RVCM   VCMS  VCM   1k
CVCM   VCM   0     10p

* differential source and electrode model
VSN    SN    0     {vcm}
VDIFF  SP    SN    dc 0 ac 1
REP    SP    INP   51k noisy=0
CEP    SP    INP   47n
REN    SN    INN   51k noisy=0
CEN    SN    INN   47n

* clock held, logic settled, power-down low
VCLK   CLKS  0     {vdd}
RCLK   CLKS  CLK   1k
VPD    PDS   0     0
RPD    PDS   PD    1k
VHOLD  HOLDS 0     0
RHOLD  HOLDS HOLD_SEQ  10k
VRDY   RDYS  0     {vdd}
RRDY   RDYS  READY_SEQ 10k

* blocks
XPOWER PD BIAS_OK HOLD_SEQ READY_SEQ VDDA VDDD RSTN HOLD READY VDD 0  power
XCLK   CLK HOLD PH1 PH1B PH2 PH2B PG1 PG2 CKSEQ VDDD 0                 clkgen
XBIAS  VCMI PSEUDO_GATE BIAS_OK IBOTA IBCM IBRRL VDDA 0               bias
XCHIN  INP INN AP AN PG1 PG2 HOLD VCM 0                               chop_in
XCAP   AP AN GP GN FP FN VCMI PSEUDO_GATE HOLD 0                      capnet
XOTA   GP GN OUTP OUTN VCTRL XP XN IBOTA PH1 PH1B PH2 PH2B HOLD VDDA 0 ota
XCHFB  OUTP OUTN FP FN PH1 PH2 0                                      chop_fb
XPFL   OUTP OUTN INP INN PG1 PG2 HOLD VCM 0                           pfl
XCMFB  OUTP OUTN VCM VCTRL IBCM VDDA 0                                cmfb
XRRL   OUTP OUTN RXP RXN PH1 PH1B PH2 PH2B HOLD IBRRL VDDA 0          rrl
RBRKP  RXP   XP    1m
RBRKN  RXN   XN    1m

* loads and wires, as in riegel_analog
CLP    OUTP  0     2p
CLN    OUTN  0     2p
CLR    READY 0     100f
CLC    CKSEQ 0     20f
CWPG1  PG1   0     150f
CWPG2  PG2   0     150f
CWPH1  PH1   0     50f
CWPH2  PH2   0     50f
CWOUTP OUTP  0     40f
CWOUTN OUTN  0     40f
CWHOLD HOLD  0     100f
CWVDDA VDDA  0     200f

* differential test current into OUTP and out of OUTN
IOUT   OUTN  OUTP  dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii
set numdgt = 12

* noise first, so that its spectrum is the plot noise1
noise v(OUTP,OUTN) VDIFF dec 20 10 200k
setplot noise1
let inoise = inoise_spectrum
wrdata held_noise.txt inoise

* RRL output opened
alter RBRKP = 1e15
alter RBRKN = 1e15
op
let i_active = -i(VDD)
let v_cmi    = v(VCMI)
let gp_shift = v(GP) - v(VCMI)
print i_active
print v_cmi
print gp_shift

* closed loop from the electrode source
ac dec 10 0.1 1meg
let vout = v(OUTP) - v(OUTN)
let vg   = v(GP) - v(GN)
let va   = v(AP) - v(AN)
let vf   = v(FP) - v(FN)
wrdata held_ac.txt vout vg va vf

* output impedance, 1 A differential
alter VDIFF ac = 0
alter IOUT ac = 1
ac dec 10 1k 100meg
let vout = v(OUTP) - v(OUTN)
wrdata held_zout.txt vout
.endc
.end
