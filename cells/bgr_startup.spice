* ----------------------------------------------------------------------------
* bgr_startup.spice: level-sensitive start-up of the reference
* ----------------------------------------------------------------------------
* While vref or the core top (sense) is low, the weak pull-up holds node kick
* at the clamp level, the follower XINJ pushes current into vref and XOVR
* holds the amplifier's second stage off. Once both are up, XDET and XSEN
* pull kick to vss and only the pull-up current (about 0.3 uA at 3.3 V)
* remains. Nothing is latched. With en low the stack is cut and kick is held
* at vss.
*
* Release with vref forced, sense at 0.82 V and hold at 0.7 V, from the bench
* release (DC sweep of the cell alone, schematic). Released means injection
* under 1 uA above the idle current and XOVR sinking under 1 nA.
*   corner      2.7 V      3.6 V      idle at 2.7 V   idle at 3.6 V
*   typical     0.786 V    0.876 V    0.19 uA         0.37 uA
*   slow_cold   0.890 V    0.978 V    0.22 uA         0.43 uA
*   fast_hot    0.642 V    0.742 V    0.16 uA         0.30 uA
* Every release lies below the 1.0 V that leaves the low codes of a slow
* sample untouched (VREF at code 0 is 1.146 V at slow_cold). XOVR lets go
* 30 to 40 mV of vref after the injection stops, because its source sits at
* vss and XINJ's at vref. The pull-up current doubles from 2.7 to 3.6 V and
* moves the release by 0.1 V, so the window between fast start-up at 2.7 V
* and release below 1.0 V at 3.6 V is narrow at slow_cold.
*
* Largest supply current while acting, 10 us and 1 ms ramps, ramp bench:
* 17.4 uA at slow_cold and 3.6 V.

.subckt bgr_startup vdd vss vref sense en hold

* ----------------------------------------------------------------------------
* local enable
* ----------------------------------------------------------------------------
* enabled comes from the enable filter at the end of the cell.
XENN    enb   enabled vss vss  sg13_hv_nmos  w=0.3u  l=2u       ; long, small crowbar current at each edge
XENP    enb   enabled vdd vdd  sg13_hv_pmos  w=0.6u  l=2u

* ----------------------------------------------------------------------------
* pull-up of kick
* ----------------------------------------------------------------------------
* Ten long PMOS in series set about 0.3 uA from 3.3 V without a bias. An rppd
* would need some 40000 squares for the same current.
XCUT    pull0 enb  vdd    vdd  sg13_hv_pmos  w=1u    l=0.45u    ; cuts the stack in power-down
XPULL1  pull0 vss  pull1  vdd  sg13_hv_pmos  w=0.3u  l=10u      ; 0.3 uA stack, minimum width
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
* release is set by a device on vref, not by sense alone. A release at sense
* near 0.5 V left a stable state near vref = 0.6 V with the amplifier off. The
* detector tracks the NMOS threshold of the amplifier's bias diode. At
* w=0.3u l=10u it released at 1.13 V at slow_cold and 3.6 V, inside the low
* codes. At w=0.5u l=4u it released at 0.84 V at slow_cold and 2.7 V, and
* VREF then took 280 us to settle after a 10 us ramp, before XOVR existed.
* At l=6u the release with XOVR reached 1.016 V at slow_cold and 3.6 V.
XDET    kick  vref  det   vss  sg13_hv_nmos  w=0.5u  l=5u       ; releases at vref 0.64 to 0.98 V over corners and supply
XSEN    det   sense vss   vss  sg13_hv_nmos  w=10u   l=1u       ; wide, in series only while the core is off

* ----------------------------------------------------------------------------
* clamp of kick
* ----------------------------------------------------------------------------
* Two weak diodes hold kick near 2.1 V, so the follower alone cannot lift vref
* much above 1.2 V even when sense stays low. While XOVR holds the second
* stage off, XP7 lifts vref further, to at most 1.82 V for about 2 us after a
* 10 us ramp (ramp bench, slow_cold at 3.6 V).
XCLAMP1 kick  kick  clamp vss  sg13_hv_nmos  w=0.5u  l=10u      ; high VGS at 0.3 uA
XCLAMP2 clamp clamp vss   vss  sg13_hv_nmos  w=0.5u  l=10u      ; high VGS at 0.3 uA

* ----------------------------------------------------------------------------
* injector
* ----------------------------------------------------------------------------
XINJ    vdd   kick  vref  vss  sg13_hv_nmos  w=10u   l=1u       ; strong, overrides the amplifier output while it is starved

* ----------------------------------------------------------------------------
* override of the second stage
* ----------------------------------------------------------------------------
* hold is the amplifier's first-stage output. Pulling it to vss while kick is
* high turns the second stage off, so the injection and XP7 lift vref even
* where the loop holds the core at its degenerate point. Injecting alone
* lost to the loop there.
XOVR    hold  kick  vss   vss  sg13_hv_nmos  w=1u    l=4u       ; sinks the 4 uA tail, weak so it lets go close behind XINJ

* ----------------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------------
XHOLD   kick  enb   vss   vss  sg13_hv_nmos  w=1u    l=0.45u    ; kick at vss, XINJ and XOVR off

* ----------------------------------------------------------------------------
* enable filter
* ----------------------------------------------------------------------------
* These devices come last so that the mismatch draws of the devices above keep
* their order. The weak first inverter sets the threshold of the block and
* charges XENC. Its pull-down is the weaker side, so the start-up switches on
* near 0.6 VDD on en, well above the amplifier, acts 1.2 us after a fast
* rising en, behind the amplifier's 0.4 us, and switches off first.
*
* XENC returns to vss in both blocks, so they power up enabled and a supply
* ramp with en tied high starts the reference as it did without the filter.
* With en low during a supply ramp the start-up acts until XENFP has charged
* XENC, which lifts vref by up to 34 mV for a 10 us ramp (slow_cold).
XENFN1  filtered en       enpull vss  sg13_hv_nmos  w=0.3u  l=20u    ; weak side, two in series
XENFN2  enpull   en       vss    vss  sg13_hv_nmos  w=0.3u  l=20u
XENFP   filtered en       vdd    vdd  sg13_hv_pmos  w=0.3u  l=4u     ; strong side, high threshold
XENC    filtered vss      cap_cmim w=24u l=24u                       ; 0.86 pF, start-up on 1.2 us after en rises

* Schmitt trigger
XSP1    upper    filtered vdd    vdd  sg13_hv_pmos  w=0.3u  l=10u    ; long, little crowbar current
XSP2    enabled  filtered upper  vdd  sg13_hv_pmos  w=0.3u  l=10u
XSN2    enabled  filtered lower  vss  sg13_hv_nmos  w=0.3u  l=10u
XSN1    lower    filtered vss    vss  sg13_hv_nmos  w=0.3u  l=10u
XSPF    upper    enabled  vss    vdd  sg13_hv_pmos  w=0.3u  l=4u     ; hysteresis
XSNF    lower    enabled  vdd    vss  sg13_hv_nmos  w=0.3u  l=4u     ; hysteresis

* ----------------------------------------------------------------------------
* wire capacitance
* ----------------------------------------------------------------------------
Cwkick  kick  vss   10f                                         ; short internal net
Cwclamp clamp vss   5f                                          ; between the clamp diodes
Cwsense sense vss   20f                                         ; route from core node T
Cwvref  vref  vss   10f                                         ; stub to the vref route
Cwen    enabled vss 5f                                          ; XENN and XENP gates, without it the enable bench stopped at slow_cold
Cwenb   enb   vss   5f                                          ; XCUT and XHOLD gates

.ends bgr_startup
