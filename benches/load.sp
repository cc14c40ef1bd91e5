* ductrim load: VREF change under a DC load sourced from and sunk into vref
* ----------------------------------------------------------------------------
* load.sp: sourced and sunk DC load steps after the power-up
* ----------------------------------------------------------------------------
.include $ROOT/cells/ductrim.spice
* signoff refuses a log that holds a stopped transient, so this deck cannot
* try again. The options are those of the ramp and power-down benches.
.option method=gear reltol=1e-4 rshunt=1e15 gmin=1e-15 abstol=1e-13 trtol=1

* ----------------------------------------------------------------------------
* trim code and load, 16 and 10 uA unless a row sets them
* ----------------------------------------------------------------------------
.param code  = 16
.param iload = 10u
.param bit0  = {floor(code / 1)  - 2 * floor(code / 2)}
.param bit1  = {floor(code / 2)  - 2 * floor(code / 4)}
.param bit2  = {floor(code / 4)  - 2 * floor(code / 8)}
.param bit3  = {floor(code / 8)  - 2 * floor(code / 16)}
.param bit4  = {floor(code / 16) - 2 * floor(code / 32)}

* ----------------------------------------------------------------------------
* supply, pins and load
* ----------------------------------------------------------------------------
* The load is drawn from vref from 300 us to 400 us, and pushed into vref from
* 500 us to the end. Every edge takes 100 ns. A fast edge matters, because a
* sourced step can leave the reference in a low state (0.68 to 0.83 V) that a
* slowly rising load of the same size does not reach.
Vsupply  supply  0      pwl(0 0 10u {vdd})
Rsupply  supply  vdd    10
Vpins    pins    0      pwl(0 0 10u {vdd})
Ren      en      vdd    10k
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
Iload    vref    0      pwl(0 0 300u 0 300.1u {iload} 400u {iload} 400.1u 0 500u 0 500.1u {-iload})

.control
save v(vref) v(code_s)
tran 0.1u 600u 0 0.5u
let stop_time = time[length(time) - 1]

* ----------------------------------------------------------------------------
* readings at the end of each hold
* ----------------------------------------------------------------------------
meas tran vref_idle    avg v(vref)  from=290u to=300u
meas tran vref_source  avg v(vref)  from=390u to=400u
meas tran vref_back    avg v(vref)  from=490u to=500u
meas tran vref_sink    avg v(vref)  from=590u to=600u
meas tran idle_high    max v(vref)  from=280u to=300u
meas tran idle_low     min v(vref)  from=280u to=300u
meas tran source_high  max v(vref)  from=380u to=400u
meas tran source_low   min v(vref)  from=380u to=400u
meas tran back_high    max v(vref)  from=480u to=500u
meas tran back_low     min v(vref)  from=480u to=500u
meas tran sink_high    max v(vref)  from=580u to=600u
meas tran sink_low     min v(vref)  from=580u to=600u
let source_mv = abs(vref_source - vref_idle) * 1e3
let sink_mv = abs(vref_sink - vref_back) * 1e3

* A reading is settled when VREF spans less than 20 uV over the last 20 us of
* its hold, which also refuses a hold that ends in a swing.
let idle_settled = (idle_high - idle_low) lt 20u
let source_settled = (source_high - source_low) lt 20u
let back_settled = (back_high - back_low) lt 20u
let sink_settled = (sink_high - sink_low) lt 20u

* ----------------------------------------------------------------------------
* figures
* ----------------------------------------------------------------------------
* A working reference lies inside 1.10 to 1.30 V at code 16 and inside 1.00
* to 1.40 V at other codes. Each load is judged against the unloaded VREF
* just before it, which must be alive and settled.
let low = 1.0
let high = 1.4
if v(code_s)[0] > 15.5 and v(code_s)[0] < 16.5
  let low = 1.1
  let high = 1.3
end
let idle_alive = (vref_idle gt low) * (vref_idle lt high)
let back_alive = (vref_back gt low) * (vref_back lt high)
if stop_time < 599.9u
  echo "no figure: the transient stopped at $&stop_time"
else
if idle_alive and idle_settled
  echo "vref_v = $&vref_idle"
  if source_settled
    echo "source_mv = $&source_mv"
  else
    echo "no figure: VREF unsettled under the sourced load, $&vref_source"
  end
  if back_alive and back_settled
    if sink_settled
      echo "sink_mv = $&sink_mv"
    else
      echo "no figure: VREF unsettled under the sunk load, $&vref_sink"
    end
  else
    echo "no figure: the reference did not return after the sourced load, vref $&vref_back"
  end
else
  echo "no figure: the reference was not seen alive and settled before the load, vref $&vref_idle"
end
end
.endc
.end
