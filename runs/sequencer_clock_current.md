# sequencer_clock_current.md: clock current of the sleep sequencer's flip-flops from the kit's liberty

- commit: ac6ac7d (the gate netlist is built from this commit's sources; no source of the netlist changed after it)
- date: 2026-12-26
- verdict: estimate from the kit's timing data, not a simulation and not a sign-off row
- command:

```
make build/spice/sleep_sequencer.spice
python3 clk.py sky130_fd_sc_hd__tt_025C_1v80.lib build/spice/sleep_sequencer.spice 1.8
python3 clk.py sky130_fd_sc_hd__ff_100C_1v95.lib build/spice/sleep_sequencer.spice 1.95
```

clk.py, as run:

```python
"""Clock energy of the sleep sequencer's flip-flops from the kit's liberty."""
import os, re, sys
from collections import Counter
lib_name, netlist = sys.argv[1], sys.argv[2]
lib = open(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/lib", lib_name)).read()
cells = Counter(m.group(1) for m in re.finditer(r"^X\S*\s.*?(sky130_fd_sc_hd__df\w+)", open(netlist).read(), re.M))
total = 0.0
for cell, n in sorted(cells.items()):
    body = lib[lib.index('cell ("%s")' % cell):]
    body = body[:body.index("\n    cell (", 10)] if "\n    cell (" in body[10:] else body
    pin = body[body.index('pin ("CLK")'):]
    ip = pin[pin.index("internal_power"):]
    fall = float(re.search(r'fall_power.*?values\s*\(\s*"([-\d.eE+]+)', ip, re.S).group(1))
    rise = float(re.search(r'rise_power.*?values\s*\(\s*"([-\d.eE+]+)', ip, re.S).group(1))
    print(f"{cell} x{n}: CLK fall {fall} pJ, rise {rise} pJ (first table entry)")
    total += n * (fall + rise)
vdd = float(sys.argv[3]); f = 10e6
print(f"total {total:.4f} pJ per cycle; {total*1e-12*f/vdd*1e6:.2f} uA at 10 MHz and {vdd} V")
```

It counts the flip-flops in the sequencer's gate netlist and reads the first
entry (0.01 ns input slew) of the fall_power and rise_power tables of each
flip-flop's CLK pin in the kit's liberty, under $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib.
Over slews from 0.01 to 0.28 ns the entries change by less than 2 %.

## Output, tt, 25 C, 1.80 V

```
sky130_fd_sc_hd__dfrtp_1 x11: CLK fall 0.024821 pJ, rise 0.0162692 pJ (first table entry)
sky130_fd_sc_hd__dfstp_1 x1: CLK fall 0.0232874 pJ, rise 0.0172651 pJ (first table entry)
total 0.4925 pJ per cycle; 2.74 uA at 10 MHz and 1.8 V
```

## Output, ff, 100 C, 1.95 V

```
sky130_fd_sc_hd__dfrtp_1 x11: CLK fall 0.0294851 pJ, rise 0.019273 pJ (first table entry)
sky130_fd_sc_hd__dfstp_1 x1: CLK fall 0.0275722 pJ, rise 0.0204471 pJ (first table entry)
total 0.5844 pJ per cycle; 3.00 uA at 10 MHz and 1.95 V
```

## Comparison with the simulated figures

The simulated sequencer current in RETAIN with the clock at 10 MHz
(runs/standby_current.md, commit 1e5ecf1, kit standard-cell netlists without
parasitic capacitance) is 1.0978 uA at tt, 27 C, 1.8 V and 1.7262 uA at ff,
125 C, 1.98 V. Against the liberty, the tt figure is about 1.64 uA low. The ff
liberty is at 100 C and 1.95 V, not at the ff sign-off point, so its 3.00 uA
only shows the same shortfall (about 1.3 uA) and sets no figure.

The liberty's internal power leaves out the clock net's wiring, so it is a
floor on the clock current. No transistor run of the sequencer with the
standard cells' extracted parasitics was made by this project; the datasheet's
correction (section 6) rests on this liberty estimate.
