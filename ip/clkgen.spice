* ----------------------------------------------------------------------------
* clkgen.spice : non-overlapping two-phase clock with HOLD gating
* ----------------------------------------------------------------------------
.subckt clkgen CLK HOLD PH1 PH1B PH2 PH2B PG1 PG2 CKSEQ VDDA VSS

* ----------------------------------------------------------------------------
* Input buffer
* ----------------------------------------------------------------------------
XMP1   CLKB   CLK    VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; pin through 1 kOhm, 10 ns edges
* elt a=0.85 l=0.13 c=0 form=inner
XMN1 CLKB CLK VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP2   CLKD   CLKB   VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN2 CLKD CLKB VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP3   CKSEQ  CLKB   VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN3 CKSEQ CLKB VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
CCLKB  CLKB   VSS    5f   ; wire-load estimate
CCLKD  CLKD   VSS    5f   ; wire-load estimate
CCKSEQ CKSEQ  VSS    10f  ; wire-load estimate to seq

* ----------------------------------------------------------------------------
* Phase 1
* ----------------------------------------------------------------------------
* PH1 rises only once the delayed PH2 has fallen.
XMP4   M1     CLKB   VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP5   N1     D2     M1     VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN4 N1 CLKB VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XMN5 N1 D2 VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP6   PH1B   N1     VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 0.3 pF of switch gates
* elt a=0.85 l=0.13 c=0 form=inner
XMN6 PH1B N1 VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP7   PH1    PH1B   VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 0.3 pF and the RC
* elt a=0.85 l=0.13 c=0 form=inner
XMN7 PH1 PH1B VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

* ----------------------------------------------------------------------------
* Phase 2
* ----------------------------------------------------------------------------
XMP8   M2     CLKD   VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP9   N2     D1     M2     VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN8 N2 CLKD VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XMN9 N2 D1 VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP10  PH2B   N2     VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 0.3 pF of switch gates
* elt a=0.85 l=0.13 c=0 form=inner
XMN10 PH2B N2 VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP11  PH2    PH2B   VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; 0.3 pF and the RC
* elt a=0.85 l=0.13 c=0 form=inner
XMN11 PH2 PH2B VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

* ----------------------------------------------------------------------------
* Delay of PH1
* ----------------------------------------------------------------------------
* The RC sets the gap. The receiver has a weak PMOS to limit its crowbar
* current while the RC node ramps slowly through its threshold.
XR1A   PH1    R1A   VSS  rhigh    w=0.5u l=40u  ; 118 kOhm each, 470 kOhm in all
XR1B   R1A    R1B   VSS  rhigh    w=0.5u l=40u
XR1C   R1B    R1C   VSS  rhigh    w=0.5u l=40u
XR1D   R1C    S1    VSS  rhigh    w=0.5u l=40u
XC1    S1     VSS          cap_cmim w=10u  l=10u  ; 150 fF
XMP12  S1B    S1     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak receiver
* elt a=0.85 l=0.13 c=0 form=inner
XMN12 S1B S1 VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP13  D1     S1B    VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN13 D1 S1B VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

* ----------------------------------------------------------------------------
* Delay of PH2
* ----------------------------------------------------------------------------
XR2A   PH2    R2A   VSS  rhigh    w=0.5u l=40u  ; 118 kOhm each, 470 kOhm in all
XR2B   R2A    R2B   VSS  rhigh    w=0.5u l=40u
XR2C   R2B    R2C   VSS  rhigh    w=0.5u l=40u
XR2D   R2C    S2    VSS  rhigh    w=0.5u l=40u
XC2    S2     VSS          cap_cmim w=10u  l=10u  ; 150 fF
XMP14  S2B    S2     VDDA   VDDA sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u  ; weak receiver
* elt a=0.85 l=0.13 c=0 form=inner
XMN14 S2B S2 VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP15  D2     S2B    VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN15 D2 S2B VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

* ----------------------------------------------------------------------------
* HOLD gating
* ----------------------------------------------------------------------------
XMP16  HOLDB  HOLD   VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN16 HOLDB HOLD VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP17  G1     PH1    VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP18  G1     HOLDB  VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN17 G1 PH1 M3 VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XMN18 M3 HOLDB VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP19  PG1    G1     VDDA   VDDA sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 1 pF of switch gates
* elt a=0.85 l=0.13 c=0 form=inner
XMN19 PG1 G1 VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP20  G2     PH2    VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMP21  G2     HOLDB  VDDA   VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.85 l=0.13 c=0 form=inner
XMN20 G2 PH2 M4 VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
* elt a=0.85 l=0.13 c=0 form=inner
XMN21 M4 HOLDB VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP22  PG2    G2     VDDA   VDDA sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; 1 pF of switch gates
* elt a=0.85 l=0.13 c=0 form=inner
XMN22 PG2 G2 VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u

.ends clkgen

