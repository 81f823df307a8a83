rousemon comparator devices at the balanced point
* ------------------------------------------------------------------------------
* model_devices.sp  transconductances of the input and load devices
* ------------------------------------------------------------------------------
* Copies of one input PMOS and one load NMOS at the comparator's balanced point
* (tail, outputs), which model.py reads from model_noise.sp along with the
* devices' sizes from the comparator's schematic. Each pair of copies differs
* by one step: the input's gate and well together, or its gate alone, and the
* load's gate.
.param cm   = 0.7
.param step = 1m

vdda    vdda  0  {vdd}
vtail   tail  0  {vtail}
vout    out   0  {vout}
vcm     cm    0  {cm}
vup     up    0  {cm + step}
vnup    nup   0  {vout + step}
vp0     p0    out  0
vp1     p1    out  0
vp2     p2    out  0
vn0     out   n0   0
vn1     out   n1   0
xp0     p0 cm  tail cm    sg13_lv_pmos w={w_in}   l={l_in}   ng={ng_in}
xp1     p1 up  tail up    sg13_lv_pmos w={w_in}   l={l_in}   ng={ng_in}
xp2     p2 up  tail cm    sg13_lv_pmos w={w_in}   l={l_in}   ng={ng_in}
xn0     n0 out 0    0     sg13_lv_nmos w={w_load} l={l_load} ng={ng_load}
xn1     n1 nup 0    0     sg13_lv_nmos w={w_load} l={l_load} ng={ng_load}

.control
op
let ip0 = i(vp0)
let ip1 = i(vp1)
let ip2 = i(vp2)
let in0 = i(vn0)
let in1 = i(vn1)
print ip0 ip1 ip2 in0 in1
.endc
.end
