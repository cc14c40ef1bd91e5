* ----------------------------------------------------------------------------
* bgr_core.spice: Kuijk bandgap core with 5-bit PTAT trim
* ----------------------------------------------------------------------------

.subckt bgr_core vdd vss vref va vb sense trim0 trim1 trim2 trim3 trim4

* Units: small rppd w=1u l=3.02u (846 Ohm, r) and large rppd w=1u l=54u
* (13.9 kOhm). Every ratioed resistor is a string of repeated units,
* because rppd mismatch is drawn per instance.
*
* Whole reference, typical corner, extracted core (signoff run of the benches
* codes and target):
*   VREF at 27 C             1.2014 V at code 16
*   step                     4.84 mV least, every code
*   TC at 42.5 C             -239 ppm/C at code 0, +200 ppm/C at code 31
*   zero-slope code          15.904, production target 1.20095 V
* Same corner, schematic:
*   code 16 at 27 C          V(T) 0.82 V, va = vb = 0.72 V, 2.50 uA a branch
*   gate Ron                 1.03 % of its segment at typical, 1.13 % at
*                            slow_cold, source at vss (gate runs of the model
*                            bench), more with the source at node e

* ----------------------------------------------------------------------------
* output divider, A = 1 + Ra/Rb
* ----------------------------------------------------------------------------
XRA_1     vref     ra_1     vss   rppd  w=1u l=54u                 ; Ra coarse part
XRA_2     ra_1     ra_2     vss   rppd  w=1u l=54u
XRA_3     ra_2     ra_3     vss   rppd  w=1u l=54u
XRA_4     ra_3     ra_4     vss   rppd  w=1u l=3.02u               ; Ra fine part, sets VREF 1.20 V
XRA_5     ra_4     ra_5     vss   rppd  w=1u l=3.02u
XRA_6     ra_5     ra_6     vss   rppd  w=1u l=3.02u
XRA_7     ra_6     ra_7     vss   rppd  w=1u l=3.02u
XRA_8     ra_7     ra_8     vss   rppd  w=1u l=3.02u
XRA_9     ra_8     ra_9     vss   rppd  w=1u l=3.02u
XRA_10    ra_9     ra_10    vss   rppd  w=1u l=3.02u
XRA_11    ra_10    ra_11    vss   rppd  w=1u l=3.02u
XRA_12    ra_11    ra_12    vss   rppd  w=1u l=3.02u
XRA_13    ra_12    sense    vss   rppd  w=1u l=3.02u
XRB_1     sense    rb_1     vss   rppd  w=1u l=54u                 ; Rb, 2.6 uA at 27 C
XRB_2     rb_1     rb_2     vss   rppd  w=1u l=54u
XRB_3     rb_2     rb_3     vss   rppd  w=1u l=54u
XRB_4     rb_3     rb_4     vss   rppd  w=1u l=54u
XRB_5     rb_4     rb_5     vss   rppd  w=1u l=54u
XRB_6     rb_5     rb_6     vss   rppd  w=1u l=54u
XRB_7     rb_6     rb_7     vss   rppd  w=1u l=54u
XRB_8     rb_7     rb_8     vss   rppd  w=1u l=54u
XRB_9     rb_8     rb_9     vss   rppd  w=1u l=54u
XRB_10    rb_9     rb_10    vss   rppd  w=1u l=54u
XRB_11    rb_10    rb_11    vss   rppd  w=1u l=54u
XRB_12    rb_11    rb_12    vss   rppd  w=1u l=54u
XRB_13    rb_12    rb_13    vss   rppd  w=1u l=54u
XRB_14    rb_13    rb_14    vss   rppd  w=1u l=54u
XRB_15    rb_14    rb_15    vss   rppd  w=1u l=54u
XRB_16    rb_15    rb_16    vss   rppd  w=1u l=54u
XRB_17    rb_16    rb_17    vss   rppd  w=1u l=54u
XRB_18    rb_17    rb_18    vss   rppd  w=1u l=54u
XRB_19    rb_18    rb_19    vss   rppd  w=1u l=54u
XRB_20    rb_19    rb_20    vss   rppd  w=1u l=54u
XRB_21    rb_20    rb_21    vss   rppd  w=1u l=54u
XRB_22    rb_21    rb_22    vss   rppd  w=1u l=54u
XRB_23    rb_22    vss      vss   rppd  w=1u l=54u

* ----------------------------------------------------------------------------
* branch resistors
* ----------------------------------------------------------------------------
XR1A_1    sense    r1a_1    vss   rppd  w=1u l=3.02u               ; R1, zero slope at code 16
XR1A_2    r1a_1    r1a_2    vss   rppd  w=1u l=3.02u
XR1A_3    r1a_2    r1a_3    vss   rppd  w=1u l=3.02u
XR1A_4    r1a_3    r1a_4    vss   rppd  w=1u l=3.02u
XR1A_5    r1a_4    r1a_5    vss   rppd  w=1u l=3.02u
XR1A_6    r1a_5    r1a_6    vss   rppd  w=1u l=3.02u
XR1A_7    r1a_6    r1a_7    vss   rppd  w=1u l=3.02u
XR1A_8    r1a_7    r1a_8    vss   rppd  w=1u l=3.02u
XR1A_9    r1a_8    r1a_9    vss   rppd  w=1u l=3.02u
XR1A_10   r1a_9    r1a_10   vss   rppd  w=1u l=3.02u
XR1A_11   r1a_10   r1a_11   vss   rppd  w=1u l=3.02u
XR1A_12   r1a_11   r1a_12   vss   rppd  w=1u l=3.02u
XR1A_13   r1a_12   r1a_13   vss   rppd  w=1u l=3.02u
XR1A_14   r1a_13   r1a_14   vss   rppd  w=1u l=3.02u
XR1A_15   r1a_14   r1a_15   vss   rppd  w=1u l=3.02u
XR1A_16   r1a_15   r1a_16   vss   rppd  w=1u l=3.02u
XR1A_17   r1a_16   r1a_17   vss   rppd  w=1u l=3.02u
XR1A_18   r1a_17   r1a_18   vss   rppd  w=1u l=3.02u
XR1A_19   r1a_18   r1a_19   vss   rppd  w=1u l=3.02u
XR1A_20   r1a_19   r1a_20   vss   rppd  w=1u l=3.02u
XR1A_21   r1a_20   r1a_21   vss   rppd  w=1u l=3.02u
XR1A_22   r1a_21   r1a_22   vss   rppd  w=1u l=3.02u
XR1A_23   r1a_22   r1a_23   vss   rppd  w=1u l=3.02u
XR1A_24   r1a_23   r1a_24   vss   rppd  w=1u l=3.02u
XR1A_25   r1a_24   r1a_25   vss   rppd  w=1u l=3.02u
XR1A_26   r1a_25   r1a_26   vss   rppd  w=1u l=3.02u
XR1A_27   r1a_26   r1a_27   vss   rppd  w=1u l=3.02u
XR1A_28   r1a_27   r1a_28   vss   rppd  w=1u l=3.02u
XR1A_29   r1a_28   r1a_29   vss   rppd  w=1u l=3.02u
XR1A_30   r1a_29   r1a_30   vss   rppd  w=1u l=3.02u
XR1A_31   r1a_30   r1a_31   vss   rppd  w=1u l=3.02u
XR1A_32   r1a_31   r1a_32   vss   rppd  w=1u l=3.02u
XR1A_33   r1a_32   r1a_33   vss   rppd  w=1u l=3.02u
XR1A_34   r1a_33   r1a_34   vss   rppd  w=1u l=3.02u
XR1A_35   r1a_34   r1a_35   vss   rppd  w=1u l=3.02u
XR1A_36   r1a_35   r1a_36   vss   rppd  w=1u l=3.02u
XR1A_37   r1a_36   r1a_37   vss   rppd  w=1u l=3.02u
XR1A_38   r1a_37   r1a_38   vss   rppd  w=1u l=3.02u
XR1A_39   r1a_38   r1a_39   vss   rppd  w=1u l=3.02u
XR1A_40   r1a_39   r1a_40   vss   rppd  w=1u l=3.02u
XR1A_41   r1a_40   r1a_41   vss   rppd  w=1u l=3.02u
XR1A_42   r1a_41   r1a_42   vss   rppd  w=1u l=3.02u
XR1A_43   r1a_42   r1a_43   vss   rppd  w=1u l=3.02u
XR1A_44   r1a_43   r1a_44   vss   rppd  w=1u l=3.02u
XR1A_45   r1a_44   r1a_45   vss   rppd  w=1u l=3.02u
XR1A_46   r1a_45   r1a_46   vss   rppd  w=1u l=3.02u
XR1A_47   r1a_46   va       vss   rppd  w=1u l=3.02u
XR1B_1    sense    r1b_1    vss   rppd  w=1u l=3.02u               ; matches R1A
XR1B_2    r1b_1    r1b_2    vss   rppd  w=1u l=3.02u
XR1B_3    r1b_2    r1b_3    vss   rppd  w=1u l=3.02u
XR1B_4    r1b_3    r1b_4    vss   rppd  w=1u l=3.02u
XR1B_5    r1b_4    r1b_5    vss   rppd  w=1u l=3.02u
XR1B_6    r1b_5    r1b_6    vss   rppd  w=1u l=3.02u
XR1B_7    r1b_6    r1b_7    vss   rppd  w=1u l=3.02u
XR1B_8    r1b_7    r1b_8    vss   rppd  w=1u l=3.02u
XR1B_9    r1b_8    r1b_9    vss   rppd  w=1u l=3.02u
XR1B_10   r1b_9    r1b_10   vss   rppd  w=1u l=3.02u
XR1B_11   r1b_10   r1b_11   vss   rppd  w=1u l=3.02u
XR1B_12   r1b_11   r1b_12   vss   rppd  w=1u l=3.02u
XR1B_13   r1b_12   r1b_13   vss   rppd  w=1u l=3.02u
XR1B_14   r1b_13   r1b_14   vss   rppd  w=1u l=3.02u
XR1B_15   r1b_14   r1b_15   vss   rppd  w=1u l=3.02u
XR1B_16   r1b_15   r1b_16   vss   rppd  w=1u l=3.02u
XR1B_17   r1b_16   r1b_17   vss   rppd  w=1u l=3.02u
XR1B_18   r1b_17   r1b_18   vss   rppd  w=1u l=3.02u
XR1B_19   r1b_18   r1b_19   vss   rppd  w=1u l=3.02u
XR1B_20   r1b_19   r1b_20   vss   rppd  w=1u l=3.02u
XR1B_21   r1b_20   r1b_21   vss   rppd  w=1u l=3.02u
XR1B_22   r1b_21   r1b_22   vss   rppd  w=1u l=3.02u
XR1B_23   r1b_22   r1b_23   vss   rppd  w=1u l=3.02u
XR1B_24   r1b_23   r1b_24   vss   rppd  w=1u l=3.02u
XR1B_25   r1b_24   r1b_25   vss   rppd  w=1u l=3.02u
XR1B_26   r1b_25   r1b_26   vss   rppd  w=1u l=3.02u
XR1B_27   r1b_26   r1b_27   vss   rppd  w=1u l=3.02u
XR1B_28   r1b_27   r1b_28   vss   rppd  w=1u l=3.02u
XR1B_29   r1b_28   r1b_29   vss   rppd  w=1u l=3.02u
XR1B_30   r1b_29   r1b_30   vss   rppd  w=1u l=3.02u
XR1B_31   r1b_30   r1b_31   vss   rppd  w=1u l=3.02u
XR1B_32   r1b_31   r1b_32   vss   rppd  w=1u l=3.02u
XR1B_33   r1b_32   r1b_33   vss   rppd  w=1u l=3.02u
XR1B_34   r1b_33   r1b_34   vss   rppd  w=1u l=3.02u
XR1B_35   r1b_34   r1b_35   vss   rppd  w=1u l=3.02u
XR1B_36   r1b_35   r1b_36   vss   rppd  w=1u l=3.02u
XR1B_37   r1b_36   r1b_37   vss   rppd  w=1u l=3.02u
XR1B_38   r1b_37   r1b_38   vss   rppd  w=1u l=3.02u
XR1B_39   r1b_38   r1b_39   vss   rppd  w=1u l=3.02u
XR1B_40   r1b_39   r1b_40   vss   rppd  w=1u l=3.02u
XR1B_41   r1b_40   r1b_41   vss   rppd  w=1u l=3.02u
XR1B_42   r1b_41   r1b_42   vss   rppd  w=1u l=3.02u
XR1B_43   r1b_42   r1b_43   vss   rppd  w=1u l=3.02u
XR1B_44   r1b_43   r1b_44   vss   rppd  w=1u l=3.02u
XR1B_45   r1b_44   r1b_45   vss   rppd  w=1u l=3.02u
XR1B_46   r1b_45   r1b_46   vss   rppd  w=1u l=3.02u
XR1B_47   r1b_46   vb       vss   rppd  w=1u l=3.02u
XR2_1     vb       r2_1     vss   rppd  w=1u l=3.02u               ; 26 r, 2.5 uA from dVBE
XR2_2     r2_1     r2_2     vss   rppd  w=1u l=3.02u
XR2_3     r2_2     r2_3     vss   rppd  w=1u l=3.02u
XR2_4     r2_3     r2_4     vss   rppd  w=1u l=3.02u
XR2_5     r2_4     r2_5     vss   rppd  w=1u l=3.02u
XR2_6     r2_5     r2_6     vss   rppd  w=1u l=3.02u
XR2_7     r2_6     r2_7     vss   rppd  w=1u l=3.02u
XR2_8     r2_7     r2_8     vss   rppd  w=1u l=3.02u
XR2_9     r2_8     r2_9     vss   rppd  w=1u l=3.02u
XR2_10    r2_9     r2_10    vss   rppd  w=1u l=3.02u
XR2_11    r2_10    r2_11    vss   rppd  w=1u l=3.02u
XR2_12    r2_11    r2_12    vss   rppd  w=1u l=3.02u
XR2_13    r2_12    r2_13    vss   rppd  w=1u l=3.02u
XR2_14    r2_13    r2_14    vss   rppd  w=1u l=3.02u
XR2_15    r2_14    r2_15    vss   rppd  w=1u l=3.02u
XR2_16    r2_15    r2_16    vss   rppd  w=1u l=3.02u
XR2_17    r2_16    r2_17    vss   rppd  w=1u l=3.02u
XR2_18    r2_17    r2_18    vss   rppd  w=1u l=3.02u
XR2_19    r2_18    r2_19    vss   rppd  w=1u l=3.02u
XR2_20    r2_19    r2_20    vss   rppd  w=1u l=3.02u
XR2_21    r2_20    r2_21    vss   rppd  w=1u l=3.02u
XR2_22    r2_21    r2_22    vss   rppd  w=1u l=3.02u
XR2_23    r2_22    r2_23    vss   rppd  w=1u l=3.02u
XR2_24    r2_23    r2_24    vss   rppd  w=1u l=3.02u
XR2_25    r2_24    r2_25    vss   rppd  w=1u l=3.02u
XR2_26    r2_25    q2       vss   rppd  w=1u l=3.02u

* ----------------------------------------------------------------------------
* bipolar array, 4 : 32 units
* ----------------------------------------------------------------------------
* The 28 dummies of the 8 x 8 array are drawn in the layout only. With every
* terminal at vss they carry no current and LVS drops them, while in the
* schematic their internal nodes make the DC matrix singular and move VREF by
* millivolts in DC sweeps.
* Self-heating is off on every unit (selft=0). With it on, the operating point
* of the closed loop fails on a NaN from the thermal node. Each unit dissipates
* under a microwatt, so the heating it would model is millikelvins.
XQ1_1     va       va       e     vss   npn13G2 Nx=1 selft=0       ; Q1 unit
XQ1_2     va       va       e     vss   npn13G2 Nx=1 selft=0
XQ1_3     va       va       e     vss   npn13G2 Nx=1 selft=0
XQ1_4     va       va       e     vss   npn13G2 Nx=1 selft=0
XQ2_1     q2       q2       e     vss   npn13G2 Nx=1 selft=0       ; Q2 unit
XQ2_2     q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_3     q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_4     q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_5     q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_6     q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_7     q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_8     q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_9     q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_10    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_11    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_12    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_13    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_14    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_15    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_16    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_17    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_18    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_19    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_20    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_21    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_22    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_23    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_24    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_25    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_26    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_27    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_28    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_29    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_30    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_31    q2       q2       e     vss   npn13G2 Nx=1 selft=0
XQ2_32    q2       q2       e     vss   npn13G2 Nx=1 selft=0

* ----------------------------------------------------------------------------
* trim resistor RT, segment i of 2^i r
* ----------------------------------------------------------------------------
* No fixed part RT0: the whole PTAT lift sits in R1, which keeps va low.
XRT4_1    e        rt4_1    vss   rppd  w=1u l=3.02u               ; 16 r
XRT4_2    rt4_1    rt4_2    vss   rppd  w=1u l=3.02u
XRT4_3    rt4_2    rt4_3    vss   rppd  w=1u l=3.02u
XRT4_4    rt4_3    rt4_4    vss   rppd  w=1u l=3.02u
XRT4_5    rt4_4    rt4_5    vss   rppd  w=1u l=3.02u
XRT4_6    rt4_5    rt4_6    vss   rppd  w=1u l=3.02u
XRT4_7    rt4_6    rt4_7    vss   rppd  w=1u l=3.02u
XRT4_8    rt4_7    rt4_8    vss   rppd  w=1u l=3.02u
XRT4_9    rt4_8    rt4_9    vss   rppd  w=1u l=3.02u
XRT4_10   rt4_9    rt4_10   vss   rppd  w=1u l=3.02u
XRT4_11   rt4_10   rt4_11   vss   rppd  w=1u l=3.02u
XRT4_12   rt4_11   rt4_12   vss   rppd  w=1u l=3.02u
XRT4_13   rt4_12   rt4_13   vss   rppd  w=1u l=3.02u
XRT4_14   rt4_13   rt4_14   vss   rppd  w=1u l=3.02u
XRT4_15   rt4_14   rt4_15   vss   rppd  w=1u l=3.02u
XRT4_16   rt4_15   s3       vss   rppd  w=1u l=3.02u
XRT3_1    s3       rt3_1    vss   rppd  w=1u l=3.02u               ; 8 r
XRT3_2    rt3_1    rt3_2    vss   rppd  w=1u l=3.02u
XRT3_3    rt3_2    rt3_3    vss   rppd  w=1u l=3.02u
XRT3_4    rt3_3    rt3_4    vss   rppd  w=1u l=3.02u
XRT3_5    rt3_4    rt3_5    vss   rppd  w=1u l=3.02u
XRT3_6    rt3_5    rt3_6    vss   rppd  w=1u l=3.02u
XRT3_7    rt3_6    rt3_7    vss   rppd  w=1u l=3.02u
XRT3_8    rt3_7    s2       vss   rppd  w=1u l=3.02u
XRT2_1    s2       rt2_1    vss   rppd  w=1u l=3.02u               ; 4 r
XRT2_2    rt2_1    rt2_2    vss   rppd  w=1u l=3.02u
XRT2_3    rt2_2    rt2_3    vss   rppd  w=1u l=3.02u
XRT2_4    rt2_3    s1       vss   rppd  w=1u l=3.02u
XRT1_1    s1       rt1_1    vss   rppd  w=1u l=3.02u               ; 2 r
XRT1_2    rt1_1    s0       vss   rppd  w=1u l=3.02u
XRT0_1    s0       vss      vss   rppd  w=1u l=3.02u               ; 1 r

* ----------------------------------------------------------------------------
* bypass gates, binary-scaled
* ----------------------------------------------------------------------------
* Gate i is closed while trim i is 0. Sized for Ron near 1 % of its
* segment, 1.13 % at slow_cold with the source at vss, where the NMOS carries
* the current near vss.
* Only the NMOS halves switch. Node e stays under 0.18 V, so each PMOS half
* sees at most 0.18 V of gate drive against a threshold of 0.52 to 0.79 V.
* The PMOS halves stay as transmission-gate halves, and their n-well
* junctions (bulk at vdd) leak into RT in every simulation. A DC run of the
* devices alone at fast_hot (125 C, 3.6 V) gave 2.1 nA from XP0's well and
* about 4 nA from all five, against 5 uA or more in the core.
XN4       e        gn4      s3    vss   sg13_hv_nmos w=10u  l=0.45u ng=1 ; Ron 1.0 to 1.1 % of segment
XP4       e        gp4      s3    vdd   sg13_hv_pmos w=2.5u l=0.45u ng=1 ; quarter of the NMOS
XN3       s3       gn3      s2    vss   sg13_hv_nmos w=20u  l=0.45u ng=2
XP3       s3       gp3      s2    vdd   sg13_hv_pmos w=5u   l=0.45u ng=2
XN2       s2       gn2      s1    vss   sg13_hv_nmos w=40u  l=0.45u ng=4
XP2       s2       gp2      s1    vdd   sg13_hv_pmos w=10u  l=0.45u ng=4
XN1       s1       gn1      s0    vss   sg13_hv_nmos w=80u  l=0.45u ng=8
XP1       s1       gp1      s0    vdd   sg13_hv_pmos w=20u  l=0.45u ng=8
XN0       s0       gn0      vss   vss   sg13_hv_nmos w=160u l=0.45u ng=16
XP0       s0       gp0      vss   vdd   sg13_hv_pmos w=40u  l=0.45u ng=16

* ----------------------------------------------------------------------------
* gate drive, two inverters per trim bit
* ----------------------------------------------------------------------------
XIN0      gn0      trim0    vss   vss   sg13_hv_nmos w=1u   l=0.45u ; gn high closes gate
XIP0      gn0      trim0    vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XJN0      gp0      gn0      vss   vss   sg13_hv_nmos w=1u   l=0.45u
XJP0      gp0      gn0      vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XIN1      gn1      trim1    vss   vss   sg13_hv_nmos w=1u   l=0.45u
XIP1      gn1      trim1    vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XJN1      gp1      gn1      vss   vss   sg13_hv_nmos w=1u   l=0.45u
XJP1      gp1      gn1      vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XIN2      gn2      trim2    vss   vss   sg13_hv_nmos w=1u   l=0.45u
XIP2      gn2      trim2    vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XJN2      gp2      gn2      vss   vss   sg13_hv_nmos w=1u   l=0.45u
XJP2      gp2      gn2      vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XIN3      gn3      trim3    vss   vss   sg13_hv_nmos w=1u   l=0.45u
XIP3      gn3      trim3    vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XJN3      gp3      gn3      vss   vss   sg13_hv_nmos w=1u   l=0.45u
XJP3      gp3      gn3      vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XIN4      gn4      trim4    vss   vss   sg13_hv_nmos w=1u   l=0.45u
XIP4      gn4      trim4    vdd   vdd   sg13_hv_pmos w=2u   l=0.45u
XJN4      gp4      gn4      vss   vss   sg13_hv_nmos w=1u   l=0.45u
XJP4      gp4      gn4      vdd   vdd   sg13_hv_pmos w=2u   l=0.45u

.ends bgr_core
