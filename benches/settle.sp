rousemon input settling on a second sample
* ------------------------------------------------------------------------------
* settle.sp  TAP less REFI before FIRE, and the reference's excursion
* ------------------------------------------------------------------------------
.include circuit/rousemon_core.spice
.include benches/harness.spice
.include benches/timing.spice

* ------------------------------------------------------------------------------
* supplies, rail and controls
* ------------------------------------------------------------------------------
* A whole first sample, then a second one whose EN stays high for 30 us past its
* FIRE time with no FIRE, so that its inputs reach their final difference. Rail
* at 2.90 V, code 8.
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us.
.param first  = 2u
.param second = {first + period}
.param hold   = 30u
vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u 2.9)
rrail   railsrc vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  0.7
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  {vdd}
ven     ens     0  pwl(0 0
+                      {first} 0  {first + edge} {vdd}  {first + width} {vdd}  {first + width + edge} 0
+                      {second} 0 {second + edge} {vdd} {second + tfire + hold + 1u} {vdd}
+                      {second + tfire + hold + 1u + edge} 0)
vfire   fires   0  pwl(0 0
+                      {first + tfire} 0  {first + tfire + edge} {vdd}
+                      {first + width} {vdd}  {first + width + edge} 0)
vhys    hyss    0  0
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core

xstep1  0  step_limit start={first + tfire}               $ one through the decision

* ------------------------------------------------------------------------------
* settling and excursion
* ------------------------------------------------------------------------------
* The steps are parameters, which a second run changes.
.param tmax = 50n
.param tstep = 10n
.tran {tstep} {second + tfire + hold + 10n} 0 {tmax}
.meas tran diff_fire  find par('v(xh.xdut.tap) - v(xh.xdut.refi)') at={second + tfire - 10n}
.meas tran diff_final find par('v(xh.xdut.tap) - v(xh.xdut.refi)') at={second + tfire + hold}
.meas tran settle_uv  param='1e6 * abs(diff_fire - diff_final)'
.meas tran vref_idle  find v(xh.vref) at={second - 10n}
.meas tran vref_low   min  v(xh.vref) from={second} to={second + tfire - 10n}
.meas tran vref_high  max  v(xh.vref) from={second} to={second + tfire - 10n}
.meas tran vref_dip_mv  param='1000 * (vref_low - vref_idle)'
.meas tran vref_rise_mv param='1000 * (vref_high - vref_idle)'
.meas tran refi_en_low min v(xh.xdut.refi) from={second} to={second + 20n}
.meas tran refi_en_mv param='1000 * (refi_en_low - vref_idle)'
.end
