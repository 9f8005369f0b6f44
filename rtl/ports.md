# Ports of the logic tops

Both tops are plain SystemVerilog modules without parameters. Every vector is packed, and the lowest index of a group belongs to physical lane 0. Every bit order below is time order, so bit 0 of a word is sent or received first.

## ottra_tx (core die)

| Port | Direction | Width | Clock | Description |
|---|---|---|---|---|
| `tx_clk` | in | 1 | | 250 MHz transmit clock |
| `reset_n` | in | 1 | async | reset of the core die, active low |
| `word_clk` | out | 1 | | 125 MHz word clock, `tx_clk` divided by two; `user_data`, the sideband and the register bus are on it |
| `user_data` | in | 16 x 16 | `word_clk` | user word of logical lane i at `[16*i +: 16]`, sampled on every rising edge while `link_up` is high |
| `link_up` | out | 1 | `word_clk` | user words are carried |
| `tx_d` | out | 17 x 8 | `tx_clk` | serialiser input of physical lane p at `[8*p +: 8]`, bit `8*p` sent first |
| `tx_en` | out | 17 | `tx_clk` | driver enable of each physical lane; low holds the pad at 1 |
| `clk_en` | out | 1 | `tx_clk` | forwarded-clock enable |
| `sb_in` | in | 10 | async | sideband from the chiplet, connected to `ottra_rx.sb_out` |
| `sb_out` | out | 3 | `word_clk` | sideband to the chiplet, connected to `ottra_rx.sb_in` |
| `reg_addr` | in | 8 | `word_clk` | register address |
| `reg_wdata` | in | 16 | `word_clk` | register write data |
| `reg_write` | in | 1 | `word_clk` | write strobe, one cycle |
| `reg_rdata` | out | 16 | `word_clk` | read data of `reg_addr`, combinational from the registers |

## ottra_rx (I/O chiplet)

| Port | Direction | Width | Clock | Description |
|---|---|---|---|---|
| `word_clk` | in | 1 | | 125 MHz word clock, same frequency as the core die, any phase |
| `reset_n` | in | 1 | async | reset of the chiplet, active low |
| `rx_clk` | in | 17 | | `rxclk` of each `rx_lane`, 250 MHz, the clock of the CKD divider chain |
| `rx_clkx` | in | 17 | | `rxclkx` of each `rx_lane`, 250 MHz, the clock of the CKDB divider chain |
| `rx_d` | in | 17 x 8 | falling `rx_clk[p]`, `rx_clkx[p]` | `rxd[7:0]` of physical lane p at `[8*p +: 8]` |
| `rx_e` | in | 17 x 8 | falling `rx_clkx[p]` | `rxe[7:0]` of physical lane p at `[8*p +: 8]` |
| `pd` | in | 17 | async | DLL phase detector of each lane; the bank lane's is used |
| `pairing` | in | 17 | async | CKE sampled by CKD in each lane |
| `eq` | out | 17 x 15 | `word_clk` | equaliser thermometer of lane p at `[15*p +: 15]`, bit j to `eqt`j of `rx_lane` |
| `dsk` | out | 17 x 128 | `word_clk` | deskew thermometer of lane p at `[128*p +: 128]` |
| `qd` | out | 128 | `word_clk` | quadrature thermometer shared by every lane |
| `en` | out | 17 | `word_clk` | clock receiver and equaliser enable of each lane |
| `rstb` | out | 17 | `word_clk` | divider reset of each lane, active low |
| `user_data` | out | 16 x 16 | `word_clk` | user word of logical lane i at `[16*i +: 16]` |
| `user_valid` | out | 1 | `word_clk` | `user_data` holds user words |
| `sb_in` | in | 3 | async | sideband from the core die |
| `sb_out` | out | 10 | `word_clk` | sideband to the core die |
| `reg_addr` | in | 8 | `word_clk` | register address |
| `reg_wdata` | in | 16 | `word_clk` | register write data |
| `reg_write` | in | 1 | `word_clk` | write strobe, one cycle |
| `reg_rdata` | out | 16 | `word_clk` | read data of `reg_addr`, combinational from the registers |
| `link_up` | out | 1 | `word_clk` | training passed and user words are carried |
| `link_error` | out | 1 | `word_clk` | training failed, or a lane has a reach error (also when a repair covers it) |

A thermometer code n has its bits 0 to n-1 set. The units of `rx_d` and `rx_e` follow `rx_lane`: bits 0, 2, 4 and 6 of `rx_d` are the CKD stream in time order, and bits 1, 3, 5 and 7 of `rx_d` and every bit of `rx_e` come from the CKDB divider chain.

Each bit changes 169 to 405 ps after the rising edge of its own chain's clock, over the three corners (bench `demux_phase`). The chiplet therefore takes the CKD stream on the falling edge of `rx_clk` and the other twelve bits on the falling edge of `rx_clkx`, which leaves at least 1.6 ns of setup and hold. The two chains start in one of four relative phases, with `rx_clkx` rising 0.5, 1.5, 2.5 or 3.5 ns after `rx_clk`, so the twelve bits reach the `rx_clk` domain through a four-entry FIFO of their own, whose write pointer is taken through a two-flop synchroniser.

## Sideband

Every sideband wire is a level, which the far die takes through a two-flop synchroniser.

| Bit of `ottra_rx.sb_out` | Name | Meaning |
|---|---|---|
| 0 | `ready` | chiplet out of reset, low during reset |
| 1 | `request` | toggles when bits 9 to 2 hold a new value |
| 4:2 | `pattern` | pattern that the core die sends, table below |
| 9:5 | `failed_lane` | failed physical lane 0 to 15, or 31 for none |

| Bit of `ottra_tx.sb_out` | Name | Meaning |
|---|---|---|
| 0 | `ready` | core die out of reset, low during reset |
| 1 | `acknowledge` | follows `request` once bits 9 to 2 have been taken |
| 2 | `idle` | idle requested by the core die |

The chiplet changes bits 9 to 2 only while `acknowledge` equals `request`, so the core die never takes a value half changed. A core die in reset sends nothing and holds `ready` low. The chiplet then retrains with its codes kept, and its first request gives the core die the repair map again.

| `pattern` | Lanes send | Forwarded clock |
|---|---|---|
| 0 | off, `tx_en` low, `tx_d` all ones | stopped |
| 1 | idle level, all ones | running |
| 2 | clock pattern 1010 | running |
| 3 | framing word | running |
| 4 | alignment frame, one marker word and seven framing words | running |
| 5 | one marker word, then PRBS7 from its seed | running |
| 6 | one marker word, then PRBS15 from its seed | running |
| 7 | at least twelve framing words, one marker word where the core die's word count is a multiple of 4, then user words | running |

PRBS words are inverted on odd physical lanes. The core die changes its pattern when it takes a request, and also goes from pattern 0 to pattern 7 by itself when its own `idle_request` is cleared, so that a wake from the core die does not wait for the chiplet.
