# OTTRA

OTTRA is a die-to-die PHY slice in IHP SG13G2 (sg13_lv devices, 1.2 V ±5%, -20 to 105 °C). `vddt`, the termination supply of the receive die, is at the level of `vdd` (1.2 V ±5%). It carries 16 data lanes and a spare at 2 Gb/s each, single-ended NRZ, from the core die to the I/O chiplet of a switch ASIC over an organic package. A half-rate 1 GHz clock is forwarded beside the data and deskewed in every receiving lane, and a split-path equaliser, whose 4-bit constant-total DAC sets the ratio of a passive high-pass path to a direct path, opens the eye after a channel that loses 6 dB at 1 GHz.

One data lane and its clock path are designed at transistor level. Leaf cells are xschem schematics, the levels above them are hand-written SPICE, and the channel and package are the project's own bench models. The logic of both dies is synthesisable SystemVerilog in `rtl/`, and the statistical model of the 17 lanes is a Python package in `ottra/model/`, fed by short transistor benches at the same corner. The logic trains on the model, and the transistor lane runs on the codes that it found.

```
 transmit die                                       package                 receive die (rx_lane)
 d[7:0]@250M -> tx_ser8 (7 x tx_mux2) -> tx_sst ---- data line ----+-> rx_term   rx_eq (high-pass + direct -> combiner) -> 4 x rx_slicer -> rx_dmx4 -> rxd[7:0], rxe[7:0]
                                                  (2 neighbours)    |              ^ vref    ^ eq (15 units)             ^ CKD/CKDB (data), CKE/CKEB (edge)
 ck1g -----------> tx_mux2 (1, 0) -----> tx_sst ---- clock line ---+-> rx_term -> rx_clkrx -> rx_dly (dsk) -> rx_ckbuf = CKE -> rx_dly (qd) -> rx_ckbuf = CKD
                                                                     rx_vref <-+                                  replica rx_dly (qd) -> rx_dmx2 against CKEB = pd
 decap on every rail                                                                                  rx_div2 x 4 from CKD and CKDB: 500 and 250 MHz, rxclk, rxclkx

 core die: ottra_tx                                                                  I/O chiplet: ottra_rx
 user words 16 x 16b @125M -> patterns, repair mux -> 16:8 gearboxes -> tx_d x 17    rx_d, rx_e, pd, pairing x 17 -> gearboxes, FIFOs -> checker, repair demux, lane alignment -> user words
 registers, ready                                                                    DLL (qd), deskew (dsk) and equaliser (eq) loops, sequencer, registers, ready
                 <------------- sideband: ready, request, pattern, failed lane / ready, acknowledge, idle ------------->
```

## Results

Every transistor figure below comes from ngspice 45 with the kit's models, in the bench named, from the clean-clone `.ci/run` of commit a9f2d90 (`signoff run`). The equaliser `rx_eq` is drawn, and every bench with it simulates its extracted netlist (capacitance only). The other cells are simulated from their schematics, with estimated wire loads. Figures marked "model" come from the statistical model, and "logic" figures from the logic bench on the model's tables. A lane run proves no low error rate: it compares the bits stated and no more, after 60 bits of start-up, with ngspice's devices silent. The rails ramp up from zero, the slow nodes of the front end start from the levels that a short characterisation of the front end alone gives, and the channel's skin rungs start with the DC current that the terminations draw at the clock pad's mean (`ottra/lane.py`, `startup`, note lane-line-start).

The lane takes its codes from training. Bench `lane` first characterises the blocks at its corner, builds the model's tables, and runs the logic bench's training case on them. The transistor lane then runs with the trained `qd` and with the `dsk` and `eq` of the physical lane whose package skew is least, because the transistor lane has none. The trained `qd` is the DLL's lock point, the upper of the two codes between which its bang-bang loop alternates, where its phase detector reads 1.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors through the channel, aggressors switching, trained codes | 0 in 134 bits at typical, 0 in 136 at slow, 0 in 134 at fast | 0 in at least 127 | bench `lane` |
| Trained codes `qd`, `dsk`, `eq` (logic on the model's tables) | 68, 71, 9 at typical; 60, 52, 8 at slow; 46, 65, 10 at fast | | bench `lane` |
| Energy per bit, lane and clock path | 10.43 pJ/bit at typical (8.77 at slow, 12.03 at fast) | at most 15 (stretch 10) | bench `lane` |
| Eye at the combiner output, extracted equaliser | 291 mV and 0.88 UI at slow; 273 mV and 0.91 UI at typical, 248 mV and 0.89 UI at fast | at slow: at least 100 mV and 0.5 UI | bench `lane` |
| Model's eye at the combiner, noise off, same bits, code and measure, against the transistors' | 319 mV, 16.9% over, at typical; 324 mV, 11.5% over at slow; 295 mV, 18.8% over at fast | at most 20% | bench `lane` |
| CKD against the eye's centre, DLL phase detector's share of ones | -0.045 UI and 0.51 at typical, -0.091 UI and 0.48 at slow, -0.001 UI and 1.0 at fast | within 0.1 UI, 0.2 to 0.8 (own rows, the second open at fast) | bench `lane` |
| `vref` minus the clock's mean at the first compared bit | 0.9 mV at typical, -0.1 mV at slow, 1.6 mV at fast | within 5 (own row) | bench `lane` |
| `vref` peak to peak over the compared bits | 3.0 mV at typical, 2.9 mV at slow, 3.7 mV at fast | at most 5 | bench `lane` |
| CPU time of a lane corner | 16.7, 14.9 and 17.6 minutes at typical, slow and fast; at typical 186 s of characterisation and training, 76 s of start-up characterisation and 3.71 s a bit for 200 bits (3.21 at slow, 3.88 at fast) | at most 25, and 2 s a bit (missed, note lane-cpu-profile) | bench `lane` |
| Reset to error-free, wake to error-free, codes changed by a wake (logic on the model, with the model's package skews: 15 ps rms, within ±45 ps) | 520, 30 and 0 at typical; 552, 30 and 0 at slow; 784, 30 and 0 at fast | at most 2,000, 32 and 0 | bench `model` |
| Timing margin at 1e-12 (model estimate with 1.5 ps rms random jitter, 4 mV rms noise and the bank's supply noise) | 0.711 UI at typical, 0.731 UI at slow, 0.683 UI at fast | at least 0.3 (stretch) | bench `model` |
| Logic bench failures and cases (nominal tables, lane skews spread across 1.2 UI) | 7 failed checks in 11 cases, all on the fast tables | 0 failures, at least 4 cases | bench `logic` |
| Outputs unknown after reset, outputs checked | 0 of 3,053 | 0 | bench `reset` |
| Peaking at 1 GHz, code 15 and code 0, extracted equaliser, the lane's four slicers on its outputs | 7.71 and -3.13 dB, smallest step 0.29 dB (schematic 8.66 and -2.28 dB) | at least 6, at most 1, rising | bench `ctle`, slow |
| Equaliser DAC, standard deviation of the 15 unit currents, 30 mismatch samples, extracted | 1.13 to 2.15% | at most 4% in every sample (own row) | bench `eq_units`, typical |
| Equaliser layout, area and wiring capacitance | 11,128 um² and 720 fF (788 fF in Magic's netlist before its floating resistor bodies are reduced) | | `signoff/rx_eq.toml` |
| Equaliser single-bit response, full swing against twice the half swing, codes 0, 8 and 15, extracted | 7.4% at most | at most 10% (own row) | bench `eq_linearity`, slow |
| Deskew range, largest step, duty error | 614 ps at fast, 13.5 ps at slow, 5.8 ps at worst | at least 500, at most 20, at most 10 | bench `deskew` |
| DLL lock of the quadrature line with the lane's loads, CKD against the ideal point, and the line's duty error | -5.2, 4.4 and 0.6 ps; duty 9.7, 24.0 and 7.0 ps at typical, slow and fast | within 50, at most 10 (own rows, the duty open at slow) | bench `deskew_qd` |
| Slicer resolution of 25 mV | 331 ps at slow (242 at typical, 184 at fast) | at most 450 | bench `slicer` |
| Slicer offset sigma, 30 mismatch samples | 5.54 mV | at most 8 | bench `slicer`, typical |
| Bits lost by the four slicers and their retiming, inputs from 1 to 300 mV | 0 of 144 at typical, slow and fast | 0 (own rows) | bench `retimer` |
| Rail droop, 16 drivers in phase through the package | 42.9 mV | at most 60 | bench `droop`, slow |
| Demultiplexer outputs, setup and hold to the falling edge of the clock that takes them, worst of the four divider chain phases | 1741 and 2223 ps at typical (1623 and 2329 at slow, 1812 and 2164 at fast) | at least 300 | bench `demux_phase` |
| Demultiplexer timing window, data change after the CKD rising edge that gives no error | 936 ps at typical, 876 at slow, 961 at fast | | `make demux-sweep` |
| Driver impedance, pull-up and pull-down | 51.1 and 50.6 ohm (44.7 to 58.4 over corners) | 42 to 65 (own rows) | bench `driver` |
| Clock receiver duty error, 0.6 V swing and the channel's swing | -1.5, 6.2 and -8.3 ps; 14.6, 37.7 and 4.2 ps at typical, slow and fast | within 10 (own rows, the second open at typical and slow) | benches `clkrx`, `clkrx_swing` |
| Clock receiver duty error with the channel's swing, 30 mismatch samples | 21.5 ps mean, 39.5 ps standard deviation, 140 ps at three sigma | at most 20 at three sigma (own row, open) | bench `clkrx_mismatch`, typical |
| `vref` settling to 2 mV and ripple, clock receiver and extracted equaliser on it, the worse of `vref` and `vref_eq` | 32.8 ns and 0.46 mV at typical, 39.3 ns and 0.25 mV at slow, 27.7 ns and 0.88 mV at fast | at most 40 ns and 1 mV (own rows) | bench `vref` |
| `vref` peak to peak, PRBS7 on the data line, every aggressor switching | 2.97, 3.03 and 2.94 mV, and 1.21, 1.27 and 1.28 mV less half of `vddt`, at typical, slow and fast | at most 5 mV (own rows) | bench `vref_data` |
| Peak impedance of `vddt`, 17 `rx_decap` units against the package | 72.7 mohm at 163 MHz, 30.8 mohm at 1 GHz, at typical | at most 80 (own row) | bench `vddt_rail` |
| Equaliser rejection of `vddt` and `vdd`, extracted, worst of codes 0 and 15 | 22.8, 21.3 and 20.6 dB at typical, slow and fast | at least 20 (own row) | bench `eq_supply` |
| CPU time of the whole CI | 135.1 CPU minutes, 24.4 minutes on eight cores | at most 120 before the logic's flow (missed, see CPU below) | `.ci/run` on a clean clone |

![Combiner output of the transistor lane at typical, with the CKD rising edges, bench lane in the CI run of a9f2d90](doc/plots/lane_eye_typical.png)

The equaliser is drawn in Magic by `layout/rx_eq.tcl` and signed off alone by `signoff/rx_eq.toml` (DRC, LVS, extraction and its peaking row). `doc/equaliser_layout.rst` gives its floorplan, its wiring capacitance, the peaking at every code on the schematic and extracted, the DAC's matching and the lane on the extracted block.

![Layout of rx_eq, 21 columns of DAC units and fixed path between the two halves' loads and capacitors](doc/plots/rx_eq_layout.png)

The model's pulse is taken with the lane's slicers on the combiner and the lane's multiplexer ahead of the driver, and its eye is measured as the lane measures the transistors', so the two eyes agree within 20% and training puts CKD within 0.1 UI of the transistor eye's centre (notes model-slicer-load, model-driver-input, model-eye-definition and model-delay-marker). On the DLL's lock point from training, the lane's phase detector reads 1 in 51% and 48% of the compared bits at typical and slow, so the held `qd` sits on the lane's lock there. At fast it reads 1 throughout, because half a code is about 5 ps and the model's detector instant is not that close (note model-detector-instant), and that corner is open in `signoff/pending`. Note that CKD's rising edge is the clock, and the slicer takes its input 33 to 54 ps after it (the characterisation's sampler bench), so a sampling instant at the eye's centre puts the edge that much ahead of it.

![Bathtub of the worst lane at slow, model estimate](doc/plots/model_bathtub_slow.png)

`signoff run` holds every row of the specification and the project's own rows. What is not met or not built yet is listed, with its reason, in `signoff/pending`.

## CPU

A CI run must fit a machine of two cores, so `.ci/run` prints the CPU minutes of everything it ran. The clean-clone run of commit a9f2d90 took 135.1 CPU minutes in 24.4 minutes on eight cores, against 120 that CI may spend before the logic's flow (160 with it). The clean-clone runs of 09e7631 and 5e4e3ff, which changed documents alone, printed 145.2 CPU minutes in 25.6 minutes (its start overlapped another simulation on the machine) and 136.8 CPU minutes in 25.0 minutes, every lane corner under 19 CPU minutes; the same work has varied by up to 8% with the machine's load, and note ci-cpu-budget gives where the time goes and what was tried. Against the run of 6dcbcc3 (148.1 minutes), the lane is cheaper with the faster equaliser, and `vref`, `vref_data` and `eq_step` cost more with the lane's eight slicers on their two equaliser copies.

The table below comes from that run. A deck's figure is the time of each of its runs between the files that `signoff` writes at its start and end, summed over samples. Each run is one single-threaded ngspice process, and in the run of 6dcbcc3, for the 21 runs of over a minute whose CPU was also sampled from `/proc` throughout, the CPU came to 97 to 100% of that time. Benches `lane` and `model` give the CPU that they print (training, start-up and per-bit CPU for the lane), and `logic` and `reset`, which run once with no corner, the time of their command.

| Bench | Typical | Slow | Fast | 30 samples at typical | All |
|---|---|---|---|---|---|
| `lane` | 16.72 | 14.88 | 17.64 |  | 49.24 |
| `vref` | 4.85 | 4.90 | 4.27 |  | 14.02 |
| `vref_data` | 3.94 | 3.95 | 4.63 |  | 12.52 |
| `model` | 3.24 | 3.12 | 4.03 |  | 10.39 |
| `deskew_qd` | 2.51 | 2.34 | 3.01 |  | 7.86 |
| `demux_phase` | 1.79 | 2.02 | 1.94 |  | 5.74 |
| `eq_step` | 1.58 | 1.74 | 2.34 |  | 5.66 |
| `deskew` | 0.96 | 0.87 | 0.93 |  | 2.76 |
| `eq_units` |  |  |  | 2.64 | 2.64 |
| `clkrx_wake` | 0.90 | 0.85 | 0.82 |  | 2.58 |
| `demux` | 0.81 | 0.71 | 0.85 |  | 2.37 |
| `clkrx_mismatch` |  |  |  | 2.04 | 2.04 |
| `slicer` | 0.05 | 0.05 | 0.04 | 1.50 | 1.64 |
| `retimer` | 0.50 | 0.53 | 0.56 |  | 1.59 |
| `eq_supply` | 0.09 | 0.08 | 1.00 |  | 1.17 |
| `demux_pd` | 0.32 | 0.39 | 0.37 |  | 1.08 |
| `logic` |  |  |  |  | 0.64 |
| `clkrx` | 0.23 | 0.22 | 0.19 |  | 0.64 |
| `tx_lane` | 0.16 | 0.18 | 0.16 |  | 0.51 |
| `eq_linearity` |  | 0.50 |  |  | 0.50 |
| `clkrx_swing` | 0.18 | 0.11 | 0.11 |  | 0.41 |
| `droop` |  | 0.27 |  |  | 0.27 |
| `ctle` |  | 0.18 |  |  | 0.18 |
| `demux_div` | 0.03 | 0.04 | 0.03 |  | 0.09 |
| `ckbuf` | 0.02 | 0.02 | 0.02 |  | 0.07 |
| `driver` | 0.02 | 0.02 | 0.02 |  | 0.06 |
| `reset` |  |  |  |  | 0.03 |
| `vddt_rail` | 0.00 | 0.00 | 0.01 |  | 0.01 |
| `tx_decap` | 0.00 | 0.00 | 0.00 |  | 0.01 |
| Faults of `signoff/ottra.toml` (`model` at typical, `driver`, `reset`) |  |  |  |  | 3.7 |
| `signoff/rx_eq.toml` (DRC, LVS, extraction, `ctle` at slow, layout fault) |  |  |  |  | 0.5 |
| Setup, netlists, layout, logic bench build and pytest |  |  |  |  | 4.2 |

Every bench's time limit is at least three times its CPU: 75 minutes for `lane`, 24 for `model`, 10 for `logic`, 2 for `reset` and the default 30 for each run of a deck.

## Getting started

On a fresh machine with the tools below, two commands set everything up and run. The first builds the netlists, the equaliser's layout, the channel model and the logic bench, trains the logic on the typical corner's model and runs the transistor lane on the codes it found; the second runs the tests and the whole sign-off, `signoff/ottra.toml` and then `signoff/rx_eq.toml`.

```
make lane
make test
```

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, xschem, Magic 8.3, Netgen, KLayout, Verilator 5, Icarus Verilog, tclsh, make, Python 3.11 with venv, a Python with the `klayout` module named by `$PYTHON_EXE`, and the IHP SG13G2 kit under `$PDK_ROOT`. Yosys with its built-in `read_slang` is needed only for `make rtl-cells`. `make setup` creates `.venv` from `requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib, pytest). `signoff run` prints its verdict on its last line, and only SIGNOFF PASS is signed off; while items stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

Other targets:

| Target | What it does |
|---|---|
| `make netlists` | netlists each leaf schematic into `build/netlist/` |
| `make channel` | writes the channel ladder to `build/channel/channel.spice` |
| `make layout` | draws `rx_eq` in Magic into `build/layout/rx_eq.gds` |
| `make extracted` | extracts `rx_eq` with `signoff extract` and reduces its floating resistor bodies into `build/layout/rx_eq.spice`, the netlist that every bench simulates |
| `make layout-png` | draws `doc/plots/rx_eq_layout.png` from that GDS with KLayout |
| `make lane-cost` | runs a 24-bit lane at typical and prints CPU seconds a bit and the CPU seconds of the start-up characterisation |
| `make eq-codes` | runs the equaliser's PRBS7 eye at every code at the three corners |
| `make demux-sweep` | sweeps the data change of the demultiplexer over the bit at the three corners and prints the span that gives no error |
| `make model` | runs bench `model` at typical: characterisation, the 17-lane model, its tables and the logic bench's training and wake cases |
| `make model-tables` | writes the nominal tables of the three corners into `build/model-tables/` from recorded values, without simulation |
| `make model-plots` | draws the model's bathtub and statistical eye at slow into `doc/plots/` |
| `make logic-bench` | builds the logic bench in Verilator into `build/logic/Vottra_bench` |
| `make logic-model-test` | builds and runs the known-answer tests of the logic bench's lane model |
| `make rtl-lint` | lints both logic tops with Verilator |
| `make rtl-cells` | synthesises both tops with Yosys onto the kit's standard cells and prints the cell counts |
| `make rtl-reset` | runs the Icarus reset test of both tops |
| `make training-trace` | plots the codes of case `training` at the three corners into `doc/plots/training_trace.png` |

A single bench runs with `signoff sim signoff/ottra.toml BENCH --corner typical --out build/work/NAME`.

## Blocks

| Cell | Ports | Design |
|---|---|---|
| tx_mux2 | d0 d1 ck ckb q vdd vss | half-rate 2:1 multiplexer; d0 passes while ck is low, d1 (latched while ck is low) while ck is high |
| tx_sst | d en pad vdd vss | pre-driver and four slices of about 200 ohm, about 80% of each slice in rppd; `en` low holds the pad at 1 |
| decap | vdd vss | 200 pF of thin-oxide MOS behind 2 ohm of rppd |
| rx_decap | vddt vss | 1.2 nF of thin-oxide MOS behind 0.5 ohm of rppd, one for each lane on `vddt` |
| rx_term | pad vddt vss | 50 ohm of rppd, body on `vss` |
| rx_vref | pad vref vref_eq vddt vss | two filters of three rppd and cap_cmim sections on the clock pad, `vref` for the clock receiver and `vref_eq` for the equaliser, every capacitor split between `vddt` and `vss` |
| rx_bias | iref en iref_eq iref_clk vdd vss | the lane's reference current, gated at its source switch by `en`, mirrored to 50 uA into `rx_eq`; its 20 uA output `iref_clk` is left open, because `rx_clkrx` still biases its own tail |
| rx_clkrx | pad vref en ck vdd vss | NMOS pair against `vref` behind a local rppd and cap_cmim filter, CMOS stages, and a clock gate whose enable is synchronised to the received clock |
| rx_dly_stage | in out t[15] ... t[0] vdd vss | two inverters, each with eight switched cap_cmim units |
| rx_ckbuf | in ck ckb vdd vss | complementary outputs, crossing within 5 ps |
| rx_eq | in vref t[14] ... t[0] iref outp outn vdd vddt vss | split-path equaliser, 19 units of 40 uA, each with its own degenerated direct and high-pass pair of two-finger devices; 15 of them steered by the code; 1 kohm loads, output pole near 1 GHz with the lane's four slicers |
| rx_slicer | inp inn ck ckb q vdd vss | StrongARM with neutralised inputs, NAND SR latch, retiming latch open while `ck` is low |
| rx_div2 | ck rstb q qb vdd vss | static divide by two with asynchronous reset |
| rx_dmx2 | d ck q0 q1 vdd vss | 1:2 demultiplexer; q0 takes the rising edge, q1 the falling edge, both change together |

| Level | Ports |
|---|---|
| tx_ser8 | d0 ... d7 ck250 ck250b ck500 ck500b ck1g ck1gb q vdd vss |
| tx_lane | d0 ... d7 ck250 ck250b ck500 ck500b ck1g ck1gb en pad_data pad_clk vdd vss |
| rx_dly | in out t0 ... t127 vdd vss |
| rx_dmx4 | d ck500 ck250 q0 q1 q2 q3 vdd vss |
| rx_lane | pad_data pad_clk eqt0 ... eqt14 dsk0 ... dsk127 qd0 ... qd127 en rstb iref rxd0 ... rxd7 rxe0 ... rxe7 pd pairing rxclk rxclkx vdd vddt vss |

## Logic

The logic is split by die. `ottra_tx` on the core die sends user words or training patterns on 17 physical lanes through 16:8 gearboxes timed on its own 250 MHz clock, and its word clock is that clock divided by two. `ottra_rx` on the I/O chiplet takes each lane's demultiplexed data and edge bits, slips each divider stream on its own, crosses into the word clock through a four-entry FIFO, and runs the bank DLL on `qd`, the deskew loop on each lane's `dsk` and the equaliser loop on each lane's `eq`. Its sequencer trains all 17 lanes at once from reset, repairs a failed lane onto the spare, aligns the 16 logical lanes on a marker, and handles idle and wake with every code kept. The two dies meet only through the lanes and a sideband of levels, each taken through a two-flop synchroniser, and each has its own reset and a `ready` level. The ports, the sideband and the patterns are tabled in `rtl/ports.md`, and the lane model of the logic bench in `rtl/bench/README.md`.

Every flop has an asynchronous reset. Both tops are lint-clean in Verilator (`make rtl-lint`). Yosys, reading them through `read_slang`, maps them to 1,882 cells (`ottra_tx`) and 55,908 cells (`ottra_rx`) of the kit's typical standard-cell library (`make rtl-cells`), about four times the plan's figure, mostly the receive FIFOs, the edge histories and the 17 `dsk` registers.

![Training of qd, dsk and eq on three lanes, logic bench on the nominal tables](doc/plots/training_trace.png)

The plot comes from `make training-trace`, which runs case `training` of the logic bench with `+trace` on the nominal tables of the typical, slow and fast corners, with the tables' own lane skews. The dashed line marks the first word of the good run.

Each die has its own register bus on its word clock. A write takes effect on the rising edge where `reg_write` is high, and `reg_rdata` follows `reg_addr` without a clock. Addresses that are not listed read 0. In the per-lane ranges of the chiplet, the low five address bits give the physical lane (0 to 16), and a higher lane number reads lane 0.

### Core die (`ottra_tx`)

| Address | Access | Bits | Field | Reset | Description |
|---|---|---|---|---|---|
| 0x00 | RW | 0 | `idle_request` | 0 | Requests idle. Clearing it wakes the link and restarts the forwarded clock at once |
| 0x01 | RO | 4:0 | `failed_lane` | 31 | Repair map taken from the chiplet, 31 for none |
| 0x01 | RO | 8:6 | `pattern` | 0 | Pattern being sent |
| 0x01 | RO | 9 | `far_ready` | 0 | Chiplet ready, synchronised |
| 0x01 | RO | 10 | `link_up` | 0 | User words are being sent |

### I/O chiplet (`ottra_rx`)

| Address | Access | Bits | Field | Reset | Description |
|---|---|---|---|---|---|
| 0x00 | W | 0 | `retrain` | 0 | Writing 1 restarts training from reset, with a new DLL sweep |
| 0x00 | RW | 1 | `idle_request` | 0 | Requests idle from the chiplet side |
| 0x00 | RW | 2 | `check_prbs15` | 0 | Checks with PRBS15 and adapts on PRBS7, instead of the reverse |
| 0x00 | RW | 3 | `pairing_invert` | 0 | Inverts every lane's pairing reading |
| 0x01 | RO | 0 | `link_up` | 0 | Training passed and user words are carried |
| 0x01 | RO | 1 | `training_failed` | 0 | Training stopped on a failure that repair cannot cover |
| 0x01 | RO | 2 | `dll_locked` | 0 | The bank DLL tracks a lock point |
| 0x01 | RO | 3 | `dll_failed` | 0 | The sweep found no usable lock point |
| 0x01 | RO | 12:8 | `step` | 0 | Training step, numbered as in the table below |
| 0x02 | RO | 15:0 | `lane_failed` | 0 | Lanes 0 to 15 that failed a training step |
| 0x03 | RO | 4:0 | `failed_lane` | 31 | Repair map sent to the core die, 31 for none |
| 0x03 | RO | 14 | `lane_failed[16]` | 0 | The spare failed a training step |
| 0x03 | RO | 15 | `reach_error[16]` | 0 | Reach error on the spare |
| 0x04 | RO | 15:0 | `reach_error` | 0 | Lanes 0 to 15 that still had errors at `eq` code 15 |
| 0x05 | RO | 7:0 | `qd` | 0 | Quadrature code |
| 0x05 | RO | 9:8 | `lock_points` | 0 | Lock points seen in the last sweep, at most 3 |
| 0x06 | RO | 7:0 | `first_lock` | 0 | Code of the first lock point in the last sweep |
| 0x07 | RO | 7:0 | `ui_units` | 93 | Line units in one UI, from the spacing of two lock points, otherwise `ui_default` |
| 0x08 | RW | 7:0 | `ui_default` | 93 | Line units in one UI when the sweep finds only one lock point |
| 0x09 | RW | 4:0 | `bank_lane` | 8 | Lane whose `pd` sets the bank DLL and whose FIFO watches the clock |
| 0x0A | RO | 3:0 | `timeouts` | 0 | Time-outs since reset, counted modulo 16 |
| 0x20 + lane | RO | 7:0 | `dsk` | 64 | Deskew code |
| 0x40 + lane | RO | 3:0 | `eq` | 8 | Equaliser code |
| 0x60 + lane | RO | 7:0 | `errors` | 0 | Errors in the last framed check, saturating at 255 |
| 0x80 + lane | RO | 4:0 | `slip_odd` | 4 | Slip of the CKDB streams, in bits of one stream |
| 0x80 + lane | RO | 9:5 | `slip_even` | 4 | Slip of the CKD data stream |
| 0x80 + lane | RO | 10 | `ckdb_odd` | 0 | The CKDB data stream carries the odd bits of a word |
| 0x80 + lane | RO | 12:11 | `delay` | 0 | Lane alignment delay in words |
| 0x80 + lane | RO | 15 | `pairing` | 0 | Edge and data pairing taken after DLL lock |
| 0xA0 + lane | RO | 0 | `deskew_locked` | 0 | Deskew loop locked, away from either end |
| 0xA0 + lane | RO | 1 | `eq_settled` | 0 | Equaliser loop settled |
| 0xA0 + lane | RO | 2 | `framed` | 0 | Word alignment found |
| 0xA0 + lane | RO | 3 | `arrived` | 0 | Marker seen since the last alignment started |
| 0xA0 + lane | RO | 4 | `stalled` | 0 | Write pointer unchanged for 8 word clocks |

| `step` | Training step |
|---|---|
| 0 | waiting for the core die's `ready` |
| 1 | bias and `vref` settling |
| 2 | DLL sweep and lock |
| 3 | pairing |
| 4 | deskew lock |
| 5 | word alignment |
| 6 | lane alignment |
| 7 | equaliser adaptation |
| 8 | framed PRBS check |
| 9 | repair |
| 10 | start of user words |
| 11 | link up |
| 12 | idle |
| 13 | wake |
| 14 | lost far die or clock |
| 15 | failed |
| 16 | equaliser raised to code 15 on the lanes with errors, before a second check |

## Where the design departs from the plan

- `rx_vref` has three sections, because two could not hold 1 mV of ripple at fast and settle within 40 ns at slow together.
- `rx_dly_stage` is two inverters of eight units each, because 16 units on one node stopped the clock at slow.
- The decoupling resistor is 2 ohm, the low end of the damping range, which gave the least droop.
- `vddt` has a decoupling cell of its own, `rx_decap`, with six times the capacitance of `decap`, because the terminations' data current through the package moved `vref` by 8 mV with the shared cell.
- `rx_eq` has a `vddt` port, so that the capacitor of its matched high-pass network is split between `vddt` and `vss` like `vref`.
- `rx_eq`'s output pole lies near 1 GHz with the lane's four slicers and its drawn wiring on the outputs, not well above it. The loads are 1 kohm at 0.85 mA, twice the current of the first design, which put the pole near 480 MHz on the slicers (note eq-output-pole). Every bench with `rx_eq` loads it with the lane's slicers from `bench/eq_load.inc`.
- `rx_vref` holds a second filter for the equaliser, so that the data pattern cannot reach the clock receiver's reference, and `rx_bias` gates the reference current at its source, because a switch in the equaliser's input ran out of compliance at ss and -20 C.
- `rx_slicer` ends in a latch that is open while `ck` is low, not in a flop on `ckb`. A decision that settles only during the precharge still reaches `q` before the latch closes on the next rising edge of `ck`, and a decision in time leaves `q` as it did from the flop (note slicer-small-input).
- `rx_lane` has four dividers. The stream that its slicer retimes on the CKD edge, and both edge streams (retimed once more on CKD), are demultiplexed from dividers on CKDB, so every stream is taken half a period away from where it changes, at any quadrature lock.
- `rx_lane` has a reset input `rstb` for its dividers, and an output `pairing`, CKE sampled by CKD, from which the logic chooses the edge and data pairing after DLL lock.
- The logic keeps one `qd` for the bank (a bank DLL on one lane's replica), so that its registers fit, and each lane keeps its own `dsk` and `eq`.
- The deskew line spans 614 ps at fast, short of the plan's 800 ps. Larger unit loads lose the clock or the duty limit at slow, and a line of PMOS gate units that reached 815 ps drifted 136 ps over temperature at fast and still lost words in the logic bench's temperature ramp, so the line stays as drawn (note deskew-range-fast). On the model's fast tables the line spans 568 ps, so a lock point 150 ps from both ends exists for only 268 ps of every 500 ps of lane skew, and with lane skews spread wider than the package skews a lane can be marked failed and training can fail (note logic-fast-deskew-range).
- The transistor lane takes the `dsk` and `eq` that training gave the physical lane of least package skew, because the lane bench has no skew of its own.
- `rx_lane` brings out the clock of its CKDB divider chain as `rxclkx`. The two chains start in any of four relative phases, and in one of them the odd streams change 230 ps before the falling edge of `rxclk` at typical and 110 ps before it at slow. You take `rxd0`, `rxd2`, `rxd4` and `rxd6` on the falling edge of `rxclk` and the other twelve bits on the falling edge of `rxclkx`, which leaves at least 300 ps of setup and hold in every phase (bench `demux_phase`), and `ottra_rx` carries the twelve bits into `rxclk` through a FIFO of their own.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE levels |
| `bench/` | ngspice block benches, the package model, and the configurations of the make targets and the crossed corners |
| `ottra/` | the channel model, the statistical model (`ottra/model/`), the lane bench and its measurements |
| `rtl/` | the logic of both dies, its bench (`rtl/bench/`) and the reset test |
| `tests/` | pytest tests of the channel model, the statistical model and the measurements, stand-in decks in `tests/cases/` and the planted faults in `tests/faults/` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the review table, the crossed corners, notes on design failures, and plots |
