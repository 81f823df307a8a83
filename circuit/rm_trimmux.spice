* ------------------------------------------------------------------------------
* rm_trimmux.spice  16 to 1 trim tap selector
* ------------------------------------------------------------------------------
.subckt rm_trimmux T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 TRIM0
+ TRIM1 TRIM2 TRIM3 TAP VDDA VSS

* Select complements
* Thick-oxide, since the kit's inverters leaked 19 nA at the fast corner.
XIP0   SB0   TRIM0 VDDA  VDDA  sg13_hv_pmos w=0.6u l=0.4u
XIN0   SB0   TRIM0 VSS   VSS   sg13_hv_nmos w=0.3u l=0.45u
XIP1   SB1   TRIM1 VDDA  VDDA  sg13_hv_pmos w=0.6u l=0.4u
XIN1   SB1   TRIM1 VSS   VSS   sg13_hv_nmos w=0.3u l=0.45u
XIP2   SB2   TRIM2 VDDA  VDDA  sg13_hv_pmos w=0.6u l=0.4u
XIN2   SB2   TRIM2 VSS   VSS   sg13_hv_nmos w=0.3u l=0.45u
XIP3   SB3   TRIM3 VDDA  VDDA  sg13_hv_pmos w=0.6u l=0.4u
XIN3   SB3   TRIM3 VSS   VSS   sg13_hv_nmos w=0.3u l=0.45u

* Transmission gates
* The PMOS carries the 0.7 V tap where the NMOS has little overdrive; at
* 1.08 V and -40 C its on-resistance is 23 kohm there, 365 kohm at 0.5 V.
* The gate table below is typed out by mux_tree.py.

* Level 0, TRIM0
XN0_0  T0    SB0    A0    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_0  T0    TRIM0  A0    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_1  T1    TRIM0  A0    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_1  T1    SB0    A0    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_2  T2    SB0    A1    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_2  T2    TRIM0  A1    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_3  T3    TRIM0  A1    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_3  T3    SB0    A1    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_4  T4    SB0    A2    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_4  T4    TRIM0  A2    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_5  T5    TRIM0  A2    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_5  T5    SB0    A2    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_6  T6    SB0    A3    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_6  T6    TRIM0  A3    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_7  T7    TRIM0  A3    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_7  T7    SB0    A3    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_8  T8    SB0    A4    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_8  T8    TRIM0  A4    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_9  T9    TRIM0  A4    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_9  T9    SB0    A4    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_10 T10   SB0    A5    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_10 T10   TRIM0  A5    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_11 T11   TRIM0  A5    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_11 T11   SB0    A5    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_12 T12   SB0    A6    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_12 T12   TRIM0  A6    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_13 T13   TRIM0  A6    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_13 T13   SB0    A6    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_14 T14   SB0    A7    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_14 T14   TRIM0  A7    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN0_15 T15   TRIM0  A7    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP0_15 T15   SB0    A7    VDDA  sg13_lv_pmos w=0.6u l=0.13u

* Level 1, TRIM1
XN1_0  A0    SB1    B0    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP1_0  A0    TRIM1  B0    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN1_1  A1    TRIM1  B0    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP1_1  A1    SB1    B0    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN1_2  A2    SB1    B1    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP1_2  A2    TRIM1  B1    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN1_3  A3    TRIM1  B1    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP1_3  A3    SB1    B1    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN1_4  A4    SB1    B2    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP1_4  A4    TRIM1  B2    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN1_5  A5    TRIM1  B2    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP1_5  A5    SB1    B2    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN1_6  A6    SB1    B3    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP1_6  A6    TRIM1  B3    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN1_7  A7    TRIM1  B3    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP1_7  A7    SB1    B3    VDDA  sg13_lv_pmos w=0.6u l=0.13u

* Level 2, TRIM2
XN2_0  B0    SB2    C0    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP2_0  B0    TRIM2  C0    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN2_1  B1    TRIM2  C0    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP2_1  B1    SB2    C0    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN2_2  B2    SB2    C1    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP2_2  B2    TRIM2  C1    VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN2_3  B3    TRIM2  C1    VSS   sg13_lv_nmos w=0.3u l=0.13u
XP2_3  B3    SB2    C1    VDDA  sg13_lv_pmos w=0.6u l=0.13u

* Level 3, TRIM3
XN3_0  C0    SB3    TAP   VSS   sg13_lv_nmos w=0.3u l=0.13u
XP3_0  C0    TRIM3  TAP   VDDA  sg13_lv_pmos w=0.6u l=0.13u
XN3_1  C1    TRIM3  TAP   VSS   sg13_lv_nmos w=0.3u l=0.13u
XP3_1  C1    SB3    TAP   VDDA  sg13_lv_pmos w=0.6u l=0.13u

.ends rm_trimmux
