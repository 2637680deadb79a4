| Row | Figure | Limit | Worst corner | Met | Source |
|---|---|---|---|---|---|
| peak | 2.4 V (2.1 to 2.4) | at most 3.3 V | weak_hot | yes | extracted |
| model_err | 1.25 % | at most 5 % | tt | yes | model |
| current | not measured | at most 10 uA | | no, pending | |
| ramp (stretch) | 0.4 mA (0.2 to 0.4) | at most 1 mA | weak_hot | yes | extracted |
| window | 1.9 V (1.45 to 1.9) | at least 1.32, at most 2 V | weak_hot | yes | extracted |
| gap | 0.03 V (0.03 to 0.06) | at least 0.02 V | weak_hot sample 1 | yes | extracted |
| rc | 40.5 ns | at most 100 ns | tt | yes | schematic |
