.. ----------------------------------------------------------------------------
.. failures.rst: design failures met on Ductrim, with cause and fix
.. ----------------------------------------------------------------------------

Ductrim design failures
=======================

Each note below is a failure that a simulation showed during design, its
cause and the fix now in the tree. All were seen on the schematic at the
typical corner unless a corner is named.

1. Operating point lost to HBT self-heating
-------------------------------------------

The operating point of the whole reference stopped on a NaN from the
temperature limiting function of the npn13G2 model, and the run ended with
"timestep too small" on a Q1 unit. The thermal node of a unit carrying no
current has no defined temperature rise. Self-heating is now off on every
npn13G2 of bgr_core (selft=0). A unit dissipates under a microwatt, so the
heating lost is a few millikelvins.

2. Dummy bipolars corrupted DC sweeps
-------------------------------------

With the 28 dummy units of the array in the schematic (every terminal at
vss), DC sweeps of temperature reported singular matrices at the dummies'
internal emitter and base nodes and gave VREF up to 2 mV away from the
transient solution. The dummies were removed from the schematic. They carry
no current, LVS drops shorted dummies, and the layout still draws them.

3. No operating point from scratch
----------------------------------

Newton, gmin stepping and source stepping never found the operating point of
the closed loop, and the transient operating point of ngspice (optran) failed
at random with "timestep too small", at any corner and code. Decks that relied
on it gave no figure. Two changes made the operating point sound. A 1 PΩ shunt
on every node (rshunt=1e15) lets Newton converge in the cold, at a cost under
3 uV on VREF. The AC benches hand the node voltages at the end of a transient
power-up to the operating point as .nodeset, so the psrr, loop and amp benches
became command benches.

4. Supply ramp of optran left the supply at zero
------------------------------------------------

With a supply ramp time in the optran settings, the first operating point was
right, and every later analysis of the same run saw all sources at 0 V, so a
temperature sweep decayed to 0 V after two points. No supply ramp is used in
optran, and the power-up state of failure 3 replaced optran as the start.

5. Start-up released before the amplifier could hold VREF
---------------------------------------------------------

The first start-up released on sense (node T) near 0.5 V. VREF then stalled
near 0.56 V, because the amplifier takes its bias from VREF and was still
starved. Raising the release to 0.58 V started the typical corner, but at
slow_cold with a 10 us ramp VREF sat near 0.68 V for 120 us and settling
missed by 495 mV. At that level the starved first stage held the gate of the
second-stage NMOS high, and that device sank the whole 25 uA of injection.
The release now needs VREF itself near 0.95 V (typical) through a weak
detector on vref in series with the one on sense, and the injector is five
times stronger, so it overrides the starved amplifier. Both ramps then settle
at slow_cold.

6. DC sweeps drifted and lost track
-----------------------------------

DC sweeps started from a power-up state still failed. A code sweep at 47.5 C
lost track at the step from code 16 to 15, where all five bypass gates flip at
once, and stepping the code in Gray order cured that. Temperature sweeps then
lost track near -40 C in some mismatch samples, and the two halves of a sweep
that met at 27.5 C differed by up to 0.5 mV, each within ngspice's tolerance
of a high-gain loop. Every settled value now comes from a transient instead,
one power-up per temperature with the codes stepped by PWL drivers, read where
VREF moves less than 10 uV in 10 us. The transient's settled value did not
change with reltol from 1e-4 to 1e-6. A few samples stop on "timestep too
small" early in the power-up at a 1 us step limit, and those runs are repeated
at 0.2 us.

7. Amplifier gain collapsed at fast_hot
---------------------------------------

The first sizing of bgr_amp gave 37 dB of loop gain at fast_hot, because the
right-hand load cascode had only 40 mV across it. The cascode tap was moved one
unit down the bias string and the second-stage gate voltage was raised (NMOS
width 60 to 20 um, PMOS width 70 to 80 um).

8. Loop gain said to change sign at DC
--------------------------------------

This note first said that the bias loop of bgr_amp turns the sign of the loop
gain at DC. The loop bench now prints the phase of the loop gain at 0.1 Hz
for codes 0, 16 and 31. In every run of the extracted core it lies between
-0.1 and -0.4 degrees, so the sign does not turn at any locked corner or
code, and the claim was wrong. The bench still takes the phase at each
crossover into -360 to 0 degrees, and a load-step transient (failure 14)
shows the closed loop stable without relying on the Tian phase.

9. Input pair out of headroom at fast_hot, code 0
-------------------------------------------------

At fast_hot VREF at code 0 stayed at 0.96 V instead of about 1.09 V, and
v(va) - v(vb) grew to 10 mV. With RT near zero, va sits at 0.50 V, so the
tail of the PMOS pair sat at 0.97 V while the load's gate node (left) needed
0.89 V, which left the pair 80 mV of VDS. The stacked NMOS load ran at gm/ID 5
with 0.96 V of gate drive. Its width went from 9 to 36 um, which brings it
near gm/ID 9 and 0.76 V and leaves the pair at least 0.33 V at fast_hot, code
0. The larger gate area holds the load's share of the offset.

10. Start-up injected into running low codes
--------------------------------------------

A DC sweep of bgr_startup alone at slow_cold and 3.6 V, with sense at
0.82 V, released the injection only at vref = 1.13 V. VREF at code 0 is
1.146 V there, so a slow sample trimmed low was injected into while running.
The detector XDET was weak (w=0.3u l=10u) and ran in strong inversion, so its
release followed the pull-up current, which doubles from 2.7 to 3.6 V. A
detector of w=0.5u l=4u released at 0.59 to 0.92 V, but at slow_cold and
2.7 V it let go at 0.84 V, where the amplifier's bias from VREF is starved,
and VREF was still 377 mV low 100 us after a 10 us ramp. The detector is now
w=0.5u l=6u and releases between 0.63 V (fast_hot, 2.7 V) and 0.99 V
(slow_cold, 3.6 V). The ramp bench at code 0, slow_cold and 3.6 V is kept as
the row settling_code0_high.

11. Loop gain short of 65 dB at fast_hot
----------------------------------------

The loop bench gave 63.0 dB of DC loop gain at fast_hot. The output cascode
XN2C had 0.18 V across it against 0.16 V of saturation at code 31. Moving
its gate tap one unit further down the bias string raised that to 0.23 V
and the gain to 65.0 dB, still short. Doubling the cascode length (l=4u) gave
65.9 dB and a longer input pair (l=8u) 66.6 dB, each alone, at an unchanged
margin. Both are now in, so the extra gain comes from the first stage.

12. Extracted coupling capacitors stalled the transients
--------------------------------------------------------

With the extracted bgr_core a 20 us power-up of the loop bench's circuit
took 383 s against 7 s without the coupling capacitors, and the loop bench
did not finish within signoff's 30 minutes at fast_hot. About 1,300 of the
1,844 coupling capacitors are under 0.1 fF and hold 5 % of the extracted
capacitance. Leaving them out took the same power-up to 7 s, while moving
every coupling capacitor to ground took 8.5 s. ductrim.extracted now drops
coupling capacitors under 0.1 fF and keeps the rest as extracted.

13. Phase margin read on the first crossover only
-------------------------------------------------

With Cc a third of its value the loop bench read 92 degrees of margin at
typical, while a load step rang by 49 %. The loop gain fell through 0 dB at
210 kHz and rose above it again near 1 MHz, where a resonance lifted it by
5 dB, and the bench judged only the first crossing. It now judges every
crossing of 0 dB and keeps the least margin, which reads 9.6 degrees for
that case and agrees with the ringing.

14. Load step after a separate operating point
----------------------------------------------

The load step first ran as its own transient from the power-up state given
as .nodeset. Its operating point failed at slow_cold with "timestep too
small" on node trim0. The step now follows the power-up in the same
transient, 10 us after the 200 us of settling, with no operating point.

15. Self-heating of the extracted dummies
-----------------------------------------

signoff's extraction writes each npn13G2 as `npn13g2 nx=1` with no selft,
so the 28 dummies of the array return at the kit's default selft=1 with
every terminal at vss. The review of the first circuit saw the loop bench
stop on "timestep too small" with 28 such instances added to the schematic.
A 20 us power-up of the extracted core with selft=1 on every unit did not
stall here, so the case was not reproduced on the drawn core. The benches
still simulate the extracted netlist with selft=0 on every npn13G2, made by
ductrim.extracted, so the extracted core and the schematic agree.

16. Ramp at ss, -40 C and 3.6 V stopped
---------------------------------------

`make crossings` ran the ramp bench with a 10 us ramp at ss, -40 C, 3.6 V
and code 16. The transient stopped 2.5 us into the ramp with "timestep too
small" on a Q2 unit of the extracted core, and the deck then printed a
settling error of 1100 mV from its empty measures. signoff refuses a log that
holds a stopped transient, so the deck cannot simply try again at a smaller
step. A 0.2 us step limit ran through at 2.4 times the run time, and gmin of
1e-15 S with abstol of 1e-13 A ran through at the old time, so the ramp deck
now sets those two options. A transient that stops before its end now gives
no figure. The case is kept as the row settling_high.

17. One try for the power-up before an AC bench
-----------------------------------------------

The planted fault compensation_third gave no figure at slow_cold, so signoff
could not count its row as failed. A copy with Cc tied across Rz did the
same, although its margin at the other corners was the design's. Both power-
ups stopped about 3 us into the 10 us ramp on the same Q2 unit. The power-up
that seeds the loop and psrr benches had a single try, while the settled
sweeps already had three. It now takes the same three tries. Cc at a third
then reads 19.4 degrees at slow_cold. Cc across Rz reads 82.4 to 86.3
degrees over the corners against the design's 84.5 to 87.7, so the nulling
resistor does little at this crossover.

18. Model with a constant emission coefficient
----------------------------------------------

The first fit of models/ductrim.va took dVBE as nf (kT/q) ln 8 with one nf,
and missed the whole reference by 10.4 mV at typical (125 C, code 31). The
block run of one npn13G2 unit at two currents in the ratio 8 shows the
quotient dVBE / (kT/q ln 8) rising from 1.012 at -40 C to 1.041 at 125 C, so
the kit's HBT does not hold a constant emission coefficient at these
currents. The model now takes nf (1 + nf_tc1 dT), both fitted from that run,
and agrees within 0.17 mV at typical.

19. A model fault that the layout script could not draw
-------------------------------------------------------

The first planted fault for the model gave the MSB segment 15 strips in the
schematic and the layout script. With an odd strip count the RT string ends
on the other side of the row, so every tap from s3 down changes ends. The
tap drops of layout/resistors.py assume the bottom ends, and three tries at
rewiring them in the patch left s3 to s0 shorted in LVS. The fault
trim_bits_swapped (drivers of bits 3 and 4 swapped in both) stands instead.
It keeps LVS matched and puts the model 52 mV from the reference at code 16
at typical.

20. Start-up lost to the loop at the degenerate point
-----------------------------------------------------

With mismatch at slow_cold and a 10 us ramp, 5 of CI's 20 samples of the
extracted core and 6 of 20 at seed 2 were 42 to 454 mV low 100 us after the
ramp, the worst near VREF = 0.75 V. The settling row runs without mismatch,
so CI passed. In the slow state the core sits at its degenerate point (va =
vb, no dVBE across R2), and the amplifier, biased from vref, is alive and
holds va = vb there. Kick was up and XINJ drove current into vref, but XN6
sank it, because vref is the node that the loop controls. A start-up that
injects there cannot break a state that the loop holds. The start-up now also
pulls the amplifier's first-stage output (port right of bgr_amp, net hold) to
vss through XOVR while kick is high, so the second stage is off and the
injection and XP7 lift vref. Every sample of both draws then came within 2 mV
in 6.6 to 8.8 us after the ramp. The case is kept as the rows
settling_samples and hung_start. The hung bench, started from the node
voltages of the slow state, reads 62.8 us at slow_cold without XOVR and 6.5
us with it.

21. Transients stopped on a Q2 unit at zero bias
------------------------------------------------

After the start-up change, 3 of 20 mismatch samples of the ramp bench at
slow_cold stopped with "timestep too small" on a Q2 unit 2 us into the 10 us
ramp, where every node of the core is within millivolts of vss. The same
samples had run through before, and the stop moved with any change of step
control, so it is numerical. With trtol at 1 every sample ran through at
about 1.25 times the run time, where a 0.2 us step limit cost 2.5 times. The
power-down bench then stopped in 1 of 20 samples at typical, 90 ns after en
rose from a state with every node at vss, with trtol at 1 and a 1 us step
limit. A 0.5 us step limit runs all 40 samples at typical and slow_cold at
1.07 times the run time. The ramp, hung and power-down decks set trtol at
1, and the power-down deck also the 0.5 us limit.

22. Release above 1.0 V with the override
-----------------------------------------

XOVR turns off only when kick falls near its threshold, while XINJ turns off
when kick falls below vref plus a threshold. The release of the whole
start-up therefore lies 30 to 40 mV of vref above that of the injection
alone, and with the detector at w=0.5u l=6u it reached 1.016 V at slow_cold
and 3.6 V against 1.0 V. A weaker XOVR (w=1u l=4u instead of w=2u l=1u) moved
it by 2 mV or less. The detector is now w=0.5u l=5u, which releases between
0.642 V (fast_hot, 2.7 V) and 0.978 V (slow_cold, 3.6 V), and the bench
release keeps the figure as the row startup_release.

23. Planted compensation fault oscillated with the start-up
------------------------------------------------------------

With Cc at a third of its area, the loop bench at fast_hot gave no figure,
so signoff could not count the fault compensation_third as caught. The
power-up ended in a sustained oscillation of VREF between 0.52 and 1.56 V,
and kick rose to 1.45 V in every cycle. The loop rings far below the
release voltage, the start-up acts again and holds the second stage off,
and VREF overshoots. The operating point taken from the end of that power-up
was 0.83 V, and the loop gain there never crossed 0 dB. The power-up before
each AC bench now keeps its last 10 us at 0.5 us steps. VREF swinging by more
than 5 mV and crossing its mean four times or more is an oscillation, for
which the loop bench prints a phase margin of 0 and the swing. A swing
without crossings is a power-up that has not settled and gives no figure.
The fault now reads 0 degrees at fast_hot (swing 981 mV), 8.7 at typical
and 17.0 at slow_cold.

24. Settled sweeps repeated every temperature after one stop
------------------------------------------------------------

The temperature sweeps of the trim bench run 20 power-ups in one deck, and
after the start-up change one power-up in about twenty stopped with
"timestep too small" on a Q2 unit a microsecond into the ramp. The whole
deck was then run again at a 0.2 us step limit, which cost about three
times the run. In CI 33 of 60 trimmed sweeps took that second try. ngspice
goes on to the next temperature after a stopped power-up, so a further try
now reruns only the temperatures whose table does not reach its end.

25. Overshoot on power-up and wake-up
-------------------------------------

After the override of note 20, every sample settled, but VREF peaked at
1.794 V at slow_cold and 1.581 V at typical after a 10 us ramp, and at
1.48 to 1.61 V on a wake-up. While kick was high, XOVR held the first-stage
output at vss, so XN6 was off and XP7 lifted vref at about 3.7 V/us with
nothing against it. When XOVR let go, the first stage had to recharge Cc and
lift the gate of XN6 before the second stage could sink again. XOVR is gone.
XUNB, gated by kick, sources current into va, the amplifier's non-inverting
input, so the amplifier itself drives vref up with Cc's feedback acting and
turns back once kick falls. VREF now peaks within 3.8 mV of its final value
over every corner, both ramps and 20 samples a corner. A first XUNB that
drew from vref instead of vdd let the first stage run to vss during a 1 ms
ramp at slow_cold, and VREF then peaked at 1.43 V. The rows vref_peak,
vref_peak_high, vref_peak_samples, wake_peak and wake_peak_samples keep the
case.

26. Two thresholds on en
------------------------

XPBU and XBS in bgr_amp took en itself, while every other power-down device
took enb from a local inverter near VDD/2. With en at VDD/2 the start-up ran
while XP5 and XP7 were off, so VREF sat at 0.813 V with 172 uA drawn at
typical, and a 1 ms ramp of en drew 212 uA. A 20 ns low glitch on en
emptied the 5 pF through XOUTD and restarted the reference. Each block now
makes one decision from en: a weak long-channel inverter charges a
cap_cmim, a long-channel Schmitt trigger squares it, and every power-down
device of the block takes that decision. The start-up switches at about
0.6 VDD and the amplifier near 1.2 V, so the start-up never runs while the
amplifier is off. XOUTD is weak (w=0.3u l=8u) and pulls vref below 10 mV
5 to 7 us after en falls. The first enable inverters at l=0.45u drew spikes
of 107 uA at each edge of the Schmitt trigger, so they are now 2 um long.
Filter capacitors returned to vdd, so that both blocks power up disabled,
delayed the start-up's kick by 2.8 us in a 10 us ramp and stopped the
1 ms ramp at slow_cold on a Q2 unit, so both return to vss. The enable bench
keeps the cases as rows enable_half, enable_ramp and enable_glitch.

27. Start-up current during a slow en ramp
------------------------------------------

With the repaired start-up, a 1 ms ramp of en drew 151 uA at typical. The
first-stage output floated near 0.47 V in power-down, and while the first
stage was still starved at wake-up, Cc lifted it with vref, so XN6 sank
most of the 10 um injector's current. XRD now holds the first-stage output
at vss while en is low, which brought the peak to 55 uA at typical and
73 uA at fast_hot. A weaker injector lowers the current further, but the
hung bench starts with the first-stage output at 1.25 V, and there XN6 must
lose to XINJ. At w=3u one sample of 20 at typical stalled near
vref = 0.41 V with the cascodes starved and took 127 us, and at w=1u l=4u
every corner stayed dead. A weak pull-down of the first-stage output while kick
is high, added to the weaker injector, brought back overshoot at slow_cold
(1.46 to 1.67 V). XINJ is w=4u l=1u, which draws at most 56 uA of supply
during the en ramp (fast_hot) and, with the bleed of note 30, leaves every
hung sample within 19 us.
The row enable_ramp_current holds 60 uA with a margin of 4 uA at fast_hot,
and it runs without mismatch.

28. Bistable enable filters and the operating point
---------------------------------------------------

The Schmitt triggers of the enable filters have two solutions with en high.
The hung bench holds the degenerate state as initial conditions, and in 4
of 20 samples at slow_cold its operating point failed and fell back to a
transient operating point that ignored them, so the bench gave no figure.
The release bench's DC sweep stopped near the release at slow_cold and
3.6 V. Both decks now give the operating point the state of the filters
with en high as .nodeset, placed after the instance, since ngspice ignored
it before. The release sweep also takes 200 tries a point and the gmin,
abstol and shunt of the transient decks. The power-down and enable benches
stopped on a Q2 unit at zero bias in one of three corners after the
circuit changes. The power-down bench now prints at 0.1 us, which ran every
corner and 60 power-down samples. The enable bench prints at 0.05 us,
because at 0.1 us the planted fault enable_filter_fast stopped during the
en ramp at slow_cold, so signoff could not count its row as failed.

29. A 1 us pulse on en no longer reaches the blocks
---------------------------------------------------

The power-down bench's 1 us low pulse on en was meant to turn the reference
off and on in the middle of operation. The filter of note 26 rejects pulses
up to about 1.5 us, so the row enable_pulse now passes with VREF untouched.
The bench adds a 3 us pulse, which turns the amplifier off for about a
microsecond. The core then empties the 5 pF to about 40 mV before the
amplifier returns, so the start-up restarts the reference. The rows
enable_partial and enable_partial_peak keep that case.

30. Degenerate state at fast transistors, 125 C and 2.7 V
---------------------------------------------------------

`make crossings` with the injector of note 27 started the hung bench's
degenerate state at ff, 125 C and 2.7 V only after 157 us, 914 mV low 100 us
after the release. vref fell to 0.24 V within a microsecond, the amplifier
starved, and its first-stage output (hold) and mirror gate floated near
1.13 V, so XN6 sank the 120 uA that XINJ could give with kick clamped at
1.65 V. A bleed of hold to vss while kick is high started it, but every
bleed that acted while vref rose, from a stack of eight 0.3/10 um devices
to one limited to about 0.1 uA, lifted VREF to 1.44 V in a 1 ms ramp at
slow_cold, where the starved first stage could not outweigh it. XBLEED1 is
a PMOS with its gate on vref and its source on hold, so the bleed conducts
only while hold lies a threshold above vref, which a working first stage
never does. The crossing then starts in 36 us and every locked row holds.

31. Output collapse near 7.5 uA of load
---------------------------------------

A transient on a copy of the typical psrr deck with 8 uA sourced from vref
dropped VREF to 0.81 V, and at slow_cold 5 uA was already too much. XP7
sourced 18.6 uA at typical and 13.7 uA at slow_cold, of which the core and
the bias string took about 9.6 uA, so a class-A stage had little to give.
XP7 alone held 10 uA at slow_cold, code 0, only from about 150 um, where
the supply reached 59.8 uA at fast_hot, code 31, because the bias from vref
through rppd to a diode is nearly halved at slow_cold by the diode's VGS.
XP7 is now 110 um and a source boost mirrors what XN6 does not take into
out (notes 32 and 33).

32. Source boost from a current drawn from vdd
----------------------------------------------

A boost whose reference came from a long PMOS with its gate at vss gave a
current nearly flat over the corners (1.1 to 1.5 uA) and started the
reference into a 10 uA load at slow_cold. Its loop gain rose above 0 dB
again near 1.6 MHz at typical without a load, with the boost active at idle
at a current gain of 1.5. Held at a fixed current without the copy of XN6,
the loop was clean, but PSRR at 100 kHz fell from 47 dB to 26.5 dB, because
the boost's current followed vdd. The reference of the boost is now taken
from pbias, so it scales with VREF as XP7 does.

33. Loop gain above 0 dB again with 10 uA sourced
-------------------------------------------------

With the boost from pbias at a current gain of 1 (a tenth copy of XN6,
mirrored ten times), the loop gain with 10 uA sourced rose above 0 dB again
near 2.7 MHz at fast_hot, code 31. At a gain of 0.5 the boost was active at
idle at typical and fast_hot, which raised the supply current. At a gain of
0.6 with XP7 at 110 um the loaded margin is 87 to 88 degrees at every corner
and the supply current at typical is 34.6 uA.

34. Power-up into a constant load at slow_cold
----------------------------------------------

Every output stage whose current scales with VREF leaves a second state
under a constant load. At slow_cold, code 16, a power-up with 10 uA drawn
from vref from the start stays at 0.847 V. With 8 uA it starts. Typical and fast_hot start with 10 uA. A load of that size must be
connected after VREF is up, so the load bench steps it in after the
power-up. This stays a limit of the design, stated in the datasheet.

35. Power-down bench stopped after the output stage change
---------------------------------------------------------

The powerdown deck at typical, code 16, stopped with "timestep too small"
on a Q2 unit 1.4 us after en rose, with the step limited to 0.5 us. Limits
of 0.2 us and 0.4 us, and print steps of 0.05 us and 0.2 us, each ran
through. The deck now limits its step to 0.2 us.

36. Noise analysis on KLU and its per-device totals
---------------------------------------------------

ngspice-45 here is built with KLU, which refuses .noise, so every noise
deck asks for Sparse and the bench refuses a log that names another solver.
The spectrum is in the plot before the integrated totals, so the deck
selects it with `setplot previous` before writing it. ngspice's integrated
per-device totals came out up to 8592 times the integral of the same
device's density for the OSDI devices (PSP MOS and the model inside rppd),
so the record integrates each device's density in Python and checks the
sum against onoise_total.

37. Overshoot after a 3 us en pulse at code 0
---------------------------------------------

The powerdown run at slow_cold, code 0, of the CI run with the source boost
printed a peak of 1.1803 V after the 3 us low pulse on en, 33.7 mV above
the final VREF of 1.1466 V. The same run with the earlier output stage
peaked 0.03 mV above. The larger XP7 and the boost are the only change, and
which of them lifts VREF was not traced. The peak stays far below the
project's limit of 1.32 V, and the row enable_partial_peak, like wake_peak,
now judges codes 0, 16 and 31 instead of code 16 alone. The overshoot itself
is not repaired.

38. Loop gain above 0 dB again at ss, -40 C and 3.6 V
-----------------------------------------------------

`make crossings` with the source boost read a phase margin of -130 degrees
at the crossing slow_cold_high. The loop gain crosses 0 dB near 100 kHz with
85 degrees of margin, falls to -16 dB near 0.7 MHz, where its phase passes
-180 degrees (a gain margin of about 15 dB), and rises again to +3 dB
between 2.1 and 5 MHz with its phase near -310 to -435 degrees. The project's
measure takes the least margin over every crossing of 0 dB and so reads the
upper one. The power-up settled without a swing and the 2 uA load step rang
by 0 % there. At the three locked corners and the other crossings the loop
gain crosses 0 dB once, and at typical the same peak near 4 MHz stays just
under 0 dB. A current gain of 1 in the boost gave the same rise at fast_hot,
code 31, under load (note 33).

The boost's copy of XN6 causes it. At that crossing the loop bench read
84.6 degrees with XBOUT at a tenth of its width and 83.8 degrees with
XSENSE's gate at vss (a fixed boost), while there the boost idles with only
13 nA through XBDIO. Three repairs were tried there and recorded. The
nulling resistor at 12.5 kOhm instead of 25 kOhm read -148.8 degrees. A
low-pass of 1 MOhm (rppd) and 2 pF (cap_cmim) ahead of XSENSE's gate read
16.5 degrees with 21 % ringing after the 2 uA load step, and with 5 pF
30.0 degrees and 12 % ringing. The rise came from the loop bench, not from
the loop (note 50).

39. Load figures from a ramp and from an operating point
--------------------------------------------------------

A load rising linearly from 0 to 30 uA over 1.5 ms read -0.31 mV at 1 uA
(fast_hot, code 0), against -0.07 mV from a step held 2 ms, because above
its dominant pole the loop's output impedance rises with frequency and a
ramp offsets VREF by about 0.24 mV. The load record uses a staircase of
0.2 uA stairs of 15 us, which agrees with the steps within 0.5 uV. An
operating point found with `optran` from the unloaded state gave errors of
millivolts, and a loop_loaded power-up with its load present from the start
drove vref to -0.50 V, so the load ramps in after the supply and the AC
analysis starts from that loaded power-up.

40. Thick-oxide and buried-layer rules between separate device cells
--------------------------------------------------------------------

The first rows of the amplifier's input part placed each NMOS as its own kit
cell 1 um from the next, so their thick-oxide regions lay 0.46 um apart
against the 0.86 um of TGO.e (10 errors). One ThickGateOx rectangle now
covers each NMOS row. In the transistor rows a row's thick-oxide box was
sized from its tallest transistor, and in the Schmitt-trigger row the 0.78 um
ptap ties stood taller than the 0.3 um devices, so the box ended 0.22 um past
a tie's active against 0.27 um (TGO.a). The row height now counts the ties.
In the pair's n-well every ntap1 draws its own nBuLay square, and at a 2 um
tie pitch these sat 0.52 um apart (NBL.b, 82 errors) where the well edge ran
only 0.5 um past the ties. The well now reaches 1.3 um past the outer tie
rows, so the squares merge into the buried layer grown from the well.

41. Drain strips of the input quad shorted to tail in LVS
---------------------------------------------------------

The abutted halves of the input pair share their tail strips, and the strip
positions of two neighbours differed by floating-point noise. The list of
strips then held duplicates, the drain indices picked tail strips, and
their vias joined both drain bands to tail ("ports tail and left are
shorted"). Placed positions are rounded to 1 nm, so shared strips compare
equal.

42. Labels inside a part cell never reach the extraction
--------------------------------------------------------

signoff's flat GDS for LVS and extraction keeps only the labels of the top
cell. The nets labelled inside the amplifier's input part (sleft, sright,
ln1, ln2, rn1, rn2) came out as generated names. The benches set .ic and
.nodeset on nbias, kick, filtered, enabled and enb by name, so every net that
must keep its name is labelled in the block's own cell.

43. Drawn couplings lifted the amplifier's 4 MHz resonance above 0 dB
---------------------------------------------------------------------

The first extraction of bgr_amp read a phase margin of -86 degrees at
typical, code 16, with a second crossing of 0 dB at 1.56 to 1.67 MHz and
+10.8 dB at 3 MHz. The schematic holds that resonance 1 to 2 dB under 0 dB
(note 38). Full-height Metal3 columns and long adjacent tracks coupled live
nets into pbias (11.4 fF from spare, 8.9 fF from tail, 4.6 fF from out and
4.1 fF from rb11) and loaded spare and pboost with 25 to 27 fF each, against
5 fF estimated. Runs of the code-16 loop deck with groups of extracted
capacitors removed found it: without those on pbias, spare and pboost the
peak fell to -11 dB. Shielding spare and pboost with vdd as well made it
worse (+7.8 dB), because their capacitance to vdd matters as much as the
coupling. The boost devices now sit at the left ends of both analog rows
beside their own columns, the columns of inner nets span only their own
tracks, pbias runs between vdd shield tracks and the track pitch is wider.
pbias then couples under 1 fF to every live net but out (4.6 fF), and the
peak reads -1.4 dB at typical, code 16, with a phase margin of 84.7 degrees.

44. Start-up extraction that never ended
----------------------------------------

The stubs from the upper rows of bgr_startup ended 0.15 um short of their
Via1, so those vias had no Metal1 under them. DRC reported V1.c1 in 75
places, but Magic's extraction in the LVS step ran over 20 minutes at full
CPU and wrote an empty netlist before it was stopped. The stubs now end
0.15 um past their via, and the whole block extracts in about a second.

45. A fault patch left a port without a device
----------------------------------------------

The patch startup_injector_cut moves the sources of XINJ and XUNB to a stub
net, so no device of the start-up reaches va any more, and the layout script
gave va no track (KeyError). A port that no device reaches now gets a spare
track with its pad, so the patched layout keeps every port and LVS matches.

46. Overshoot after a short power-down, with the amplifier drawn
----------------------------------------------------------------

With the three blocks extracted, VREF peaked at 1.356 V after the 3 us low
pulse on en at slow_cold and code 31 (row enable_partial_peak, at most
1.32 V). The extracted enable nets of bgr_amp carry about 30 fF more than
their estimates, so its filter switched off about 0.5 us later and the
amplifier stayed off for only about a microsecond. Removing those
capacitors from the netlist brought the peak to 1.263 V, but the schematic
itself peaked at 1.339 V after a 2.6 us pulse, so the layout had only moved
a hazard of the circuit into the pulse that the row judges. The cause lies
in what a short power-down leaves behind. The gates of the NMOS load (left)
keep their charge, so on wake-up the first stage can pull right, and with
it XN6, down while the start-up lifts vref through va. XP7 and the boost
then drive vref on after the start-up lets go, until right has recovered.
A full power-up starts with left empty, and the first stage cannot act
before the bias from vref has charged it (the start-up's own comment). XLD
(1 um by 0.45 um) now empties left while en is low, so every wake-up starts
from that state. With it, pulses of 2.6 to 3.2 us peak 1.3 to 2 mV above the
final VREF at slow_cold, typical and fast_hot, codes 0 and 31 (powerdown
deck with the pulse length changed, extracted blocks with XLD added to the
amplifier's netlist by hand, before it was drawn). The overshoot of 33.7 mV
after the 3 us pulse at slow_cold and code 0 (note 37) became 1.3 mV.

47. A 50 ns glitch on en reached vref through the amplifier's wiring
--------------------------------------------------------------------

The first drawn bgr_amp moved VREF by 2.35 mV after a 50 ns low glitch on en
at typical (row enable_glitch, at most 2 mV, 0.18 mV on the schematic). The
pin net en coupled to out by 3.07 fF, to enabled by 6.3 fF, to filtered by
1.07 fF and to right by 0.78 fF, and 3.3 V across 3 fF into 5 pF alone is
2 mV. Removing the en to out and en to right capacitors from a copy of the
netlist left 1.12 mV, so the kick on enabled counted too. en now enters at
the bottom edge and rises straight to the filter devices at the row ends,
beside vss, vdd and enpull only. A first redraw that shortened enabled made
the glitch worse (1.03 mV), because with less capacitance to vdd its
couplings to filtered, enpull and lower (about 7 fF each) pulled it further.
A vdd shield track now separates the nets that move with en from enabled and
enb. The couplings of en to out, enabled and right are now 0, and the glitch
reads 0.37 mV at typical, 0.26 mV at slow_cold and 0.40 mV at fast_hot. Two
intermediate placements lifted the loop's 4 MHz resonance (left beside spare
by 0.54 fF gave -0.99 dB, enabled under the pbias gates gave 1.1 fF), so XLD
sits last in its row and XPBU first in its own.

48. Supply current of an en ramp with the load gates emptied
------------------------------------------------------------

XLD (note 46) raised the largest supply current during a 1 ms en ramp from
44.2 to 58.6 uA at typical and from 26.2 to 41.7 uA at slow_cold (fast_hot
57.2 and 56.9 uA), against the limit of 60 uA of enable_ramp_current. At
the crossings it reads 73.4 uA at ss, -40 C and 3.6 V (48.2 uA before) and
65.2 uA at typical transistors with fast passives (46.7 uA before). The
likely cause, which no probe run has confirmed, is that without XLD the load
gates were not held at vss, so the first stage could pull right down as soon
as the start-up acted. With them empty, right rises with the tail current
and XN6 sinks the injector's current until the bias from vref has charged
left, which is what limits the overshoot of a supply ramp. The locked rows hold, and the crossing figures stand in
signoff/pending as enable_ramp_crossings. No repair was tried.

49. Fault builds that broke each other's device cells
-----------------------------------------------------

In the clean-clone CI run the faults output_boost_narrow and
enable_filter_fast failed to build. signoff builds the layout faults in
parallel copies of the project, and the kit's PCell library writes each
preprocessed module to the temporary folder under a fixed name and deletes
it after loading. One KLayout run deleted /tmp/via_stack_code_pre.py while
another read it, KLayout reported the error and still exited 0, and the
copy kept its unpatched device file, so LVS refused the patched schematic.
The earlier full run in the working tree had passed by luck. `make gds` now
gives KLayout a temporary folder inside the tree (TMPDIR) and removes the old
device file first, so a failed KLayout run stops the build. Three parallel
`make gds` in separate copies then ran without an error.

50. Loop bench read the coupling of its two probe copies
--------------------------------------------------------

The loop benches held two copies of the reference, one for each injection of
Tian's probe, on one supply through 10 Ohm, one en node through 10 kOhm and
one set of trim nodes. One AC run drove the 1 V voltage injection of one copy
and the 1 A current injection of the other. The second copy swung by
kilovolts in that linear analysis, and part of it reached the first through
the shared nodes. Above about 0.5 MHz, where the loop gain is small, the
bench read that coupling and not the loop. At ss, -40 C and 3.6 V, code 16,
the two-copy form read three crossings of 0 dB, +7.0 dB at 3 MHz and a least
margin of -125.0 degrees. One copy with the two injections in two AC runs
reads one crossing at 118.9 kHz with 86.9 degrees, -27.9 dB at 2 MHz and
-43.4 dB at 5 MHz (doc/runs/loop_coupling.md). The coupling also lowered the
loop gain at 0.1 Hz there from 89.8 to 70.7 dB.

The loop and loop_loaded benches and the loop curve of `make plots` now take
one copy and run the voltage injection and then the current injection as two
AC analyses from the same nodeset. A run whose two operating points differ
in VREF by more than 1 uV gives no figure. At the three locked corners every
code gives one crossing, with 86.6 to 88.5 degrees unloaded and 85.7 to
88.3 degrees with 10 uA sourced. The four crossings give one crossing with
86.8 to 88.3 degrees unloaded (`make crossings`). Above 1 MHz the loop gain
stays at least 15 dB under 0 dB in all of these runs. The margin of -146 degrees at
slow_cold_high (note 38) is gone, and that item has left signoff/pending.

Notes 33 and 43 and design review row RV-21 rest on readings of the
two-copy bench above 0.5 MHz, and so does the loop gain curve of datasheet
section 6, which was not made again. Only the case of note 38 was measured
in both forms.

51. Amplifier load row out of reach of a substrate tie
------------------------------------------------------

The input part of bgr_amp tied the substrate in its ring and in a strip
between the load row and the cascode row, and that strip spanned the cascode
row only. The load devices are 36 um tall, so the middles of the slots 1B and
1D lay 21.7 um from the nearest tie, beyond the 20 um of LU.b. signoff's drc
showed no error, because the kit's deck flags an N+ area only where no part
of it lies within 20 um of a tie, and each slot reaches the ring at its lower
edge. The strip now runs from the left riser to the right ring, and the
farthest point of N+ in the block lies 19.77 um from a tie. `make latchup`
(layout/latchup.py) measures the rule part by part within `make test`, and
the planted fault latchup_strip_short puts the short strip back.
