| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| phase margin of the differential loop in the hold phase, 4 pF load per side | at least 60 | 84.09 | deg | ff_hot_low | 84.09 | 84.09 | met on the schematic |
| phase margin of the common-mode feedback loop in the hold phase | at least 55 | 67.38 | deg | ff_hot_low | 67.38 | 67.38 | met on the schematic |
| differential output noise in rms, estimate from .noise plus sampled kT/C, 85 C | at most 150 | 219.6 | uV | ff_hot_low temp=85 | 219.6 | 219.6 | missed on the schematic |
| low-frequency phase of the CM loop gain, near 0 for negative feedback | at least -45, at most 45 | -0.74 | deg | ff_hot_low | -0.74 | -0.74 | met on the schematic |
| low-frequency phase of the differential loop gain, near 0 for negative feedback | at least -45, at most 45 | -13.77 | deg | ff_hot_low | -13.77 | -13.77 | met on the schematic |
| OTA DC gain loss from mid-rail to 0.55 V from either rail | at most 3 | 1.8901 | dB | ff_hot_low | 1.8901 | 1.8901 | met on the schematic |
| OTA DC gain loss from mid-rail to 0.50 V from either rail | at most 6 | 2.432 | dB | ff_hot_low | 2.432 | 2.432 | met on the schematic |
| OTA differential DC gain at mid-rail | at least 80 | 92.275 | dB | ff_hot_low | 92.275 | 92.275 | met on the schematic |
