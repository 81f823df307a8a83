* ------------------------------------------------------------------------------
* rm_divider.spice  switched rhigh divider with trim taps
* ------------------------------------------------------------------------------
.subckt rm_divider VRAIL GN LOWER VDDA T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ T15 H VSS

* Rail switch
* The second PMOS holds node MID near LOWER while the divider is off, so the
* off switch never sees the whole rail from gate to drain. Its gate is on
* LOWER rather than VDDA, so that it stays off with VDDA lost and the divider
* string cannot drain LOWER through it.
XMS    MID   GN    VRAIL VRAIL sg13_hv_pmos w=6u l=0.5u ng=2      $ with XMC, 0.05% of the string at typ
XMC    TOP   LOWER MID   VRAIL sg13_hv_pmos w=6u l=0.5u ng=2      $ 6/0.5

* Idle level of MID
* With both PMOS off, MID was set by fA of leakage alone and the matrix was
* near singular. This NMOS holds MID at LOWER, the level shifter's low stop
* near 1.1 V, while GN is high, and is off while the divider is on. Held at
* VDDA instead, MID fell to 0 V with VDDA lost and left the rail across XMS.
XMM    MID   GN    LOWER VSS   sg13_hv_nmos w=0.15u l=2u

* String
XSTR   TOP   T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+      H     VSS   VSS   rm_string

* Tap wiring to the mux, estimates
CW0    T0    VSS   1f
CW1    T1    VSS   1f
CW2    T2    VSS   1f
CW3    T3    VSS   1f
CW4    T4    VSS   1f
CW5    T5    VSS   1f
CW6    T6    VSS   1f
CW7    T7    VSS   1f
CW8    T8    VSS   1f
CW9    T9    VSS   1f
CW10   T10   VSS   1f
CW11   T11   VSS   1f
CW12   T12   VSS   1f
CW13   T13   VSS   1f
CW14   T14   VSS   1f
CW15   T15   VSS   1f
CWH    H     VSS   1f
.ends rm_divider
