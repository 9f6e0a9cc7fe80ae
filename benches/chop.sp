riegel chop bench: offset and ripple at zero input
* ----------------------------------------------------------------------------
* chop.sp : residual offset and output ripple, zero input
* ----------------------------------------------------------------------------
.include $ROOT/ip/riegel.spice
.include $ROOT/benches/common.sp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]

VDD  VDD  0  {vdd}
VSP  SP   0  {vcm}
VSN  SN   0  {vcm}
VPD  PDS  0  PWL(0 {vdd}  20u {vdd}  20.01u 0)

.save v(OUTP) v(OUTN)
* KLU and 1 TOhm from each node to ground carried runs past clock edges
* where Newton had stopped, failures item 8
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* No step limit: riegel.transient reruns a run that stops with one,
* failures item 48
tran 0.2u 2m
let vout = v(OUTP) - v(OUTN)
wrdata chop.txt vout
.endc
.end
