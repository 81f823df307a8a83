* ------------------------------------------------------------------------------
* rm_hyst.spice  hysteresis switch across Rh
* ------------------------------------------------------------------------------
.subckt rm_hyst H HYS VDDA VSS

* Gate buffer
* Thick-oxide, since the kit's inverters leaked 12 nA at the fast corner.
XI1P   HYSB  HYS   VDDA  VDDA  sg13_hv_pmos w=0.6u l=0.4u
XI1N   HYSB  HYS   VSS   VSS   sg13_hv_nmos w=0.3u l=0.45u
XI2P   G     HYSB  VDDA  VDDA  sg13_hv_pmos w=1.2u l=0.4u          $ 8 um of switch gate
XI2N   G     HYSB  VSS   VSS   sg13_hv_nmos w=0.6u l=0.45u

* Switch
XMH    H     G     VSS   VSS   sg13_lv_nmos w=4u l=0.13u ng=2     $ 4/0.13, Ron under 2% of Rh

.ends rm_hyst
