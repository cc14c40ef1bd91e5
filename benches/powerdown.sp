* ductrim powerdown: power-down current, pull-down and wake-up of VREF
* ----------------------------------------------------------------------------
* powerdown.sp: supply ramp, power-down, wake-up and two enable pulses
* ----------------------------------------------------------------------------
.include $ROOT/cells/ductrim.spice
* signoff refuses a log that holds a stopped transient, so this deck cannot
* try again. The transient limits its step to 0.2 us. With a 1 us limit 1 of
* 20 mismatch samples at typical stopped on a Q2 unit 90 ns after en rose,
* and with 0.5 us the typical corner stopped on a Q2 unit 1.4 us after en
* rose, once the amplifier's output stage had its source boost. Its print
* step is 0.1 us, since the typical corner stopped on a Q2 unit 1.2 us after
* en rose at 0.2 us.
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
* The pins are driven from a source of their own, so that the supply current
* is the IP's alone. en is high from the ramp, falls at 150 us, rises at
* 200 us, and is low again from 400 us to 401 us and from 600 us to 603 us.
* The filters of en reject the 1 us pulse, while the 3 us pulse turns the
* amplifier off for about a microsecond, in which the core empties vref to
* 60 to 75 mV. Every edge takes 100 ns.
Vsupply  supply  0      pwl(0 0 10u {vdd})
Rsupply  supply  vdd    10
Vpins    pins    0      pwl(0 0 10u {vdd})
Ven      en_s    0      pwl(0 0 10u {vdd} 150u {vdd} 150.1u 0 200u 0 200.1u {vdd}
+                           400u {vdd} 400.1u 0 401u 0 401.1u {vdd}
+                           600u {vdd} 600.1u 0 603u 0 603.1u {vdd})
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
Vcode    code_s  0      {code}
Rcode    code_s  0      1meg
X1       vdd 0 vref en trim0 trim1 trim2 trim3 trim4  ductrim
Cload    vref    0      5p

.control
save v(vref) i(vsupply) v(code_s)
tran 0.1u 800u 0 0.2u
let stop_time = time[length(time) - 1]
meas tran vref_final  avg v(vref)      from=790u   to=800u
meas tran vref_last   avg v(vref)      from=690u   to=700u
meas tran vref_before avg v(vref)      from=140u   to=150u
meas tran vref_early  avg v(vref)      from=130u   to=140u
meas tran vref_off    max v(vref)      from=160.1u to=200u
meas tran idd_off     avg i(vsupply)   from=190u   to=200u
meas tran wake_high   max v(vref)      from=300.1u to=400u
meas tran wake_low    min v(vref)      from=300.1u to=400u
meas tran pulse_high  max v(vref)      from=501.1u to=600u
meas tran pulse_low   min v(vref)      from=501.1u to=600u
meas tran part_high   max v(vref)      from=703.1u to=800u
meas tran part_low    min v(vref)      from=703.1u to=800u
let moved = abs(vref_final - vref_last)
let moved_before = abs(vref_before - vref_early)
let off_na = -idd_off * 1e9
let off_vref_mv = vref_off * 1e3

* Wake and pulse errors: the worst distance over each window from the final
* VREF and from VREF before power-down, so a wake that lands off the old
* value does not pass against its own end.
let wake_err_mv = abs(wake_high - vref_final) * 1e3
let wake_err_mv = max(wake_err_mv, abs(vref_final - wake_low) * 1e3)
let wake_err_mv = max(wake_err_mv, abs(wake_high - vref_before) * 1e3)
let wake_err_mv = max(wake_err_mv, abs(vref_before - wake_low) * 1e3)
let pulse_err_mv = abs(pulse_high - vref_final) * 1e3
let pulse_err_mv = max(pulse_err_mv, abs(vref_final - pulse_low) * 1e3)
let pulse_err_mv = max(pulse_err_mv, abs(pulse_high - vref_before) * 1e3)
let pulse_err_mv = max(pulse_err_mv, abs(vref_before - pulse_low) * 1e3)
let partial_err_mv = abs(part_high - vref_final) * 1e3
let partial_err_mv = max(partial_err_mv, abs(vref_final - part_low) * 1e3)
let partial_err_mv = max(partial_err_mv, abs(part_high - vref_before) * 1e3)
let partial_err_mv = max(partial_err_mv, abs(vref_before - part_low) * 1e3)

* Wake and return times: from the rising edge of en to the last sample more
* than 2 mV from the final VREF in each window, 0 where VREF never left.
let outside = abs(v(vref) - vref_final) gt 2m
let wake_window = (time gt 200.1u) * (time lt 400u)
let pulse_window = (time gt 401.1u) * (time lt 600u)
let part_window = time gt 603.1u
let wake_us = max(0, (vecmax(time * outside * wake_window) - 200.1u) * 1e6)
let pulse_us = max(0, (vecmax(time * outside * pulse_window) - 401.1u) * 1e6)
let partial_us = max(0, (vecmax(time * outside * part_window) - 603.1u) * 1e6)
let wake_peak = vecmax(v(vref) * wake_window)
let partial_peak = vecmax(v(vref) * (time gt 600u))
let partial_dip = vecmin(v(vref) + 10 * (time lt 600u))

* A working reference lies inside 1.10 to 1.30 V at code 16 and inside 1.00
* to 1.40 V at other codes. The power-down figures need it seen alive and
* settled before en falls. One that ends outside has not woken, so both
* errors are its distance from that window.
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
if stop_time < 799.9u
  echo "no figure: the transient stopped at $&stop_time"
else
if vref_before > low and vref_before < high and moved_before < 0.2m
  echo "vref_before_v = $&vref_before"
  echo "off_na = $&off_na"
  echo "off_vref_mv = $&off_vref_mv"
else
  echo "no figure: the reference was not seen alive before power-down, vref $&vref_before"
end
if vref_final > low and vref_final < high
  if moved < 0.2m
    echo "vref_v = $&vref_final"
    echo "wake_err_mv = $&wake_err_mv"
    echo "wake_us = $&wake_us"
    echo "wake_peak_v = $&wake_peak"
    echo "pulse_err_mv = $&pulse_err_mv"
    echo "pulse_us = $&pulse_us"
    echo "partial_err_mv = $&partial_err_mv"
    echo "partial_us = $&partial_us"
    echo "partial_peak_v = $&partial_peak"
    echo "partial_dip_v = $&partial_dip"
  else
    echo "unsettled_vref_v = $&vref_final"
  end
else
  echo "vref_v = $&vref_final"
  echo "wake_err_mv = $&dead_mv"
  echo "pulse_err_mv = $&dead_mv"
  echo "partial_err_mv = $&dead_mv"
end
end
.endc
.end
