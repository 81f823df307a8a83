* ------------------------------------------------------------------------------
* rm_latch.spice  output inverters, SR latch and self-timed tail cut
* ------------------------------------------------------------------------------
.subckt rm_latch OP ON FIRE TAILB RST DEC VDDA VSS

* output inverters
* Threshold about 0.44 V at every corner, low enough to catch the winner before
* its own well kick slows it and above the common-mode rise before regeneration.
* Long devices keep the crowbar current of the slow input edge near 2.5 uA.
* Between samples OP and ON sit at 0 V, and each 0.3/0.5 um NMOS leaked 7.5 nA
* at the fast corner. A thick-oxide foot on FIRE opens that path while the
* comparator is idle, and is on well before either output leaves reset.
XM1     OPB   OP    VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.5u
XM2     OPB   OP    OPF   VSS   sg13_lv_nmos w=0.3u  l=0.5u
XM3     ONB   ON    VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.5u
XM4     ONB   ON    ONF   VSS   sg13_lv_nmos w=0.3u  l=0.5u
XMFP    OPF   FIRE  VSS   VSS   sg13_hv_nmos w=1u    l=0.45u     $ 1/30 of the inverter NMOS resistance at slow
XMFN    ONF   FIRE  VSS   VSS   sg13_hv_nmos w=1u    l=0.45u

* Logic below is thick-oxide. The kit's cells in its place leaked 111 nA at the
* fast corner between samples, while these leak under 1 nA. Sizes: inverter
* 0.6/0.4 and 0.3/0.45 um, NAND pull-downs and NOR pull-ups doubled per
* device in series.

* decision latch, set by ON
XDA1    DEC   ONB   VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XDA2    DEC   DECB  VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XDA3    DEC   ONB   DA    VSS   sg13_hv_nmos w=0.6u  l=0.45u
XDA4    DA    DECB  VSS   VSS   sg13_hv_nmos w=0.6u  l=0.45u
XDB1    DECB  OPB   VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XDB2    DECB  DEC   VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XDB3    DECB  OPB   DB    VSS   sg13_hv_nmos w=0.6u  l=0.45u
XDB4    DB    DEC   VSS   VSS   sg13_hv_nmos w=0.6u  l=0.45u

* either side decided and held
* A side counts as decided once the decision latch holds its result. Taken
* from the output inverters alone, the cut and the reset raced the decision
* latch: in the extracted comparator at the slow corner the winner stopped
* near 0.47 V and was cleared before the latch had flipped.
XNA1    NA    ONB   VDDA  VDDA  sg13_hv_pmos w=1.2u  l=0.4u
XNA2    DONE_ON DECB NA   VDDA  sg13_hv_pmos w=1.2u  l=0.4u
XNA3    DONE_ON ONB  VSS  VSS   sg13_hv_nmos w=0.3u  l=0.45u
XNA4    DONE_ON DECB VSS  VSS   sg13_hv_nmos w=0.3u  l=0.45u
XNB1    NB    OPB   VDDA  VDDA  sg13_hv_pmos w=1.2u  l=0.4u
XNB2    DONE_OP DEC  NB   VDDA  sg13_hv_pmos w=1.2u  l=0.4u
XNB3    DONE_OP OPB  VSS  VSS   sg13_hv_nmos w=0.3u  l=0.45u
XNB4    DONE_OP DEC  VSS  VSS   sg13_hv_nmos w=0.3u  l=0.45u

* cut latch, set by either side, cleared while FIRE is low
XFI1    FIREB FIRE  VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XFI2    FIREB FIRE  VSS   VSS   sg13_hv_nmos w=0.3u  l=0.45u
XFD1    FIRED FIREB VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XFD2    FIRED FIREB VSS   VSS   sg13_hv_nmos w=0.3u  l=0.45u
XCU1    NC    FIREB VDDA  VDDA  sg13_hv_pmos w=1.2u  l=0.4u
XCU2    CUT   ARM   NC    VDDA  sg13_hv_pmos w=1.2u  l=0.4u
XCU3    CUT   FIREB VSS   VSS   sg13_hv_nmos w=0.3u  l=0.45u
XCU4    CUT   ARM   VSS   VSS   sg13_hv_nmos w=0.3u  l=0.45u
XAR1    NR1   DONE_ON VDDA VDDA sg13_hv_pmos w=1.8u  l=0.4u
XAR2    NR2   DONE_OP NR1  VDDA sg13_hv_pmos w=1.8u  l=0.4u
XAR3    ARM   CUT   NR2   VDDA  sg13_hv_pmos w=1.8u  l=0.4u
XAR4    ARM   DONE_ON VSS  VSS  sg13_hv_nmos w=0.3u  l=0.45u
XAR5    ARM   DONE_OP VSS  VSS  sg13_hv_nmos w=0.3u  l=0.45u
XAR6    ARM   CUT   VSS   VSS   sg13_hv_nmos w=0.3u  l=0.45u

* reset return delay
* Long devices, two inverters, in place of the kit's delay cell.
XDL1    CUTX  CUT   VDDA  VDDA  sg13_hv_pmos w=0.3u  l=2u
XDL2    CUTX  CUT   VSS   VSS   sg13_hv_nmos w=0.3u  l=2u
XDL3    CUTD  CUTX  VDDA  VDDA  sg13_hv_pmos w=0.3u  l=2u
XDL4    CUTD  CUTX  VSS   VSS   sg13_hv_nmos w=0.3u  l=2u
XCB1    CUTB  CUTD  VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XCB2    CUTB  CUTD  VSS   VSS   sg13_hv_nmos w=0.3u  l=0.45u

* tail and reset drive
* TAILB takes the delayed FIRE so that RST is released first. After a decision
* RST returns a delay behind TAILB, when the decision latch already holds,
* and clears the winner to end its drain-well forward bias.
XTB1    TAILB FIRED VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XTB2    TAILB ARM   VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XTB3    TAILB FIRED TA    VSS   sg13_hv_nmos w=0.6u  l=0.45u
XTB4    TA    ARM   VSS   VSS   sg13_hv_nmos w=0.6u  l=0.45u
XRS1    RST   FIRE  VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XRS2    RST   CUTB  VDDA  VDDA  sg13_hv_pmos w=0.6u  l=0.4u
XRS3    RST   FIRE  RA    VSS   sg13_hv_nmos w=0.6u  l=0.45u
XRS4    RA    CUTB  VSS   VSS   sg13_hv_nmos w=0.6u  l=0.45u

.ends rm_latch
