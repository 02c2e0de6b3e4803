# mustick_cm_inv_1 and sky130_fd_sc_hd__inv_1 in a ring at 0.40 V

We compare our static CMOS inverter with the kit's inv_1 at tt, 25 C and 0.40 V, in the same ring bench and from the extracted netlists of both cells. The two cells differ mainly in their device types. The kit's cell was sized for 1.8 V and uses an hvt pull-up, which is very weak in sub-threshold, while mustick_cm_inv_1 uses an lvt pull-down and a standard-threshold pull-up.

| cell | pull-down | pull-up |
|---|---|---|
| mustick_cm_inv_1 | nfet_01v8_lvt 0.42/0.5 | pfet_01v8 0.675/0.15 |
| sky130_fd_sc_hd__inv_1 | nfet_01v8 0.65/0.15 | pfet_01v8_hvt 1/0.15 |

## Bench

mustick/benches/ring.py builds a ring of 11 stages of the cell from its extracted netlist, with 1 fF from every stage output to ground and one supply source for the whole ring. There is no enable gate. The ring is started by an `.ic` that sets the nodes to alternate levels, with the first and the last node both low, so the last stage launches one edge. Beside the ring, four single stages on their own supplies give the static current with the input low and with it high, and the pull-up and pull-down currents with the output held at mid-supply.

The transient is sized from those currents. The estimated stage delay is C_node VDD/2 over the mid-supply current, with the reciprocals of the pull-up and pull-down currents averaged, times 2. That factor is what the slow ramps inside a ring add to a step-input delay, measured as 2.02 to 2.09 at tt on the kit's cell and on an earlier drawing of ours. The run skips three estimated periods, then stores a window of 16, and the bench fails when the window holds fewer than 10 counted periods. The period is the time from the first to the last rising mid-supply crossing of n0 in the window, divided by the number of periods between them. Fewer than two periods fails the run as a ring that did not oscillate. The stage delay is the period over 2N. The energy per cycle is VDD times the supply charge over those whole periods, divided by their number, so it holds the leakage as well as the switching. The transient is limited to 20000 time points and ngspice runs on one thread.

## Results

| figure | mustick_cm_inv_1 | sky130_fd_sc_hd__inv_1 | ratio cm/kit |
|---|---|---|---|
| period, us | 3.627 | 243.9 | 0.0149 |
| stage delay, us | 0.1649 | 11.09 | 0.0149 |
| energy per cycle, fJ | 7.365 | 8.014 | 0.919 |
| average supply current, nA | 5.077 | 0.08215 | 61.8 |
| static current per stage, input low, pA | 0.170 | 0.0211 | 8.08 |
| static current per stage, input high, pA | 5.86 | 0.00169 | 3470 |
| 20-80% slew rising, falling, us | 0.152, 0.0653 | 11.7, 4.45 | |
| counted periods in the window | 15 | 15 | |

Our inverter is 67 times faster and needs 8% less energy per cycle. Leakage is 0.7% of the cm ring's current and 0.2% of the kit ring's, so at this activity both energies are almost all switching. Note that a stage of our cell leaks 5.9 pA with its input high, against 1.7 fA for the kit's, because a pfet_01v8 leaks far more when off than the kit's pfet_01v8_hvt. That matters at low activity and is why the static currents are given apart.

The kit's figure is 11.09 us with our 1 fF wire load. Without it (`--wire 0`) the same bench gives 8.599 us, which is the 8.6 us quoted for the kit's 11-stage ring. A 5-stage kit ring gives 11.09 us at 1 fF, the same as 11 stages. Both figures come from the command under Run with `--wire 0` or `--stages 5` and the kit's cell alone, run at source commit 951d152 outside `make test`.

## Cross-checks

The energy is compared with a hand calculation, N C_node VDD^2 plus the ring's leakage over one period. C_node is the switched capacitance of one ring node, which is one stage's Y and the next stage's A. It is summed from these parts.

| part of C_node, fF | mustick_cm_inv_1 | sky130_fd_sc_hd__inv_1 | how it is found |
|---|---|---|---|
| wire | 1.0 | 1.0 | stated load |
| extracted | 0.641 | 0.708 | capacitors from Y and A to the rails, and the A-to-Y capacitor twice because its ends swing in opposite directions |
| next gate, intrinsic | 0.918 | 0.678 | step of the devices' gate charge `qg` between the input-low and input-high operating points, over VDD |
| next gate, overlap | 0.432 | 0.713 | `cgdo` and `cgso` from the operating point, twice on the side at Y |
| output junctions | 0.728 | 0.926 | `capbd` (or `capbs`) at Y, mean of the two states |
| C_node | 3.719 | 4.024 | |

ngspice gives a PMOS device's gate charge with an NMOS sign, so the bench negates it. The ring's own energy corresponds to 4.18 fF (cm) and 4.55 fF (kit) per node.

| check | mustick_cm_inv_1 | sky130_fd_sc_hd__inv_1 | limit |
|---|---|---|---|
| hand energy per cycle, fJ | 6.593 (-10.5%) | 7.095 (-11.5%) | 30% |
| stage delay in a ramp-driven chain, us | 0.1606 (-2.6%) | 10.37 (-6.5%) | 15% |

The stage delay is compared with a second simulation. A chain of three stages, each with 1 fF, is driven by a straight ramp with the ring's 20-80% rising and falling slews, and the middle stage's 50% delay is averaged over both edges.

At ss and -40 C the command under Run with `--process ss --temp -40` and our cell alone (at source commit 951d152, outside `make test`) gives a period of 449.3 us and 6.958 fJ per cycle, with the hand energy at -8.8% and the chain's stage delay at -3.4%, both within their limits. On an earlier drawing of the cell, which also had one pull-up of 0.675/0.15, halving the largest time step to a fortieth of the estimated stage delay moved the period by 0.07% and the energy by 0.01%. That was not repeated on the cell as drawn now, since the bench takes no option for the step.

## Run

```
.venv/bin/python -m mustick.benches.ring --out build/ring --process tt --temp 25 --vdd 0.40 --stages 11 --wire 1f --jobs 1 --reference sky130_fd_sc_hd__inv_1 mustick_cm_inv_1 sky130_fd_sc_hd__inv_1
```

`make test` runs it (`make ring`). The figures above come from that run in `make test` at source commit 951d152, which ended with `ring bench PASS: 2 cells, 0 failed cross-checks`. With the previous sizing (0.42/0.35 under two pull-up fingers of 0.55/0.15, `make test` at 77e8ed2) our stage delay was 0.1274 us and our energy 7.853 fJ per cycle. The extracted netlists are build/extracted/mustick_cm_inv_1.spice and build/extracted/sky130_fd_sc_hd__inv_1.spice, both written by `signoff extract signoff/mustick.toml CELL`.
