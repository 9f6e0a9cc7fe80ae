* ----------------------------------------------------------------------------
* ota.spice : folded-cascode OTA with output chopper
* ----------------------------------------------------------------------------
* PMOS input pair, NMOS fold sinks with rppd degeneration, PMOS top sources
* driven by VCTRL, output chopper at the NMOS cascode drains and at the PMOS
* cascode sources. Currents at tt:
* tail 4 uA, cascode branches 1 uA each, bias 1 uA, boosters and their
* reference 1.25 uA.

.subckt ota GP GN OUTP OUTN VCTRL XP XN IBOTA PH1 PH1B PH2 PH2B HOLD VDDA VSS

* ----------------------------------------------------------------------------
* Tail and bias mirror
* ----------------------------------------------------------------------------
* IBOTA diode, 1 uA sunk by bias
XMPM    IBOTA            IBOTA   VDDA   VDDA  sg13_lv_pmos w=16u  l=4u   ad=5.44p  as=5.44p  pd=32.68u ps=32.68u
* tail, four units of 1 uA
XMPT1   TAIL             IBOTA   VDDA   VDDA  sg13_lv_pmos w=16u  l=4u   ad=5.44p  as=5.44p  pd=32.68u ps=32.68u
XMPT2   TAIL             IBOTA   VDDA   VDDA  sg13_lv_pmos w=16u  l=4u   ad=5.44p  as=5.44p  pd=32.68u ps=32.68u
XMPT3   TAIL             IBOTA   VDDA   VDDA  sg13_lv_pmos w=16u  l=4u   ad=5.44p  as=5.44p  pd=32.68u ps=32.68u
XMPT4   TAIL             IBOTA   VDDA   VDDA  sg13_lv_pmos w=16u  l=4u   ad=5.44p  as=5.44p  pd=32.68u ps=32.68u
* Sink replica branch, 0.5 uA. The diode XMPD holds XMPB's drain near the
* master's, because three sinks' worth of any ratio error lands on the top
* sources and shifts the output common mode.
XMPB    REPLICA_FEED     IBOTA   VDDA   VDDA  sg13_lv_pmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
XMPD    SINK_GATE        SINK_GATE REPLICA_FEED VDDA sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* The well is tied to TAIL so that the pair has no body effect, which keeps
* 0.1 V on the tail at ss_cold with the inputs at VCMI.
* Sixteen fingers of 10 um, 160 um2 a device. The kit's PMOS threshold is
* lower on narrow fingers, so they put the pair deeper in weak inversion
* (gm 61 uS at tt) and lower its gate current, which sets the capnet
* pseudo-resistors. bias holds a four-finger replica of the same fingers.
XMPIP   XP               GP      TAIL   TAIL  sg13_lv_pmos w=160u l=1u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u
XMPIN   XN               GN      TAIL   TAIL  sg13_lv_pmos w=160u l=1u ng=16 ad=30.4p as=33.4p pd=166.1u ps=186.7u

* ----------------------------------------------------------------------------
* Fold sinks, 3 uA each
* ----------------------------------------------------------------------------
* Six ELT units of 0.5 uA. At l=1 um the threshold at ff_hot is near zero, so
* the diode-connected replica would leave saturation and the sinks run high.
* elt a=3.25 l=0.5 c=0 form=inner  fold sink
XMNSP1 XP SINK_GATE SOURCE_XP VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSP2 XP SINK_GATE SOURCE_XP VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSP3 XP SINK_GATE SOURCE_XP VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSP4 XP SINK_GATE SOURCE_XP VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSP5 XP SINK_GATE SOURCE_XP VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSP6 XP SINK_GATE SOURCE_XP VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner  fold sink
XMNSN1 XN SINK_GATE SOURCE_XN VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSN2 XN SINK_GATE SOURCE_XN VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSN3 XN SINK_GATE SOURCE_XN VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSN4 XN SINK_GATE SOURCE_XN VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSN5 XN SINK_GATE SOURCE_XN VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNSN6 XN SINK_GATE SOURCE_XN VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* Degeneration of 25 kOhm drops 75 mV and sets the sink noise. rppd is used
* because rhigh's 1/f noise doubles the sink noise at 10 kHz.
XRSP    SOURCE_XP        VSS     VSS          rppd w=0.5u l=48u
XRSN    SOURCE_XN        VSS     VSS          rppd w=0.5u l=48u

* ----------------------------------------------------------------------------
* Sink replica
* ----------------------------------------------------------------------------
* one sink unit with six times the degeneration, 0.5 uA
* elt a=3.25 l=0.5 c=0 form=inner  sink replica
XMNR SINK_GATE SINK_GATE REPLICA_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRR1    REPLICA_SOURCE   REPLICA_1   VSS      rppd w=0.5u l=48u
XRR2    REPLICA_1        REPLICA_2   VSS      rppd w=0.5u l=48u
XRR3    REPLICA_2        REPLICA_3   VSS      rppd w=0.5u l=48u
XRR4    REPLICA_3        REPLICA_4   VSS      rppd w=0.5u l=48u
XRR5    REPLICA_4        REPLICA_5   VSS      rppd w=0.5u l=48u
XRR6    REPLICA_5        VSS         VSS      rppd w=0.5u l=48u

* ----------------------------------------------------------------------------
* PMOS cascode gate
* ----------------------------------------------------------------------------
* The drop across XRTOP is the sink degeneration drop scaled by the rhigh
* ratio, 0.29 V, and sets the top sources' drain voltage.
XRTOP   VDDA             PREPLICA    VSS      rhigh w=0.5u l=196u
XMPCR   CASCODE_P_GATE   CASCODE_P_GATE PREPLICA VDDA sg13_lv_pmos w=10u l=1u ad=3.40p as=3.40p pd=20.68u ps=20.68u
* elt a=3.25 l=0.5 c=0 form=inner  cascode gate sink
XMNB CASCODE_P_GATE SINK_GATE BIAS_SOURCE VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
XRB     BIAS_SOURCE      VSS         VSS      rhigh w=0.5u l=51u

* ----------------------------------------------------------------------------
* NMOS cascodes and output chopper
* ----------------------------------------------------------------------------
* Each fold node keeps its own boosted cascode, and the chopper sits at the
* cascode drains. With the chopper at the cascode sources a booster offset
* stepped the fold nodes at every edge, and the sinks' output conductance
* turned the steps into a DC current after the chopper (failures item 44).
* elt a=6.5 l=1 c=0 form=inner  cascode
XMNCP DRAIN_P CASCODE_GATE_P XP VSS sg13_lv_nmos w=28.0595u l=1u ad=42.2500p as=12.0224p pd=26.0000u ps=36.7200u
* elt a=6.5 l=1 c=0 form=inner
XMNCN DRAIN_N CASCODE_GATE_N XN VSS sg13_lv_nmos w=28.0595u l=1u ad=42.2500p as=12.0224p pd=26.0000u ps=36.7200u
* Phase 1 passes XP to OUTN, phase 2 to OUTP. L = 0.3 um as in chop_fb,
* because the switches pass the outputs.
* elt a=2 l=0.3 c=0 form=ps  chopper, outputs reach 0.6 V
XMNC1 DRAIN_P PH1 OUTN VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u
* elt a=2 l=0.3 c=0 form=ps
XMNC2 DRAIN_N PH1 OUTP VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u
* elt a=2 l=0.3 c=0 form=ps
XMNC3 DRAIN_P PH2 OUTP VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u
* elt a=2 l=0.3 c=0 form=ps
XMNC4 DRAIN_N PH2 OUTN VSS sg13_lv_nmos w=8.5458u l=0.3u ad=4.0000p as=4.0000p pd=8.0000u ps=13.1210u

* ----------------------------------------------------------------------------
* Gain boosters
* ----------------------------------------------------------------------------
* An ELT cascode alone has gm ro of about 30 in weak inversion, too little
* for 80 dB, so a booster regulates each cascode source. The boosters are
* PMOS, so that the cascode sources can sit at the sinks' need of about
* 0.2 V, which lies below an NMOS booster's Vgs at ss_cold. XMPGR is their
* replica with its gate at CASCODE_REFERENCE. Its drain current sets the
* boosters' loads, so all three share BOOST_SOURCE at one current density
* and the cascode sources settle at the reference at every corner.
* tail, three units of 0.25 uA
XMPBT   BOOST_SOURCE     IBOTA   VDDA   VDDA  sg13_lv_pmos w=12u  l=4u   ad=4.08p  as=4.08p  pd=24.68u ps=24.68u
* Well on BOOST_SOURCE, no body effect. Vsg of 0.34 to 0.44 V leaves over
* 0.2 V across each booster and the tail; small gate on the fold node.
XMPGP   CASCODE_GATE_P   XP         BOOST_SOURCE BOOST_SOURCE sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPGN   CASCODE_GATE_N   XN         BOOST_SOURCE BOOST_SOURCE sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMPGR   BOOST_REPLICA    CASCODE_REFERENCE BOOST_SOURCE BOOST_SOURCE sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* The loads are cascoded, because a single ELT's Early voltage of about 1 V
* held the booster gain near 15. The cascodes hold the mirror's lower
* devices at equal drain voltage, which a plain diode loses at ff_hot.
* elt a=6.5 l=1 c=0 form=inner  load mirror cascode, the main cascode's unit
XMNLRC BOOST_REPLICA BOOST_REPLICA BOOST_MIRROR VSS sg13_lv_nmos w=28.0595u l=1u ad=42.2500p as=12.0224p pd=26.0000u ps=36.7200u
* elt a=3.25 l=0.5 c=0 form=inner  load mirror diode, the sink unit
XMNLR BOOST_MIRROR BOOST_MIRROR VSS VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=6.5 l=1 c=0 form=inner  booster loads
XMNLPC CASCODE_GATE_P BOOST_REPLICA LOAD_P VSS sg13_lv_nmos w=28.0595u l=1u ad=42.2500p as=12.0224p pd=26.0000u ps=36.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNLP LOAD_P BOOST_MIRROR VSS VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* elt a=6.5 l=1 c=0 form=inner
XMNLNC CASCODE_GATE_N BOOST_REPLICA LOAD_N VSS sg13_lv_nmos w=28.0595u l=1u ad=42.2500p as=12.0224p pd=26.0000u ps=36.7200u
* elt a=3.25 l=0.5 c=0 form=inner
XMNLN LOAD_N BOOST_MIRROR VSS VSS sg13_lv_nmos w=14.0297u l=0.5u ad=10.5625p as=6.2424p pd=13.0000u ps=19.7200u
* Reference, 0.5 uA of the PTAT bias in rppd, 0.20 V at tt. It tracks the
* sink degeneration drop, and the sinks' saturation voltage with
* temperature. 27 segments of 28 um, the row's height.
XMPRF   CASCODE_REFERENCE IBOTA  VDDA   VDDA  sg13_lv_pmos w=8u   l=4u   ad=2.72p  as=2.72p  pd=16.68u ps=16.68u
XRRF    CASCODE_REFERENCE VSS    VSS          rppd w=0.5u l=756u

* ----------------------------------------------------------------------------
* PMOS top sources, chopper and cascodes
* ----------------------------------------------------------------------------
* four units of 1/5 um a source, low gm/Id, small gate area for the CM loop
XMPTA1  TOP_A            VCTRL   VDDA   VDDA  sg13_lv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMPTA2  TOP_A            VCTRL   VDDA   VDDA  sg13_lv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMPTA3  TOP_A            VCTRL   VDDA   VDDA  sg13_lv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMPTA4  TOP_A            VCTRL   VDDA   VDDA  sg13_lv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMPTB1  TOP_B            VCTRL   VDDA   VDDA  sg13_lv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMPTB2  TOP_B            VCTRL   VDDA   VDDA  sg13_lv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMPTB3  TOP_B            VCTRL   VDDA   VDDA  sg13_lv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
XMPTB4  TOP_B            VCTRL   VDDA   VDDA  sg13_lv_pmos w=1u   l=5u   ad=0.34p  as=0.34p  pd=2.68u  ps=2.68u
* chopper
XMPC1   TOP_A            PH1B    PCASCODE_P VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC2   TOP_B            PH1B    PCASCODE_N VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC3   TOP_A            PH2B    PCASCODE_N VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMPC4   TOP_B            PH2B    PCASCODE_P VDDA sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* cascodes
XMPCP   OUTP             CASCODE_P_GATE PCASCODE_P VDDA sg13_lv_pmos w=20u l=1u ad=6.80p as=6.80p pd=40.68u ps=40.68u
XMPCN   OUTN             CASCODE_P_GATE PCASCODE_N VDDA sg13_lv_pmos w=20u l=1u ad=6.80p as=6.80p pd=40.68u ps=40.68u

* ----------------------------------------------------------------------------
* Hold switch
* ----------------------------------------------------------------------------
* elt a=2 l=0.13 c=0 form=ps  outputs shorted in hold
XMNH OUTP HOLD OUTN VSS sg13_lv_nmos w=8.2366u l=0.13u ad=4.0000p as=4.0000p pd=8.0000u ps=12.0715u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* wire-load estimates
CWOP    OUTP             VSS     50f
CWON    OUTN             VSS     50f
CWGP    GP               VSS     10f
CWGN    GN               VSS     10f
CWCTRL  VCTRL            VSS     20f
CWBIAS  IBOTA            VSS     20f

.ends ota
