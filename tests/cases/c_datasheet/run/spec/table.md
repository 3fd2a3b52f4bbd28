| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop unity-gain bandwidth | at least 40 | 56.9 | MHz | ss_hot | 56.9 | 93.9 | met on the schematic |
| HD3 at three input CMs | at most -66 | -94.5 | dBc | ss_hot | -101.6 | -94.5 | met on the schematic |
| Largest \|offset\| after trim | at most 1.5 | 1.29 | mV | ss_hot sample 1 | 0.31 | 1.29 | met on the schematic |
| Untrimmed offset, sigma over samples | no limit | 0.9 | mV | tt, sigma of 3 samples | 0.9 | 0.9 | measured on the schematic (stretch) |
| Model HD3 against transistors | at most 3 |  | dB |  |  |  | not measured |
