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

8. Loop gain changes sign at DC
-------------------------------

Every current of bgr_amp scales with VREF, including the second-stage source,
and this local loop has a gain above one at DC. The loop gain seen at the
break between bgr_amp out and vref therefore starts near -180 degrees, while
it still crosses over with margin. The loop bench takes the phase at crossover
into -360 to 0 degrees before it forms the margin, and its test includes a loop
whose sign turns at DC.

9. Input pair out of headroom at fast_hot, code 0
-------------------------------------------------

At fast_hot VREF at code 0 stayed at 0.96 V instead of about 1.09 V, and
v(va) - v(vb) grew to 10 mV. With RT near zero, va sits at 0.50 V, so the
tail of the PMOS pair sat at 0.97 V while the load's gate node (left) needed
0.89 V, which left the pair 80 mV of VDS. The stacked NMOS load ran at gm/ID 5
with 0.96 V of gate drive. Its width went from 9 to 36 um, which brings it
near gm/ID 9 and 0.76 V and leaves the pair at least 0.33 V at fast_hot, code
0. The larger gate area holds the load's share of the offset.
