| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| closed-loop differential gain | at least 1.97, at most 2.03 | 1.9812 | V/V | slow | 1.9812 | 2.0021 | met on the schematic |
| pedestal, \|mean\| plus three sigma | at least -5, at most 5 | 1.6879 | mV | typical, 3sigma of 30 samples | -1.3991 | 1.6879 | met on the schematic |
| settling to 0.1% of a 0.6 V step | at most 200 | 31.0 | ns | typical | 31.0 | 31.0 | met on the schematic |
| bias start-up, \|VDD\| ramp to 1% | at most 2 | 2.31 | us | slow | 0.52 | 2.31 | missed on the schematic |
| model gain against the transistors | at least -0.5, at most 0.5 |  | % |  |  |  | not measured |
| deviation from a fitted line | at most 2 |  | mV |  |  |  | not measured (stretch) |
