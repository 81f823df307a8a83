rousemon comparator offset from replica sources
* ------------------------------------------------------------------------------
* model_comparator.sp  comparator and latch between two divider replicas
* ------------------------------------------------------------------------------
.include benches/harness.spice
.include benches/timing.spice

* ------------------------------------------------------------------------------
* conditions
* ------------------------------------------------------------------------------
* Both inputs see the divider's source impedance through a replica string and
* mux, one from VTAP and one from the reference, so that the search finds the
* comparator's own offset with its well current and kick on both sides.
.param vtap  = 0.7
.param first = 2u

vdda    vdda    0  pwl(0 0 20n {vdd})
vbench  vbench  0  {vdd}
vtapsrc tapsrc  0  {vtap}
vref    vrefsrc 0  0.7
rvref   vrefsrc vref 20k                            $ reference source
cvref   vref    0  2p
ven     ens     0  pwl(0 0 {first} 0 {first + edge} {vdd} {first + width} {vdd} {first + width + edge} 0)
vfire   fires   0  pwl(0 0 {first + tfire} 0 {first + tfire + edge} {vdd}
+                      {first + width} {vdd} {first + width + edge} 0)
xen     en    ens   vbench 0                        sg13g2_buf_1
xfire   fire  fires vbench 0                        sg13g2_buf_1

* ------------------------------------------------------------------------------
* comparator between replicas
* ------------------------------------------------------------------------------
xtap    tapsrc tap vdda 0                           rm_refin
xrefi   vref refi vdda 0                            rm_refin
xcomp   tap refi tailb rst en op on vdda 0          rm_comparator
xlatch  op on fire tailb rst dec vdda 0             rm_latch
cwtap   tap  0  8.7f                                $ input n-wells, as in the core
cwref   refi 0  8.7f
xload   decb dec vbench 0                           sg13g2_inv_1
xstep   0 step_limit start={first + tfire}

.tran 1n 5.1u 0 50n
.end
