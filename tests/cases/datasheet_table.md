| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Largest \|DNL\|, whole ADC, every corner | at most 0.3 | 0.125 | LSB | ss_1v62_m40 | 0 | 0.125 | met |
| Power of the whole ADC at typical | at most 3 | 1.8514 | mW | tt_1v80_27 | 1.8514 | 1.8514 | met |
| Stretch: model SNDR | at least 24 |  | dB |  |  |  | not measured (stretch) |
