| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| largest phase error in the last 10 reference periods (transistors) | at most 50 | 61.2 | ps | ss | 12.5 | 61.2 | missed |
| lowest frequency reached, lowest band, Vctrl within the pump's compliance | at most 600 | 408.86 | MHz | ff | 291.94 | 408.86 | met on the schematic |
