* ------------------------------------------------------------------------------
* rm_string.spice  rhigh string of the divider and its replica
* ------------------------------------------------------------------------------
.subckt rm_string TOP T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ H BOT VSS

* Ra, eight sections
XRA1   TOP   RA1   VSS   rhigh w=0.5u l=158.46u   $ 5.5 Mohm in all, 0.6 uA from 3.3 V while on
XRA2   RA1   RA2   VSS   rhigh w=0.5u l=158.46u
XRA3   RA2   RA3   VSS   rhigh w=0.5u l=158.46u
XRA4   RA3   RA4   VSS   rhigh w=0.5u l=158.46u
XRA5   RA4   RA5   VSS   rhigh w=0.5u l=158.46u
XRA6   RA5   RA6   VSS   rhigh w=0.5u l=158.46u
XRA7   RA6   RA7   VSS   rhigh w=0.5u l=158.46u
XRA8   RA7   T0    VSS   rhigh w=0.5u l=158.46u

* Trim steps
XS1    T0    T1    VSS   rhigh w=0.5u l=2.33u     $ 17 mV of rail threshold a code about T8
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
XRB1   T15   RB1   VSS   rhigh w=0.5u l=124.97u   $ with Ra, T8 at 0.2415 of the rail (2.90 V to 0.70 V)
XRB2   RB1   RB2   VSS   rhigh w=0.5u l=124.97u
XRB3   RB2   H     VSS   rhigh w=0.5u l=124.97u

* Rh
XRH    H     BOT   VSS   rhigh w=0.5u l=17.785u   $ shorted while flagged, 100 mV of rail hysteresis
.ends rm_string
