* ------------------------------------------------------------------------------
* regulators.spice    Bias, trim ladder and both rail loops
* ------------------------------------------------------------------------------
* The sense ports are joined to their rails one level up, so that the
* stability testbench can break each loop there.

.subckt regulators VDD VSS VREF reg_en sw_on
+ trim_sl0 trim_sl1 trim_sl2 trim_sl3 trim_vm0 trim_vm1 trim_vm2 trim_vm3
+ sense_vsl sense_vm vsl vm vsl_pin vm_pin

xbias   VDD VSS reg_en vbn vbp bias_generator

xladder VDD VSS VREF trim_sl0 trim_sl1 trim_sl2 trim_sl3
+       trim_vm0 trim_vm1 trim_vm2 trim_vm3 vref1 vref2 trim_ladder

xfooter VDD VSS reg_en sw_on vbn vbp vref1 sense_vsl vsl vsl_pin footer_regulator

xheader VDD VSS reg_en sw_on vbn vbp vref2 sense_vm  vm  vm_pin  header_regulator

.ends regulators
