riegel wake_mm bench: wake-up at +5 mV, then at -5 mV after a 20 us PD pulse
* ----------------------------------------------------------------------------
* wake_mm.sp : wake-up at both range limits and after a short PD pulse
* ----------------------------------------------------------------------------
* The macro starts powered down at +5 mV and PD falls at 20 us. At 2.0 ms
* PD rises for 20 us, shorter than BIAS_OK takes to fall, so the sequencer
* must be reset by PD itself, and the input steps to -5 mV at the same time.
* The second wake-up is judged from the end of the pulse.
.include $ROOT/ip/riegel.spice
.include $ROOT/benches/common.sp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]

VDD  VDD  0  {vdd}
VSP  SP   0  PWL(0 {vcm+2.5m}  2.0m {vcm+2.5m}  2.001m {vcm-2.5m})
VSN  SN   0  PWL(0 {vcm-2.5m}  2.0m {vcm-2.5m}  2.001m {vcm+2.5m})
VPD  PDS  0  PWL(0 {vdd}  0.02m {vdd}  0.02001m 0  2.0m 0  2.00001m {vdd}  2.02m {vdd}  2.02001m 0)

.save v(OUTP) v(OUTN) v(READY) v(PD) v(SP) v(SN) v(INP) v(INN) i(VINP) i(VINN)
* KLU and 1 TOhm from each node to ground carried runs past clock edges
* where Newton had stopped, failures item 8
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* riegel.transient adds a 50 ns step limit, and a smaller one to a rerun
* of a run that stops, failures items 8 and 52
tran 0.2u 4.0m
let vout  = v(OUTP) - v(OUTN)
let ready = v(READY)
let pd    = v(PD)
let vin   = v(SP) - v(SN)
let vpin  = v(INP) - v(INN)
* The input current is the pins' own, through the 0 V sources of common.sp,
* because the electrode capacitors still carry most of it when zin is read.
let iin   = (i(VINP) - i(VINN)) / 2
wrdata wake.txt vout ready pd vin vpin iin
.endc
.end
