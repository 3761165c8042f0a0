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
| 2 mA | 10 ns | 274 mV (fast_hot) | 192 mV (fast_hot) |
| 2 mA | 100 ns | 171 mV (fast_hot) | 151 mV (fast_hot) |
| 2 mA | 300 ns | 102 mV (fast_hot) | 114 mV (fast_hot) |
| 2 mA | 1 us | 52 mV (fast_hot) | 59 mV (fast_hot) |
| 5 mA | 10 ns | 459 mV (fast_hot) | 315 mV (fast_hot) |
| 5 mA | 100 ns | 256 mV (fast_hot) | 231 mV (fast_hot) |
| 5 mA | 300 ns | 160 mV (fast_hot) | 185 mV (fast_hot) |
| 5 mA | 1 us | 89 mV (fast_hot) | 111 mV (fast_hot) |

- An undershoot of at most 150 mV, the bound of the 1 us rows, holds at every corner
  for edges of 300 ns and slower at 2 mA, and needs edges of about 500 ns or slower at
  5 mA (160 mV at fast_hot with 300 ns).
- The overshoot on the return to 0.1 mA is now larger than the undershoot from about
  300 ns up (111 mV at 5 mA and 1 us, against 56 mV in the earlier recording). Between
  the two recordings the amplifier was resized for matching and CC2's switched plate
  gained its keeper, and the two changes were not run apart. No row bounds the
  overshoot.
- Between 10 and 30 ns the undershoot changes little, because the loop has not yet
  responded and the output capacitor carries the step alone.
- fast_hot is the worst corner at every load and edge time.

Loads with edges faster than about 500 ns would need more output capacitance than
100 pF, or a tolerance wider than 150 mV.
