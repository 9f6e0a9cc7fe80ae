riegel supply bench: active and power-down current
* ----------------------------------------------------------------------------
* supply.sp : supply current, active and in power-down
* ----------------------------------------------------------------------------
* The macro wakes at 20 us, runs active to 1.5 ms and is powered down at
* 1.5 ms with CLK still running. The currents of VDD, VCM, PD, CLK, INP and
* INN are each the mean over whole clock periods, taken after the state has
* settled.
.include $ROOT/ip/riegel.spice
.include $ROOT/benches/common.sp
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq.vvp"]

VDD  VDD  0  {vdd}
VSP  SP   0  {vcm}
VSN  SN   0  {vcm}
VPD  PDS  0  PWL(0 {vdd}  20u {vdd}  20.01u 0  1.5m 0  1.50001m {vdd})

.save i(VDD) i(VCMS) i(VPD) i(VCLK) i(VINP) i(VINN) v(READY)
* KLU and 1 TOhm from each node to ground carried runs past clock edges
* where Newton had stopped, failures item 8
.option klu rshunt=1e12
.control
* riegel.transient adds a 50 ns step limit, and a smaller one to a rerun
* of a run that stops, failures items 8 and 52
tran 0.2u 2.2m
* Each pin's mean current is taken over whole clock periods, and the
* magnitudes are summed, so current that one pin takes back from another
* still counts.
meas tran act_vdd  avg  i(VDD)   from=1.2m to=1.5m
meas tran act_vcm  avg  i(VCMS)  from=1.2m to=1.5m
meas tran act_pd   avg  i(VPD)   from=1.2m to=1.5m
meas tran act_clk  avg  i(VCLK)  from=1.2m to=1.5m
meas tran act_inp  avg  i(VINP)  from=1.2m to=1.5m
meas tran act_inn  avg  i(VINN)  from=1.2m to=1.5m
meas tran pd_vdd   avg  i(VDD)   from=2.0m to=2.2m
meas tran pd_vcm   avg  i(VCMS)  from=2.0m to=2.2m
meas tran pd_pd    avg  i(VPD)   from=2.0m to=2.2m
meas tran pd_clk   avg  i(VCLK)  from=2.0m to=2.2m
meas tran pd_inp   avg  i(VINP)  from=2.0m to=2.2m
meas tran pd_inn   avg  i(VINN)  from=2.0m to=2.2m
meas tran ready    find v(READY) at=1.45m
let i_active_ua = (abs(act_vdd) + abs(act_vcm) + abs(act_pd) + abs(act_clk) +
+                  abs(act_inp) + abs(act_inn)) * 1e6
let i_pd_na     = (abs(pd_vdd) + abs(pd_vcm) + abs(pd_pd) + abs(pd_clk) +
+                  abs(pd_inp) + abs(pd_inn)) * 1e9
let i_pd_vdd_na = abs(pd_vdd) * 1e9
let i_pd_vcm_na = abs(pd_vcm) * 1e9
let i_pd_pd_na  = abs(pd_pd) * 1e9
let i_pd_clk_na = abs(pd_clk) * 1e9
let i_pd_inp_na = abs(pd_inp) * 1e9
let i_pd_inn_na = abs(pd_inn) * 1e9
let t_end       = time[length(time) - 1]
* A failed measure keeps its old value, so no figure is printed unless the
* run reached its end. The active figure also needs READY high, because a
* sequencer that never ran would leave the macro in HOLD. The threshold is
* half of the lowest supply.
if t_end < 2.19e-3
  echo "supply: the run stopped early, no figure"
else
  if ready > 0.54
    echo "i_active_ua = $&i_active_ua"
  else
    echo "supply: READY is low at 1.45 ms, no active current"
  end
  echo "i_pd_na = $&i_pd_na"
  echo "i_pd_vdd_na = $&i_pd_vdd_na"
  echo "i_pd_vcm_na = $&i_pd_vcm_na"
  echo "i_pd_pd_na = $&i_pd_pd_na"
  echo "i_pd_clk_na = $&i_pd_clk_na"
  echo "i_pd_inp_na = $&i_pd_inp_na"
  echo "i_pd_inn_na = $&i_pd_inn_na"
end
.endc
.end
