* ductrim hung: start-up from the degenerate state of the core, code 16
* ----------------------------------------------------------------------------
* hung.sp: whole reference released from its degenerate state
* ----------------------------------------------------------------------------
.include $ROOT/cells/ductrim.spice
.option method=gear reltol=1e-4 rshunt=1e15 gmin=1e-15 abstol=1e-13 trtol=1

* ----------------------------------------------------------------------------
* supply, pins and load
* ----------------------------------------------------------------------------
Vsupply  supply  0      {vdd}
Rsupply  supply  vdd    10
Ren      en      vdd    10k
Rcode0   trim0   0      10k
Rcode1   trim1   0      10k
Rcode2   trim2   0      10k
Rcode3   trim3   0      10k
Rcode4   trim4   vdd    10k
X1       vdd 0 vref en trim0 trim1 trim2 trim3 trim4  ductrim
Cload    vref    0      5p

* ----------------------------------------------------------------------------
* degenerate state
* ----------------------------------------------------------------------------
* Node voltages of a mismatch sample that hung at slow_cold with the first
* start-up: no dVBE across R2, the amplifier alive on its vref bias and
* holding va = vb, kick up and the second stage sinking the injection. The
* operating point holds these nodes, and the transient releases them.
.ic v(vref)=0.700 v(x1.va)=0.604 v(x1.vb)=0.604 v(x1.sense)=0.604
.ic v(x1.xstartup.kick)=2.11 v(x1.hold)=1.25 v(x1.xamp.nbias)=0.65

* The enable filters are bistable, so the operating point is told their
* state with en high. Without it, 4 of 20 samples at slow_cold fell back to
* a transient operating point that did not hold the degenerate state.
.nodeset v(x1.xamp.filtered)=0 v(x1.xamp.enabled)={vdd} v(x1.xamp.enb)=0
.nodeset v(x1.xstartup.filtered)=0 v(x1.xstartup.enabled)={vdd} v(x1.xstartup.enb)=0

.control
save v(vref) v(x1.va)
tran 0.2u 400u 0 1u
let stop_time = time[length(time) - 1]
let vref_start = v(vref)[0]
let va_start = v(x1.va)[0]
meas tran vref_final avg v(vref)  from=390u to=400u
meas tran vref_last  avg v(vref)  from=290u to=300u
meas tran vref_high  max v(vref)  from=100u to=400u
meas tran vref_low   min v(vref)  from=100u to=400u
let moved = abs(vref_final - vref_last)
let error_mv = abs(vref_high - vref_final) * 1e3
if abs(vref_final - vref_low) > abs(vref_high - vref_final)
  let error_mv = abs(vref_final - vref_low) * 1e3
end
let outside = abs(v(vref) - vref_final) gt 2m
let settle_us = vecmax(time * outside) * 1e6
echo "vref_start_v = $&vref_start"
echo "va_start_v = $&va_start"

* A run that did not begin in the degenerate state proves nothing, and one
* that ends outside 1.10 to 1.30 V has not started, so its error is its
* distance from that window.
let dead_mv = (1.1 - vref_final) * 1e3
if vref_final > 1.3
  let dead_mv = (vref_final - 1.3) * 1e3
end
if stop_time < 399.9u
  echo "no figure: the transient stopped at $&stop_time"
else
if abs(vref_start - 0.7) > 5m or abs(va_start - 0.604) > 5m
  echo "no figure: the run did not begin in the degenerate state"
else
if vref_final > 1.1 and vref_final < 1.3
  if moved < 0.2m
    echo "vref_v = $&vref_final"
    echo "settle_err_mv = $&error_mv"
    echo "settle_us = $&settle_us"
  else
    echo "unsettled_vref_v = $&vref_final"
  end
else
  echo "vref_v = $&vref_final"
  echo "settle_err_mv = $&dead_mv"
end
end
end
.endc
.end
