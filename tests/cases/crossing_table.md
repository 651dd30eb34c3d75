| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| OTA differential DC gain, CMFB frozen | at least 60 | 78.357 | dB | ss_cold | 78.357 | 78.357 | met on the schematic |
| OTA supply current, ibias excluded | at most 70 | 74.787 | uA | ss_cold | 74.787 | 74.787 | missed on the schematic |
