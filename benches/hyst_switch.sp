share of Rh taken by the closed hysteresis switch
* ------------------------------------------------------------------------------
* hyst_switch.sp  on-resistance of the hysteresis switch against Rh
* ------------------------------------------------------------------------------

.include circuit/rousemon_core.spice
.include circuit/rm_lshift.spice
.include circuit/rm_string.spice
.include circuit/rm_divider.spice
.include circuit/rm_trimmux.spice
.include circuit/rm_refin.spice
.include circuit/rm_comparator.spice
.include circuit/rm_latch.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
* The divider is switched on at 2 us and stays on. HYS is low until 8 us and
* high after it, and H is read 6 us after each change, when the divider has
* settled.
vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u {vrail})
rrail   railsrc vrail 10
cvrail  vrail   0  100p                                       $ rail decoupling
vref    vrefsrc 0  0.7
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  {vdd}
ven     ens     0  pwl(0 0 2u 0 2.0001u {vdd})
vfire   fires   0  0
vhys    hyss    0  pwl(0 0 8u 0 8.0001u {vdd})
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core

.tran 10n 14u 0 50n

* ------------------------------------------------------------------------------
* share of Rh
* ------------------------------------------------------------------------------
.meas tran h_open_v   find v(xh.xdut.h) at=7.9u
.meas tran h_closed_v find v(xh.xdut.h) at=13.9u
.meas tran ron_share_pct param='100*h_closed_v/h_open_v'
.end
