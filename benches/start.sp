riegel start bench: reference start-up from a ramp and from PD
* ----------------------------------------------------------------------------
* start.sp : reference start-up, supply ramp and power-down release
* ----------------------------------------------------------------------------
* VDD ramps from 0 in 10 us at t = 0 with PD low. PD is raised at 0.4 ms and
* falls again at 0.6 ms. Each start-up time runs to the last moment VCMI lies
* outside 1 % of its settled value.
.include $ROOT/ip/riegel.spice
.include $ROOT/benches/common.sp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]

VDD  VDD  0  PWL(0 0  10u {vdd})
VSP  SP   0  {vcm}
VSN  SN   0  {vcm}
VPD  PDS  0  PWL(0 0  0.4m 0  0.40001m {vdd}  0.6m {vdd}  0.60001m 0)

.save v(XDUT.XANALOG.VCMI) v(XDUT.XANALOG.BIAS_OK) v(VDD)
* KLU and 1 TOhm from each node to ground carried runs past clock edges
* where Newton had stopped, failures item 8
.option klu rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
* riegel.transient adds a 50 ns step limit, and a smaller one to a rerun
* of a run that stops, failures items 8 and 52
tran 0.2u 1m
let vcmi    = v(XDUT.XANALOG.VCMI)
let bias_ok = v(XDUT.XANALOG.BIAS_OK)
wrdata start.txt vcmi bias_ok
.endc
.end
