* ------------------------------------------------------------------------------
* rm_lshift.spice  VDDA to VRAIL level shifter for the divider switch
* ------------------------------------------------------------------------------
.subckt rm_lshift EN GN VRAIL VDDA VSS

* Enable inverse
XINV   ENB   EN    VDDA  VSS   sg13g2_inv_1

* Cross-coupled pull-ups
* MPG is the stronger of the two, so that GN comes up with VRAIL while both
* pull-downs are unpowered. After power-up the idle node starts at 0 V, below
* its diode stop, so each pull-down leg must overcome its pull-up fully on:
* both are long enough that a leg wins at ss, 1.08 V and -40 C.
XMPG   GN    GNB   VRAIL VRAIL sg13_hv_pmos w=0.15u l=6u          $ 1.6 uA fully on at slow
XMPB   GNB   GN    VRAIL VRAIL sg13_hv_pmos w=0.15u l=12u         $ half of MPG

* Coupling guards
* A falling GN couples into GNB through the long pull-ups' gate area, and GNB
* dipped to 0.28 V at the fast corner, 3.3 V across the oxide of MPG. A MOS
* capacitor from each node to VRAIL holds the dip. GN's is the larger, so that
* at power-up GN follows the rail ahead of GNB, which keeps the divider off
* while VDDA is still at 0 V.
XKG    VRAIL GN    VRAIL VRAIL sg13_hv_pmos w=2u    l=2u          $ about 18 fF while GN is low
XKB    VRAIL GNB   VRAIL VRAIL sg13_hv_pmos w=1u    l=1u          $ a quarter of KG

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
