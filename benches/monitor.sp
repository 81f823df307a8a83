rousemon monitor function
* ------------------------------------------------------------------------------
* monitor.sp  flag against an ideal monitor, fall and recovery
* ------------------------------------------------------------------------------
.include circuit/rousemon.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies and rail
* ------------------------------------------------------------------------------
* One rail value a sample, changed 50 us before the sample: two at 3.3 V to clear
* the reset flag, a fall through the falling threshold to 2.75 V, a rise held
* inside the hysteresis, a rise through the release threshold, and two held at
* 3.15 V. Each threshold is crossed by a sample beyond its 30 mV band.
* VDDD powers up from zero in 20 ns, while RST_N holds the sequencer in reset
* until 2 us, then VDDA in the next 20 ns and the rail in 1 us. At the slow
* corner, once the idle logic was thick-oxide, every method of the operating
* point failed with VDDD up at the start, and with both supplies rising
* together the ripple deck stalled 9.5 ns into the ramp.
vdda    vdda    0  pwl(0 0 20n 0 40n {vdd})
vddd    vddd    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u 3.3
+       160u 3.3    161u 3.08   260u 3.08   261u 2.97
+       360u 2.97   361u 2.915  460u 2.915  461u 2.86
+       560u 2.86   561u 2.805  660u 2.805  661u 2.75
+       860u 2.75   861u 2.87   960u 2.87   961u 2.95
+       1060u 2.95  1061u 3.03  1160u 3.03  1161u 3.11
+       1260u 3.11  1261u 3.15  1560u 3.15)
rrail   railsrc vrail 10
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
.param tmax = 0.5u
.param tstep = 100n
.tran {tstep} 1520u 0 {tmax}
.control
run
wrdata samples.txt v(starts) v(flag) v(vrail)
.endc
.end
