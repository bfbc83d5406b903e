| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VREF at each crossing | at least 582, at most 618 | 601.2 | mV | ss_cold_high | 596.0 | 601.2 | met on the schematic |
| Settling at each crossing | at most 50 | | us | ss_cold_high | | | no figure: not running |
| Phase margin at each crossing | at least 45 | 58.7 | deg | ff_hot_low | 58.7 | 77.6 | met on the schematic |
