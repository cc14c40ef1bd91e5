* ----------------------------------------------------------------------------
* bgr_startup.spice: level-sensitive start-up of the reference
* ----------------------------------------------------------------------------
* While vref or the core top (sense) is low, the weak pull-up holds node kick
* at the clamp level and the follower XINJ pushes current into vref. Once both
* are up, XDET and XSEN pull kick to vss and only the pull-up current (about
* 0.3 uA at 3.3 V) remains. Nothing is latched.
*
* Injection into vref forced, sense at 0.7 V, from a DC sweep:
*   corner      at 0.6 V   at 0.8 V   at 0.9 V   at 1.0 V   supply at 1.2 V
*   typical     320 uA     103 uA     26 uA      73 nA      0.31 uA
*   slow_cold   295 uA     96 uA      27 uA      185 nA     0.22 uA
*   fast_hot    167 uA     19 uA      66 nA      0          0.30 uA

.subckt bgr_startup vdd vss vref sense

* ----------------------------------------------------------------------------
* pull-up of kick
* ----------------------------------------------------------------------------
* Ten long PMOS in series set about 0.3 uA from 3.3 V without a bias. An rppd
* would need some 40000 squares for the same current.
XPULL1  vdd   vss  pull1  vdd  sg13_hv_pmos  w=0.3u  l=10u      ; 0.3 uA stack, minimum width
XPULL2  pull1 vss  pull2  vdd  sg13_hv_pmos  w=0.3u  l=10u
XPULL3  pull2 vss  pull3  vdd  sg13_hv_pmos  w=0.3u  l=10u
XPULL4  pull3 vss  pull4  vdd  sg13_hv_pmos  w=0.3u  l=10u
XPULL5  pull4 vss  pull5  vdd  sg13_hv_pmos  w=0.3u  l=10u
XPULL6  pull5 vss  pull6  vdd  sg13_hv_pmos  w=0.3u  l=10u
XPULL7  pull6 vss  pull7  vdd  sg13_hv_pmos  w=0.3u  l=10u
XPULL8  pull7 vss  pull8  vdd  sg13_hv_pmos  w=0.3u  l=10u
XPULL9  pull8 vss  pull9  vdd  sg13_hv_pmos  w=0.3u  l=10u
XPULL10 pull9 vss  kick   vdd  sg13_hv_pmos  w=0.3u  l=10u

* ----------------------------------------------------------------------------
* detector
* ----------------------------------------------------------------------------
* Kick falls only when vref is high and the core top is up. The amplifier takes
* its bias from vref and sustains itself only above about VGS + 0.1 V, so the
* release is set by a weak device on vref, not by sense alone. A release at
* sense near 0.5 V left a stable state near vref = 0.6 V with the amplifier off.
XDET    kick  vref  det   vss  sg13_hv_nmos  w=0.5u  l=4u       ; releases at vref 0.59 to 0.92 V over corners and supply
XSEN    det   sense vss   vss  sg13_hv_nmos  w=10u   l=1u       ; wide, in series only while the core is off

* ----------------------------------------------------------------------------
* clamp of kick
* ----------------------------------------------------------------------------
* Two weak diodes hold kick near 2.1 V, so the follower cannot lift vref much
* above 1.2 V even when sense stays low.
XCLAMP1 kick  kick  clamp vss  sg13_hv_nmos  w=0.5u  l=10u      ; high VGS at 0.3 uA
XCLAMP2 clamp clamp vss   vss  sg13_hv_nmos  w=0.5u  l=10u      ; high VGS at 0.3 uA

* ----------------------------------------------------------------------------
* injector
* ----------------------------------------------------------------------------
XINJ    vdd   kick  vref  vss  sg13_hv_nmos  w=10u   l=1u       ; strong, overrides the amplifier output while it is starved

* ----------------------------------------------------------------------------
* wire capacitance
* ----------------------------------------------------------------------------
Cwkick  kick  vss   10f                                         ; short internal net
Cwclamp clamp vss   5f                                          ; between the clamp diodes
Cwsense sense vss   20f                                         ; route from core node T
Cwvref  vref  vss   10f                                         ; stub to the vref route

.ends bgr_startup
