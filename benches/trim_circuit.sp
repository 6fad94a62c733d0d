* ------------------------------------------------------------------------------
* trim_circuit.sp    Rails in sleep for the trim procedure
* ------------------------------------------------------------------------------
* The trim procedure loads this circuit with the corner's header and cells, and
* sets the codes and the supply through the sources vtrim_sl, vtrim_vm and
* vbench. It reads the rails, which the pins equal once their 100 kohm and
* 20 pF pad have settled.

.include rails.inc

vbench   VDD       0    {vdd}
vjoin_f  sense_vsl vsl  0
vjoin_h  sense_vm  vm   0
