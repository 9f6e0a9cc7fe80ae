* ----------------------------------------------------------------------------
* rrl.spice : ripple-reduction loop for the OTA offset
* ----------------------------------------------------------------------------
* Cs senses the output ripple onto SENSE_P, SENSE_N. A chopped PMOS pair and
* a demodulating chopper at its drains feed a cascoded gm-C integrator on
* Cint, whose NMOS sinks are chopped as well, so the offsets of the pair,
* its tails and the sinks all leave as 10 kHz triangles on Cint. Gm5 turns
* the integrator voltage into a differential correction current at the fold
* nodes XP, XN. The loop crossover follows mostly Gm5's rhigh resistor,
* because the pair's degeneration and the OTA's gm both follow the bias
* current. The block draws 1.1 uA at tt, the 0.5 uA reference included.

.subckt rrl OUTP OUTN XP XN PH1 PH1B PH2 PH2B HOLD IBRRL VDDA VSS

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* IBRRL diode, 0.5 uA sunk by bias
XMPD    IBRRL          IBRRL        VDDA       VDDA       sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Reference chain, 125 nA, of which 25 nA feed the pseudo-resistor gate.
* REFERENCE is the sense bias and the integrator common mode. The drops
* across XRX and XRC set the cascode and sink drain voltages, and follow the
* PTAT bias current, so they hold over corners while the ELT's Vgs moves.
XMPC    REFERENCE      IBRRL        VDDA       VDDA       sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRX     REFERENCE      VCASN        VSS        rhigh w=0.5u l=470u
XRC     VCASN          NSINK        VSS        rhigh w=0.5u l=338.2u
* sink replica, four units at the sinks' current density
* elt a=3.25 l=0.5 c=0 form=inner  sink replica
XMNR1 NSINK NSINK REPLICA_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNR2 NSINK NSINK REPLICA_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNR3 NSINK NSINK REPLICA_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNR4 NSINK NSINK REPLICA_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRR     REPLICA_SOURCE VSS          VSS        rhigh w=0.5u l=253.6u
* Pseudo-resistor gate, one PMOS Vsg below REFERENCE at the unit current. The
* pseudo-resistors have a hundredth of the diode's W/L at the same L, so
* each conducts like UT over a hundredth of the unit current.
XMPG    PSEUDO_GATE    PSEUDO_GATE  REFERENCE  REFERENCE  sg13_lv_pmos w=15u l=30u ad=5.1p as=5.1p pd=30.7u ps=30.7u
* elt a=3.25 l=0.5 c=0 form=inner  unit sink
XMNG PSEUDO_GATE NSINK PSEUDO_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRG     PSEUDO_SOURCE  VSS          VSS        rhigh w=0.5u l=1014.7u

* ----------------------------------------------------------------------------
* Sense
* ----------------------------------------------------------------------------
* Cs of 0.75 pF is more than 3 times the pair's 0.19 pF gate at ff_hot with
* bcs capacitors. Bottom plates face the driven nodes.
XCSP    SENSE_P        OUTP         cap_cmim w=22.36u l=22.36u
XCSN    SENSE_N        OUTN         cap_cmim w=22.36u l=22.36u
* Two pseudo-resistors in series, about 200 MOhm, put the sense corner near
* 1 kHz and drop a few millivolts for ten times the pair's gate current.
XMRP1   SENSE_P        PSEUDO_GATE  PSEUDO_P   REFERENCE  sg13_lv_pmos w=0.15u l=30u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRP2   PSEUDO_P       PSEUDO_GATE  REFERENCE  REFERENCE  sg13_lv_pmos w=0.15u l=30u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN1   SENSE_N        PSEUDO_GATE  PSEUDO_N   REFERENCE  sg13_lv_pmos w=0.15u l=30u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMRN2   PSEUDO_N       PSEUDO_GATE  REFERENCE  REFERENCE  sg13_lv_pmos w=0.15u l=30u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* elt a=2 l=0.13 c=0 form=ps  sense short in hold
XMNHS SENSE_P HOLD SENSE_N VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u

* ----------------------------------------------------------------------------
* Integrator
* ----------------------------------------------------------------------------
* tails, mirrored from the CMFB
XMPTA   SOURCE_A       TAIL_GATE    VDDA       VDDA       sg13_lv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPTB   SOURCE_B       TAIL_GATE    VDDA       VDDA       sg13_lv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* 40 um2 a device keeps the pair's 3 sigma offset under 1.5 mV before it is
* chopped. The wells sit on the sources.
XMPIA   DRAIN_A        SENSE_P      SOURCE_A   SOURCE_A   sg13_lv_pmos w=8u l=5u ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMPIB   DRAIN_B        SENSE_N      SOURCE_B   SOURCE_B   sg13_lv_pmos w=8u l=5u ad=2.72p as=2.72p pd=16.7u ps=16.7u
* Degeneration by two PMOS in weak inversion at Vds near zero, each with
* the Vsg of half the replica, so 4 UT / I_unit in all, about 3.5 MOhm. The
* pair's transconductance then follows the bias current over UT, as the
* OTA's gm does, and their product holds over corners.
XMPRA   SOURCE_A       DEGEN_GATE   MIDDLE     MIDDLE     sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPRB   SOURCE_B       DEGEN_GATE   MIDDLE     MIDDLE     sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPRR1  DEGEN_GATE     DEGEN_GATE   MIDDLE     MIDDLE     sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPRR2  DEGEN_GATE     DEGEN_GATE   MIDDLE     MIDDLE     sg13_lv_pmos w=1u l=4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* elt a=3.25 l=0.5 c=0 form=inner  unit sink
XMNRG DEGEN_GATE NSINK DEGEN_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRRG    DEGEN_SOURCE   VSS          VSS        rhigh w=0.5u l=1014.7u
* demodulator, phase 1 passes DRAIN_A to INTP
* elt a=2 l=0.13 c=0 form=ps  demodulator
XMNC1 DRAIN_A PH1 INTP VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps
XMNC2 DRAIN_B PH1 INTN VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps
XMNC3 DRAIN_A PH2 INTN VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps
XMNC4 DRAIN_B PH2 INTP VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* Cint of 10 pF. The caps to VSS set the dominant pole of the common-mode
* loop.
XCI     INTP           INTN         cap_cmim w=81.65u l=81.65u
XCMP    INTP           VSS          cap_cmim w=18.26u l=18.26u
XCMN    INTN           VSS          cap_cmim w=18.26u l=18.26u
* elt a=2 l=0.13 c=0 form=ps  integrator reset in hold
XMNHI INTP HOLD INTN VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* The cascodes lift the ELT sinks' output resistance of about 20 MOhm to the
* GOhm range, which sets the integrator's DC gain.
* elt a=3.25 l=0.5 c=0 form=inner  cascode
XMNKP INTP VCASN CASCODE_P VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNKN INTN VCASN CASCODE_N VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* sink chopper, in step with the demodulator
* elt a=2 l=0.13 c=0 form=ps  sink chopper
XMNC5 CASCODE_P PH1 SINK_A VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps
XMNC6 CASCODE_N PH1 SINK_B VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps
XMNC7 CASCODE_N PH2 SINK_A VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* elt a=2 l=0.13 c=0 form=ps
XMNC8 CASCODE_P PH2 SINK_B VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u
* Sinks of 25 nA. An ELT at that current needs a negative Vgs at ff_hot, so
* 3 MOhm of degeneration lifts its source, and it also cuts the sinks'
* mismatch current to about 1 % of the unit.
* elt a=3.25 l=0.5 c=0 form=inner  sink
XMNSA SINK_A NSINK SINK_SOURCE_A VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSB SINK_B NSINK SINK_SOURCE_B VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRSA    SINK_SOURCE_A  VSS          VSS        rhigh w=0.5u l=1014.7u
XRSB    SINK_SOURCE_B  VSS          VSS        rhigh w=0.5u l=1014.7u
* Common-mode feedback holds INTP, INTN at REFERENCE. A higher common mode
* takes current from the REFERENCE side, whose diode feeds the tails.
XMPLS   CMFB_LOAD      CMFB_LOAD    VDDA       VDDA       sg13_lv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPLT   TAIL_GATE      TAIL_GATE    VDDA       VDDA       sg13_lv_pmos w=2u l=10u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* elt a=3.25 l=0.5 c=0 form=inner  CM sense
XMNFP CMFB_LOAD INTP CMFB_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNFN CMFB_LOAD INTN CMFB_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner  CM reference
XMNFR1 TAIL_GATE REFERENCE CMFB_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNFR2 TAIL_GATE REFERENCE CMFB_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* CMFB tail of three units, so both sides carry the tails' one and a half
* elt a=3.25 l=0.5 c=0 form=inner  CMFB tail
XMNFT1 CMFB_SOURCE NSINK CMFB_TAIL VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNFT2 CMFB_SOURCE NSINK CMFB_TAIL VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNFT3 CMFB_SOURCE NSINK CMFB_TAIL VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRFT    CMFB_TAIL      VSS          VSS        rhigh w=0.5u l=338.2u

* ----------------------------------------------------------------------------
* Gm5
* ----------------------------------------------------------------------------
* tails of two units, 60 nA, which is also the correction range
* elt a=3.25 l=0.5 c=0 form=inner  Gm5 tail
XMNT5P1 SOURCE_5P NSINK TAIL_5P VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNT5P2 SOURCE_5P NSINK TAIL_5P VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRT5P   TAIL_5P        VSS          VSS        rhigh w=0.5u l=507.3u
* elt a=3.25 l=0.5 c=0 form=inner
XMNT5N1 SOURCE_5N NSINK TAIL_5N VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNT5N2 SOURCE_5N NSINK TAIL_5N VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRT5N   TAIL_5N        VSS          VSS        rhigh w=0.5u l=507.3u
* R5 sets 0.2 uS and with Cint the loop crossover
XR5     SOURCE_5P      SOURCE_5N    VSS        rhigh w=0.5u l=1319u
* elt a=3.25 l=0.5 c=0 form=inner  Gm5 pair
XMN5P MIRROR_P INTP SOURCE_5P VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMN5N MIRROR_N INTN SOURCE_5N VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XMPMP   MIRROR_P       MIRROR_P     VDDA       VDDA       sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPMN   MIRROR_N       MIRROR_N     VDDA       VDDA       sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* a higher INTP steers current into XN
XMPOP   XN             MIRROR_P     VDDA       VDDA       sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPON   XP             MIRROR_N     VDDA       VDDA       sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* sinks of two units take back the mirrors' current
* elt a=3.25 l=0.5 c=0 form=inner  Gm5 sink
XMNKXP1 XP NSINK SINK_XP VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNKXP2 XP NSINK SINK_XP VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRKXP   SINK_XP        VSS          VSS        rhigh w=0.5u l=507.3u
* elt a=3.25 l=0.5 c=0 form=inner
XMNKXN1 XN NSINK SINK_XN VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNKXN2 XN NSINK SINK_XN VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRKXN   SINK_XN        VSS          VSS        rhigh w=0.5u l=507.3u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* wire-load estimates
CWSP    SENSE_P        VSS          5f
CWSN    SENSE_N        VSS          5f
CWINP   INTP           VSS          10f
CWINN   INTN           VSS          10f
CWXP    XP             VSS          10f
CWXN    XN             VSS          10f
CWBIAS  IBRRL          VSS          20f

.ends rrl
