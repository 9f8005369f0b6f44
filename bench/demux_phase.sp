demux_phase: divider chain phases and the demultiplexer outputs against rxclk

.include spice/rx_dmx4.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* 1 GHz data clock through a bench inverter pair and rx_ckbuf, as from the quadrature line
Vck ck_src vss pulse(0 {vdd} 0 30p 30p 470p 1n)
Xcp1 ck_pre ck_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xcn1 ck_pre ck_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xcp2 ck_line ck_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xcn2 ck_line ck_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
Xbuf ck_line ckd ckdb vdd vss rx_ckbuf
Xwckd ckd vss cparasitic C=40f
Xwckdb ckdb vss cparasitic C=40f

* Four runs of 18 ns, each started by a reset released at a chosen point of the clock.
* In the lane one rstb resets all four dividers, and a release near a clock edge lets
* either 500 MHz divider toggle first, or lets a 250 MHz divider miss its first edge.
* The bench forces each outcome: runs 1 and 3 release just before a CKD edge, runs 2
* and 4 just before a CKDB edge, and in runs 3 and 4 the CKDB chain's 250 MHz divider
* is released 2 ns late, so that it misses one edge.
Vrst rst_src vss pwl(0 0 1.84n 0 1.87n {vdd} 18n {vdd} 18.03n 0 19.34n 0 19.37n {vdd}
+ 36n {vdd} 36.03n 0 37.84n 0 37.87n {vdd} 54n {vdd} 54.03n 0 55.34n 0 55.37n {vdd})
Vrstx rstx_src vss pwl(0 0 1.84n 0 1.87n {vdd} 18n {vdd} 18.03n 0 19.34n 0 19.37n {vdd}
+ 36n {vdd} 36.03n 0 40.6n 0 40.63n {vdd} 54n {vdd} 54.03n 0 57.6n 0 57.63n {vdd})
Xrp1 rst_pre rst_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xrn1 rst_pre rst_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xrp2 rstb rst_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xrn2 rstb rst_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xxp1 rstx_pre rstx_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xxn1 rstx_pre rstx_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xxp2 rstbx rstx_pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xxn2 rstbx rstx_pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* dividers as in rx_lane, from CKD and from CKDB, each 250 MHz divider on the falling edge of its 500 MHz clock
Xdiv500 ckd rstb ck500 ck500b vdd vss rx_div2
Xdiv250 ck500b rstb rxclk ck250b vdd vss rx_div2
Xdiv500x ckdb rstb ck500x ck500xb vdd vss rx_div2
Xdiv250x ck500xb rstbx rxclkx rxclkxb vdd vss rx_div2
Xw500 ck500 vss cparasitic C=15f
Xw500x ck500x vss cparasitic C=30f
Xw250 rxclk vss cparasitic C=30f
Xw250x rxclkx vss cparasitic C=45f

* Slicer and retimer outputs, pattern 110 at 1 Gb/s. sd0 changes 150 ps after CKDB
* rises, the other three 150 ps after CKD rises. The slicers' latches change q 55 to
* 120 ps after their clock falls, inside the 50 to 200 ps that bench demux covers.
Vsd0 sd0_src vss pulse(0 {vdd} 0.7n 30p 30p 1.97n 3n)
Vsd1 sd1_src vss pulse(0 {vdd} 0.2n 30p 30p 1.97n 3n)
Vre0 re0_src vss pulse(0 {vdd} 1.2n 30p 30p 1.97n 3n)
Vre1 re1_src vss pulse(0 {vdd} 2.2n 30p 30p 1.97n 3n)
Xdp1 sd0_pre sd0_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xdn1 sd0_pre sd0_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xdp2 sd0 sd0_pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xdn2 sd0 sd0_pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xdp3 sd1_pre sd1_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xdn3 sd1_pre sd1_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xdp4 sd1 sd1_pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xdn4 sd1 sd1_pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xep1 re0_pre re0_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xen1 re0_pre re0_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xep2 re0 re0_pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xen2 re0 re0_pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xep3 re1_pre re1_src vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xen3 re1_pre re1_src vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Xep4 re1 re1_pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xen4 re1 re1_pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* demultiplexers as in rx_lane
Xdmx_d0 sd0 ck500 rxclk rxd0 rxd2 rxd4 rxd6 vdd vss rx_dmx4
Xdmx_d1 sd1 ck500x rxclkx rxd1 rxd3 rxd5 rxd7 vdd vss rx_dmx4
Xdmx_e0 re0 ck500x rxclkx rxe0 rxe2 rxe4 rxe6 vdd vss rx_dmx4
Xdmx_e1 re1 ck500x rxclkx rxe1 rxe3 rxe5 rxe7 vdd vss rx_dmx4

* wires to the logic's flops
Xwd0 rxd0 vss cparasitic C=10f
Xwd1 rxd1 vss cparasitic C=10f
Xwd2 rxd2 vss cparasitic C=10f
Xwd3 rxd3 vss cparasitic C=10f
Xwd4 rxd4 vss cparasitic C=10f
Xwd5 rxd5 vss cparasitic C=10f
Xwd6 rxd6 vss cparasitic C=10f
Xwd7 rxd7 vss cparasitic C=10f
Xwe0 rxe0 vss cparasitic C=10f
Xwe1 rxe1 vss cparasitic C=10f
Xwe2 rxe2 vss cparasitic C=10f
Xwe3 rxe3 vss cparasitic C=10f
Xwe4 rxe4 vss cparasitic C=10f
Xwe5 rxe5 vss cparasitic C=10f
Xwe6 rxe6 vss cparasitic C=10f
Xwe7 rxe7 vss cparasitic C=10f

.control
set num_threads=1
save vdd rxclk rxclkx rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxe0 rxe1 rxe2 rxe3 rxe4 rxe5 rxe6 rxe7
tran 5p 72n 0 20p
echo progress: transient done, writing the outputs
linearize
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata phase.txt v(vdd) v(rxclk) v(rxclkx) v(rxd0) v(rxd1) v(rxd2) v(rxd3) v(rxd4) v(rxd5) v(rxd6) v(rxd7) v(rxe0) v(rxe1) v(rxe2) v(rxe3) v(rxe4) v(rxe5) v(rxe6) v(rxe7)
quit
.endc

.end
