* ----------------------------------------------------------------------------
* cmfb.spice : continuous-time common-mode feedback for the OTA
* ----------------------------------------------------------------------------
* Two degenerated PMOS pairs compare OUTP and OUTN with VCM. The sum of the
* output-side currents is mirrored out of the VCTRL diode, which is a quarter
* of an OTA top source, so the top sources carry 1 uA with the outputs at VCM.

.subckt cmfb OUTP OUTN VCM VCTRL IBCM VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IBCM diode, 0.5 uA sunk by bias
XMPD    IBCM       IBCM    VDDA       VDDA    sg13_lv_pmos w=2u l=4u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Tails of 0.3 uA each. The 20% above a quarter of the top current matches
* the OTA's own ratio errors, which ask 18% more of the top sources at every
* corner, and keeps the output common mode within 10 mV of VCM.
XMPTA   TAIL_A     IBCM    VDDA       VDDA    sg13_lv_pmos w=1.2u l=4u ad=0.408p as=0.408p pd=3.08u ps=3.08u
XMPTB   TAIL_B     IBCM    VDDA       VDDA    sg13_lv_pmos w=1.2u l=4u ad=0.408p as=0.408p pd=3.08u ps=3.08u

* ----------------------------------------------------------------------------
* Difference pairs
* ----------------------------------------------------------------------------
* 150 kOhm a side keeps the pairs linear over 75 mV a side
XRA1    TAIL_A     SOURCE_A1  VSS             rhigh w=0.5u l=51u
XRA2    TAIL_A     SOURCE_A2  VSS             rhigh w=0.5u l=51u
XRB1    TAIL_B     SOURCE_B1  VSS             rhigh w=0.5u l=51u
XRB2    TAIL_B     SOURCE_B2  VSS             rhigh w=0.5u l=51u
* wells tied to the tails for headroom at ss_cold
XMPA1   SENSE_TOP      OUTP    SOURCE_A1  TAIL_A  sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPA2   REFERENCE_TOP  VCM     SOURCE_A2  TAIL_A  sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPB1   SENSE_TOP      OUTN    SOURCE_B1  TAIL_B  sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMPB2   REFERENCE_TOP  VCM     SOURCE_B2  TAIL_B  sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ----------------------------------------------------------------------------
* Loads and VCTRL
* ----------------------------------------------------------------------------
* Cascoded mirror. The ELT's drain current rises about 30% from 0.3 to
* 0.7 V in weak inversion, so the mirror pair works at equal drain voltages.
* elt a=1.95 l=0.3 c=0 form=inner  sense cascode diode
XMNSC SENSE_TOP SENSE_TOP SENSE VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner  sense diode
XMNS SENSE SENSE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner  matching load
XMNRC REFERENCE_TOP REFERENCE_TOP REFERENCE VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNR REFERENCE REFERENCE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner  mirror to VCTRL
XMNMC VCTRL SENSE_TOP VCTRL_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNM VCTRL_MIRROR SENSE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* one OTA top-source unit
XMPV    VCTRL      VCTRL   VDDA       VDDA    sg13_lv_pmos w=1u l=5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* wire-load estimates
CWCTRL  VCTRL      VSS     20f
CWBIAS  IBCM       VSS     20f

.ends cmfb
