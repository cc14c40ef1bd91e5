* ----------------------------------------------------------------------------
* ductrim.spice: trimmed 1.2 V bandgap reference, top level
* ----------------------------------------------------------------------------

.subckt ductrim vdd vss vref en trim0 trim1 trim2 trim3 trim4

* ----------------------------------------------------------------------------
* blocks
* ----------------------------------------------------------------------------
Xcore     vdd vss vref va vb sense trim0 trim1 trim2 trim3 trim4  bgr_core
Xamp      vdd vss va vb vref en hold                              bgr_amp
Xstartup  vdd vss vref sense va en hold                           bgr_startup

* ----------------------------------------------------------------------------
* wire capacitance
* ----------------------------------------------------------------------------
Cwvref    vref  vss  50f                                          ; vref route across the three blocks and to the pin
Cwva      va    vss  20f                                          ; core node va to the start-up
Cwhold    hold  vss  20f                                          ; amplifier first stage to the start-up
Cwen      en    vss  30f                                          ; pin to the amplifier and the start-up

.ends ductrim
