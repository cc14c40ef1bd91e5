* ----------------------------------------------------------------------------
* ductrim.spice: trimmed 1.2 V bandgap reference, top level
* ----------------------------------------------------------------------------

.subckt ductrim vdd vss vref trim0 trim1 trim2 trim3 trim4

* ----------------------------------------------------------------------------
* blocks
* ----------------------------------------------------------------------------
Xcore     vdd vss vref va vb sense trim0 trim1 trim2 trim3 trim4  bgr_core
Xamp      vdd vss va vb vref                                      bgr_amp
Xstartup  vdd vss vref sense                                      bgr_startup

* ----------------------------------------------------------------------------
* wire capacitance
* ----------------------------------------------------------------------------
Cwvref    vref  vss  50f                                          ; vref route across the three blocks and to the pin

.ends ductrim
