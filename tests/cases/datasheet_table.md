| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| CTLE boost at 6 GHz, highest code | at least 6 | 6.1 | dB | ss_hot | 6.1 | 6.6 | met on the schematic |
| Slicer offset after trim | at most 8 | 3.1 | mV | ff | 2.4 | 3.1 | met on the schematic |
| Far-end coupling, long channel | at least -35 | -27 | dB | tt | -27 | -27 | met |
| Controller clock period constrained in the flow | at most 1.3334 |  | ns |  |  |  | not measured |
| Slicer offset before trim, sigma | no limit | 30 | mV | tt | 28.2 | 30 | measured on the schematic (stretch) |
| Timing margin at 1e-12, model estimate | at least 0.15 | 0.017 | UI | ss_cold | 0.017 | 0.108 | missed on the schematic (stretch) |
| Calibration and adaptation time, long channel | at most 40 | 16.19 | us | ss_hot | 16 | 16.19 | met on the schematic |
