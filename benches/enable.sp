* ductrim enable: VREF and supply current with en at mid-level, ramped and glitched
* ----------------------------------------------------------------------------
* enable.sp: en at VDD/2, a 1 ms en ramp and a 50 ns low glitch
* ----------------------------------------------------------------------------
.include $ROOT/cells/ductrim.spice
* Options and step limit as in the power-down bench, because the transient
* stops on a Q2 unit at zero bias without them. It prints at 0.05 us, since
* at 0.1 us the planted fault enable_filter_fast stopped in the en ramp at
* slow_cold and then at fast_hot.
.option method=gear reltol=1e-4 rshunt=1e15 gmin=1e-15 abstol=1e-13 trtol=1

* ----------------------------------------------------------------------------
* trim code, 16 unless a row sets it
* ----------------------------------------------------------------------------
.param code = 16
.param bit0 = {floor(code / 1)  - 2 * floor(code / 2)}
.param bit1 = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit2 = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit3 = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit4 = {floor(code / 16) - 2 * floor(code / 32)}

* ----------------------------------------------------------------------------
* supply, pins and load
* ----------------------------------------------------------------------------
* en follows the supply ramp at VDD/2 and is held there until 300 us. It is
* at 0 until 400 us, ramps to VDD by 1.4 ms and is low for 50 ns at 1.6 ms.
* Every step takes 10 ns.
Vsupply  supply  0      pwl(0 0 10u {vdd})
Rsupply  supply  vdd    10
Vpins    pins    0      pwl(0 0 10u {vdd})
Ven      en_s    0      pwl(0 0 10u {vdd / 2} 300u {vdd / 2} 300.01u 0 400u 0 1400u {vdd}
+                           1600u {vdd} 1600.01u 0 1600.06u 0 1600.07u {vdd})
Ren      en_s    en     10k
Rcode0   trim0   0      {10k + 1t * bit0}
Rcode1   trim1   0      {10k + 1t * bit1}
Rcode2   trim2   0      {10k + 1t * bit2}
Rcode3   trim3   0      {10k + 1t * bit3}
Rcode4   trim4   0      {10k + 1t * bit4}
Rpin0    trim0   pins   {10k + 1t * (1 - bit0)}
Rpin1    trim1   pins   {10k + 1t * (1 - bit1)}
Rpin2    trim2   pins   {10k + 1t * (1 - bit2)}
Rpin3    trim3   pins   {10k + 1t * (1 - bit3)}
Rpin4    trim4   pins   {10k + 1t * (1 - bit4)}
X1       vdd 0 vref en trim0 trim1 trim2 trim3 trim4  ductrim
Cload    vref    0      5p

.control
save v(vref) i(vsupply)
tran 0.05u 2m 0 0.5u
let stop_time = time[length(time) - 1]
meas tran vref_final  avg  v(vref)  from=1.99m  to=2m
meas tran vref_last   avg  v(vref)  from=1.89m  to=1.9m
meas tran vref_glitch avg  v(vref)  from=1.595m to=1.6m
meas tran vref_half   find v(vref)  at=300u
let moved = abs(vref_final - vref_last)
let idd = -i(vsupply)

* windows
* The current at VDD/2 is judged from 50 us, 40 us after the supply ramp, and
* VREF over the last 100 us at VDD/2. The ramp error starts 100 us after en
* reaches VDD.
let half_window = (time ge 200u) * (time le 300u)
let half_idd_window = (time ge 50u) * (time le 300u)
let ramp_window = (time ge 1.5m) * (time le 1.6m)
let ramp_idd_window = (time ge 400u) * (time le 1.6m)
let glitch_window = time ge 1.6m

* At VDD/2, VREF under 10 mV counts as off, and any other VREF is judged
* against the final VREF.
let on = v(vref) ge 10m
let half_err_mv = vecmax(half_window * on * abs(v(vref) - vref_final)) * 1e3
let half_idd_ua = vecmax(half_idd_window * idd) * 1e6
let ramp_err_mv = vecmax(ramp_window * abs(v(vref) - vref_final)) * 1e3
let ramp_idd_ua = vecmax(ramp_idd_window * idd) * 1e6
let glitch_err_mv = vecmax(glitch_window * abs(v(vref) - vref_glitch)) * 1e3
let ramp_peak = vecmax(ramp_idd_window * v(vref))

* A reference that ends outside 1.10 to 1.30 V is dead, so every error is its
* distance from that window.
let dead_mv = (1.1 - vref_final) * 1e3
if vref_final > 1.3
  let dead_mv = (vref_final - 1.3) * 1e3
end
if stop_time < 1.999m
  echo "no figure: the transient stopped at $&stop_time"
else
  echo "half_vref_v = $&vref_half"
  echo "half_idd_ua = $&half_idd_ua"
  echo "ramp_idd_ua = $&ramp_idd_ua"
  if vref_final > 1.1 and vref_final < 1.3
    if moved < 0.2m
      echo "vref_v = $&vref_final"
      echo "half_err_mv = $&half_err_mv"
      echo "ramp_err_mv = $&ramp_err_mv"
      echo "ramp_peak_v = $&ramp_peak"
      echo "glitch_err_mv = $&glitch_err_mv"
    else
      echo "unsettled_vref_v = $&vref_final"
    end
  else
    echo "vref_v = $&vref_final"
    echo "half_err_mv = $&dead_mv"
    echo "ramp_err_mv = $&dead_mv"
    echo "glitch_err_mv = $&dead_mv"
  end
end
.endc
.end
