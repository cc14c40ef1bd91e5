* ductrim release: release voltage of the start-up alone, sense at 0.82 V
* ----------------------------------------------------------------------------
* release.sp: bgr_startup alone in a DC sweep of vref
* ----------------------------------------------------------------------------
.option method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* supply and forced nodes
* ----------------------------------------------------------------------------
* sense sits at the core top's value at code 16, and hold at the amplifier's
* first-stage output in the running reference.
Vsupply  supply  0      {vdd}
Rsupply  supply  vdd    10
Ren      en      vdd    10k
Vref     vref    0      1.2
Vsense   sense   0      0.82
X1       vdd 0 vref sense en hold  bgr_startup
Vhold    hold    0      0.7

.control
save v(vref) v(x1.kick) i(vsupply) i(vhold)
dc vref 0.4 1.4 2m
let supply_ua = -i(vsupply) * 1e6
let idle_ua = supply_ua[length(supply_ua) - 1]
let kick_end = v(x1.kick)[length(supply_ua) - 1]

* Released: injection under 1 uA above the idle current at 1.4 V, and the
* override device sinking under 1 nA from the first stage. The release
* voltage is the vref above which both hold to the end of the sweep.
let override_na = -i(vhold) * 1e9
let injecting = supply_ua gt (idle_ua + 1)
let overriding = override_na gt 1
let release_injection = vecmax(v(vref) * injecting)
let release_override = vecmax(v(vref) * overriding)
let release = vecmax(v(vref) * ((injecting + overriding) gt 0))
echo "release_injection_v = $&release_injection"
echo "release_override_v = $&release_override"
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
