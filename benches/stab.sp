riegel stab bench: held-phase loop gains by Tian probes
* ----------------------------------------------------------------------------
* stab.sp : differential, common-mode and ripple-loop margins
* ----------------------------------------------------------------------------
* The macro's blocks are wired as in riegel_analog, with zero-valued probes
* between the OTA outputs and the output nets and between the RRL outputs
* and the fold nodes. CLK is held high (phase 1), then low (phase 2), with
* HOLD low. Each loop takes a voltage and a current injection, driven in
* opposite senses on the two sides for a differential loop and in the same
* sense for the common-mode loop. The OTA's own gain is taken with the RRL
* output opened by RBRKP and RBRKN.
*
* Held, the RRL's sense high-pass (Cs into its pseudo-resistors) cancels the
* integrator below its corner, and where the corner lies above the loop's
* crossover the held loop gain stays below unity. Chopped, the sense sees
* the ripple at 10 kHz. The RRL file therefore also holds the sense transfer
* hs = (v(xrrl.sense_p) - v(xrrl.sense_n)) / (v(OUTP) - v(OUTN)) of the
* voltage-injection run, and riegel.post takes the margin of
* T(f) = t(f) |hs(10 kHz)| / hs(f), the held loop with the sense taken at
* the chopping frequency, with the phase of t unwrapped from 1 Hz and that
* of hs from 10 kHz (measure.sense_margin). ip/rrl.spice sizes the
* pseudo-resistors for a corner near 1 kHz. In the held operating point the
* corner moves with the sense nodes' bias (near 10 kHz at tt, with the sense
* nodes about 150 mV above REFERENCE), and the method cancels it wherever it
* lies.

VDD    VDD   0     {vdd}
VCMS   VCMS  0     {vcm}
RVCM   VCMS  VCM   1k
CVCM   VCM   0     10p
VSP    SP    0     {vcm}
VSN    SN    0     {vcm}
REP    SP    INP   51k
CEP    SP    INP   47n
REN    SN    INN   51k
CEN    SN    INN   47n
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
XOTA   GP GN OTP OTN VCTRL XP XN IBOTA PH1 PH1B PH2 PH2B HOLD VDDA 0  ota
XCHFB  OUTP OUTN FP FN PH1 PH2 0                                      chop_fb
XPFL   OUTP OUTN INP INN PG1 PG2 HOLD VCM 0                           pfl
XCMFB  OUTP OUTN VCM VCTRL IBCM VDDA 0                                cmfb
XRRL   OUTP OUTN RXP RXN PH1 PH1B PH2 PH2B HOLD IBRRL VDDA 0          rrl

* probes
VOP    OTP   OUTP  dc 0 ac 0
IOP    0     OTP   dc 0 ac 0
VON    OTN   OUTN  dc 0 ac 0
ION    0     OTN   dc 0 ac 0
VRP    RXP   RBP   dc 0 ac 0
IRP    0     RXP   dc 0 ac 0
VRN    RXN   RBN   dc 0 ac 0
IRN    0     RXN   dc 0 ac 0
RBRKP  RBP   XP    1m
RBRKN  RBN   XN    1m

* loads and wires, as in riegel_analog
CLP    OUTP  0     2p
CLN    OUTN  0     2p
CLR    READY 0     100f
CWPG1  PG1   0     150f
CWPG2  PG2   0     150f
CWPH1  PH1   0     50f
CWPH2  PH2   0     50f
CWOUTP OUTP  0     40f
CWOUTN OUTN  0     40f
CWHOLD HOLD  0     100f
CWVDDA VDDA  0     200f

.control
set wr_singlescale
set wr_vecnames

* phase 1, CLK held high
* dm loop
alter VOP ac = 1
alter VON ac = -1
ac dec 20 1 100meg
let vx = (v(OTP) - v(OTN)) / 2
let ix = (i(VOP) - i(VON)) / 2
alter VOP ac = 0
alter VON ac = 0
alter IOP ac = 1
alter ION ac = -1
ac dec 20 1 100meg
let vx = (v(OTP) - v(OTN)) / 2
let ix = (i(VOP) - i(VON)) / 2
alter IOP ac = 0
alter ION ac = 0
let t = -1 / (1 - 1 / (2 * (ac1.ix * ac2.vx - ac1.vx * ac2.ix) + ac1.vx + ac2.ix))
wrdata stab_dm_phase1.txt t

* cm loop
alter VOP ac = 1
alter VON ac = 1
ac dec 20 1 100meg
let vx = (v(OTP) + v(OTN)) / 2
let ix = (i(VOP) + i(VON)) / 2
alter VOP ac = 0
alter VON ac = 0
alter IOP ac = 1
alter ION ac = 1
ac dec 20 1 100meg
let vx = (v(OTP) + v(OTN)) / 2
let ix = (i(VOP) + i(VON)) / 2
alter IOP ac = 0
alter ION ac = 0
let t = -1 / (1 - 1 / (2 * (ac3.ix * ac4.vx - ac3.vx * ac4.ix) + ac3.vx + ac4.ix))
wrdata stab_cm_phase1.txt t

* rrl loop
alter VRP ac = 1
alter VRN ac = -1
ac dec 20 1 100meg
let vx = (v(RXP) - v(RXN)) / 2
let ix = (i(VRP) - i(VRN)) / 2
let hs = (v(xrrl.sense_p) - v(xrrl.sense_n)) / (v(OUTP) - v(OUTN))
alter VRP ac = 0
alter VRN ac = 0
alter IRP ac = 1
alter IRN ac = -1
ac dec 20 1 100meg
let vx = (v(RXP) - v(RXN)) / 2
let ix = (i(VRP) - i(VRN)) / 2
alter IRP ac = 0
alter IRN ac = 0
let t = -1 / (1 - 1 / (2 * (ac5.ix * ac6.vx - ac5.vx * ac6.ix) + ac5.vx + ac6.ix))
let hs = ac5.hs
wrdata stab_rrl_phase1.txt t hs

* OTA gain with the RRL output opened
alter RBRKP = 1e15
alter RBRKN = 1e15
alter VOP ac = 1
alter VON ac = -1
ac dec 20 1 100meg
let a = (v(OTP) - v(OTN)) / (v(GP) - v(GN))
alter VOP ac = 0
alter VON ac = 0
wrdata stab_a0_phase1.txt a
alter RBRKP = 1m
alter RBRKN = 1m

* phase 2, CLK held low
alter VCLK dc = 0
* dm loop
alter VOP ac = 1
alter VON ac = -1
ac dec 20 1 100meg
let vx = (v(OTP) - v(OTN)) / 2
let ix = (i(VOP) - i(VON)) / 2
alter VOP ac = 0
alter VON ac = 0
alter IOP ac = 1
alter ION ac = -1
ac dec 20 1 100meg
let vx = (v(OTP) - v(OTN)) / 2
let ix = (i(VOP) - i(VON)) / 2
alter IOP ac = 0
alter ION ac = 0
let t = -1 / (1 - 1 / (2 * (ac8.ix * ac9.vx - ac8.vx * ac9.ix) + ac8.vx + ac9.ix))
wrdata stab_dm_phase2.txt t

* cm loop
alter VOP ac = 1
alter VON ac = 1
ac dec 20 1 100meg
let vx = (v(OTP) + v(OTN)) / 2
let ix = (i(VOP) + i(VON)) / 2
alter VOP ac = 0
alter VON ac = 0
alter IOP ac = 1
alter ION ac = 1
ac dec 20 1 100meg
let vx = (v(OTP) + v(OTN)) / 2
let ix = (i(VOP) + i(VON)) / 2
alter IOP ac = 0
alter ION ac = 0
let t = -1 / (1 - 1 / (2 * (ac10.ix * ac11.vx - ac10.vx * ac11.ix) + ac10.vx + ac11.ix))
wrdata stab_cm_phase2.txt t

* rrl loop
alter VRP ac = 1
alter VRN ac = -1
ac dec 20 1 100meg
let vx = (v(RXP) - v(RXN)) / 2
let ix = (i(VRP) - i(VRN)) / 2
let hs = (v(xrrl.sense_p) - v(xrrl.sense_n)) / (v(OUTP) - v(OUTN))
alter VRP ac = 0
alter VRN ac = 0
alter IRP ac = 1
alter IRN ac = -1
ac dec 20 1 100meg
let vx = (v(RXP) - v(RXN)) / 2
let ix = (i(VRP) - i(VRN)) / 2
alter IRP ac = 0
alter IRN ac = 0
let t = -1 / (1 - 1 / (2 * (ac12.ix * ac13.vx - ac12.vx * ac13.ix) + ac12.vx + ac13.ix))
let hs = ac12.hs
wrdata stab_rrl_phase2.txt t hs

* OTA gain with the RRL output opened
alter RBRKP = 1e15
alter RBRKN = 1e15
alter VOP ac = 1
alter VON ac = -1
ac dec 20 1 100meg
let a = (v(OTP) - v(OTN)) / (v(GP) - v(GN))
alter VOP ac = 0
alter VON ac = 0
wrdata stab_a0_phase2.txt a
alter RBRKP = 1m
alter RBRKN = 1m

.endc
.end
