# Zebret

Zebret is a 16x16 6T SRAM hard macro for SKY130 that keeps its data through
long sleeps on two regulated rails. A footer loop holds VSL at 0.30 V through an
nfet_01v8 pass device and a header loop holds VM at 1.10 V through a pfet_01v8
pass device, so the cell bias VM - VSL stays at a trimmed 0.80 V from 1.62 to
1.98 V and from -40 to 125 C. Sleep switches restore the full rails in active
mode, and a synthesised sleep sequencer orders isolation, regulator enable and
switch release.

Results are filled in from the first full sign-off run.
