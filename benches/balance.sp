* ductrim balance: core balance voltage with an ideal source on vref
* ----------------------------------------------------------------------------
* balance.sp: VREF at which the core branches balance, code 16
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supply, trim pins and the forced output
* ----------------------------------------------------------------------------
Vsupply  supply  0      {vdd}
Rsupply  supply  vdd    10
Vref     vref    0      1.2
Rcode0   trim0   0      10k
Rcode1   trim1   0      10k
Rcode2   trim2   0      10k
Rcode3   trim3   0      10k
Rcode4   trim4   vdd    10k
X1       vdd 0 vref va vb sense trim0 trim1 trim2 trim3 trim4  bgr_core

.control
save v(va) v(vb)
dc vref 0.9 1.5 2m
let difference = v(va) - v(vb)
meas dc balance when difference=0
meas dc low_end find difference at=0.91
meas dc high_end find difference at=1.49

* With no amplifier the balance is where the branches agree. A sweep that
* never crosses zero leaves no figure.
if low_end * high_end < 0
  echo "vref_v = $&balance"
else
  echo "no_balance_low_end_v = $&low_end"
end
.endc
.end
