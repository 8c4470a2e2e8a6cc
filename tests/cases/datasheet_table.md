
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Start-up amplitude | at least 0.5 | 0.9904 | V | tt sample 2 | 0.9904 | 1.0283 | met on the schematic |
| Carrier at typical | at least 2.4, at most 2.48 | 2.4397 | GHz | tt | 2.4397 | 2.4397 | met on the schematic |
| Phase noise at 1 MHz | at most -110 | -109.5 | dBc/Hz | ss_cold | -112.35 | -109.5 | missed on the schematic |
| Phase noise stretch goal | at most -116 | -110.72 | dBc/Hz | tt | -110.72 | -110.72 | missed on the schematic (stretch) |
| Failed checks of the band-search bench | at most 0 |  |  |  |  |  | not measured |
| gm margin | at least 2.5 | 3.0474 | x | ff_hot | 3.0474 | 4.489 | met on the schematic |
