# Trim yield of the model

Made by the second step of `make yield` (python3 -m nukta_rail.yield_run build/yield/model/spec/model/tt build/yield/model/spec/model/slow_cold build/yield/model/spec/model/fast_hot --samples 6 --parts 10000 --modes 0 1) on 2026-12-25 06:34 UTC. The figures come from the model, not from transistors.

At each corner the model's block testbenches ran on the extracted core and the schematic blocks at the nominal point and for 6 mismatch samples (seeds 1001 to 1006), at 1.5, 1.8 and 1.98 V, and each run was fitted to its own model parameters. Each of the 10000 parts of a corner is the nominal parameter set plus Gaussian weights on the centred sample sets, so the parts keep the spreads and the correlations between blocks that the samples show. Every part is trimmed by nukta_rail.trim and its error is the largest |Vout - 1.2 V| from -40 to 125 C in 5 C steps at the three supplies with no load. With only a few samples a corner, the spread itself is uncertain by roughly 1/sqrt(2N), about 30 % at N = 6. Parts with lcen high have their block runs, their trim and their sweep with the compensation branch on.

| lcen | corner | parts | not trimmed | inside ±2 % | inside ±1 % | median | 99th percentile | worst |
|---|---|---|---|---|---|---|---|---|
| low | tt | 10000 | 0 | 100.00 % | 70.42 % | 0.911 % | 1.217 % | 1.259 % |
| low | slow_cold | 10000 | 0 | 100.00 % | 32.38 % | 1.096 % | 1.449 % | 1.538 % |
| low | fast_hot | 10000 | 0 | 100.00 % | 78.54 % | 0.877 % | 1.253 % | 1.313 % |
| high | tt | 10000 | 0 | 100.00 % | 79.90 % | 0.868 % | 1.161 % | 1.265 % |
| high | slow_cold | 10000 | 0 | 100.00 % | 40.50 % | 1.057 % | 1.406 % | 1.481 % |
| high | fast_hot | 10000 | 0 | 100.00 % | 85.94 % | 0.832 % | 1.195 % | 1.263 % |

Codes chosen (code: parts), by mode and corner:

- lcen low, tt dtrim: 9: 1, 10: 4, 11: 126, 12: 984, 13: 3060, 14: 3434, 15: 1768, 16: 534, 17: 81, 18: 7, 19: 1
- lcen low, tt ptrim: 17: 20, 18: 422, 19: 2219, 20: 4101, 21: 2574, 22: 612, 23: 51, 24: 1
- lcen low, slow_cold dtrim: 9: 4, 10: 107, 11: 853, 12: 2812, 13: 3495, 14: 2004, 15: 600, 16: 116, 17: 9
- lcen low, slow_cold ptrim: 17: 8, 18: 164, 19: 1264, 20: 3686, 21: 3433, 22: 1258, 23: 181, 24: 6
- lcen low, fast_hot dtrim: 11: 8, 12: 116, 13: 955, 14: 2485, 15: 3284, 16: 2341, 17: 664, 18: 137, 19: 10
- lcen low, fast_hot ptrim: 15: 16, 16: 516, 17: 3087, 18: 4395, 19: 1759, 20: 220, 21: 7
- lcen high, tt dtrim: 10: 5, 11: 79, 12: 748, 13: 2817, 14: 3645, 15: 2013, 16: 587, 17: 100, 18: 6
- lcen high, tt ptrim: 17: 9, 18: 241, 19: 1549, 20: 3903, 21: 3158, 22: 1011, 23: 123, 24: 6
- lcen high, slow_cold dtrim: 9: 5, 10: 92, 11: 801, 12: 2553, 13: 3506, 14: 2158, 15: 712, 16: 157, 17: 15, 18: 1
- lcen high, slow_cold ptrim: 17: 1, 18: 59, 19: 767, 20: 3002, 21: 3893, 22: 1883, 23: 374, 24: 21
- lcen high, fast_hot dtrim: 11: 4, 12: 85, 13: 763, 14: 2592, 15: 3068, 16: 2459, 17: 869, 18: 142, 19: 18
- lcen high, fast_hot ptrim: 15: 9, 16: 247, 17: 2097, 18: 4663, 19: 2513, 20: 454, 21: 17

The signed error histograms (bins of 0.25 % from -3 to 3 %) are in doc/data/yield.csv.
