| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest differential peak at the tank over bands 0 and 15 at both ends of the 0.35 to 1.35 V control window (extracted core with the coil model) | at least 0.9 | 1.032 | V | ss temp=105 | 1.032 | 1.441 | met |
