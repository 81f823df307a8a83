rousemon kickback at the tap
* ------------------------------------------------------------------------------
* kick.sp  tap and reference excursions while FIRE is high
* ------------------------------------------------------------------------------
.include circuit/rousemon_core.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies, rail and controls
* ------------------------------------------------------------------------------
* Two samples at 2.90 V, near balance, where regeneration is slowest. The second
* one is measured, so that it starts from the state a real sample leaves.
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us.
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
ven     ens     0  pwl(0 0 1u 0 1.0001u {vdd} 4u {vdd} 4.0001u 0 101u 0 101.0001u {vdd}
+                      104u {vdd} 104.0001u 0)
vfire   fires   0  pwl(0 0 3.5u 0 3.5001u {vdd} 4u {vdd} 4.0001u 0 103.5u 0
+                      103.5001u {vdd} 104u {vdd} 104.0001u 0)
vhys    hyss    0  0
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core
xstep1  0  step_limit start=3.5u                        $ one through each decision
xstep2  0  step_limit start=103.5u

* ------------------------------------------------------------------------------
* excursions
* ------------------------------------------------------------------------------
* The common-mode step, the difference at the decision and the peak after it
* are read by whole.py from kick.txt.
* The steps are parameters, which a second run changes.
.param tmax = 0.5u
.param tstep = 10n
.tran {tstep} 104.5u 0 {tmax}
.meas tran tap_settled find v(xh.xdut.tap)  at=103.49u
.meas tran ref_settled find v(xh.xdut.refi) at=103.49u
.meas tran tap_high    max  v(xh.xdut.tap)  from=103.5u to=104u
.meas tran tap_low     min  v(xh.xdut.tap)  from=103.5u to=104u
.meas tran ref_high    max  v(xh.xdut.refi) from=103.5u to=104u
.meas tran ref_low     min  v(xh.xdut.refi) from=103.5u to=104u
.meas tran tap_peak_mv param='1000 * max(tap_high - tap_settled, tap_settled - tap_low)'
.meas tran ref_peak_mv param='1000 * max(ref_high - ref_settled, ref_settled - ref_low)'
.meas tran peak_mv     param='tap_peak_mv'
.control
run
wrdata kick.txt v(xh.xdut.tap) v(xh.xdut.refi) v(xh.xdut.op) v(xh.xdut.on)
.endc
.end
