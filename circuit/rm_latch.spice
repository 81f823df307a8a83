* ------------------------------------------------------------------------------
* rm_latch.spice  output inverters, SR latch and self-timed tail cut
* ------------------------------------------------------------------------------
.subckt rm_latch OP ON FIRE TAILB RST DEC VDDA VSS

* output inverters
* Threshold about 0.44 V at every corner, low enough to catch the winner before
* its own well kick slows it and above the common-mode rise before regeneration.
* Long devices keep the crowbar current of the slow input edge near 2.5 uA.
XM1     OPB   OP    VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.5u
XM2     OPB   OP    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u
XM3     ONB   ON    VDDA  VDDA  sg13_lv_pmos w=0.15u l=0.5u
XM4     ONB   ON    VSS   VSS   sg13_lv_nmos w=0.3u  l=0.5u

* decision latch, set by ON
XDEC    DEC   ONB   DECB  VDDA  VSS   sg13g2_nand2_1
XDECB   DECB  OPB   DEC   VDDA  VSS   sg13g2_nand2_1

* either side decided and held
* A side counts as decided once the decision latch holds its result. Taken
* from the output inverters alone, the cut and the reset raced the decision
* latch: in the extracted comparator at the slow corner the winner stopped
* near 0.47 V and was cleared before the latch had flipped.
XDONEN  DONE_ON ONB  DECB  VDDA  VSS  sg13g2_nor2_1
XDONEP  DONE_OP OPB  DEC   VDDA  VSS  sg13g2_nor2_1

* cut latch, set by either side, cleared while FIRE is low
XFIREB  FIREB FIRE  VDDA  VSS         sg13g2_inv_1
XFIRED  FIRED FIREB VDDA  VSS         sg13g2_inv_1
XCUT    CUT   FIREB ARM   VDDA  VSS   sg13g2_nor2_1
XARM    ARM   DONE_ON DONE_OP CUT VDDA VSS  sg13g2_nor3_1
XCUTD   CUTD  CUT   VDDA  VSS         sg13g2_dlygate4sd3_1
XCUTB   CUTB  CUTD  VDDA  VSS         sg13g2_inv_1

* tail and reset drive
* TAILB takes the delayed FIRE so that RST is released first. After a decision
* RST returns a delay cell behind TAILB, when the decision latch already holds,
* and clears the winner to end its drain-well forward bias.
XTAILB  TAILB FIRED ARM   VDDA  VSS   sg13g2_nand2_1
XRST    RST   FIRE  CUTB  VDDA  VSS   sg13g2_nand2_1

.ends rm_latch
