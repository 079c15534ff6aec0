| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| after PD falls, VREF within 0.5% of its final value | at most 25 | 16.1 | us | tt_27c_1v20 | 14.6 | 16.1 | met on the schematic |
| before trim: mismatch sigma, reported | no limit | 16 | mV | tt_27c_1v20, sigma of 3 samples | 16 | 16 | measured on the schematic (stretch) |
| after trim: every sample, largest \|error\| shown | at least 598, at most 602 | 603.5 | mV | ss_m40c_1v08 sample 2 | 599.2 | 603.5 | missed on the schematic |
