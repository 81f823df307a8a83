* ------------------------------------------------------------------------------
* rm_hyst.spice  hysteresis switch across Rh
* ------------------------------------------------------------------------------
.subckt rm_hyst H HYS VDDA VSS

* Gate buffer
XI1    HYSB  HYS   VDDA  VSS   sg13g2_inv_1
XI2    G     HYSB  VDDA  VSS   sg13g2_inv_1

* Switch
XMH    H     G     VSS   VSS   sg13_lv_nmos w=4u l=0.13u ng=2     $ 4/0.13, Ron under 2% of Rh

.ends rm_hyst
