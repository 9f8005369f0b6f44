# Logic bench

The logic bench runs the logic of both dies in Verilator and closes every loop through a lane model. `ottra_tx` and `ottra_rx` each have their own reset and word clock, and they meet only through the 17 modelled lanes and the sideband wires, so you can release, reset or idle either die on its own. The bench sends seeded user words into the core die and compares every word that the chiplet marks valid with the word sent, all 16 logical lanes at once and at a fixed latency. A lane delivering a word from another cycle is therefore an error, like a wrong bit.

## Lane model

`ottra_lane_model` stands in for 17 copies of `rx_lane` and the forwarded clock. It reads the model's tables and turns each lane's transmitted bits, its codes and seeded noise into the outputs of `rx_lane`.

The transmitted word of each lane is taken in the middle of its `tx_clk` cycle, and its bit 0 is launched 3.61 ns after the rising edge that took it, as `tx_ser8` does. A lane whose `tx_en` is low sends ones. The forwarded clock rises at the launch of every even bit while `clk_en` is high.

The received wave of a lane is the all-zeros level plus the single-bit responses of every one sent, for the lane's `eq` code, shifted by the lane's skew. Each slicer decides 1 when the wave minus its offset, plus Gaussian noise, is above zero. The noise has the root sum of squares of the clock table's `noise_uv` and the lane's own figure. The clocks follow the table's delays:

| Clock | Rising edge |
|---|---|
| CKE | clock arrival at the pad plus the `dsk` delay |
| CKEB | CKE plus one UI |
| CKD | CKE plus the `qd` delay |
| CKDB | CKD plus one UI |

Every line delay is scaled by the table's temperature coefficient from the table's temperature to the bench's. `pd` is CKEB at CKD plus the replica delay, and `pairing` is CKE at CKD.

Each slicer output is retimed on the opposite phase of its clock, and the edge streams once more on CKD. The CKD chain divides CKD by four into `rx_clk` and demultiplexes the CKD data stream into `rx_d` bits 0, 2, 4 and 6. The CKDB chain does the same for the CKDB data stream (`rx_d` bits 1, 3, 5 and 7) and both edge streams (`rx_e`), and its clock is the model's `rx_clkx` output. Each chain comes out of `rstb` after skipping 0 to 3 of its own clock edges, which gives the four relative phases of the transistor lane. The clocks rise 80 ps after their CKD or CKDB edge.

The data outputs follow the timing of bench `demux_phase`. Each output changes within a window after the rising edge of its own chain's clock, and it is driven inverted from 300 ps before the window to 300 ps after it, so a flop that leaves less setup or hold than that takes every bit that does not change as wrong. The logic bench script gives each corner its own window:

| Corner | Window after the clock |
|---|---|
| typical (the default) | 236 to 283 ps |
| slow | 343 to 405 ps |
| fast | 169 to 200 ps |

The late end includes the CKDB chain's lag past its nominal 0.5 ns phase, because the model's chains have none. The inverted drive starts no earlier than the CKD or CKDB edge that clocks the chain, which cuts it short by 51 ps at fast, still 80 ps ahead of the chain's clock.

The clock receiver's gate passes a cycle when `en` has been high for two received cycles. The bench can set a number of cycles for each lane that the receiver loses when the forwarded clock resumes after a stop, as at a wake with a slow `vref`. A lane can also be put beyond the equaliser's reach, which passes its single-bit responses through a further pole of 4 UI and closes its eye at every code.

The model has no clock jitter, no slicer aperture and an ideal clock duty cycle. A code change takes effect from the next forwarded-clock cycle, and edge samples taken before it use the new delays.

## Running the bench

Build the bench and run it on a folder of tables:

```
make logic-bench
build/logic/Vottra_bench +tables=DIR
```

| Option | Default | Meaning |
|---|---|---|
| `+tables=DIR` | required | tables of the corner |
| `+cases=LIST` | every case | comma-separated case names, run in the order of the table below |
| `+seed=N` | 1 | seed of the noise, the divider starts, the user words and the chiplet's word clock phase |
| `+lane_skews=LIST` | from `lanes.tab` | 17 skews in fs that replace the table's |
| `+fast_tables=DIR` | `+tables` | tables for the ramp up in case `temperature` |
| `+slow_tables=DIR` | `+tables` | tables for the ramp down in case `temperature` |
| `+output_window_ps=EARLY,LATE` | 236,283 | window of the demultiplexer output changes after their own clock |
| `+trace` | off | prints `trace CASE CLOCK CODE LANE VALUE` at every change of `qd` (lane 0), `dsk` or `eq`, in word clocks since the chiplet's last reset release |

A missing table, a short line or a value that is not an integer stops the bench with a message and a non-zero exit.

Every case resets both dies, trains the link and counts as good once 256 user words in a row are right. It prints `case NAME pass` or `case NAME fail:` with the first failed check, and progress lines as the chiplet's status register changes. If training fails, the bench prints the chiplet's view of every lane beside the model's eye at that lane's CKD.

| Case | What runs | What must hold |
|---|---|---|
| `training` | chiplet released 45 word clocks before the core die, every relative divider phase on some lane | error-free within 2,000 word clocks, no repair, no error flag, codes off both ends of their lines, CKD within 0.1 UI of the eye centre |
| `reach` | lane 5 beyond reach | lane 5 ends at `eq` 15 with its reach error flag alone set, is repaired onto the spare, and the other 16 lanes run error-free |
| `repair` | lanes 0, 8 and 15 beyond reach, one at a time | error-free within 2,000 word clocks with that lane repaired and its reach error flagged |
| `wake` | four idles and wakes from the core die on a link with lane 3 repaired, losing 0, 1 and 2 forwarded-clock cycles at wake, then 0 to 2 by lane | error-free within 32 word clocks of the wake request, the same latency, no code unit or map changed, no wrong word marked valid |
| `pairing` | every lane's CKE near a bit centre at mid-scale `dsk`, once as given and once with the quadrature line and its replica 0.5 ns longer | error-free at both parities of k |
| `alignment` | skews spread over 1.5 UI, divider starts drawn for each lane | all 16 logical lanes deliver words of one cycle |
| `temperature` | trained at -20 C on the fast tables and ramped to 105 C, trained at 105 C on the slow tables and ramped to -20 C, 1 K every 32 word clocks | `dsk` and `qd` never reach an end, no word error, CKD within 0.1 UI of the eye centre every 25 K of each ramp |
| `core_reset`, `chiplet_reset` | one die reset alone for 1 us on a link with lane 8 repaired | no wrong word marked valid, error-free again, lane 8 still repaired |

At the end the bench prints its figures:

| Figure | Meaning |
|---|---|
| `failures` | failed checks of every case run, and codes driven that were not thermometers |
| `cases` | cases run |
| `reset_word_clocks` | chiplet word clocks from the later reset release to the first word of the good run, case `training` |
| `wake_word_clocks` | word clocks from the wake request to the first word of the good run, worst wake of case `wake` |
| `wake_code_changes` | `dsk`, `eq` and `qd` units and map changes between the chiplet's entry to idle (step 12) and the first good word, all wakes |
| `trained qd`, `trained lane` | codes after case `training`; `trained qd` is the DLL's lock point, the upper of the two codes that its bang-bang loop alternates between, where `pd` reads 1 |
| `held qd` | the code that the DLL held when case `training` ended, either of those two |

## Command bench

Bench `logic` (`signoff/benches/logic.toml`) runs `rtl/bench/logic_bench.tcl`. The script builds the bench and writes the model's nominal tables for the typical, slow and fast corners into the run folder. It then runs every case on the typical tables, with the fast and slow tables for the ramps, and case `repair` again on the slow and on the fast tables, each with seed 1, lane skews spread across 1.2 UI and the corner's output window. It prints the figures of the typical run and the totals `failures` and `cases` of all three, and keeps each run's whole output in `logic-typical.log`, `logic-slow.log` and `logic-fast.log`. It fails when the bench does not build, a table cannot be written, or a run stops before it prints its totals.

## Lane model test

`make logic-model-test` checks the lane model alone against hand-worked answers on tables that the test writes itself:

- every stream, taken as the chiplet takes it, carries the sent bits at each of the 16 divider starts;
- the CKD stream taken on the rising edge of `rx_clk` has errors at every start, and the CKDB data stream taken on the falling edge of `rx_clk` has errors exactly where `rx_clkx` lags by 1.5 ns;
- `pd` and `pairing` on either side of the lock points of the test's lines, and at 37, 47, 77 and -23 C;
- the eye centre of a triangular pulse, and the direction in which a skew moves CKD;
- the move of the CKD stream after a stop of the forwarded clock, with 0 and 2 cycles lost at wake;
- a missing file, a short line, a garbled value, a late comment, a missing key and a repeated key, each of which must stop the reader.
