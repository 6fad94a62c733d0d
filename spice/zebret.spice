* ------------------------------------------------------------------------------
* zebret.spice    Zebret retention SRAM macro, top level
* ------------------------------------------------------------------------------

.include regulators.spice
.include array.spice

.subckt zebret VDD VSS VREF CLK RST_N SLEEP READY CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ TRIM_SL0 TRIM_SL1 TRIM_SL2 TRIM_SL3 TRIM_VM0 TRIM_VM1 TRIM_VM2 TRIM_VM3 VM VSL

* sleep sequencer
xsequencer VDD VSS CLK RST_N SLEEP iso reg_en sw_on READY sleep_sequencer

* regulation loops
* The sense ports are joined to the rails here, so that the stability bench can
* open each loop at the level below. The rails are named apart from the VM and
* VSL pins, because SPICE node names ignore case.
xregulators VDD VSS VREF reg_en sw_on
+ TRIM_SL0 TRIM_SL1 TRIM_SL2 TRIM_SL3 TRIM_VM0 TRIM_VM1 TRIM_VM2 TRIM_VM3
+ vsl_rail vm_rail vsl_rail vm_rail VSL VM regulators

* array and periphery
xarray VDD VSS CLK CE WE iso sw_on reg_en A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ vm_rail vsl_rail array
.ends zebret
