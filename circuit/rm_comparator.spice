* ------------------------------------------------------------------------------
* rm_comparator.spice  gate-and-bulk-driven dynamic latch comparator
* ------------------------------------------------------------------------------
.subckt rm_comparator INP INN TAILB RST EN OP ON VDDA VSS

* input pair, one n-well each
* Fingers run drain-source-drain-source-drain, so both source strips are inner
* and shared, and the source-well junction that the tail forward biases stays small.
XM1     ON    INP   TAIL  INP   sg13_lv_pmos w=8u    l=0.3u  ng=4  $ 3x the current of l=0.13u at slow
+       as=1.52p  ad=2.12p  ps=9.52u  pd=14.12u
XM2     OP    INN   TAIL  INN   sg13_lv_pmos w=8u    l=0.3u  ng=4
+       as=1.52p  ad=2.12p  ps=9.52u  pd=14.12u

* input load
* The tail couples into the megohm inputs through the source-well junction and
* channel of the pair. These capacitors halve the common-mode step at FIRE.
XC1     INP   VSS   cap_cmim w=4.4u l=4.4u                    $ 30 fF
XC2     INN   VSS   cap_cmim w=4.4u l=4.4u

* tail switch
XM7     TAIL  TAILB VDDA  VDDA  sg13_lv_pmos w=0.6u  l=0.8u  $ 10 mV at slow, pair at 0.31 V at fast

* tail keeper
* The keeper's channel forms when ENB falls, and took its charge from the
* floating tail, which fell to -2.5 V (slow corner) and kicked REFI by -150 mV.
* XM11 holds the tail at VSS between samples and sinks that charge while ENB
* falls through both thresholds, so the tail stops near -0.5 V.
XM8     TAIL  ENB   VDDA  VDDA  sg13_lv_pmos w=0.15u l=80u   $ 48 nA at typ
XM9     ENB   EN    VDDA  VDDA  sg13_lv_pmos w=0.3u  l=0.13u
XM10    ENB   EN    VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u
XM11    TAIL  ENB   VSS   VSS   sg13_lv_nmos w=0.15u l=0.13u

* cross-coupled load
XM3     ON    OP    VSS   VSS   sg13_lv_nmos w=1u    l=0.5u  $ long channel, low threshold at slow
XM4     OP    ON    VSS   VSS   sg13_lv_nmos w=1u    l=0.5u

* reset
XM5     ON    RST   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u
XM6     OP    RST   VSS   VSS   sg13_lv_nmos w=0.3u  l=0.13u

.ends rm_comparator
