# Attempts at the cell bias after switch release

The project's rows sleep_entry_bias, wake_entry_bias and retention_bias_min
hold the least cell bias from switch release at 700 mV or more. Each attempt
below names its change, its figure and the run that made it.

| Attempt | Change | Figure | Run |
|---|---|---|---|
| 1 | pass gates pre-biased from a replica while reg_en and sw_on are high, released with sw_on (the plan's fix of DR-4) | 628.9 mV at ss, 711.7 mV at tt (sleep bench); 637.8 mV at ss and 678.4 mV at fs (retention bench) | `bash .ci/run` on a clean clone, runs/ci_time.md |
| 2 | attempt 1 plus a minimum-current clamp on each pass gate: a copy of one pass finger against a 1/8-unit sink holds the pass near 0.25 uA while the OTA is saturated, and is idle in regulation | 747.2 mV at ss, 767.3 mV at tt on a copy of the sleep bench; phase margins 85.7 degrees or more at tt, ss and ff; line 7.56 mV at tt and 125 C | `signoff sim` from a scratch configuration on the changed regulator cells; not run at sf and fs or in the retention bench, so not in the product yet |
