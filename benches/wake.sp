riegel wake bench: power-down falling at +5 mV input, then a step to +4 mV
* ----------------------------------------------------------------------------
* wake.sp : wake-up, input impedance and gain at the range limit
* ----------------------------------------------------------------------------
* The macro starts powered down with the electrodes already at +5 mV, so the
* input capacitors start from zero charge, and PD falls at 50 us. At 2.4 ms
* the input steps to +4 mV with a 1 us edge, for the gain at the range limit.
.include $ROOT/ip/riegel.spice
.include $ROOT/benches/common.sp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]

VDD  VDD  0  {vdd}
VSP  SP   0  PWL(0 {vcm+2.5m}  2.4m {vcm+2.5m}  2.401m {vcm+2.0m})
VSN  SN   0  PWL(0 {vcm-2.5m}  2.4m {vcm-2.5m}  2.401m {vcm-2.0m})
VPD  PDS  0  PWL(0 {vdd}  0.05m {vdd}  0.05001m 0)

.save v(OUTP) v(OUTN) v(READY) v(PD) v(SP) v(SN) v(INP) v(INN) i(VINP) i(VINN)
* KLU and 1 TOhm from each node to ground carried runs past clock edges
* where Newton had stopped, failures item 8
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* riegel.transient adds a 50 ns step limit, and a smaller one to a rerun
* of a run that stops, failures items 8 and 52
tran 0.2u 3.2m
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
