# Trim yield of the model

Made by the second step of `make yield` (python3 -m nukta_rail.yield_run build/yield/model/spec/model/tt build/yield/model/spec/model/slow_cold build/yield/model/spec/model/fast_hot --samples 6 --parts 10000) on 2026-12-24 15:00 UTC. The figures come from the model, not from transistors.

At each corner the model's block testbenches ran on the extracted core and the schematic blocks at the nominal point and for 6 mismatch samples (seeds 1001 to 1006), at 1.5, 1.8 and 1.98 V, and each run was fitted to its own model parameters. Each of the 10000 parts of a corner is the nominal parameter set plus Gaussian weights on the centred sample sets, so the parts keep the spreads and the correlations between blocks that the samples show. Every part is trimmed by nukta_rail.trim and its error is the largest |Vout - 1.2 V| from -40 to 125 C in 5 C steps at the three supplies with no load. With only a few samples a corner, the spread itself is uncertain by roughly 1/sqrt(2N), about 30 % at N = 6.

| corner | parts | not trimmed | inside ±2 % | inside ±1 % | median | 99th percentile | worst |
|---|---|---|---|---|---|---|---|
| tt | 10000 | 0 | 100.00 % | 70.70 % | 0.917 % | 1.257 % | 1.387 % |
| slow_cold | 10000 | 0 | 100.00 % | 32.98 % | 1.091 % | 1.529 % | 1.677 % |
| fast_hot | 10000 | 0 | 100.00 % | 79.25 % | 0.871 % | 1.329 % | 1.526 % |

Codes chosen (code: parts), by corner:

- tt dtrim: 7: 1, 8: 2, 9: 15, 10: 105, 11: 497, 12: 1363, 13: 2263, 14: 2485, 15: 1830, 16: 958, 17: 352, 18: 92, 19: 31, 20: 6
- tt ptrim: 16: 3, 17: 58, 18: 660, 19: 2335, 20: 3751, 21: 2351, 22: 714, 23: 119, 24: 9
- slow_cold dtrim: 6: 2, 7: 2, 8: 17, 9: 155, 10: 522, 11: 1399, 12: 2142, 13: 2424, 14: 1721, 15: 1028, 16: 403, 17: 130, 18: 43, 19: 9, 20: 3
- slow_cold ptrim: 17: 5, 18: 114, 19: 1202, 20: 3564, 21: 3573, 22: 1326, 23: 199, 24: 17
- fast_hot dtrim: 9: 1, 10: 2, 11: 11, 12: 172, 13: 896, 14: 2288, 15: 3097, 16: 2264, 17: 982, 18: 241, 19: 38, 20: 8
- fast_hot ptrim: 12: 4, 13: 13, 14: 128, 15: 595, 16: 1446, 17: 2406, 18: 2627, 19: 1687, 20: 787, 21: 232, 22: 64, 23: 11

The signed error histograms (bins of 0.25 % from -3 to 3 %) are in doc/data/yield.csv.
