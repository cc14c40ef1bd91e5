* ductrim release: release voltage of the start-up alone, sense at 0.82 V
* ----------------------------------------------------------------------------
* release.sp: bgr_startup alone in a DC sweep of vref
* ----------------------------------------------------------------------------
* The DC sweep stopped near the release at ss, -40 C and 3.6 V, so it gets
* 200 tries a point and the gmin, abstol and shunt of the transient decks.
* The first point is told the state of the bistable enable filter (en high).
.option method=gear reltol=1e-4 itl2=200 gmin=1e-15 abstol=1e-13 rshunt=1e15

* ----------------------------------------------------------------------------
* supply and forced nodes
* ----------------------------------------------------------------------------
* sense, va and hold sit at the values of the running reference at code 16.
Vsupply  supply  0      {vdd}
Rsupply  supply  vdd    10
Ren      en      vdd    10k
Vref     vref    0      1.2
Vsense   sense   0      0.82
Vva      va      0      0.72
Vhold    hold    0      0.7
X1       vdd 0 vref sense va en hold  bgr_startup
.nodeset v(x1.filtered)=0 v(x1.enabled)={vdd} v(x1.enb)=0

.control
save v(vref) v(x1.kick) i(vsupply) i(vva) i(vhold)
dc vref 0.4 1.4 2m
let supply_ua = -i(vsupply) * 1e6
let idle_ua = supply_ua[length(supply_ua) - 1]
let kick_end = v(x1.kick)[length(supply_ua) - 1]

* Released: injection into vref under 1 uA above the idle current at 1.4 V,
* and the currents into va and out of hold each under 1 nA. The release
* voltage is the vref above which all three hold to the end of the sweep.
let unbalance_na = i(vva) * 1e9
let bleed_na = -i(vhold) * 1e9
let injecting = supply_ua gt (idle_ua + 1)
let unbalancing = unbalance_na gt 1
let bleeding = bleed_na gt 1
let release_injection = vecmax(v(vref) * injecting)
let release_unbalance = vecmax(v(vref) * unbalancing)
let release = vecmax(v(vref) * ((injecting + unbalancing + bleeding) gt 0))
echo "release_injection_v = $&release_injection"
echo "release_unbalance_v = $&release_unbalance"
let acting_ua = supply_ua[75]
echo "idle_ua = $&idle_ua"
echo "kick_end_v = $&kick_end"
echo "acting_ua_at_0v55 = $&acting_ua"
if kick_end < 0.3 and release > 0.4
  echo "release_v = $&release"
else
  echo "no figure: the start-up never acts or never releases in the sweep"
end
.endc
.end
