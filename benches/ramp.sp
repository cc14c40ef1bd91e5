* ductrim ramp: VREF settling after a supply ramp of tramp
* ----------------------------------------------------------------------------
* ramp.sp: settling after a supply ramp, start-up current
* ----------------------------------------------------------------------------
* signoff refuses a log that holds a stopped transient, so this deck cannot
* try again. Set gmin and abstol below the defaults, since the 10 us ramp at
* ss, -40 C and 3.6 V stopped 2.5 us in at the defaults. Set trtol to 1,
* since 3 of 20 mismatch samples at slow_cold stopped 2 us into the ramp on
* a Q2 unit at the default of 7.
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
* supply, trim pins and load
* ----------------------------------------------------------------------------
Vsupply   supply   0          pwl(0 0 {tramp} {vdd})
Rsupply   supply   vdd        10
Vstartup  vdd      vdd_start  0
Vtramp    ramp_s   0          {tramp}
Rtramp    ramp_s   0          1meg
Vcode     code_s   0          {code}
Rcode     code_s   0          1meg
Rup0      trim0    vdd        {10k + 1t * (1 - bit0)}
Rup1      trim1    vdd        {10k + 1t * (1 - bit1)}
Rup2      trim2    vdd        {10k + 1t * (1 - bit2)}
Rup3      trim3    vdd        {10k + 1t * (1 - bit3)}
Rup4      trim4    vdd        {10k + 1t * (1 - bit4)}
Rdown0    trim0    0          {10k + 1t * bit0}
Rdown1    trim1    0          {10k + 1t * bit1}
Rdown2    trim2    0          {10k + 1t * bit2}
Rdown3    trim3    0          {10k + 1t * bit3}
Rdown4    trim4    0          {10k + 1t * bit4}
Ren       en       vdd        10k
Cload     vref     0          5p

* ----------------------------------------------------------------------------
* the top level, opened so that the start-up supply is measured
* ----------------------------------------------------------------------------
Xcore     vdd       0 vref va vb sense trim0 trim1 trim2 trim3 trim4  bgr_core
Xamp      vdd       0 va vb vref en hold                              bgr_amp
Xstartup  vdd_start 0 vref sense va en hold                           bgr_startup
Cwvref    vref      0 50f
Cwva      va        0 20f
Cwhold    hold      0 20f
Cwen      en        0 30f

.control
save v(vref) i(vstartup) v(ramp_s) v(code_s)
tran 0.5u 2.2m
let stop_time = time[length(time) - 1]
let ramp_time = v(ramp_s)[0]
let settled_from = ramp_time + 100u
let last_from = 2.1m
meas tran vref_final avg v(vref)      from=2.19m to=2.2m
meas tran vref_last  avg v(vref)      from=2.09m to=2.1m
meas tran vref_high  max v(vref)      from=$&settled_from to=2.2m
meas tran vref_low   min v(vref)      from=$&settled_from to=2.2m
meas tran istart     avg i(vstartup)  from=2.15m to=2.2m
let moved = abs(vref_final - vref_last)
let startup_ua = abs(istart) * 1e6
let error_high = abs(vref_high - vref_final)
let error_low = abs(vref_final - vref_low)
let settle_mv = error_high * 1e3
if error_low > error_high
  let settle_mv = error_low * 1e3
end
let startup_peak_ua = vecmax(abs(i(vstartup))) * 1e6
let vref_peak = vecmax(v(vref))

* Settling time after the end of the ramp, from the last sample more than
* 2 mV from the final VREF. A slow ramp that VREF follows to within 2 mV
* before its end reads 0.
let outside = abs(v(vref) - vref_final) gt 2m
let last_outside = vecmax(time * outside)
let settle_us = (last_outside - ramp_time) * 1e6
if settle_us < 0
  let settle_us = 0
end

* The 1 ms ramp runs to 2.1 ms, tramp plus 1.1 ms, and the 10 us ramp further.
* A working reference ends inside 1.10 to 1.30 V at code 16, and inside 1.00
* to 1.40 V at other codes (code 0 sits near 1.09 V at fast_hot). One that
* ends outside has not started, so its error is its distance from that
* window, never its distance from its own final value. An unsettled or
* still-injecting reference gives no figure.
let low = 1.0
let high = 1.4
if v(code_s)[0] > 15.5 and v(code_s)[0] < 16.5
  let low = 1.1
  let high = 1.3
end
let dead_mv = (low - vref_final) * 1e3
if vref_final > high
  let dead_mv = (vref_final - high) * 1e3
end
if stop_time < 2.1999m
  echo "no figure: the transient stopped at $&stop_time"
else
echo "startup_ua = $&startup_ua"
echo "startup_peak_ua = $&startup_peak_ua"
if vref_final > low and vref_final < high
  if moved < 0.2m and startup_ua < 1
    echo "vref_v = $&vref_final"
    echo "settle_err_mv = $&settle_mv"
    echo "settle_us = $&settle_us"
    echo "vref_peak_v = $&vref_peak"
  else
    echo "unsettled_vref_v = $&vref_final"
  end
else
  echo "vref_v = $&vref_final"
  echo "settle_err_mv = $&dead_mv"
end
end
.endc
.end
