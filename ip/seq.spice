* ----------------------------------------------------------------------------
* seq.spice : sequencer co-simulated through d_cosim
* ----------------------------------------------------------------------------
* The d_cosim model seq_vvp is defined in the bench deck, because only the
* deck can give the path of the compiled image. The bridges take their levels
* from the bench's parameter vdd.
.subckt seq CKSEQ RSTN HOLD_SEQ READY_SEQ VDDD VSS

* ----------------------------------------------------------------------------
* Logic
* ----------------------------------------------------------------------------
* The input bridge has no dead band, because an unknown level between two
* thresholds reaches Icarus as x and counts as a second clock edge.
* Node lists are most significant bit first, in = {clk, rst_n} and
* out = {hold, ready} in the wrapper seq_cosim.
ABRIDGE_IN  [CKSEQ  RSTN]    [CLK_D  RSTN_D]  seq_in
ALOGIC      [CLK_D  RSTN_D]  [HOLD_D READY_D] seq_vvp
ABRIDGE_OUT [HOLD_D READY_D] [HOLD_A READY_A] seq_out

.model seq_in  adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0      out_high={vdd} out_undef={vdd/2}
+                         t_rise=1n      t_fall=1n

CCKSEQ CKSEQ  VSS  5f   ; wire-load estimate with cell input
CRSTN  RSTN   VSS  5f   ; wire-load estimate with cell input

* ----------------------------------------------------------------------------
* Output drivers on VDDD
* ----------------------------------------------------------------------------
* The two inverters put HOLD_SEQ and READY_SEQ on the cut supply, so both
* outputs fall with VDDD in power-down.
* elt a=0.85 l=0.13 c=0 form=inner
XMN1 HOLD_B HOLD_A VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP1   HOLD_B    HOLD_A  VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; minimum logic
* elt a=0.85 l=0.13 c=0 form=inner
XMN2 HOLD_SEQ HOLD_B VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP2   HOLD_SEQ  HOLD_B  VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; wire to power

* elt a=0.85 l=0.13 c=0 form=inner
XMN3 READY_B READY_A VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP3   READY_B   READY_A VDDD VDDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u  ; minimum logic
* elt a=0.85 l=0.13 c=0 form=inner
XMN4 READY_SEQ READY_B VSS VSS sg13_lv_nmos w=3.6365u l=0.13u ad=0.7225p as=1.9720p pd=3.4000u ps=7.1600u
XMP4   READY_SEQ READY_B VDDD VDDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u  ; wire to power

CHOLD  HOLD_SEQ  VSS 10f  ; wire-load estimate to power
CREADY READY_SEQ VSS 10f  ; wire-load estimate to power

.ends seq
