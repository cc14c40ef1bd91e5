* hierarchy of the noise breakdown tests
.subckt ductrim vdd vss vref en
Xcore     vdd vss vref va vb  bgr_core
Xamp      vdd vss va vb vref en hold  bgr_amp
Cwvref    vref  vss  50f
.ends ductrim

.subckt bgr_amp vdd vss inp inn out en right
XP1   left  inn   tail  tail  sg13_hv_pmos  w=200u  l=8u     ; input pair
XN6   out   right vss   vss   sg13_hv_nmos
+ w=20u l=2u
XRB1  out   rb1   vss   rppd  w=0.5u  l=48u  b=0
XCC   zero  out   cap_cmim  w=40.8u  l=40.8u
.ends bgr_amp

.subckt bgr_core vdd vss vref va vb
X0  va net_1 vss rppd l=3.02u w=1u b=0
X57 va va e vss npn13g2 nx=1 selft=0
.ends bgr_core
