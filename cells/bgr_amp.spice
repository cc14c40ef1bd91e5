* ----------------------------------------------------------------------------
* bgr_amp.spice: two-stage Miller error amplifier
* ----------------------------------------------------------------------------
* Sizes from the gm/ID tables of ductrim.gmid (typical corner, VDS 0.6 V).
* Currents are the typical-corner values with VREF at 1.2 V.
*
* The bias current is drawn from out, so the amplifier rests in a zero-current
* state until a start-up lifts out. Every current, XP7 and the boost's
* reference included, then scales with VREF. Keep the start-up injecting until
* the core conducts. At code 31, with and without a 10 uA load, the loop
* gain's phase at 0.1 Hz lies near -180 degrees (-165.6 to -179.9), as if this
* inner loop turned its sign at DC, so margins are read at every crossing of
* 0 dB. At codes 0 and 16 the phase at 0.1 Hz stays within 0.13 degrees of
* zero.
*
* The start-up acts through the core (current into va, the non-inverting
* input), so Cc's feedback holds the slew of out while it acts. It bleeds the
* first-stage output (port right) only while that lies above out, which a
* working first stage never does. With en low the bias string is broken, XP5
* and XP7 are off and out is pulled to vss. Every power-down device takes its
* gate from one filtered and squared copy of en, so the block switches at one
* threshold.

* ----------------------------------------------------------------------------
* results in the whole reference
* ----------------------------------------------------------------------------
* The three blocks extracted, signoff run of the benches loop, loop_loaded,
* load and amp, worst of codes 0, 16, 31:
*   corner        DC loop gain   crossover     phase margin   with 10 uA sourced
*   typical       54.3 dB        110-121 kHz   84.6 deg       87.8 deg
*   slow_cold     53.6 dB        101-114 kHz   84.4 deg       89.1 deg
*   fast_hot      50.6 dB        111-120 kHz   85.3 deg       87.4 deg
* The ringing after a 2 uA load step is 0 % everywhere. The DC loop gain was
* 66.5 to 77.0 dB before XP7 grew and the source boost was added.
*   corner        10 uA sourced    10 uA sunk       supply current
*   typical       0.103-0.108 mV   0.163-0.172 mV   34.7 uA
*   slow_cold     0.083-0.084 mV   0.114-0.132 mV   26.0 uA
*   fast_hot      0.210-0.264 mV   0.298-0.361 mV   46.2 uA
* Offset at VREF 3.57 mV sigma over 20 samples (typical), offset gain 14.0 to
* 14.3, and 3.12 mV with this schematic in place of the drawn block. The
* drawn block holds its devices as fingers, so the draws differ.

.subckt bgr_amp vdd vss inp inn out en right

* ----------------------------------------------------------------------------
* local enable
* ----------------------------------------------------------------------------
* enabled comes from the enable filter at the end of the cell.
XENN  enb   enabled vss vss   sg13_hv_nmos  w=0.3u  l=2u     ; long, small crowbar current at each edge
XENP  enb   enabled vdd vdd   sg13_hv_pmos  w=0.6u  l=2u

* ----------------------------------------------------------------------------
* input pair
* ----------------------------------------------------------------------------
* Bulk is tied to the tail to keep VSG low for headroom at 2.7 V.
XP1   left  inn   tail  tail  sg13_hv_pmos  w=200u  l=8u     ; 1600 um2, long for output resistance, offset 0.11 mV
XP2   right inp   tail  tail  sg13_hv_pmos  w=200u  l=8u     ; 1600 um2, long for output resistance, offset 0.11 mV

* ----------------------------------------------------------------------------
* load cascodes
* ----------------------------------------------------------------------------
XN1C  left  vcas  sleft  vss  sg13_hv_nmos  w=20u   l=4u     ; matches XN2C
XN2C  right vcas  sright vss  sg13_hv_nmos  w=20u   l=4u     ; long for output resistance, 0.23 V across at fast_hot

* ----------------------------------------------------------------------------
* stacked load
* ----------------------------------------------------------------------------
* Three L = 10 um devices in series make one 36 x 30 um device near gm/ID 9.
* The first cut at 9 x 30 um (gm/ID 5) needed 0.96 V of gate drive and
* left the input pair in triode at fast_hot, code 0 (va near 0.5 V). The
* larger area keeps the load's share of the offset near 0.1 mV by hand. The gates hang
* on the cascode drain (low-voltage cascode mirror).
XN1A  sleft  left  ln1   vss  sg13_hv_nmos  w=36u   l=10u    ; stack top, gm/ID 9, VGS 0.76 V
XN1B  ln1    left  ln2   vss  sg13_hv_nmos  w=36u   l=10u    ; stack middle
XN1D  ln2    left  vss   vss  sg13_hv_nmos  w=36u   l=10u    ; stack bottom
XN2A  sright left  rn1   vss  sg13_hv_nmos  w=36u   l=10u    ; stack top, gm/ID 9, VGS 0.76 V
XN2B  rn1    left  rn2   vss  sg13_hv_nmos  w=36u   l=10u    ; stack middle
XN2D  rn2    left  vss   vss  sg13_hv_nmos  w=36u   l=10u    ; stack bottom

* ----------------------------------------------------------------------------
* second stage
* ----------------------------------------------------------------------------
XN6   out   right vss   vss   sg13_hv_nmos  w=20u   l=2u     ; 16.4 uA idle, 11 uA with 10 uA sourced, VGS sets cascode VDS
XP7   out   pbias vdd   vdd   sg13_hv_pmos  w=110u  l=2u     ; 11 x bias, 24.7 uA, 19.0 at slow_cold

* ----------------------------------------------------------------------------
* compensation
* ----------------------------------------------------------------------------
XRZ   right  zero  vss  rppd  w=0.5u  l=48u  b=0             ; 25 kOhm, zero near the output pole
XCC   zero   out        cap_cmim  w=40.8u  l=40.8u           ; 2.5 pF, loop crossover 105 to 130 kHz

* ----------------------------------------------------------------------------
* bias from VREF
* ----------------------------------------------------------------------------
* About 2 uA flow from out through eleven 25 kOhm units into XNB. The tap four
* units down holds the load cascodes, so the load VDS tracks VREF minus a VGS.
* A tap three units down left XN2C 0.18 V against 0.16 V of saturation at
* fast_hot, code 31, which cost 2 dB of loop gain.
XRB1  out   rb1   vss   rppd  w=0.5u  l=48u  b=0             ; unit, 25 kOhm
XRB2  rb1   rb2   vss   rppd  w=0.5u  l=48u  b=0             ; unit
XRB3  rb2   rb3   vss   rppd  w=0.5u  l=48u  b=0             ; unit
XRB4  rb3   vcas  vss   rppd  w=0.5u  l=48u  b=0             ; unit, cascode tap
XRB5  vcas  rb5   vss   rppd  w=0.5u  l=48u  b=0             ; unit
XRB6  rb5   rb6   vss   rppd  w=0.5u  l=48u  b=0             ; unit
XRB7  rb6   rb7   vss   rppd  w=0.5u  l=48u  b=0             ; unit
XRB8  rb7   rb8   vss   rppd  w=0.5u  l=48u  b=0             ; unit
XRB9  rb8   rb9   vss   rppd  w=0.5u  l=48u  b=0             ; unit
XRB10 rb9   rb10  vss   rppd  w=0.5u  l=48u  b=0             ; unit
XRB11 rb10  rb11  vss   rppd  w=0.5u  l=48u  b=0             ; unit
XBS   rb11  enabled nbias vss sg13_hv_nmos  w=2u    l=0.45u  ; breaks the string in power-down, gate from the filter as XOUTD
XNB   nbias nbias vss   vss   sg13_hv_nmos  w=10u   l=2u     ; diode, gm/ID 15 at 2 uA
XNT   pbias nbias vss   vss   sg13_hv_nmos  w=10u   l=2u     ; 1:1 turn to the PMOS side
XPB   pbias pbias vdd   vdd   sg13_hv_pmos  w=10u   l=2u     ; diode, gm/ID 10 at 2 uA
XP5   tail  pbias vdd   vdd   sg13_hv_pmos  w=20u   l=2u     ; 2 x bias, 4 uA tail

* ----------------------------------------------------------------------------
* power-down
* ----------------------------------------------------------------------------
XNBD  nbias enb   vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ; mirror off
* right floated near 0.47 V in power-down, and Cc lifted it with vref on the
* next wake-up while the first stage was still starved, so XN6 sank 150 uA
* from a 10 um injector. XRD holds it at vss while en is low.
XRD   right enb   vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ; second stage off at wake-up
* left kept its charge through a 3 us low pulse on en, so VREF overshot to
* 1.36 V at slow_cold, code 31 on wake-up. XLD empties it while en is low.
XLD   left  enb   vss   vss   sg13_hv_nmos  w=1u    l=0.45u  ; load gates emptied in power-down
XPBU  pbias enabled vdd vdd   sg13_hv_pmos  w=1u    l=0.45u  ; XP5 and XP7 off, gate from the filter as XOUTD
XOUTD out   enb   vss   vss   sg13_hv_nmos  w=0.3u  l=8u     ; weak, vref under 10 mV 4.6 to 5.1 us after en falls

* ----------------------------------------------------------------------------
* enable filter
* ----------------------------------------------------------------------------
* These devices come last so that the mismatch draws of the devices above keep
* their order. The weak first inverter sets the threshold of the block and
* charges XENC. Its pull-up is the weaker side, so a low pulse on en shorter
* than about 1.5 us never reaches the power-down devices, while a rising en
* acts within 0.5 us. The amplifier switches on near 1.2 V on en, well below
* the start-up, so the start-up never runs while XP5 and XP7 are off.
XENFN  filtered en       vss      vss  sg13_hv_nmos  w=0.3u  l=20u    ; strong side, low threshold
XENFP1 filtered en       enpull   vdd  sg13_hv_pmos  w=0.3u  l=20u    ; weak side, two in series
XENFP2 enpull   en       vdd      vdd  sg13_hv_pmos  w=0.3u  l=20u
XENC   filtered vss      cap_cmim w=16u l=16u                         ; 0.38 pF, power-down 1.7 to 2.1 us after en falls

* Schmitt trigger
XSP1   upper    filtered vdd      vdd  sg13_hv_pmos  w=0.3u  l=10u    ; long, little crowbar current
XSP2   enabled  filtered upper    vdd  sg13_hv_pmos  w=0.3u  l=10u
XSN2   enabled  filtered lower    vss  sg13_hv_nmos  w=0.3u  l=10u
XSN1   lower    filtered vss      vss  sg13_hv_nmos  w=0.3u  l=10u
XSPF   upper    enabled  vss      vdd  sg13_hv_pmos  w=0.3u  l=4u     ; hysteresis
XSNF   lower    enabled  vdd      vss  sg13_hv_nmos  w=0.3u  l=4u     ; hysteresis

* ----------------------------------------------------------------------------
* source boost
* ----------------------------------------------------------------------------
* XSENSE copies a twentieth of XN6's current and takes it from the reference
* set by XBSET. What the copy leaves flows through XBDIO and is mirrored
* twelve times into out, so the stage sources more as a load starves XN6.
* The boost idles at 1.3 uA and gives 6 uA with 10 uA sourced (typical).
* XP7 alone held 10 uA at slow_cold, code 0, only near 150 um, which drew
* 60 uA at fast_hot, code 31. The reference of the boost comes from pbias,
* because one drawn from vdd set PSRR at 100 kHz to 26 dB. At a current gain
* of 1 (a tenth copy) the loop gain with 10 uA sourced rose above 0 dB again
* near 2.7 MHz at fast_hot, code 31, so the gain is 0.6.
* These devices come last to keep the mismatch draws of the devices above.
XSENSE spare    right    vss      vss  sg13_hv_nmos  w=1u    l=2u     ; XN6 / 20, same length
XBSET  spare    pbias    vdd      vdd  sg13_hv_pmos  w=4u    l=2u     ; 0.4 x bias, 0.92 uA
XBDIO  spare    spare    vss      vss  sg13_hv_nmos  w=1u    l=0.5u   ; short, fast mirror
XBMIR  pboost   spare    vss      vss  sg13_hv_nmos  w=6u    l=0.5u   ; x 6
XBPDIO pboost   pboost   vdd      vdd  sg13_hv_pmos  w=2u    l=0.5u
XBOUT  out      pboost   vdd      vdd  sg13_hv_pmos  w=4u    l=0.5u   ; x 2, at most 12 x 0.92 uA into out

.ends bgr_amp
