riegel gain bench: +1 mV then -1 mV through the electrode model
* ----------------------------------------------------------------------------
* gain.sp : closed-loop gain from period-averaged output
* ----------------------------------------------------------------------------
.include $ROOT/ip/riegel.spice
.include $ROOT/benches/common.sp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]

* differential source, +1 mV then -1 mV with a 1 us edge at 1.425 ms
VDD  VDD  0  {vdd}
VSP  SP  0  PWL(0 {vcm+0.5m}  1.425m {vcm+0.5m}  1.426m {vcm-0.5m})
VSN  SN  0  PWL(0 {vcm-0.5m}  1.425m {vcm-0.5m}  1.426m {vcm+0.5m})

* power-down falls at 20 us, so the sequencer starts from its reset
VPD  PDS  0  PWL(0 {vdd}  20u {vdd}  20.01u 0)

.save v(SP) v(SN) v(OUTP) v(OUTN)
* KLU and 1 TOhm from each node to ground carried runs past clock edges
* where Newton had stopped, failures item 8
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* riegel.transient adds a 50 ns step limit, and a smaller one to a rerun
* of a run that stops, failures items 8 and 52
tran 0.2u 2.1m
let vin  = v(SP) - v(SN)
let vout = v(OUTP) - v(OUTN)
wrdata gain.txt vin vout
.endc
.end
