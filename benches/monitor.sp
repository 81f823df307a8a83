rousemon monitor function
* ------------------------------------------------------------------------------
* monitor.sp  flag against an ideal monitor, fall and recovery
* ------------------------------------------------------------------------------
.include circuit/rousemon.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies and rail
* ------------------------------------------------------------------------------
* One rail value a sample, changed 50 us before the sample: three at 3.3 V, ten
* down to 2.75 V, three held, ten up to 3.15 V, three held.
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us,
* while the sequencer sits in reset on VDDD. The operating point of the whole
* circuit with every supply up did not converge at the slow corner.
vdda    vdda    0  pwl(0 0 20n {vdd})
vddd    vddd    0  {vdd}
vbench  vbench  0  {vdd}
vrail   railsrc 0  pwl(0 0 1u 3.3
+       260u 3.3   261u 3.245  360u 3.245  361u 3.19   460u 3.19   461u 3.135
+       560u 3.135 561u 3.08   660u 3.08   661u 3.025  760u 3.025  761u 2.97
+       860u 2.97  861u 2.915  960u 2.915  961u 2.86   1060u 2.86  1061u 2.805
+       1160u 2.805 1161u 2.75
+       1560u 2.75 1561u 2.79   1660u 2.79  1661u 2.83   1760u 2.83  1761u 2.87
+       1860u 2.87 1861u 2.91   1960u 2.91  1961u 2.95   2060u 2.95  2061u 2.99
+       2160u 2.99 2161u 3.03   2260u 3.03  2261u 3.07   2360u 3.07  2361u 3.11
+       2460u 3.11 2461u 3.15   2960u 3.15)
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
.tran {tstep} 2920u 0 {tmax}
.control
run
wrdata samples.txt v(starts) v(flag) v(vrail)
.endc
.end
