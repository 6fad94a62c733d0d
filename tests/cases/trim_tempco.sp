* ------------------------------------------------------------------------------
* trim_tempco.sp    Rails with a temperature coefficient from res_high_po
* ------------------------------------------------------------------------------
* VM is taken from a res_high_po over a plain resistor, so it moves with the
* temperature of the kit device. VSL is an equal res_high_po divider.

* Codes and supply, set by the trim procedure
vtrim_sl  code_sl  0  pwl(0 8 1 8)
vtrim_vm  code_vm  0  pwl(0 8 1 8)
vbench    supply   0  {vdd}

* Rail drives
bsl_drive  sl_top  0  v = 2 * (0.300 + 0.005 * (v(code_sl) - 8))
bvm_drive  vm_top  0  v = 1.52 + 0.0068 * (v(code_vm) - 8) + 0.020 * (v(supply) - 1.8)

* Dividers
xsl_top  sl_top  vsl  0  sky130_fd_pr__res_high_po_0p35  l=10
xsl_bot  vsl     0    0  sky130_fd_pr__res_high_po_0p35  l=10
xvm_top  vm_top  vm   0  sky130_fd_pr__res_high_po_0p35  l=10
rvm_bot  vm      0       30k
