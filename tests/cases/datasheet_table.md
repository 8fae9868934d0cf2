| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude of the supply pushing over the tuning gain, both at the lock point (band and vctrl nearest mid-window for 5.0 GHz) | at most 1 | 1.67 |  | ss temp=105 | 1.3 | 1.67 | missed |
| Integrated jitter, stretch goal (model estimate) | at most 1.1 | 1.2 | ps | ss | 1.2 | 1.2 | missed (stretch) |
| Worst setup slack at the slow and fast corners, 5 % derate, routed | at least 0 |  | ns |  |  |  | not measured |
| Differential peak of the clock into the serializer's 60 fF inputs at 5 GHz (transistors) | at least 0.6 | 0.896 | V | ss | 0.896 | 1.021 | met on the schematic |
