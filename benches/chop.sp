riegel chop bench: offset, ripple and GP shift at zero input
* ----------------------------------------------------------------------------
* chop.sp : residual offset, output ripple and GP shift, zero input
* ----------------------------------------------------------------------------
.include $ROOT/ip/riegel.spice
.include $ROOT/benches/common.sp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]

VDD  VDD  0  {vdd}
VSP  SP   0  {vcm}
VSN  SN   0  {vcm}
VPD  PDS  0  PWL(0 {vdd}  20u {vdd}  20.01u 0)

* GP, GN and VCMI for gp_shift, a DC figure that only the chopped run gives
* (failures item 45)
.save v(OUTP) v(OUTN) v(xdut.xanalog.gp) v(xdut.xanalog.gn) v(xdut.xanalog.vcmi)
* KLU and 1 TOhm from each node to ground carried runs past clock edges
* where Newton had stopped, failures item 8
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* riegel.transient adds a 50 ns step limit, and a smaller one to a rerun
* of a run that stops, failures items 8 and 52
tran 0.2u 2m
let vout = v(OUTP) - v(OUTN)
let gp   = v(xdut.xanalog.gp)
let gn   = v(xdut.xanalog.gn)
let vcmi = v(xdut.xanalog.vcmi)
wrdata chop.txt vout gp gn vcmi
.endc
.end
