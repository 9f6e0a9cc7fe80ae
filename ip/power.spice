* ----------------------------------------------------------------------------
* power.spice : supply headers, power-down buffer and isolation
* ----------------------------------------------------------------------------
* Every gate here is on VDD and stays on in power-down. HOLD_SEQ, READY_SEQ
* and BIAS_OK come from cut supplies and may float, so each of them meets a
* stack that PD or PDB has already cut. Pull-downs that are off in power-down
* are three ELTs in series, because one minimum ELT leaks about 5 nA at the
* fast corner and 70 C while three leak about 0.6 nA.
.subckt power PD BIAS_OK HOLD_SEQ READY_SEQ VDDA VDDD RSTN HOLD READY VDD VSS

* ----------------------------------------------------------------------------
* Headers
* ----------------------------------------------------------------------------
* L = 0.5 um gives the least off current for a given on resistance. Shorter
* devices leak far more through DIBL and longer ones gain nothing.
XMPA   VDDA   PDH VDD VDD sg13_lv_pmos w=16u l=0.5u ad=5.44p as=5.44p pd=32.68u ps=32.68u  ; 20 uA at about 10 mV drop
XMPD   VDDD   PDH VDD VDD sg13_lv_pmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 5 uA at about 10 mV drop
CPDH   PDH    VSS 10f                                     ; wire-load estimate

* Decoupling. Without it each clock edge and the wake-up step pull the cut
* supplies through the header resistance, and the switched loads ring on a
* node of a few hundred femtofarad.
XCDA   VDDA   VSS   cap_cmim w=115.5u l=115.5u                ; 20 pF
XCDD   VDDD   VSS   cap_cmim w=81.65u l=81.65u                ; 10 pF, clock and sequencer

* ----------------------------------------------------------------------------
* PD buffer
* ----------------------------------------------------------------------------
XMP1   PDB    PD        VDD    VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; off in power-down, long L
* elt a=0.85 l=0.13 c=0 form=inner
XMN1 PDB PD VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP2   PDH    PDB       VDD    VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner  stack of three
XMN2 PDH PDB N2A VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XMN3 N2A PDB N2B VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XMN4 N2B PDB VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

* ----------------------------------------------------------------------------
* HOLD = HOLD_SEQ or PD
* ----------------------------------------------------------------------------
* The output stage draws from VDDA, so in power-down HOLD sinks with VDDA
* and the HOLD switches of the cut blocks draw no gate current. It rises with
* VDDA at wake, ahead of the first phase. HOLDX is left floating in
* power-down on purpose. A driven low level would
* need one more NMOS with its gate at VDD, which draws about 1 nA of gate
* current at the fast corner and 70 C.
XMP3   N3     PD        VDD    VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; gated inverter
XMP4   HOLDX  HOLD_SEQ  N3     VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN5 HOLDX HOLD_SEQ VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP5   HOLD   HOLDX     VDDA   VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; drives the HOLD net
XMP6   HOLD   PDB       VDDA   VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* elt a=0.85 l=0.13 c=0 form=inner  stack of three
XMN6 HOLD HOLDX N6A VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XMN7 N6A PDB N6B VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XMN8 N6B PDB VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

* ----------------------------------------------------------------------------
* READY = READY_SEQ and not PD
* ----------------------------------------------------------------------------
* READYX floats in power-down like HOLDX, and PDH alone holds READY low.
XMP7   N7     PD        VDD    VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; gated inverter
XMP8   READYX READY_SEQ N7     VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN9 READYX READY_SEQ VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP9   N9     PDH       VDD    VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; off in power-down, long L
XMP10  READY  READYX    N9     VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN10 READY READYX VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner  power-down clamp
XMN11 READY PDH VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

* ----------------------------------------------------------------------------
* RSTN = BIAS_OK and not PD
* ----------------------------------------------------------------------------
XMP11  N11    PD        VDD    VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; gated inverter
XMP12  BIASX  BIAS_OK   N11    VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN12 BIASX BIAS_OK VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP13  N13    PDH       VDD    VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; off in power-down, long L
XMP14  RSTN   BIASX     N13    VDD sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN13 RSTN BIASX VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner  power-down clamp
XMN14 RSTN PDH VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

.ends power
