* ------------------------------------------------------------------------------
* rm_lshift.spice  VDDA to VRAIL level shifter for the divider switch
* ------------------------------------------------------------------------------
.subckt rm_lshift EN GN LOWER VRAIL VDDA VSS

* Enable inverse
XINVP  ENB   EN    VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u          $ thick oxide, no hot leakage
XINVN  ENB   EN    VSS   VSS   sg13_hv_nmos w=0.3u  l=0.45u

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
* The drain of an idle diode floats up to VRAIL, so a cascode keeps it off the
* switched NMOS. The GNB leg's cascode takes its gate from VCB, which is VDDA
* while VDDA is present and follows LOWER once it is lost. The GN leg has two
* in series: with VDDA lost the lower one is off, and the upper one, on VCB,
* holds the idle diode drain away from a gate at 0 V (3.46 V across one
* cascode on VDDA at the fast corner). Each is twice as wide as the GNB leg's
* one, so the leg keeps its strength.
XMCU   XG    VCB   ZG    VSS   sg13_hv_nmos w=2u    l=0.6u
XMCG   ZG    VDDA  YG    VSS   sg13_hv_nmos w=2u    l=0.6u
XMCB   XB    VCB   YB    VSS   sg13_hv_nmos w=1u    l=0.6u

* Pull-downs
* Each leg ends in an inverter on VDDA, whose PMOS lifts the cascode source
* to VDDA while the leg is off. The capacitor slows the fall of that node, so
* the diode drain follows it down and the cascode never holds the whole rail
* between drain and source (2.85 V at 3.6 V and 105 C, 3.19 V without it).
* It is a MIM capacitor, since a thin-oxide MOS capacitor at VDDA passed 38 nA
* of gate current at the fast corner.
XMNG   YG    EN    VSS   VSS   sg13_hv_nmos w=1u    l=1.2u        $ flips at 1.08 V, -40 C
XMNB   YB    ENB   VSS   VSS   sg13_hv_nmos w=1u    l=1.2u        $ same
XMKG   YG    EN    VDDA  VDDA  sg13_lv_pmos w=0.5u  l=1u            $ 0.2 nA off at the fast corner
XMKB   YB    ENB   VDDA  VDDA  sg13_lv_pmos w=0.5u  l=1u
XCYG   YG    VSS   cap_cmim w=8u l=8u                             $ 100 fF
XCYB   YB    VSS   cap_cmim w=8u l=8u                             $ 100 fF

* Cascode bootstrap
* The cascode conducts only once its source is a threshold below VDDA, so at
* the ff, 105 C, 1.08 V crossing the idle diode drain still sat at the rail
* when the source had fallen, 3.02 V across the cascode. A MIM capacitor from
* each diode drain to its cascode source pulls the drain down with it.
XCXG   XG    YG    cap_cmim w=2.6u l=2.6u                         $ 10 fF, 2.49 V at the crossing
XCXB   XB    YB    cap_cmim w=2.6u l=2.6u                         $ 10 fF

* Lower of GN and GNB
* LOWER sits at the low node's stop, near 1.1 V, in every state. It is the
* source for the sensing PMOS below, which must be off while VDDA is present.
XMLG   LOWER GNB   GN    VSS   sg13_hv_nmos w=0.15u l=0.6u        $ least gate charge on GNB
XMLB   LOWER GN    GNB   VSS   sg13_hv_nmos w=0.15u l=0.6u        $ least gate charge on GN

* Loss of VDDA
* With VDDA gone, LOST and VCB rise to LOWER. The GNB leg then conducts
* through its cascode and MFY and pulls GNB down to its stop, so GN goes to
* the rail and the divider switches off. With VDDA present LOST is held at
* 0 V and VCB at VDDA, and no path from either rail conducts. The three PMOS
* share an n-well on VCB, because in the VRAIL well their body effect left VCB
* near 0.6 V and GN rose in 295 ns instead of 47 ns at the typical corner.
XMSL   LOST  VDDA  LOWER VCB   sg13_hv_pmos w=0.3u  l=0.5u        $ drives two gates only
XMRL   LOST  VDDA  VSS   VSS   sg13_hv_nmos w=0.3u  l=0.6u
XMSV   VCB   VDDA  LOWER VCB   sg13_hv_pmos w=0.3u  l=0.5u        $ drives one gate only
XMPV   VCB   LOST  VDDA  VCB   sg13_hv_pmos w=0.3u  l=0.5u
XMFY   YB    LOST  VSS   VSS   sg13_hv_nmos w=0.5u  l=0.6u        $ far stronger than MPB

* Wiring, estimates
CWG    GN    VSS   2f
CWB    GNB   VSS   1f
.ends rm_lshift
