oxide and drain voltages of the sg13_hv devices
* ------------------------------------------------------------------------------
* stress.sp  largest terminal voltages of every sg13_hv device
* ------------------------------------------------------------------------------

.include circuit/rousemon_core.spice
.include benches/harness.spice

* ------------------------------------------------------------------------------
* supplies and controls
* ------------------------------------------------------------------------------
* The analog blocks power up from zero, VDDA in 20 ns and the rail in 1 us, so
* that each level-shifter node starts where the chip leaves it. Then two
* samples, EN high for 3 us and low for 10 us, each fired 2.5 us after EN.
* VDDA is lost at 25 us with the rail up, with the bench drivers and the
* reference, and the run ends 10 us later in that state.
vdda    vdda    0  pwl(0 0 20n {vdd} 25u {vdd} 25.02u 0)
vbench  vbench  0  pwl(0 {vdd} 25u {vdd} 25.02u 0)
vrail   railsrc 0  pwl(0 0 1u {vrail})
rrail   railsrc vrail 100                                     $ rail source impedance
cvrail  vrail   0  10p
vref    vrefsrc 0  pwl(0 0.7 25u 0.7 25.02u 0)
vc0     c0      0  0
vc1     c1      0  0
vc2     c2      0  0
vc3     c3      0  {vdd}
ven     ens     0  pwl(0 0 5u 0 5.0001u {vdd} 8u {vdd} 8.0001u 0 18u 0 18.0001u {vdd}
+                      21u {vdd} 21.0001u 0)
vfire   fires   0  pwl(0 0 7.5u 0 7.5001u {vdd} 8u {vdd} 8.0001u 0 20.5u 0 20.5001u {vdd}
+                      21u {vdd} 21.0001u 0)
vhys    hyss    0  0
xh      vrail vdda vbench 0 vrefsrc c0 c1 c2 c3 ens fires hyss dec bench_core
xstep1  0  step_limit start=7.5u                        $ one through each decision
xstep2  0  step_limit start=20.5u

* The steps are parameters, which a second run changes.
.param tmax = 5n
.param tstep = 5n
.tran {tstep} 35u 0 {tmax}

* Switch gate swing
.meas tran gn_fall trig v(xh.en) val={vdd/2} rise=1 targ v(xh.xdut.gn) val={vrail/2} fall=1 td=5u
.meas tran gn_rise trig v(xh.en) val={vdd/2} fall=1 targ v(xh.xdut.gn) val={vrail/2} rise=1 td=8u
.meas tran gn_fall_ns param='1e9*gn_fall'
.meas tran gn_rise_ns param='1e9*gn_rise'
.meas tran gn_low_v   find v(xh.xdut.gn) at=7.99u

* Each device, gate oxide and drain
* The guard capacitors KG and KB have the oxide of MPB and MPG.
* The diodes MDG and MDB have their gates on their drains, so their oxide
* figure is the gate-source voltage alone.
.meas tran mpg_vox max par('max(abs(v(xh.xdut.xshift.gnb)-v(vrail)),abs(v(xh.xdut.xshift.gnb)-v(xh.xdut.gn)))')
.meas tran mpg_vds max par('abs(v(xh.xdut.gn)-v(vrail))')
.meas tran mpb_vox max par('max(abs(v(xh.xdut.gn)-v(vrail)),abs(v(xh.xdut.gn)-v(xh.xdut.xshift.gnb)))')
.meas tran mpb_vds max par('abs(v(xh.xdut.xshift.gnb)-v(vrail))')
.meas tran mdg_vox max par('abs(v(xh.xdut.xshift.xg)-v(xh.xdut.gn))')
.meas tran mdg_vds max par('abs(v(xh.xdut.xshift.xg)-v(xh.xdut.gn))')
.meas tran mdb_vox max par('abs(v(xh.xdut.xshift.xb)-v(xh.xdut.xshift.gnb))')
.meas tran mdb_vds max par('abs(v(xh.xdut.xshift.xb)-v(xh.xdut.xshift.gnb))')
.meas tran mcu_vox max par('max(abs(v(xh.xdut.xshift.vcb)-v(xh.xdut.xshift.zg)),abs(v(xh.xdut.xshift.vcb)-v(xh.xdut.xshift.xg)))')
.meas tran mcu_vds max par('abs(v(xh.xdut.xshift.xg)-v(xh.xdut.xshift.zg))')
.meas tran mcg_vox max par('max(abs(v(vdda)-v(xh.xdut.xshift.yg)),abs(v(vdda)-v(xh.xdut.xshift.zg)))')
.meas tran mcg_vds max par('abs(v(xh.xdut.xshift.zg)-v(xh.xdut.xshift.yg))')
.meas tran mcb_vox max par('max(abs(v(xh.xdut.xshift.vcb)-v(xh.xdut.xshift.yb)),abs(v(xh.xdut.xshift.vcb)-v(xh.xdut.xshift.xb)))')
.meas tran mcb_vds max par('abs(v(xh.xdut.xshift.xb)-v(xh.xdut.xshift.yb))')
.meas tran mng_vox max par('max(abs(v(xh.en)-0),abs(v(xh.en)-v(xh.xdut.xshift.yg)))')
.meas tran mng_vds max par('abs(v(xh.xdut.xshift.yg)-0)')
.meas tran mnb_vox max par('max(abs(v(xh.xdut.xshift.enb)-0),abs(v(xh.xdut.xshift.enb)-v(xh.xdut.xshift.yb)))')
.meas tran mnb_vds max par('abs(v(xh.xdut.xshift.yb)-0)')
.meas tran ms_vox max par('max(abs(v(xh.xdut.gn)-v(vrail)),abs(v(xh.xdut.gn)-v(xh.xdut.xdiv.mid)))')
.meas tran ms_vds max par('abs(v(xh.xdut.xdiv.mid)-v(vrail))')
.meas tran mc_vox max par('max(abs(v(xh.xdut.lower)-v(xh.xdut.xdiv.mid)),abs(v(xh.xdut.lower)-v(xh.xdut.xdiv.top)))')
.meas tran mc_vds max par('abs(v(xh.xdut.xdiv.top)-v(xh.xdut.xdiv.mid))')

* Loss-of-VDDA sense and the divider's idle hold
.meas tran mlg_vox max par('max(abs(v(xh.xdut.xshift.gnb)-v(xh.xdut.lower)),abs(v(xh.xdut.xshift.gnb)-v(xh.xdut.gn)))')
.meas tran mlg_vds max par('abs(v(xh.xdut.lower)-v(xh.xdut.gn))')
.meas tran mlb_vox max par('max(abs(v(xh.xdut.gn)-v(xh.xdut.lower)),abs(v(xh.xdut.gn)-v(xh.xdut.xshift.gnb)))')
.meas tran mlb_vds max par('abs(v(xh.xdut.lower)-v(xh.xdut.xshift.gnb))')
.meas tran msl_vox max par('max(abs(v(vdda)-v(xh.xdut.xshift.lost)),abs(v(vdda)-v(xh.xdut.lower)))')
.meas tran msl_vds max par('abs(v(xh.xdut.xshift.lost)-v(xh.xdut.lower))')
.meas tran mrl_vox max par('max(abs(v(vdda)-v(xh.xdut.xshift.lost)),abs(v(vdda)))')
.meas tran mrl_vds max par('abs(v(xh.xdut.xshift.lost))')
.meas tran msv_vox max par('max(abs(v(vdda)-v(xh.xdut.xshift.vcb)),abs(v(vdda)-v(xh.xdut.lower)))')
.meas tran msv_vds max par('abs(v(xh.xdut.xshift.vcb)-v(xh.xdut.lower))')
.meas tran mpv_vox max par('max(abs(v(xh.xdut.xshift.lost)-v(xh.xdut.xshift.vcb)),abs(v(xh.xdut.xshift.lost)-v(vdda)))')
.meas tran mpv_vds max par('abs(v(xh.xdut.xshift.vcb)-v(vdda))')
.meas tran mfy_vox max par('max(abs(v(xh.xdut.xshift.lost)-v(xh.xdut.xshift.yb)),abs(v(xh.xdut.xshift.lost)))')
.meas tran mfy_vds max par('abs(v(xh.xdut.xshift.yb))')
.meas tran mm_vox  max par('max(abs(v(xh.xdut.gn)-v(xh.xdut.xdiv.mid)),abs(v(xh.xdut.gn)-v(xh.xdut.lower)))')
.meas tran mm_vds  max par('abs(v(xh.xdut.xdiv.mid)-v(xh.xdut.lower))')

* Worst of all
.meas tran vox_shift param='max(mpg_vox, max(mpb_vox, max(mdg_vox, max(mdb_vox, max(mcg_vox, max(mcu_vox, max(mcb_vox, max(mng_vox, mnb_vox))))))))'
.meas tran vds_shift param='max(mpg_vds, max(mpb_vds, max(mdg_vds, max(mdb_vds, max(mcg_vds, max(mcu_vds, max(mcb_vds, max(mng_vds, mnb_vds))))))))'
.meas tran vox_sense param='max(mlg_vox, max(mlb_vox, max(msl_vox, max(mrl_vox, max(msv_vox, max(mpv_vox, mfy_vox))))))'
.meas tran vds_sense param='max(mlg_vds, max(mlb_vds, max(msl_vds, max(mrl_vds, max(msv_vds, max(mpv_vds, mfy_vds))))))'
.meas tran vox_max_v param='max(vox_shift, max(vox_sense, max(ms_vox, max(mc_vox, mm_vox))))'
.meas tran vds_max_v param='max(vds_shift, max(vds_sense, max(ms_vds, max(mc_vds, mm_vds))))'
.end
