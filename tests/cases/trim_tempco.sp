* ------------------------------------------------------------------------------
* trim_tempco.sp    Rails with a temperature coefficient from res_high_po
* ------------------------------------------------------------------------------
* VM is taken from a res_high_po over a plain resistor, so it moves with the
* temperature of the kit device. VSL is an equal res_high_po divider.

.param trim_sl   = 8
.param trim_vm   = 8
.param vdd_bench = {vdd}

* Rail drives
vsl_drive  sl_top  0  {2 * (0.300 + 0.005 * (trim_sl - 8))}
vvm_drive  vm_top  0  {1.52 + 0.0068 * (trim_vm - 8) + 0.020 * (vdd_bench - 1.8)}

* Dividers
xsl_top  sl_top  vsl  0  sky130_fd_pr__res_high_po_0p35  l=10
xsl_bot  vsl     0    0  sky130_fd_pr__res_high_po_0p35  l=10
xvm_top  vm_top  vm   0  sky130_fd_pr__res_high_po_0p35  l=10
rvm_bot  vm      0       30k
