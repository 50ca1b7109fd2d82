| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| conversion gain at every corner | at least 14 | 17.068 | dB | ss_cold | 17.068 | 20.641 | met on the schematic |
| LNA noise figure | at most 4 | 1.5828 | dB | ss_hot | 1.1027 | 1.5828 | met on the schematic |
| model gain agreement | at most 1 |  | dB |  |  |  | not measured |
