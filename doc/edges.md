# Load-step edges

The load_step testbench steps the load from 0.1 mA to 2 or 5 mA at 60 us and back at
90 us, with equal rise and fall times. We ran it with edge times from 10 ns to 1 us at
every corner, at mid-scale codes and with the 100 pF output capacitor. Undershoot is
taken from the settled 0.1 mA level to the lowest output while the load is high, and
overshoot from the same level to the highest output after the load returns.

The figures come from the schematic of the blocks with the drawn reference core
extracted, and were made by `make edges`, which runs
`signoff sim edges/edges.toml load_step -j 2 --out build/edges` and then
`python3 -m nukta_rail.edges`. The data are in doc/data/edges.csv.

![Undershoot and overshoot against edge time](edges.png)

## Results

| Load | Edge | Undershoot, worst corner | Overshoot, worst corner |
|---|---|---|---|
| 2 mA | 10 ns | 258 mV (fast_hot) | 185 mV (fast_hot) |
| 2 mA | 100 ns | 171 mV (fast_hot) | 106 mV (fast_hot) |
| 2 mA | 300 ns | 101 mV (fast_hot) | 67 mV (fast_hot) |
| 2 mA | 1 us | 51 mV (fast_hot) | 36 mV (fast_hot) |
| 5 mA | 10 ns | 441 mV (fast_hot) | 315 mV (fast_hot) |
| 5 mA | 100 ns | 258 mV (fast_hot) | 142 mV (slow_cold) |
| 5 mA | 300 ns | 160 mV (fast_hot) | 80 mV (slow_cold) |
| 5 mA | 1 us | 88 mV (fast_hot) | 61 mV (fast_hot) |

- An undershoot of at most 150 mV, the bound of the 1 us rows, holds at every corner
  for edges of 300 ns and slower at 2 mA, and needs edges of about 500 ns or slower at
  5 mA (160 mV at fast_hot with 300 ns).
- The overshoot on the return to 0.1 mA fell from 111 to 63 mV at 5 mA and 1 us, and
  from 192 to 154 mV at 5 mA and 100 ns, once CC2 was reconnected over several
  microseconds. The overshoot detector also acts on returns that rise more than about
  2 % above the output. This run is on the circuit with the pull-up MOF at L = 0.25 um and
  the hold on its limit, where the 100 ns case gives 142 mV (154 mV before) and the
  300 ns case at fast_hot 51 mV (62 mV before). The undershoots did not change. load_step_overshoot and load_step_overshoot_5ma bound the 1 us
  case at 150 mV.
- Between 10 and 30 ns the undershoot changes little, because the loop has not yet
  responded and the output capacitor carries the step alone.
- fast_hot is the worst corner for the undershoot at every load and edge time.

Loads with edges faster than about 500 ns would need more output capacitance than
100 pF, or a tolerance wider than 150 mV.
