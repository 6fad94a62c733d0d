Hold static noise margin of the bitcell at 0.77 V bias
* ------------------------------------------------------------------------------
* snm.sp    Hold SNM of the bitcell, rotated butterfly
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cell in hold
* ------------------------------------------------------------------------------
.param vm_level  = 1.07
.param vsl_level = 0.30
.param bias      = {vm_level - vsl_level}

Vdd   vdd   0  {vdd}
Vvm   vm    0  {vm_level}
Vvsl  vsl   0  {vsl_level}
Vwl   wl    0  0

Xcell  vdd  vdd  wl  vm  vsl  0  bitcell

* ------------------------------------------------------------------------------
* Butterfly in the rotated frame
* ------------------------------------------------------------------------------
* u is the distance from the diagonal q = qb. For each u, one storage node is
* forced so that qb - q = sqrt(2)*u, which gives a point of one inverter curve.
* The forcing resistors are swapped between the two sweeps so that one cell,
* with one mismatch draw, yields both curves.
Vu         u         0         0
Bforce_q   drive_q   0         v = v(xcell.qb) - 1.4142136*v(u)
Bforce_qb  drive_qb  0         v = v(xcell.q)  + 1.4142136*v(u)
Rforce_q   drive_q   xcell.q   1
Rforce_qb  drive_qb  xcell.qb  1e12

.control
set num_threads = 1
save v(u) v(xcell.q) v(xcell.qb)

* curve of the inverter driven by q
* Steps of 4 mV give the margins of 2 mV steps within 0.01 mV (sf, -40 C, 40
* samples) in half the time.
dc Vu -0.56 0.56 0.004
let sum_q = v(xcell.q) + v(xcell.qb)
let offset = v(u)

* curve of the inverter driven by qb
alter Rforce_q  resistance = 1e12
alter Rforce_qb resistance = 1
dc Vu -0.56 0.56 0.004
let sum_qb = v(xcell.q) + v(xcell.qb)

* butterfly file for the datasheet
let q_by_q   = dc1.v(xcell.q)
let qb_by_q  = dc1.v(xcell.qb)
set wr_singlescale
set wr_vecnames
wrdata butterfly.txt q_by_q qb_by_q v(xcell.q) v(xcell.qb)

* largest square in each lobe
* At equal u the two curves differ in q + qb by twice the side of the square. Points outside a lobe are pushed to -10 so that a lobe that has
* closed reports a negative margin rather than zero.
let upper       = dc1.offset gt 0
let lower       = dc1.offset lt 0
let gap         = (dc1.sum_q - sum_qb) / 2
let lobe_upper  = vecmax(gap * upper - 10 * (1 - upper))
let lobe_lower  = vecmax(-gap * lower - 10 * (1 - lower))
let smaller     = lobe_upper lt lobe_lower
let hold_snm_mv = 1000 * (smaller * lobe_upper + (1 - smaller) * lobe_lower)
print lobe_upper lobe_lower
print hold_snm_mv
.endc

.end
