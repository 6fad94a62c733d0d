* ------------------------------------------------------------------------------
* trim_divider.sp    Resistor dividers standing in for the rails
* ------------------------------------------------------------------------------
* Each rail is half of its drive through two equal res_high_po, so it reads
* 0.300 V + offset_sl and 1.100 V + offset_vm at code 8 and 1.8 V, moves 5 mV
* a code, and moves 10 mV (VSL) and 20 mV (VM) a volt of supply.

.param offset_sl =  0.017
.param offset_vm = -0.023

* Codes and supply, set by the trim procedure
vtrim_sl  code_sl  0  pwl(0 8 1 8)
vtrim_vm  code_vm  0  pwl(0 8 1 8)
vbench    supply   0  {vdd}

* Rail drives
bsl_drive  sl_top  0  v = 2 * ({0.300 + offset_sl} + 0.005 * (v(code_sl) - 8) + 0.010 * (v(supply) - 1.8))
bvm_drive  vm_top  0  v = 2 * ({1.100 + offset_vm} + 0.005 * (v(code_vm) - 8) + 0.020 * (v(supply) - 1.8))

* Dividers
xsl_top  sl_top  vsl  0  sky130_fd_pr__res_high_po_0p35  l=10
xsl_bot  vsl     0    0  sky130_fd_pr__res_high_po_0p35  l=10
xvm_top  vm_top  vm   0  sky130_fd_pr__res_high_po_0p35  l=10
xvm_bot  vm      0    0  sky130_fd_pr__res_high_po_0p35  l=10
