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

* Ra, eight sections
XRA1   TOP   RA1   VSS   rhigh w=0.5u l=158.46u
XRA2   RA1   RA2   VSS   rhigh w=0.5u l=158.46u
XRA3   RA2   RA3   VSS   rhigh w=0.5u l=158.46u
XRA4   RA3   RA4   VSS   rhigh w=0.5u l=158.46u
XRA5   RA4   RA5   VSS   rhigh w=0.5u l=158.46u
XRA6   RA5   RA6   VSS   rhigh w=0.5u l=158.46u
XRA7   RA6   RA7   VSS   rhigh w=0.5u l=158.46u
XRA8   RA7   T0    VSS   rhigh w=0.5u l=158.46u

* Trim steps
XS1    T0    T1    VSS   rhigh w=0.5u l=2.33u
XS2    T1    T2    VSS   rhigh w=0.5u l=2.33u
XS3    T2    T3    VSS   rhigh w=0.5u l=2.33u
XS4    T3    T4    VSS   rhigh w=0.5u l=2.33u
XS5    T4    T5    VSS   rhigh w=0.5u l=2.33u
XS6    T5    T6    VSS   rhigh w=0.5u l=2.33u
XS7    T6    T7    VSS   rhigh w=0.5u l=2.33u
XS8    T7    T8    VSS   rhigh w=0.5u l=2.33u
XS9    T8    T9    VSS   rhigh w=0.5u l=2.33u
XS10   T9    T10   VSS   rhigh w=0.5u l=2.33u
XS11   T10   T11   VSS   rhigh w=0.5u l=2.33u
XS12   T11   T12   VSS   rhigh w=0.5u l=2.33u
XS13   T12   T13   VSS   rhigh w=0.5u l=2.33u
XS14   T13   T14   VSS   rhigh w=0.5u l=2.33u
XS15   T14   T15   VSS   rhigh w=0.5u l=2.33u

* Rb, three sections
XRB1   T15   RB1   VSS   rhigh w=0.5u l=124.97u
XRB2   RB1   RB2   VSS   rhigh w=0.5u l=124.97u
XRB3   RB2   H     VSS   rhigh w=0.5u l=124.97u

* Rh
XRH    H     VSS   VSS   rhigh w=0.5u l=17.785u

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
