| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Fastest band at the 0.50 VDD tap | at least 4.8 | 5.2405 | GHz | ss | 5.2405 | 7.8828 | met on the schematic |
| Least phase margin after trim | at least 55 | 60.846 | deg | ss | 60.846 | 62.804 | met on the schematic |
| Largest spur \| any window | at most -35 | -27.11 | dBc | ff | -29.267 | -27.11 | missed on the schematic |
| Largest spur, stretch goal | at most -45 | -27.11 | dBc | ff | -29.267 | -27.11 | missed on the schematic (stretch) |
| Supply power | at most 20 |  | mW |  |  |  | not measured |
| Wrong counts on transistors | at most 0 |  |  |  |  |  | not measured |
| Mean DIVCLK frequency error | at most 5000 |  | ppm |  |  |  | not measured |
