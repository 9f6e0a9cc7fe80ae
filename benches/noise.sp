riegel noise bench: held-phase .noise estimate of the macro
* ----------------------------------------------------------------------------
* noise.sp : input noise with the chopper held in each phase
* ----------------------------------------------------------------------------
* ngspice has no periodic noise analysis, so the noise of the chopped
* amplifier is estimated from .noise with CLK held high (phase 1), then low
* (phase 2). The sequencer's outputs are held at their settled levels (HOLD
* low, READY high), so the amplifier runs closed loop. The electrode
* resistors are noiseless, because their noise is the electrode's own.
* A second .noise at 10 kHz alone writes every device's contribution for the
* group table that riegel.post prints. ngspice's log notes each operating
* point that only its transient fallback found, and riegel.post counts them.
.include $ROOT/ip/riegel.spice

VDD    VDD   0     {vdd}
VCMS   VCMS  0     {vcm}
RVCM   VCMS  VCM   1k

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

XDUT   VDD 0 INP INN OUTP OUTN VCM CLK PD READY CKSEQ RSTN HOLD_SEQ READY_SEQ VDDD  riegel_analog
CLP    OUTP  0     2p
CLN    OUTN  0     2p
CLR    READY 0     100f
CLC    CKSEQ 0     20f

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* phase 1, CLK held high
op
noise v(OUTP,OUTN) VDIFF dec 20 0.1 200k
setplot noise1
let inoise = inoise_spectrum
wrdata noise_phase1.txt inoise
noise v(OUTP,OUTN) VDIFF lin 1 10k 10k 1
write noise_groups_phase1.raw

* phase 2, CLK held low
alter VCLK dc = 0
op
noise v(OUTP,OUTN) VDIFF dec 20 0.1 200k
setplot noise4
let inoise = inoise_spectrum
wrdata noise_phase2.txt inoise
noise v(OUTP,OUTN) VDIFF lin 1 10k 10k 1
write noise_groups_phase2.raw

.endc
.end
