* ductrim function: VREF and supply current after power-up, code 16
* ----------------------------------------------------------------------------
* function.sp: whole reference from power-up at code 16
* ----------------------------------------------------------------------------
.include $ROOT/cells/ductrim.spice
.option method=gear reltol=1e-4 rshunt=1e15

* ----------------------------------------------------------------------------
* supply, trim pins and load
* ----------------------------------------------------------------------------
Vsupply  supply  0      pwl(0 0 10u {vdd})
Rsupply  supply  vdd    10
Rcode0   trim0   0      10k
Rcode1   trim1   0      10k
Rcode2   trim2   0      10k
Rcode3   trim3   0      10k
Rcode4   trim4   vdd    10k
Ren      en      vdd    10k
X1       vdd 0 vref en trim0 trim1 trim2 trim3 trim4  ductrim
Cload    vref    0      5p

.control
save v(vref) i(vsupply)
tran 0.2u 600u
let stop_time = time[length(time) - 1]
meas tran vref_end   avg v(vref)      from=590u to=600u
meas tran vref_early avg v(vref)      from=490u to=500u
meas tran idd        avg i(vsupply)   from=500u to=600u
let moved = abs(vref_end - vref_early)
let supply_ua = -idd * 1e6

* A stopped, dead or unsettled reference gives no figure.
if stop_time < 599.9u
  echo "no figure: the transient stopped at $&stop_time"
else
if vref_end > 1.1 and vref_end < 1.3 and moved < 0.2m
  echo "vref_v = $&vref_end"
  echo "idd_ua = $&supply_ua"
else
  echo "dead_or_unsettled_vref_v = $&vref_end"
end
end
.endc
.end
