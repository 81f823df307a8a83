rousemon ripple on a healthy rail
* ------------------------------------------------------------------------------
* ripple.sp  no flag at 3.05 V with 30 mV of 1 MHz ripple
* ------------------------------------------------------------------------------
.include circuit/rousemon.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies and rail
* ------------------------------------------------------------------------------
* Two samples at 3.3 V clear the reset flag, then 13 at 3.05 V. The ripple
* starts at 0.75 us from zero, which puts its trough (3.02 V) on every FIRE edge,
* 2.5 us after rise 0. A ripple already at 30 mV when the rail is at 0 V lost
* the operating point at the slow corner.
* VDDD powers up from zero in 20 ns, while RST_N holds the sequencer in reset
* until 2 us, then VDDA in the next 20 ns and the rail in 1 us. At the slow
* corner, once the idle logic was thick-oxide, every method of the operating
* point failed with VDDD up at the start, and with both supplies rising
* together the ripple deck stalled 9.5 ns into the ramp.
vdda    vdda    0  pwl(0 0 20n 0 40n {vdd})
vddd    vddd    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u 3.3 150u 3.3 200u 3.05 1500u 3.05)
vripple railmid railsrc sin(0 0.03 1meg 0.75u 0 0)
rrail   railmid vrail 10
cvrail  vrail   0  100p                             $ rail decoupling
vref    vrefsrc 0  0.7
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  {vdd}

* ------------------------------------------------------------------------------
* monitor
* ------------------------------------------------------------------------------
xreq    clks starts rsts 0                                    bench_requests
xh      vrail vdda vddd vbench 0 vrefsrc c0 c1 c2 c3 clks starts rsts flag done
+       bench_whole

* The steps are parameters, which a second run changes.
.param tmax = 50n
.param tstep = 50n
.tran {tstep} 1420u 0 {tmax}
.control
run
wrdata samples.txt v(starts) v(flag) v(vrail)
.endc
.end
