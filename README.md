# OTTRA

OTTRA is a die-to-die PHY slice in IHP SG13G2 (sg13_lv devices, 1.2 V ±5%, -20 to 105 °C). It carries 16 data lanes and a spare at 2 Gb/s each, single-ended NRZ, from the core die to the I/O chiplet of a switch ASIC over an organic package. A half-rate 1 GHz clock is forwarded beside the data and deskewed in every receiving lane, and a split-path equaliser, whose 4-bit constant-total DAC sets the ratio of a passive high-pass path to a direct path, opens the eye after a channel that loses 6 dB at 1 GHz.

One data lane and its clock path are designed at transistor level. Leaf cells are xschem schematics, the levels above them are hand-written SPICE, and the channel and package are the project's own bench models.

```
 transmit die                                       package                 receive die (rx_lane)
 d[7:0]@250M -> tx_ser8 (7 x tx_mux2) -> tx_sst ---- data line ----+-> rx_term   rx_eq (high-pass + direct -> combiner) -> 4 x rx_slicer -> rx_dmx4 -> rxd[7:0], rxe[7:0]
                                                  (2 neighbours)    |              ^ vref    ^ eq (15 units)             ^ CKD/CKDB (data), CKE/CKEB (edge)
 ck1g -----------> tx_mux2 (1, 0) -----> tx_sst ---- clock line ---+-> rx_term -> rx_clkrx -> rx_dly (dsk) -> rx_ckbuf = CKE -> rx_dly (qd) -> rx_ckbuf = CKD
                                                                     rx_vref <-+                                  replica rx_dly (qd) -> rx_dmx2 against CKEB = pd
 decap on every rail                                                                                  rx_div2 x 4 from CKD and CKDB: 500 and 250 MHz, rxclk
```

## Results

Every figure below comes from the schematic netlists of the cells, simulated in ngspice 45 with the kit's models in the bench named. The lane figures and every row of the specification are those of `signoff run` in `make test`, run on a clean clone at this landing; the others come from `signoff sim` of the same bench. Nothing is extracted yet, and no figure comes from the model, which is not built. A lane run proves no low error rate: it compares the bits stated and no more, after 140 bits of start-up from power-up, with ngspice's devices silent. The lane's codes come from block sweeps (`bench/lane_codes.toml`), not from training.

| Figure | Value | Limit | Run |
|---|---|---|---|
| PRBS7 errors through the channel, aggressors switching | 0 in 160, 0 in 158 and 0 in 158 bits at typical, slow and fast | 0 in at least 127 | bench `lane` |
| Energy per bit, lane and clock path | 9.21 pJ/bit at typical (7.81 at slow, 11.15 at fast) | at most 15 (stretch 10) | bench `lane` |
| Eye at the combiner output | 260 mV and 0.88 UI at slow, 238 mV and 0.88 UI at typical, 216 mV and 0.88 UI at fast | at slow, extracted: 100 mV, 0.5 UI | bench `lane` |
| `vref` minus the clock's mean at the first compared bit | -13.2 mV at typical (-14.1 at slow, -10.0 at fast) | | bench `lane` |
| CPU time of a transistor lane | 4.9 CPU s a bit (5.4 to 5.7 in the full lane, eight jobs at once) | | `make lane-cost`, typical, 24 bits |
| Peaking at 1 GHz, code 15 and code 0 | 8.35 and -0.29 dB, smallest step 0.42 dB | at least 6, at most 1, rising | bench `ctle_schematic`, slow |
| Deskew range, largest step | 692 ps at fast, 15.8 ps at slow | at least 500, at most 20 | bench `deskew` |
| Slicer resolution of 25 mV | 328 ps | at most 450 | bench `slicer`, slow |
| Slicer offset sigma, 30 mismatch samples | 5.61 mV | at most 8 | bench `slicer`, typical |
| Rail droop, 16 drivers in phase through the package | 42.9 mV | at most 60 | bench `droop`, slow |
| Driver impedance, pull-up and pull-down | 51.1 and 50.6 ohm (44.7 to 58.4 over corners) | | bench `driver` |
| `vref` settling to 2 mV, ripple | 37.9 ns and 0.24 mV at slow, 0.87 mV at fast | | bench `vref` |
| Equaliser rejection of `vddt` | 26.8, 27.4 and 19.5 dB at typical, slow and fast | at least 20 (own row, open at fast) | bench `eq_supply` |

![Combiner output of the transistor lane at typical, with the CKD sampling instants](doc/plots/lane_eye_typical.png)

The eye rows of the specification hold the slow corner with the equaliser extracted. The equaliser is not drawn yet, so they are met on the schematic only. At slow and fast the data clock sits 0.21 and 0.26 UI from the eye's centre and the DLL's phase detector reads 0 almost throughout, because the codes of those corners were estimated from block delays and not centred on a lane run. The `vref` error at the first compared bit is larger than the 2 mV that the reference filter reaches alone, because the equaliser's high-pass bias node is charged from `vref` at power-up.

`signoff run` holds every row of the specification and the project's own rows. What is not met or not built yet is listed, with its reason, in `signoff/pending`.

## Getting started

On a fresh machine with the tools below, two commands set everything up and run. The first builds the netlists and the channel model and runs the transistor lane at the typical corner; the second runs the tests and the whole sign-off.

```
make lane
make test
```

The project needs these tools on the machine: `signoff` (the sign-off command), ngspice 45, xschem, make, Python 3.11 with venv, and the IHP SG13G2 kit under `$PDK_ROOT`. `make setup` creates `.venv` from `requirements.txt` (NumPy, SciPy, scikit-rf, Matplotlib, pytest). `signoff run` prints its verdict on its last line, and only SIGNOFF PASS is signed off; while items stand in `signoff/pending`, the verdict is SIGNOFF OPEN.

Other targets:

| Target | What it does |
|---|---|
| `make netlists` | netlists each leaf schematic into `build/netlist/` |
| `make channel` | writes the channel ladder to `build/channel/channel.spice` |
| `make lane-cost` | runs a 24-bit lane at typical and prints CPU seconds a bit |

A single bench runs with `signoff sim signoff/ottra.toml BENCH --corner typical --out build/work/NAME`.

## Blocks

| Cell | Ports | Design |
|---|---|---|
| tx_mux2 | d0 d1 ck ckb q vdd vss | half-rate 2:1 multiplexer; d0 passes while ck is low, d1 (latched while ck is low) while ck is high |
| tx_sst | d en pad vdd vss | pre-driver and four slices of about 200 ohm, about 80% of each slice in rppd; `en` low holds the pad at 1 |
| decap | vdd vss | 200 pF of thin-oxide MOS behind 2 ohm of rppd |
| rx_term | pad vddt | 50 ohm of rppd |
| rx_vref | pad vref vddt vss | three rppd and cap_cmim sections, every capacitor split between `vddt` and `vss` |
| rx_clkrx | pad vref en ck vdd vss | NMOS pair against `vref`, CMOS stages, and a clock gate whose enable is synchronised to the received clock |
| rx_dly_stage | in out t[15] ... t[0] vdd vss | two inverters, each with eight switched cap_cmim units |
| rx_ckbuf | in ck ckb vdd vss | complementary outputs, crossing within 5 ps |
| rx_eq | in vref t[14] ... t[0] en iref outp outn vdd vddt vss | split-path equaliser with a 15-unit constant-total DAC |
| rx_slicer | inp inn ck ckb q vdd vss | StrongARM with neutralised inputs, NAND SR latch, flop on `ckb` |
| rx_div2 | ck rstb q qb vdd vss | static divide by two with asynchronous reset |
| rx_dmx2 | d ck q0 q1 vdd vss | 1:2 demultiplexer; q0 takes the rising edge, q1 the falling edge, both change together |

| Level | Ports |
|---|---|
| tx_ser8 | d0 ... d7 ck250 ck250b ck500 ck500b ck1g ck1gb q vdd vss |
| tx_lane | d0 ... d7 ck250 ck250b ck500 ck500b ck1g ck1gb en pad_data pad_clk vdd vss |
| rx_dly | in out t0 ... t127 vdd vss |
| rx_dmx4 | d ck500 ck250 q0 q1 q2 q3 vdd vss |
| rx_lane | pad_data pad_clk eqt0 ... eqt14 dsk0 ... dsk127 qd0 ... qd127 en rstb iref rxd0 ... rxd7 rxe0 ... rxe7 pd pairing rxclk vdd vddt vss |

## Where the design departs from the plan

- `rx_vref` has three sections, because two could not hold 1 mV of ripple at fast and settle within 40 ns at slow together.
- `rx_dly_stage` is two inverters of eight units each, because 16 units on one node stopped the clock at slow.
- The decoupling resistor is 2 ohm, the low end of the damping range, which gave the least droop.
- `rx_eq` has a `vddt` port, so that its high-pass bias node is split between `vddt` and `vss` like `vref`.
- `rx_lane` has four dividers. The stream that its slicer retimes on the CKD edge, and both edge streams (retimed once more on CKD), are demultiplexed from dividers on CKDB, so every stream is taken half a period away from where it changes, at any quadrature lock.
- `rx_lane` has a reset input `rstb` for its dividers, and an output `pairing`, CKE sampled by CKD, from which the logic chooses the edge and data pairing after DLL lock.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem schematics of the leaf cells |
| `spice/` | hand-written SPICE levels |
| `bench/` | ngspice block benches, the package model and the lane codes |
| `ottra/` | the channel model, the lane bench and its measurements |
| `tests/` | pytest tests of the channel model and the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `doc/` | the review table, notes on design failures, and plots |
