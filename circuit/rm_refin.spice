* ------------------------------------------------------------------------------
* rm_refin.spice  source impedance replica for the reference input
* ------------------------------------------------------------------------------
.subckt rm_refin VREF REFI VDDA VSS

* Replica string
* The divider's own string with both ends on VREF, so that it carries no DC
* current and REFI sits at VREF.
XSTR   VREF  RT0 RT1 RT2 RT3 RT4 RT5 RT6 RT7 RT8 RT9 RT10 RT11 RT12 RT13 RT14 RT15
+      RH    VREF  VSS   rm_string

* Hysteresis switch junction
XMH    RH    VSS   VREF  VSS   sg13_lv_nmos w=4u l=0.13u ng=2     $ held off

* Mux replica, code 8
* The gate table below is typed out by mux_tree.py.
* Level 0
XN0_0  RT0   VDDA   MA0   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_0  RT0   VSS    MA0   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_1  RT1   VSS    MA0   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_1  RT1   VDDA   MA0   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_2  RT2   VDDA   MA1   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_2  RT2   VSS    MA1   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_3  RT3   VSS    MA1   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_3  RT3   VDDA   MA1   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_4  RT4   VDDA   MA2   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_4  RT4   VSS    MA2   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_5  RT5   VSS    MA2   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_5  RT5   VDDA   MA2   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_6  RT6   VDDA   MA3   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_6  RT6   VSS    MA3   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_7  RT7   VSS    MA3   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_7  RT7   VDDA   MA3   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_8  RT8   VDDA   MA4   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_8  RT8   VSS    MA4   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_9  RT9   VSS    MA4   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_9  RT9   VDDA   MA4   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_10 RT10  VDDA   MA5   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_10 RT10  VSS    MA5   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_11 RT11  VSS    MA5   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_11 RT11  VDDA   MA5   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_12 RT12  VDDA   MA6   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_12 RT12  VSS    MA6   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_13 RT13  VSS    MA6   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_13 RT13  VDDA   MA6   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_14 RT14  VDDA   MA7   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_14 RT14  VSS    MA7   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN0_15 RT15  VSS    MA7   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP0_15 RT15  VDDA   MA7   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u

* Level 1
XN1_0  MA0   VDDA   MB0   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP1_0  MA0   VSS    MB0   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN1_1  MA1   VSS    MB0   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP1_1  MA1   VDDA   MB0   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN1_2  MA2   VDDA   MB1   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP1_2  MA2   VSS    MB1   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN1_3  MA3   VSS    MB1   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP1_3  MA3   VDDA   MB1   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN1_4  MA4   VDDA   MB2   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP1_4  MA4   VSS    MB2   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN1_5  MA5   VSS    MB2   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP1_5  MA5   VDDA   MB2   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN1_6  MA6   VDDA   MB3   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP1_6  MA6   VSS    MB3   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN1_7  MA7   VSS    MB3   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP1_7  MA7   VDDA   MB3   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u

* Level 2
XN2_0  MB0   VDDA   MC0   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP2_0  MB0   VSS    MC0   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN2_1  MB1   VSS    MC0   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP2_1  MB1   VDDA   MC0   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN2_2  MB2   VDDA   MC1   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP2_2  MB2   VSS    MC1   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN2_3  MB3   VSS    MC1   VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP2_3  MB3   VDDA   MC1   VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u

* Level 3
XN3_0  MC0   VSS    REFI  VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP3_0  MC0   VDDA   REFI  VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u
XN3_1  MC1   VDDA   REFI  VSS   sg13_lv_nmos w=0.3u l=0.13u ad=0.102p pd=1.28u as=57f ps=0.68u
XP3_1  MC1   VSS    REFI  VDDA  sg13_lv_pmos w=0.6u l=0.13u ad=0.204p pd=1.88u as=0.114p ps=0.98u

* Wiring, estimates
* Each node carries what the drawn mux and the divider's tap wire put on its
* twin: 1.12 fF of mux and 1 fF of wire on each tap, and the drawn mux's total
* of 1.78, 1.80 and 1.94 fF on its first, second and third levels and 1.03 fF
* on TAP. The mux figures are the node totals of its Magic extraction in
* `signoff run signoff/rm_trimmux.toml` (build/signoff/rm_trimmux/netlists).
* About 0.33 fF of each total couples a node to its neighbour on the code's
* path (T8 to A4, A4 to B2, B2 to C1, C1 to TAP), which moves with it. Taken
* to ground, those 2.65 fF loaded REFI alone and turned 2.6% of the common-mode
* step at FIRE into a difference (+0.99 mV at FIRE + 2 ns, typical corner).
* On the code-8 path they are coupling capacitors, and the rest goes to ground.
CWT0   RT0    VSS   2.12f
CWT1   RT1    VSS   2.12f
CWT2   RT2    VSS   2.12f
CWT3   RT3    VSS   2.12f
CWT4   RT4    VSS   2.12f
CWT5   RT5    VSS   2.12f
CWT6   RT6    VSS   2.12f
CWT7   RT7    VSS   2.12f
CWT8   RT8    VSS   1.79f
CWT9   RT9    VSS   2.12f
CWT10  RT10   VSS   2.12f
CWT11  RT11   VSS   2.12f
CWT12  RT12   VSS   2.12f
CWT13  RT13   VSS   2.12f
CWT14  RT14   VSS   2.12f
CWT15  RT15   VSS   2.12f
CWH    RH    VSS   1f
CWA0   MA0   VSS   1.78f
CWA1   MA1   VSS   1.78f
CWA2   MA2   VSS   1.78f
CWA3   MA3   VSS   1.78f
CWA4   MA4    VSS   1.12f
CWA5   MA5   VSS   1.78f
CWA6   MA6   VSS   1.78f
CWA7   MA7   VSS   1.78f
CWB0   MB0   VSS   1.80f
CWB1   MB1   VSS   1.80f
CWB2   MB2    VSS   1.13f
CWB3   MB3   VSS   1.80f
CWC0   MC0   VSS   1.94f
CWC1   MC1    VSS   1.25f
CWR    REFI   VSS   0.70f
CC0    RT8    MA4   0.33f
CC1    MA4    MB2   0.33f
CC2    MB2    MC1   0.34f
CC3    MC1    REFI  0.33f
.ends rm_refin
