* ------------------------------------------------------------------------------
* rm_lshift.spice  VDDA to VRAIL level shifter for the divider switch
* ------------------------------------------------------------------------------
.subckt rm_lshift EN GN VRAIL VDDA VSS

* Enable inverse
XINV   ENB   EN    VDDA  VSS   sg13g2_inv_1

* Cross-coupled pull-ups
* MPG is the stronger of the two, so that GN comes up with VRAIL while both
* pull-downs are unpowered. Both are kept small in area, because their gate
* capacitance couples the falling GN into GNB.
XMPG   GN    GNB   VRAIL VRAIL sg13_hv_pmos w=0.3u  l=1.5u        $ weak
XMPB   GNB   GN    VRAIL VRAIL sg13_hv_pmos w=0.15u l=2u          $ weaker than MPG

* Low-level stops
* Each diode sits in the VRAIL well, and its body effect holds GN and GNB
* near 1.1 V, so the oxides of MPG, MPB and the divider switch stay under 3 V.
XMDG   XG    XG    GN    VRAIL sg13_hv_pmos w=0.5u  l=1u
XMDB   XB    XB    GNB   VRAIL sg13_hv_pmos w=0.5u  l=1u

* Cascodes
* The drain of an idle diode floats up to VRAIL, so a cascode on VDDA keeps
* it off the switched NMOS.
XMCG   XG    VDDA  YG    VSS   sg13_hv_nmos w=1u    l=0.6u
XMCB   XB    VDDA  YB    VSS   sg13_hv_nmos w=1u    l=0.6u

* Pull-downs
* Each leg ends in an inverter on VDDA, whose PMOS lifts the cascode source
* to VDDA while the leg is off. The capacitor slows the fall of that node, so
* the diode drain follows it down and the cascode never holds the whole rail
* between drain and source (2.85 V at 3.6 V and 105 C, 3.19 V without it).
XMNG   YG    EN    VSS   VSS   sg13_hv_nmos w=1u    l=1.2u        $ flips at 1.08 V, -40 C
XMNB   YB    ENB   VSS   VSS   sg13_hv_nmos w=1u    l=1.2u        $ same
XMKG   YG    EN    VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u
XMKB   YB    ENB   VDDA  VDDA  sg13_lv_pmos w=0.5u  l=0.13u
XCYG   VSS   YG    VSS   VSS   sg13_lv_nmos w=4u    l=2u          $ 100 fF
XCYB   VSS   YB    VSS   VSS   sg13_lv_nmos w=4u    l=2u          $ 100 fF

* Wiring, estimates
CWG    GN    VSS   2f
CWB    GNB   VSS   1f
.ends rm_lshift
