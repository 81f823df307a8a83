rousemon tap settling through the trim mux
* ------------------------------------------------------------------------------
* trimmux.sp  tap settling after EN at three trim codes
* ------------------------------------------------------------------------------
.include circuit/rousemon_core.spice
.include circuit/rm_lshift.spice
.include circuit/rm_string.spice
.include circuit/rm_divider.spice
.include circuit/rm_hyst.spice
.include circuit/rm_refin.spice
.include circuit/rm_comparator.spice
.include circuit/rm_latch.spice
.include benches/harness.spice
.include benches/timing.spice

* ------------------------------------------------------------------------------
* timing
* ------------------------------------------------------------------------------
.param ton    = 2u
.param wait   = 30u

* ------------------------------------------------------------------------------
* supplies, rail and controls
* ------------------------------------------------------------------------------
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us.
* FIRE stays low, so that the comparator loads the tap without kickback.
vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u {vrail})
rrail   railsrc vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  0.7
vlow    low     0  0
vhigh   high    0  {vdd}
ven     ens     0  pwl(0 0 {ton} 0 {ton + edge} {vdd})
vfire   fires   0  0
vhys    hyss    0  0

* ------------------------------------------------------------------------------
* one core for each code
* ------------------------------------------------------------------------------
* codes 0, 8 and 15
xc0     vrail vdda vbench 0 vrefsrc low  low  low  low  ens fires hyss dec0  bench_core
xc8     vrail vdda vbench 0 vrefsrc low  low  low  high ens fires hyss dec8  bench_core
xc15    vrail vdda vbench 0 vrefsrc high high high high ens fires hyss dec15 bench_core

* ------------------------------------------------------------------------------
* settling error
* ------------------------------------------------------------------------------
* A corner every 4 ns bounds the step from EN to the early reading. With 20 ns
* steps throughout, the error came out up to 70 uV low at the slow corner.
vstep   step    0  pulse(0 1 {ton} 2n 2n 0 4n {steps})
rstep   step    0  1k
.param steps = {(tfire + 0.1u) / 4n}
.tran 10n {ton + tfire + wait + 0.1u} 0 20n
.meas tran tap0_early  find v(xc0.xdut.tap)  at={ton + tfire}
.meas tran tap0_late   find v(xc0.xdut.tap)  at={ton + tfire + wait}
.meas tran tap8_early  find v(xc8.xdut.tap)  at={ton + tfire}
.meas tran tap8_late   find v(xc8.xdut.tap)  at={ton + tfire + wait}
.meas tran tap15_early find v(xc15.xdut.tap) at={ton + tfire}
.meas tran tap15_late  find v(xc15.xdut.tap) at={ton + tfire + wait}
.meas tran settle0_uv  param='1e6 * abs(tap0_late - tap0_early)'
.meas tran settle8_uv  param='1e6 * abs(tap8_late - tap8_early)'
.meas tran settle15_uv param='1e6 * abs(tap15_late - tap15_early)'
.meas tran settle_uv   param='max(settle0_uv, max(settle8_uv, settle15_uv))'
.end
