* OTTRA receive lane

* The core supply is named vdd_rx inside, because ngspice 45 turns a node named like
* the parameter vdd into {vdd} on an instance line of more than 100 nodes.

.subckt rx_lane pad_data pad_clk eqt0 eqt1 eqt2 eqt3 eqt4 eqt5 eqt6 eqt7 eqt8 eqt9 eqt10 eqt11 eqt12 eqt13 eqt14
+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 dsk8 dsk9 dsk10 dsk11 dsk12 dsk13 dsk14 dsk15 dsk16 dsk17 dsk18 dsk19 dsk20 dsk21 dsk22 dsk23 dsk24 dsk25 dsk26 dsk27 dsk28 dsk29 dsk30 dsk31 dsk32 dsk33 dsk34 dsk35 dsk36 dsk37 dsk38 dsk39 dsk40 dsk41 dsk42 dsk43 dsk44 dsk45 dsk46 dsk47 dsk48 dsk49 dsk50 dsk51 dsk52 dsk53 dsk54 dsk55 dsk56 dsk57 dsk58 dsk59 dsk60 dsk61 dsk62 dsk63 dsk64 dsk65 dsk66 dsk67 dsk68 dsk69 dsk70 dsk71 dsk72 dsk73 dsk74 dsk75 dsk76 dsk77 dsk78 dsk79 dsk80 dsk81 dsk82 dsk83 dsk84 dsk85 dsk86 dsk87 dsk88 dsk89 dsk90 dsk91 dsk92 dsk93 dsk94 dsk95 dsk96 dsk97 dsk98 dsk99 dsk100 dsk101 dsk102 dsk103 dsk104 dsk105 dsk106 dsk107 dsk108 dsk109 dsk110 dsk111 dsk112 dsk113 dsk114 dsk115 dsk116 dsk117 dsk118 dsk119 dsk120 dsk121 dsk122 dsk123 dsk124 dsk125 dsk126 dsk127
+ qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30 qd31 qd32 qd33 qd34 qd35 qd36 qd37 qd38 qd39 qd40 qd41 qd42 qd43 qd44 qd45 qd46 qd47 qd48 qd49 qd50 qd51 qd52 qd53 qd54 qd55 qd56 qd57 qd58 qd59 qd60 qd61 qd62 qd63 qd64 qd65 qd66 qd67 qd68 qd69 qd70 qd71 qd72 qd73 qd74 qd75 qd76 qd77 qd78 qd79 qd80 qd81 qd82 qd83 qd84 qd85 qd86 qd87 qd88 qd89 qd90 qd91 qd92 qd93 qd94 qd95 qd96 qd97 qd98 qd99 qd100 qd101 qd102 qd103 qd104 qd105 qd106 qd107 qd108 qd109 qd110 qd111 qd112 qd113 qd114 qd115 qd116 qd117 qd118 qd119 qd120 qd121 qd122 qd123 qd124 qd125 qd126 qd127
+ en rstb iref rxd0 rxd1 rxd2 rxd3 rxd4 rxd5 rxd6 rxd7 rxe0 rxe1 rxe2 rxe3 rxe4 rxe5 rxe6 rxe7 pd pairing rxclk rxclkx vdd_rx vddt vss

* termination, references and bias
xterm_data pad_data vddt vss rx_term
xterm_clk pad_clk vddt vss rx_term
xvref pad_clk vref vref_eq vddt vss rx_vref
xbias iref en iref_eq iref_clk vdd_rx vss rx_bias

* clock receiver and deskew line to CKE
xclkrx pad_clk vref en ckr vdd_rx vss rx_clkrx
xdsk ckr cke_line dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 dsk8 dsk9 dsk10 dsk11 dsk12 dsk13 dsk14 dsk15 dsk16 dsk17 dsk18 dsk19 dsk20 dsk21 dsk22 dsk23 dsk24 dsk25 dsk26 dsk27 dsk28 dsk29 dsk30 dsk31 dsk32 dsk33 dsk34 dsk35 dsk36 dsk37 dsk38 dsk39 dsk40 dsk41 dsk42 dsk43 dsk44 dsk45 dsk46 dsk47 dsk48 dsk49 dsk50 dsk51 dsk52 dsk53 dsk54 dsk55 dsk56 dsk57 dsk58 dsk59 dsk60 dsk61 dsk62 dsk63 dsk64 dsk65 dsk66 dsk67 dsk68 dsk69 dsk70 dsk71 dsk72 dsk73 dsk74 dsk75 dsk76 dsk77 dsk78 dsk79 dsk80 dsk81 dsk82 dsk83 dsk84 dsk85 dsk86 dsk87 dsk88 dsk89 dsk90 dsk91 dsk92 dsk93 dsk94 dsk95 dsk96 dsk97 dsk98 dsk99 dsk100 dsk101 dsk102 dsk103 dsk104 dsk105 dsk106 dsk107 dsk108 dsk109 dsk110 dsk111 dsk112 dsk113 dsk114 dsk115 dsk116 dsk117 dsk118 dsk119 dsk120 dsk121 dsk122 dsk123 dsk124 dsk125 dsk126 dsk127 vdd_rx vss rx_dly
xbuf_edge cke_line cke ckeb vdd_rx vss rx_ckbuf

* quadrature line to CKD
xqd cke ckd_line qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30 qd31 qd32 qd33 qd34 qd35 qd36 qd37 qd38 qd39 qd40 qd41 qd42 qd43 qd44 qd45 qd46 qd47 qd48 qd49 qd50 qd51 qd52 qd53 qd54 qd55 qd56 qd57 qd58 qd59 qd60 qd61 qd62 qd63 qd64 qd65 qd66 qd67 qd68 qd69 qd70 qd71 qd72 qd73 qd74 qd75 qd76 qd77 qd78 qd79 qd80 qd81 qd82 qd83 qd84 qd85 qd86 qd87 qd88 qd89 qd90 qd91 qd92 qd93 qd94 qd95 qd96 qd97 qd98 qd99 qd100 qd101 qd102 qd103 qd104 qd105 qd106 qd107 qd108 qd109 qd110 qd111 qd112 qd113 qd114 qd115 qd116 qd117 qd118 qd119 qd120 qd121 qd122 qd123 qd124 qd125 qd126 qd127 vdd_rx vss rx_dly
xbuf_data ckd_line ckd ckdb vdd_rx vss rx_ckbuf

* DLL replica and phase detector
xreplica ckd replica_line qd0 qd1 qd2 qd3 qd4 qd5 qd6 qd7 qd8 qd9 qd10 qd11 qd12 qd13 qd14 qd15 qd16 qd17 qd18 qd19 qd20 qd21 qd22 qd23 qd24 qd25 qd26 qd27 qd28 qd29 qd30 qd31 qd32 qd33 qd34 qd35 qd36 qd37 qd38 qd39 qd40 qd41 qd42 qd43 qd44 qd45 qd46 qd47 qd48 qd49 qd50 qd51 qd52 qd53 qd54 qd55 qd56 qd57 qd58 qd59 qd60 qd61 qd62 qd63 qd64 qd65 qd66 qd67 qd68 qd69 qd70 qd71 qd72 qd73 qd74 qd75 qd76 qd77 qd78 qd79 qd80 qd81 qd82 qd83 qd84 qd85 qd86 qd87 qd88 qd89 qd90 qd91 qd92 qd93 qd94 qd95 qd96 qd97 qd98 qd99 qd100 qd101 qd102 qd103 qd104 qd105 qd106 qd107 qd108 qd109 qd110 qd111 qd112 qd113 qd114 qd115 qd116 qd117 qd118 qd119 qd120 qd121 qd122 qd123 qd124 qd125 qd126 qd127 vdd_rx vss rx_dly
xbuf_replica replica_line replica replicab vdd_rx vss rx_ckbuf

* dummies of CKD's and CKDB's loads on the replica's buffer, so that it is as slow as xbuf_data
* The phase detector's clock stands for the pairing flop, the two dummy flops for the edge
* retiming flops, and the dummy stage for the replica's own input on CKD.
xdummy_slice0 vss vss replica replicab dummy_sd0 vdd_rx vss rx_slicer
xdummy_slice1 vss vss replicab replica dummy_sd1 vdd_rx vss rx_slicer
xdummy_div replica vss dummy_q0 dummy_qb0 vdd_rx vss rx_div2
xdummy_divx replicab vss dummy_q1 dummy_qb1 vdd_rx vss rx_div2
xdummy_flop0 vss replica dummy_f0 dummy_g0 vdd_rx vss rx_dmx2
xdummy_flop1 vss replica dummy_f1 dummy_g1 vdd_rx vss rx_dmx2
xdummy_stage replica dummy_stage vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_rx vss rx_dly_stage

* phase detector, CKEB delayed by two inverters as the detector's clock inverters delay the replica
xpd_delay ckeb ckeb_pd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_rx vss rx_dly_stage
xphase ckeb_pd replica pd pd_unused vdd_rx vss rx_dmx2

* pairing: CKE taken by CKD reads 1 for even k and 0 for odd k once the DLL is locked
xpairing cke ckd pairing pairing_unused vdd_rx vss rx_dmx2

* equaliser and combiner
xeq pad_data vref_eq eqt14 eqt13 eqt12 eqt11 eqt10 eqt9 eqt8 eqt7 eqt6 eqt5 eqt4 eqt3 eqt2 eqt1 eqt0 iref_eq cmbp cmbn vdd_rx vddt vss rx_eq

* data and edge slicers, and the wire from the combiner to them
xwire_cmbp cmbp vss cparasitic C=10f
xwire_cmbn cmbn vss cparasitic C=10f
xslice_d0 cmbp cmbn ckd ckdb sd0 vdd_rx vss rx_slicer
xslice_d1 cmbp cmbn ckdb ckd sd1 vdd_rx vss rx_slicer
xslice_e0 cmbp cmbn cke ckeb se0 vdd_rx vss rx_slicer
xslice_e1 cmbp cmbn ckeb cke se1 vdd_rx vss rx_slicer

* dividers from CKD and from CKDB, each 250 MHz divider on the falling edge of its 500 MHz clock
* The two chains start in any of four relative phases. The CKDB chain's clock is brought out as
* rxclkx, and the logic takes rxd1, rxd3, rxd5, rxd7 and rxe0 to rxe7 on it.
xdiv500 ckd rstb ck500 ck500b vdd_rx vss rx_div2
xdiv250 ck500b rstb rxclk ck250b vdd_rx vss rx_div2
xdiv500x ckdb rstb ck500x ck500xb vdd_rx vss rx_div2
xdiv250x ck500xb rstb rxclkx ck250xb vdd_rx vss rx_div2

* edge streams retimed on CKD, so the CKDB demultiplexers take them at any quadrature lock
xretime_e0 se0 ckd re0 re0_unused vdd_rx vss rx_dmx2
xretime_e1 se1 ckd re1 re1_unused vdd_rx vss rx_dmx2

* demultiplexers to 250 MHz
xdmx_d0 sd0 ck500 rxclk rxd0 rxd2 rxd4 rxd6 vdd_rx vss rx_dmx4
xdmx_d1 sd1 ck500x rxclkx rxd1 rxd3 rxd5 rxd7 vdd_rx vss rx_dmx4
xdmx_e0 re0 ck500x rxclkx rxe0 rxe2 rxe4 rxe6 vdd_rx vss rx_dmx4
xdmx_e1 re1 ck500x rxclkx rxe1 rxe3 rxe5 rxe7 vdd_rx vss rx_dmx4
.ends rx_lane
