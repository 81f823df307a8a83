rousemon comparator decision time at a fixed tap overdrive
* ------------------------------------------------------------------------------
* comparator.sp  FIRE to DEC at 24 mV tap overdrive
* ------------------------------------------------------------------------------
.include circuit/rm_lshift.spice
.include circuit/rm_string.spice
.include circuit/rm_divider.spice
.include circuit/rm_trimmux.spice
.include circuit/rm_hyst.spice
.include circuit/rm_refin.spice
.include circuit/rm_latch.spice
.include circuit/rousemon_core.spice
.include benches/harness.spice
.include benches/timing.spice

* ------------------------------------------------------------------------------
* sample conditions
* ------------------------------------------------------------------------------
* Three samples at code 8, high, low and high again, so that DEC changes on the
* second and third. A rail of 2.80 or 3.00 V puts TAP about 24 mV below or above
* REFI, well clear of the systematic offset at every corner.
.param rail_high = 3.00
.param rail_low  = 2.80
.param first     = 2u
.param spacing   = 10u

* ------------------------------------------------------------------------------
* supplies, rail and controls
* ------------------------------------------------------------------------------
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us.
* The rail moves only while the divider is off.
vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u {rail_high}
+                      {first + spacing - 4u} {rail_high}  {first + spacing - 3u} {rail_low}
+                      {first + 2 * spacing - 4u} {rail_low}  {first + 2 * spacing - 3u} {rail_high})
rrail   railsrc vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  0.7
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  {vdd}
ven     ens     0  pwl(0 0
+                      {first} 0  {first + edge} {vdd}
+                      {first + width} {vdd}  {first + width + edge} 0
+                      {first + spacing} 0  {first + spacing + edge} {vdd}
+                      {first + spacing + width} {vdd}  {first + spacing + width + edge} 0
+                      {first + 2 * spacing} 0  {first + 2 * spacing + edge} {vdd}
+                      {first + 2 * spacing + width} {vdd}  {first + 2 * spacing + width + edge} 0)
vfire   fires   0  pwl(0 0
+                      {first + tfire} 0  {first + tfire + edge} {vdd}
+                      {first + width} {vdd}  {first + width + edge} 0
+                      {first + spacing + tfire} 0  {first + spacing + tfire + edge} {vdd}
+                      {first + spacing + width} {vdd}  {first + spacing + width + edge} 0
+                      {first + 2 * spacing + tfire} 0  {first + 2 * spacing + tfire + edge} {vdd}
+                      {first + 2 * spacing + width} {vdd}  {first + 2 * spacing + width + edge} 0)
vhys    hyss    0  0
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core

* ------------------------------------------------------------------------------
* decision times
* ------------------------------------------------------------------------------
.tran 1n 26u 0 50n
.meas tran t_low  trig v(xh.fire) val={vdd / 2} rise=1 td={first + spacing + tfire - 10n}
+                 targ v(dec)     val={vdd / 2} rise=1 td={first + spacing + tfire - 10n}
.meas tran t_high trig v(xh.fire) val={vdd / 2} rise=1 td={first + 2 * spacing + tfire - 10n}
+                 targ v(dec)     val={vdd / 2} fall=1 td={first + 2 * spacing + tfire - 10n}
.meas tran t_low_ns  param='1e9 * t_low'
.meas tran t_high_ns param='1e9 * t_high'
.meas tran t_dec_ns  param='1e9 * max(t_low, t_high)'
.end
