* ----------------------------------------------------------------------------
* bgr_startup.spice: level-sensitive start-up of the reference
* ----------------------------------------------------------------------------
* While vref or the core top (sense) is low, the weak pull-up holds node kick
* at the clamp level, the follower XINJ pushes current into vref and XUNB
* pushes current into the core node va, the amplifier's non-inverting input,
* so that the amplifier itself drives vref up. Once both are up, XDET and XSEN
* pull kick to vss and only the pull-up current (about 0.3 uA at 3.3 V)
* remains. Nothing is latched. With en low the stack is cut and kick is held
* at vss.
*
* Release with vref forced, sense at 0.82 V, va at 0.72 V and hold at 0.7 V,
* from the bench release (DC sweep of the cell alone, drawn). Released
* means injection under 1 uA above the idle current, and XUNB sourcing and
* XBLEED sinking each under 1 nA.
*   corner      2.7 V      3.6 V      idle at 2.7 V   idle at 3.6 V
*   typical     0.774 V    0.866 V    0.19 uA         0.37 uA
*   slow_cold   0.884 V    0.974 V    0.22 uA         0.43 uA
*   fast_hot    0.612 V    0.714 V    0.16 uA         0.30 uA
* Every release lies below the 1.0 V that leaves the low codes of a slow
* sample untouched (VREF at code 0 is 1.146 V at slow_cold). XUNB lets go
* 4 to 24 mV of vref after the injection stops, because its source sits at
* va and XINJ's at vref. The pull-up current doubles from 2.7 to 3.6 V and
* moves the release by 0.1 V, so the window between fast start-up at 2.7 V
* and release below 1.0 V at 3.6 V is narrow at slow_cold.
*
* Power-up, ramp bench, extracted core with the schematic amplifier and
* start-up, code 16: VREF peak, time to within 2 mV, start-up current.
*   corner             ramp    peak       within 2 mV   start-up current
*   typical            10 us   1.2014 V   10.0 us       46.3 uA
*   typical            1 ms    1.2019 V   0             12.0 uA
*   slow_cold          10 us   1.2063 V   14.5 us       33.1 uA
*   slow_cold          1 ms    1.2064 V   0             13.1 uA
*   slow_cold, 3.6 V   10 us   1.2062 V   9.2 us        58.9 uA
*   fast_hot           10 us   1.1932 V   9.3 us        42.2 uA
*   fast_hot           1 ms    1.1953 V   0             2.8 uA
* Over 20 samples at each corner and both ramps (doc/runs/startup_samples.md)
* no peak lies more than 0.2 mV above its final VREF, and 8.3 to 16.8 us pass
* after a 10 us ramp. From the degenerate state (bench hung) VREF comes
* within 2 mV in 8.2 us (typical), 16.3 us (slow_cold) and 15.9 us
* (fast_hot), and at most 18.2 us over 20 samples at slow_cold.
*
* The amplifier keeps control of vref throughout, so VREF rises without
* overshoot. Until the amplifier's bias from vref has charged the gates of
* its NMOS load, its first stage cannot pull the second stage's gate down,
* and XN6 sinks most of XINJ's current while vref waits near 0.7 V. That
* wait sets the settling time and the start-up current. hold, the first-stage
* output, is bled to vss only where the amplifier is starved and hold lies
* above vref.

.subckt bgr_startup vdd vss vref sense va en hold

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
* VREF then took 280 us to settle after a 10 us ramp, when the start-up only
* injected into vref. At l=6u, with a device that held the amplifier's second
* stage off and let go 30 to 40 mV after the injection, the release reached
* 1.016 V at slow_cold and 3.6 V.
XDET    kick  vref  det   vss  sg13_hv_nmos  w=0.5u  l=5u       ; releases at vref 0.61 to 0.97 V over corners and supply
XSEN    det   sense vss   vss  sg13_hv_nmos  w=10u   l=1u       ; wide, in series only while the core is off

* ----------------------------------------------------------------------------
* clamp of kick
* ----------------------------------------------------------------------------
* Two weak diodes hold kick near 2.1 V, so the follower alone cannot lift vref
* much above 1.2 V even when sense stays low.
XCLAMP1 kick  kick  clamp vss  sg13_hv_nmos  w=0.5u  l=10u      ; high VGS at 0.3 uA
XCLAMP2 clamp clamp vss   vss  sg13_hv_nmos  w=0.5u  l=10u      ; high VGS at 0.3 uA

* ----------------------------------------------------------------------------
* injector
* ----------------------------------------------------------------------------
* XINJ must lift vref against XN6 when the first stage is starved and its
* output sits high, as in the degenerate state. At w=3u one sample of 20 at
* typical took 127 us from there. At w=5u and more, XN6 sank enough of its
* current during an en ramp to take the supply above 60 uA at fast_hot.
XINJ    vdd   kick  vref  vss  sg13_hv_nmos  w=4u    l=1u       ; 56.7 uA of supply at most during an en ramp (fast_hot)

* ----------------------------------------------------------------------------
* unbalance of the core
* ----------------------------------------------------------------------------
* Current into va lifts it above vb, so the amplifier drives vref up on its
* own decision, even where the loop holds the core at its degenerate point
* (va = vb, where injecting into vref alone lost to the loop). The loop keeps
* Cc's feedback, so vref slews under control and the amplifier turns back as
* soon as kick falls. XUNB's current also flows up through R1a and Ra into
* vref, and keeps vref rising while the amplifier is too weak to follow its
* input. It draws from vdd, because drawn from vref it let the first stage run
* to vss during a 1 ms ramp at slow_cold, and VREF then peaked at 1.43 V.
* With kick at the clamp and va at 0.6 V it sources 0.6 uA (fast_hot, 2.7 V)
* to 14 uA (slow_cold, 3.6 V).
XUNB    vdd   kick  va    vss  sg13_hv_nmos  w=1u    l=4u       ; w=0.5u l=10u settled 5 us later at slow_cold, with 2 x the start-up current

* ----------------------------------------------------------------------------
* bleed of the first stage
* ----------------------------------------------------------------------------
* hold is the amplifier's first-stage output. With the amplifier starved it
* floats, and where it sits high XN6 sinks XINJ's current and vref stays low
* (157 us from the degenerate state at ff, 125 C and 2.7 V). XBLEED1 conducts
* only while hold lies a threshold above vref, so it never acts on a running
* first stage. Any bleed that held hold low while vref rose, down to 0.1 uA,
* lifted VREF to 1.44 V in a 1 ms ramp at slow_cold.
XBLEED1  bleed   vref  hold    hold  sg13_hv_pmos  w=0.3u  l=2u       ; on only while hold > vref + |VTP|
XBLEED2  bleed   kick  vss     vss   sg13_hv_nmos  w=0.3u  l=2u       ; only while the start-up acts, small gate on kick

* ----------------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------------
XHOLD   kick  enb   vss   vss  sg13_hv_nmos  w=1u    l=0.45u    ; kick at vss, XINJ and XUNB off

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
* With en low during a 10 us supply ramp the start-up acts until XENFP has
* charged XENC, which lifts vref by up to 79 mV for about 5 us (slow_cold).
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

.ends bgr_startup
