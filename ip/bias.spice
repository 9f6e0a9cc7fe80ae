* ----------------------------------------------------------------------------
* bias.spice : beta-multiplier reference, VCMI, pseudo-resistor gate, BIAS_OK
* ----------------------------------------------------------------------------
* PMOS beta multiplier in weak inversion, I = n Vt ln 4 / R = 0.25 uA a unit.
* The resistor is rppd for its small spread and temperature coefficient.
* rhigh would add its 25% spread and -2300 ppm/K to the PTAT current.

.subckt bias VCMI PSEUDO_GATE BIAS_OK IBOTA IBCM IBRRL VDDA VSS

* ----------------------------------------------------------------------------
* Reference core
* ----------------------------------------------------------------------------
XMP1    PGATE     PGATE   VDDA      VDDA      sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* four units, well tied to the resistor end
XMP2A   NCASCODE     PGATE   RSOURCE   RSOURCE   sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMP2B   NCASCODE     PGATE   RSOURCE   RSOURCE   sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMP2C   NCASCODE     PGATE   RSOURCE   RSOURCE   sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
XMP2D   NCASCODE     PGATE   RSOURCE   RSOURCE   sg13_lv_pmos w=16u l=1u ad=5.44p as=5.44p pd=32.68u ps=32.68u
* 194 kOhm in four segments
XR1     VDDA      CORE_1  VSS                 rppd w=0.5u l=94u
XR2     CORE_1    CORE_2  VSS                 rppd w=0.5u l=94u
XR3     CORE_2    CORE_3  VSS                 rppd w=0.5u l=94u
XR4     CORE_3    RSOURCE VSS                 rppd w=0.5u l=94u
* Every NMOS mirror is cascoded, because the ELT's drain current rises about
* 30% from 0.3 to 0.7 V in weak inversion.
* elt a=1.95 l=0.3 c=0 form=inner  core mirror
XMNAC PGATE NCASCODE CORE_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNA CORE_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner  core diode
XMNBC NCASCODE NCASCODE NGATE VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNB NGATE NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* START stays low on its capacitor while VDDA ramps, so XMPS injects into
* NCASCODE. Once the core runs XMPK charges START to VDDA, which turns XMPS off
* and leaves no static current.
XMPS    NCASCODE  START   VDDA      VDDA      sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPK    START     PGATE   VDDA      VDDA      sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCS     START     VSS     cap_cmim w=8.2u l=8.2u
* Gate tied low on purpose, its leakage drains START after power-down.
* elt a=0.9 l=0.13 c=0 form=inner  bleeder
XMNL START VSS VSS VSS sg13_lv_nmos w=3.8365u l=0.13u ad=0.8100p as=2.0400p pd=3.6000u ps=7.3600u

* ----------------------------------------------------------------------------
* BIAS_OK
* ----------------------------------------------------------------------------
XMPI1   START_INVERTED START VDDA  VDDA      sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* elt a=0.9 l=0.13 c=0 form=inner  inverter
XMNI1 START_INVERTED START VSS VSS sg13_lv_nmos w=3.8365u l=0.13u ad=0.8100p as=2.0400p pd=3.6000u ps=7.3600u
XMPI2   BIAS_OK   START_INVERTED VDDA VDDA   sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=0.9 l=0.13 c=0 form=inner  inverter
XMNI2 BIAS_OK START_INVERTED VSS VSS sg13_lv_nmos w=3.8365u l=0.13u ad=0.8100p as=2.0400p pd=3.6000u ps=7.3600u

* ----------------------------------------------------------------------------
* Output mirrors, 0.25 uA a unit
* ----------------------------------------------------------------------------
* elt a=1.95 l=0.3 c=0 form=inner  IBOTA 1 uA
XMNO1C IBOTA NCASCODE IBOTA_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNO1 IBOTA_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNO2C IBOTA NCASCODE IBOTA_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNO2 IBOTA_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNO3C IBOTA NCASCODE IBOTA_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNO3 IBOTA_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNO4C IBOTA NCASCODE IBOTA_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNO4 IBOTA_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner  IBCM 0.5 uA
XMNC1C IBCM NCASCODE IBCM_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNC1 IBCM_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNC2C IBCM NCASCODE IBCM_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNC2 IBCM_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner  IBRRL 0.5 uA
XMNR1C IBRRL NCASCODE IBRRL_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNR1 IBRRL_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNR2C IBRRL NCASCODE IBRRL_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNR2 IBRRL_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u

* ----------------------------------------------------------------------------
* VCMI replica
* ----------------------------------------------------------------------------
* A quarter of an OTA input device at 0.5 uA, the pair's current density,
* with the pair's 10 um fingers, because the kit's threshold moves with finger
* width. VCMI sits one input Vsg and 0.3 V of rhigh drop below VDDA, so the
* OTA tail keeps about 0.3 V at every corner. XMPR's 0.5 uA leaves through
* XMNV1 and the pseudo-resistor replica XMPG, 0.25 uA each.
XRM     VDDA      VCMI_SOURCE VSS             rhigh w=0.5u l=203u
XMPR    VCMI      VCMI    VCMI_SOURCE VCMI_SOURCE sg13_lv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* elt a=1.95 l=0.3 c=0 form=inner  VCMI 0.25 uA
XMNV1C VCMI NCASCODE VCMI_MIRROR VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* elt a=1.95 l=0.3 c=0 form=inner
XMNV1 VCMI_MIRROR NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u
* VCMI decoupling, 5.9 pF of gate and 3 nA of gate leakage at tt. In HOLD
* the clamps tie GP, GN to VCMI, and each feedback-chopper edge kicked VCMI
* by 13 mV through them, beyond the 1 % start-up band (failures item 43).
XMPD    VDDA      VCMI    VDDA      VDDA      sg13_lv_pmos w=100u l=5u ng=10 ad=19p as=22p pd=103.8u ps=124.4u

* ----------------------------------------------------------------------------
* Pseudo-resistor gate
* ----------------------------------------------------------------------------
* XMPG runs at 0.25 uA in weak inversion, so a capnet pseudo-resistor on the
* same gate conducts I/Vt times the W/L ratio, 1/5760, whatever VCMI and the
* threshold do. The reference current is n Vt ln4 / R, so the resistance
* follows the rppd core resistor. 10 um fingers and L of 2 um keep both
* devices out of the narrow-width and short-channel range.
XMPG    PSEUDO_GATE PSEUDO_GATE VCMI VCMI    sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u
* PSEUDO_GATE falls to 0.13 V at ss_cold, too low for a cascode, so the sink
* is a single unit.
* elt a=1.95 l=0.3 c=0 form=inner  pseudo-resistor gate 0.25 uA
XMNG PSEUDO_GATE NGATE VSS VSS sg13_lv_nmos w=8.3458u l=0.3u ad=3.8025p as=3.9304p pd=7.8000u ps=12.9200u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* wire-load estimates
CWV     VCMI      VSS     30f
CWG     PSEUDO_GATE VSS   20f
CWO     IBOTA     VSS     20f
CWC     IBCM      VSS     20f
CWR     IBRRL     VSS     20f

.ends bias
