DLL on the quadrature line and its replica with the lane's loads

.include spice/rx_dly.spice
.param sweep=1 code=0
.csparam supply={vdd}
.csparam warmup=5n
.csparam period=4.5n

* Go straight to source stepping for each operating point. Direct iteration and
* gmin stepping fail on this deck's latches at every corner and cost up to 80 s
* of CPU each time.
.option gminsteps=0 noopiter

* Feed the supplies
* The supply net is not named vdd, which ngspice would wrap in braces on the
* lines' instances of more than 100 ports.
vsupply vdd_core 0 {vdd}
vground vss 0 0

* Hold the slicers' inputs 50 mV apart, so that they fire every cycle
vcm_source cm_source 0 0.85
xrcm cm_source cm vss rppd w=0.5u l=1.7u b=0 m=1
vdiff_source diff_source 0 0.9
xrdiff diff_source diff vss rppd w=0.5u l=1.7u b=0 m=1

* Drive a 1 GHz clock through the receiver's last inverter
vclock clock_source 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
xrsource clock_source clock_gate vss rppd w=0.5u l=0.5u b=0 m=1
xdrivep dsk_in clock_gate vdd_core vdd_core sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xdriven dsk_in clock_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* Stand in for the deskew line with its own output stage and the edge clock buffer
xdskbuffer dsk_in cke_line vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_core vss rx_dly_stage
xbuf_edge cke_line cke ckeb vdd_core vss rx_ckbuf

* Load CKE and CKEB as the lane does: edge slicers, pairing flop, detector delay
xslice_e0 diff cm cke ckeb se0 vdd_core vss rx_slicer
xslice_e1 diff cm ckeb cke se1 vdd_core vss rx_slicer
xpairing cke ckd pairing pairing_unused vdd_core vss rx_dmx2

* Place the quadrature line and the data clock buffer
xqd cke ckd_line
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ vdd_core vss rx_dly
xbuf_data ckd_line ckd ckdb vdd_core vss rx_ckbuf

* Load CKD and CKDB as the lane does: data slicers, dividers, edge retiming flops
xslice_d0 diff cm ckd ckdb sd0 vdd_core vss rx_slicer
xslice_d1 diff cm ckdb ckd sd1 vdd_core vss rx_slicer
xdiv500 ckd vdd_core ck500 ck500b vdd_core vss rx_div2
xdiv500x ckdb vdd_core ck500x ck500xb vdd_core vss rx_div2
xretime_e0 se0 ckd re0 re0_unused vdd_core vss rx_dmx2
xretime_e1 se1 ckd re1 re1_unused vdd_core vss rx_dmx2

* Place the replica, its clock buffer and the dummies of CKD's loads
xreplica ckd replica_line
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ vdd_core vss rx_dly
xbuf_replica replica_line replica replicab vdd_core vss rx_ckbuf
xdummy_slice0 vss vss replica replicab dummy_sd0 vdd_core vss rx_slicer
xdummy_slice1 vss vss replicab replica dummy_sd1 vdd_core vss rx_slicer
xdummy_div replica vss dummy_q0 dummy_qb0 vdd_core vss rx_div2
xdummy_divx replicab vss dummy_q1 dummy_qb1 vdd_core vss rx_div2
xdummy_flop0 vss replica dummy_f0 dummy_g0 vdd_core vss rx_dmx2
xdummy_flop1 vss replica dummy_f1 dummy_g1 vdd_core vss rx_dmx2
xdummy_stage replica dummy_stage vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_core vss rx_dly_stage

* Take CKEB through two inverters, as the detector's clock inverters delay the replica
xpd_delay ckeb ckeb_pd vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_core vss rx_dly_stage
xphase ckeb_pd replica pd pd_unused vdd_core vss rx_dmx2
xpdwire pd vss cparasitic c=10f

* Raise 16 thermometer bits every 4.5 ns, two in each stage, each behind 1 kohm
* With sweep=0 the bits hold the static code instead.
vt0 tsource0 0 pwl(0 {sweep ? 0 : (code > 0 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 0 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 0 ? vdd : 0)})
xrt0 tsource0 t0 vss rppd w=0.5u l=1.7u b=0 m=1
vt1 tsource1 0 pwl(0 {sweep ? 0 : (code > 1 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 1 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 1 ? vdd : 0)})
xrt1 tsource1 t1 vss rppd w=0.5u l=1.7u b=0 m=1
vt2 tsource2 0 pwl(0 {sweep ? 0 : (code > 2 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 2 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 2 ? vdd : 0)})
xrt2 tsource2 t2 vss rppd w=0.5u l=1.7u b=0 m=1
vt3 tsource3 0 pwl(0 {sweep ? 0 : (code > 3 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 3 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 3 ? vdd : 0)})
xrt3 tsource3 t3 vss rppd w=0.5u l=1.7u b=0 m=1
vt4 tsource4 0 pwl(0 {sweep ? 0 : (code > 4 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 4 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 4 ? vdd : 0)})
xrt4 tsource4 t4 vss rppd w=0.5u l=1.7u b=0 m=1
vt5 tsource5 0 pwl(0 {sweep ? 0 : (code > 5 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 5 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 5 ? vdd : 0)})
xrt5 tsource5 t5 vss rppd w=0.5u l=1.7u b=0 m=1
vt6 tsource6 0 pwl(0 {sweep ? 0 : (code > 6 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 6 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 6 ? vdd : 0)})
xrt6 tsource6 t6 vss rppd w=0.5u l=1.7u b=0 m=1
vt7 tsource7 0 pwl(0 {sweep ? 0 : (code > 7 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 7 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 7 ? vdd : 0)})
xrt7 tsource7 t7 vss rppd w=0.5u l=1.7u b=0 m=1
vt8 tsource8 0 pwl(0 {sweep ? 0 : (code > 8 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 8 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 8 ? vdd : 0)})
xrt8 tsource8 t8 vss rppd w=0.5u l=1.7u b=0 m=1
vt9 tsource9 0 pwl(0 {sweep ? 0 : (code > 9 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 9 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 9 ? vdd : 0)})
xrt9 tsource9 t9 vss rppd w=0.5u l=1.7u b=0 m=1
vt10 tsource10 0 pwl(0 {sweep ? 0 : (code > 10 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 10 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 10 ? vdd : 0)})
xrt10 tsource10 t10 vss rppd w=0.5u l=1.7u b=0 m=1
vt11 tsource11 0 pwl(0 {sweep ? 0 : (code > 11 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 11 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 11 ? vdd : 0)})
xrt11 tsource11 t11 vss rppd w=0.5u l=1.7u b=0 m=1
vt12 tsource12 0 pwl(0 {sweep ? 0 : (code > 12 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 12 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 12 ? vdd : 0)})
xrt12 tsource12 t12 vss rppd w=0.5u l=1.7u b=0 m=1
vt13 tsource13 0 pwl(0 {sweep ? 0 : (code > 13 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 13 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 13 ? vdd : 0)})
xrt13 tsource13 t13 vss rppd w=0.5u l=1.7u b=0 m=1
vt14 tsource14 0 pwl(0 {sweep ? 0 : (code > 14 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 14 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 14 ? vdd : 0)})
xrt14 tsource14 t14 vss rppd w=0.5u l=1.7u b=0 m=1
vt15 tsource15 0 pwl(0 {sweep ? 0 : (code > 15 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 15 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 15 ? vdd : 0)})
xrt15 tsource15 t15 vss rppd w=0.5u l=1.7u b=0 m=1
vt16 tsource16 0 pwl(0 {sweep ? 0 : (code > 16 ? vdd : 0)} 14n {sweep ? 0 : (code > 16 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 16 ? vdd : 0)})
xrt16 tsource16 t16 vss rppd w=0.5u l=1.7u b=0 m=1
vt17 tsource17 0 pwl(0 {sweep ? 0 : (code > 17 ? vdd : 0)} 14n {sweep ? 0 : (code > 17 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 17 ? vdd : 0)})
xrt17 tsource17 t17 vss rppd w=0.5u l=1.7u b=0 m=1
vt18 tsource18 0 pwl(0 {sweep ? 0 : (code > 18 ? vdd : 0)} 14n {sweep ? 0 : (code > 18 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 18 ? vdd : 0)})
xrt18 tsource18 t18 vss rppd w=0.5u l=1.7u b=0 m=1
vt19 tsource19 0 pwl(0 {sweep ? 0 : (code > 19 ? vdd : 0)} 14n {sweep ? 0 : (code > 19 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 19 ? vdd : 0)})
xrt19 tsource19 t19 vss rppd w=0.5u l=1.7u b=0 m=1
vt20 tsource20 0 pwl(0 {sweep ? 0 : (code > 20 ? vdd : 0)} 14n {sweep ? 0 : (code > 20 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 20 ? vdd : 0)})
xrt20 tsource20 t20 vss rppd w=0.5u l=1.7u b=0 m=1
vt21 tsource21 0 pwl(0 {sweep ? 0 : (code > 21 ? vdd : 0)} 14n {sweep ? 0 : (code > 21 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 21 ? vdd : 0)})
xrt21 tsource21 t21 vss rppd w=0.5u l=1.7u b=0 m=1
vt22 tsource22 0 pwl(0 {sweep ? 0 : (code > 22 ? vdd : 0)} 14n {sweep ? 0 : (code > 22 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 22 ? vdd : 0)})
xrt22 tsource22 t22 vss rppd w=0.5u l=1.7u b=0 m=1
vt23 tsource23 0 pwl(0 {sweep ? 0 : (code > 23 ? vdd : 0)} 14n {sweep ? 0 : (code > 23 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 23 ? vdd : 0)})
xrt23 tsource23 t23 vss rppd w=0.5u l=1.7u b=0 m=1
vt24 tsource24 0 pwl(0 {sweep ? 0 : (code > 24 ? vdd : 0)} 14n {sweep ? 0 : (code > 24 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 24 ? vdd : 0)})
xrt24 tsource24 t24 vss rppd w=0.5u l=1.7u b=0 m=1
vt25 tsource25 0 pwl(0 {sweep ? 0 : (code > 25 ? vdd : 0)} 14n {sweep ? 0 : (code > 25 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 25 ? vdd : 0)})
xrt25 tsource25 t25 vss rppd w=0.5u l=1.7u b=0 m=1
vt26 tsource26 0 pwl(0 {sweep ? 0 : (code > 26 ? vdd : 0)} 14n {sweep ? 0 : (code > 26 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 26 ? vdd : 0)})
xrt26 tsource26 t26 vss rppd w=0.5u l=1.7u b=0 m=1
vt27 tsource27 0 pwl(0 {sweep ? 0 : (code > 27 ? vdd : 0)} 14n {sweep ? 0 : (code > 27 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 27 ? vdd : 0)})
xrt27 tsource27 t27 vss rppd w=0.5u l=1.7u b=0 m=1
vt28 tsource28 0 pwl(0 {sweep ? 0 : (code > 28 ? vdd : 0)} 14n {sweep ? 0 : (code > 28 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 28 ? vdd : 0)})
xrt28 tsource28 t28 vss rppd w=0.5u l=1.7u b=0 m=1
vt29 tsource29 0 pwl(0 {sweep ? 0 : (code > 29 ? vdd : 0)} 14n {sweep ? 0 : (code > 29 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 29 ? vdd : 0)})
xrt29 tsource29 t29 vss rppd w=0.5u l=1.7u b=0 m=1
vt30 tsource30 0 pwl(0 {sweep ? 0 : (code > 30 ? vdd : 0)} 14n {sweep ? 0 : (code > 30 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 30 ? vdd : 0)})
xrt30 tsource30 t30 vss rppd w=0.5u l=1.7u b=0 m=1
vt31 tsource31 0 pwl(0 {sweep ? 0 : (code > 31 ? vdd : 0)} 14n {sweep ? 0 : (code > 31 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 31 ? vdd : 0)})
xrt31 tsource31 t31 vss rppd w=0.5u l=1.7u b=0 m=1
vt32 tsource32 0 pwl(0 {sweep ? 0 : (code > 32 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 32 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 32 ? vdd : 0)})
xrt32 tsource32 t32 vss rppd w=0.5u l=1.7u b=0 m=1
vt33 tsource33 0 pwl(0 {sweep ? 0 : (code > 33 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 33 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 33 ? vdd : 0)})
xrt33 tsource33 t33 vss rppd w=0.5u l=1.7u b=0 m=1
vt34 tsource34 0 pwl(0 {sweep ? 0 : (code > 34 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 34 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 34 ? vdd : 0)})
xrt34 tsource34 t34 vss rppd w=0.5u l=1.7u b=0 m=1
vt35 tsource35 0 pwl(0 {sweep ? 0 : (code > 35 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 35 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 35 ? vdd : 0)})
xrt35 tsource35 t35 vss rppd w=0.5u l=1.7u b=0 m=1
vt36 tsource36 0 pwl(0 {sweep ? 0 : (code > 36 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 36 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 36 ? vdd : 0)})
xrt36 tsource36 t36 vss rppd w=0.5u l=1.7u b=0 m=1
vt37 tsource37 0 pwl(0 {sweep ? 0 : (code > 37 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 37 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 37 ? vdd : 0)})
xrt37 tsource37 t37 vss rppd w=0.5u l=1.7u b=0 m=1
vt38 tsource38 0 pwl(0 {sweep ? 0 : (code > 38 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 38 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 38 ? vdd : 0)})
xrt38 tsource38 t38 vss rppd w=0.5u l=1.7u b=0 m=1
vt39 tsource39 0 pwl(0 {sweep ? 0 : (code > 39 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 39 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 39 ? vdd : 0)})
xrt39 tsource39 t39 vss rppd w=0.5u l=1.7u b=0 m=1
vt40 tsource40 0 pwl(0 {sweep ? 0 : (code > 40 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 40 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 40 ? vdd : 0)})
xrt40 tsource40 t40 vss rppd w=0.5u l=1.7u b=0 m=1
vt41 tsource41 0 pwl(0 {sweep ? 0 : (code > 41 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 41 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 41 ? vdd : 0)})
xrt41 tsource41 t41 vss rppd w=0.5u l=1.7u b=0 m=1
vt42 tsource42 0 pwl(0 {sweep ? 0 : (code > 42 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 42 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 42 ? vdd : 0)})
xrt42 tsource42 t42 vss rppd w=0.5u l=1.7u b=0 m=1
vt43 tsource43 0 pwl(0 {sweep ? 0 : (code > 43 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 43 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 43 ? vdd : 0)})
xrt43 tsource43 t43 vss rppd w=0.5u l=1.7u b=0 m=1
vt44 tsource44 0 pwl(0 {sweep ? 0 : (code > 44 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 44 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 44 ? vdd : 0)})
xrt44 tsource44 t44 vss rppd w=0.5u l=1.7u b=0 m=1
vt45 tsource45 0 pwl(0 {sweep ? 0 : (code > 45 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 45 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 45 ? vdd : 0)})
xrt45 tsource45 t45 vss rppd w=0.5u l=1.7u b=0 m=1
vt46 tsource46 0 pwl(0 {sweep ? 0 : (code > 46 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 46 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 46 ? vdd : 0)})
xrt46 tsource46 t46 vss rppd w=0.5u l=1.7u b=0 m=1
vt47 tsource47 0 pwl(0 {sweep ? 0 : (code > 47 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 47 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 47 ? vdd : 0)})
xrt47 tsource47 t47 vss rppd w=0.5u l=1.7u b=0 m=1
vt48 tsource48 0 pwl(0 {sweep ? 0 : (code > 48 ? vdd : 0)} 23n {sweep ? 0 : (code > 48 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 48 ? vdd : 0)})
xrt48 tsource48 t48 vss rppd w=0.5u l=1.7u b=0 m=1
vt49 tsource49 0 pwl(0 {sweep ? 0 : (code > 49 ? vdd : 0)} 23n {sweep ? 0 : (code > 49 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 49 ? vdd : 0)})
xrt49 tsource49 t49 vss rppd w=0.5u l=1.7u b=0 m=1
vt50 tsource50 0 pwl(0 {sweep ? 0 : (code > 50 ? vdd : 0)} 23n {sweep ? 0 : (code > 50 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 50 ? vdd : 0)})
xrt50 tsource50 t50 vss rppd w=0.5u l=1.7u b=0 m=1
vt51 tsource51 0 pwl(0 {sweep ? 0 : (code > 51 ? vdd : 0)} 23n {sweep ? 0 : (code > 51 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 51 ? vdd : 0)})
xrt51 tsource51 t51 vss rppd w=0.5u l=1.7u b=0 m=1
vt52 tsource52 0 pwl(0 {sweep ? 0 : (code > 52 ? vdd : 0)} 23n {sweep ? 0 : (code > 52 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 52 ? vdd : 0)})
xrt52 tsource52 t52 vss rppd w=0.5u l=1.7u b=0 m=1
vt53 tsource53 0 pwl(0 {sweep ? 0 : (code > 53 ? vdd : 0)} 23n {sweep ? 0 : (code > 53 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 53 ? vdd : 0)})
xrt53 tsource53 t53 vss rppd w=0.5u l=1.7u b=0 m=1
vt54 tsource54 0 pwl(0 {sweep ? 0 : (code > 54 ? vdd : 0)} 23n {sweep ? 0 : (code > 54 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 54 ? vdd : 0)})
xrt54 tsource54 t54 vss rppd w=0.5u l=1.7u b=0 m=1
vt55 tsource55 0 pwl(0 {sweep ? 0 : (code > 55 ? vdd : 0)} 23n {sweep ? 0 : (code > 55 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 55 ? vdd : 0)})
xrt55 tsource55 t55 vss rppd w=0.5u l=1.7u b=0 m=1
vt56 tsource56 0 pwl(0 {sweep ? 0 : (code > 56 ? vdd : 0)} 23n {sweep ? 0 : (code > 56 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 56 ? vdd : 0)})
xrt56 tsource56 t56 vss rppd w=0.5u l=1.7u b=0 m=1
vt57 tsource57 0 pwl(0 {sweep ? 0 : (code > 57 ? vdd : 0)} 23n {sweep ? 0 : (code > 57 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 57 ? vdd : 0)})
xrt57 tsource57 t57 vss rppd w=0.5u l=1.7u b=0 m=1
vt58 tsource58 0 pwl(0 {sweep ? 0 : (code > 58 ? vdd : 0)} 23n {sweep ? 0 : (code > 58 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 58 ? vdd : 0)})
xrt58 tsource58 t58 vss rppd w=0.5u l=1.7u b=0 m=1
vt59 tsource59 0 pwl(0 {sweep ? 0 : (code > 59 ? vdd : 0)} 23n {sweep ? 0 : (code > 59 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 59 ? vdd : 0)})
xrt59 tsource59 t59 vss rppd w=0.5u l=1.7u b=0 m=1
vt60 tsource60 0 pwl(0 {sweep ? 0 : (code > 60 ? vdd : 0)} 23n {sweep ? 0 : (code > 60 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 60 ? vdd : 0)})
xrt60 tsource60 t60 vss rppd w=0.5u l=1.7u b=0 m=1
vt61 tsource61 0 pwl(0 {sweep ? 0 : (code > 61 ? vdd : 0)} 23n {sweep ? 0 : (code > 61 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 61 ? vdd : 0)})
xrt61 tsource61 t61 vss rppd w=0.5u l=1.7u b=0 m=1
vt62 tsource62 0 pwl(0 {sweep ? 0 : (code > 62 ? vdd : 0)} 23n {sweep ? 0 : (code > 62 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 62 ? vdd : 0)})
xrt62 tsource62 t62 vss rppd w=0.5u l=1.7u b=0 m=1
vt63 tsource63 0 pwl(0 {sweep ? 0 : (code > 63 ? vdd : 0)} 23n {sweep ? 0 : (code > 63 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 63 ? vdd : 0)})
xrt63 tsource63 t63 vss rppd w=0.5u l=1.7u b=0 m=1
vt64 tsource64 0 pwl(0 {sweep ? 0 : (code > 64 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 64 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 64 ? vdd : 0)})
xrt64 tsource64 t64 vss rppd w=0.5u l=1.7u b=0 m=1
vt65 tsource65 0 pwl(0 {sweep ? 0 : (code > 65 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 65 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 65 ? vdd : 0)})
xrt65 tsource65 t65 vss rppd w=0.5u l=1.7u b=0 m=1
vt66 tsource66 0 pwl(0 {sweep ? 0 : (code > 66 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 66 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 66 ? vdd : 0)})
xrt66 tsource66 t66 vss rppd w=0.5u l=1.7u b=0 m=1
vt67 tsource67 0 pwl(0 {sweep ? 0 : (code > 67 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 67 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 67 ? vdd : 0)})
xrt67 tsource67 t67 vss rppd w=0.5u l=1.7u b=0 m=1
vt68 tsource68 0 pwl(0 {sweep ? 0 : (code > 68 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 68 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 68 ? vdd : 0)})
xrt68 tsource68 t68 vss rppd w=0.5u l=1.7u b=0 m=1
vt69 tsource69 0 pwl(0 {sweep ? 0 : (code > 69 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 69 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 69 ? vdd : 0)})
xrt69 tsource69 t69 vss rppd w=0.5u l=1.7u b=0 m=1
vt70 tsource70 0 pwl(0 {sweep ? 0 : (code > 70 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 70 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 70 ? vdd : 0)})
xrt70 tsource70 t70 vss rppd w=0.5u l=1.7u b=0 m=1
vt71 tsource71 0 pwl(0 {sweep ? 0 : (code > 71 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 71 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 71 ? vdd : 0)})
xrt71 tsource71 t71 vss rppd w=0.5u l=1.7u b=0 m=1
vt72 tsource72 0 pwl(0 {sweep ? 0 : (code > 72 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 72 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 72 ? vdd : 0)})
xrt72 tsource72 t72 vss rppd w=0.5u l=1.7u b=0 m=1
vt73 tsource73 0 pwl(0 {sweep ? 0 : (code > 73 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 73 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 73 ? vdd : 0)})
xrt73 tsource73 t73 vss rppd w=0.5u l=1.7u b=0 m=1
vt74 tsource74 0 pwl(0 {sweep ? 0 : (code > 74 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 74 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 74 ? vdd : 0)})
xrt74 tsource74 t74 vss rppd w=0.5u l=1.7u b=0 m=1
vt75 tsource75 0 pwl(0 {sweep ? 0 : (code > 75 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 75 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 75 ? vdd : 0)})
xrt75 tsource75 t75 vss rppd w=0.5u l=1.7u b=0 m=1
vt76 tsource76 0 pwl(0 {sweep ? 0 : (code > 76 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 76 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 76 ? vdd : 0)})
xrt76 tsource76 t76 vss rppd w=0.5u l=1.7u b=0 m=1
vt77 tsource77 0 pwl(0 {sweep ? 0 : (code > 77 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 77 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 77 ? vdd : 0)})
xrt77 tsource77 t77 vss rppd w=0.5u l=1.7u b=0 m=1
vt78 tsource78 0 pwl(0 {sweep ? 0 : (code > 78 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 78 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 78 ? vdd : 0)})
xrt78 tsource78 t78 vss rppd w=0.5u l=1.7u b=0 m=1
vt79 tsource79 0 pwl(0 {sweep ? 0 : (code > 79 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 79 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 79 ? vdd : 0)})
xrt79 tsource79 t79 vss rppd w=0.5u l=1.7u b=0 m=1
vt80 tsource80 0 pwl(0 {sweep ? 0 : (code > 80 ? vdd : 0)} 32n {sweep ? 0 : (code > 80 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 80 ? vdd : 0)})
xrt80 tsource80 t80 vss rppd w=0.5u l=1.7u b=0 m=1
vt81 tsource81 0 pwl(0 {sweep ? 0 : (code > 81 ? vdd : 0)} 32n {sweep ? 0 : (code > 81 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 81 ? vdd : 0)})
xrt81 tsource81 t81 vss rppd w=0.5u l=1.7u b=0 m=1
vt82 tsource82 0 pwl(0 {sweep ? 0 : (code > 82 ? vdd : 0)} 32n {sweep ? 0 : (code > 82 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 82 ? vdd : 0)})
xrt82 tsource82 t82 vss rppd w=0.5u l=1.7u b=0 m=1
vt83 tsource83 0 pwl(0 {sweep ? 0 : (code > 83 ? vdd : 0)} 32n {sweep ? 0 : (code > 83 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 83 ? vdd : 0)})
xrt83 tsource83 t83 vss rppd w=0.5u l=1.7u b=0 m=1
vt84 tsource84 0 pwl(0 {sweep ? 0 : (code > 84 ? vdd : 0)} 32n {sweep ? 0 : (code > 84 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 84 ? vdd : 0)})
xrt84 tsource84 t84 vss rppd w=0.5u l=1.7u b=0 m=1
vt85 tsource85 0 pwl(0 {sweep ? 0 : (code > 85 ? vdd : 0)} 32n {sweep ? 0 : (code > 85 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 85 ? vdd : 0)})
xrt85 tsource85 t85 vss rppd w=0.5u l=1.7u b=0 m=1
vt86 tsource86 0 pwl(0 {sweep ? 0 : (code > 86 ? vdd : 0)} 32n {sweep ? 0 : (code > 86 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 86 ? vdd : 0)})
xrt86 tsource86 t86 vss rppd w=0.5u l=1.7u b=0 m=1
vt87 tsource87 0 pwl(0 {sweep ? 0 : (code > 87 ? vdd : 0)} 32n {sweep ? 0 : (code > 87 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 87 ? vdd : 0)})
xrt87 tsource87 t87 vss rppd w=0.5u l=1.7u b=0 m=1
vt88 tsource88 0 pwl(0 {sweep ? 0 : (code > 88 ? vdd : 0)} 32n {sweep ? 0 : (code > 88 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 88 ? vdd : 0)})
xrt88 tsource88 t88 vss rppd w=0.5u l=1.7u b=0 m=1
vt89 tsource89 0 pwl(0 {sweep ? 0 : (code > 89 ? vdd : 0)} 32n {sweep ? 0 : (code > 89 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 89 ? vdd : 0)})
xrt89 tsource89 t89 vss rppd w=0.5u l=1.7u b=0 m=1
vt90 tsource90 0 pwl(0 {sweep ? 0 : (code > 90 ? vdd : 0)} 32n {sweep ? 0 : (code > 90 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 90 ? vdd : 0)})
xrt90 tsource90 t90 vss rppd w=0.5u l=1.7u b=0 m=1
vt91 tsource91 0 pwl(0 {sweep ? 0 : (code > 91 ? vdd : 0)} 32n {sweep ? 0 : (code > 91 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 91 ? vdd : 0)})
xrt91 tsource91 t91 vss rppd w=0.5u l=1.7u b=0 m=1
vt92 tsource92 0 pwl(0 {sweep ? 0 : (code > 92 ? vdd : 0)} 32n {sweep ? 0 : (code > 92 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 92 ? vdd : 0)})
xrt92 tsource92 t92 vss rppd w=0.5u l=1.7u b=0 m=1
vt93 tsource93 0 pwl(0 {sweep ? 0 : (code > 93 ? vdd : 0)} 32n {sweep ? 0 : (code > 93 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 93 ? vdd : 0)})
xrt93 tsource93 t93 vss rppd w=0.5u l=1.7u b=0 m=1
vt94 tsource94 0 pwl(0 {sweep ? 0 : (code > 94 ? vdd : 0)} 32n {sweep ? 0 : (code > 94 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 94 ? vdd : 0)})
xrt94 tsource94 t94 vss rppd w=0.5u l=1.7u b=0 m=1
vt95 tsource95 0 pwl(0 {sweep ? 0 : (code > 95 ? vdd : 0)} 32n {sweep ? 0 : (code > 95 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 95 ? vdd : 0)})
xrt95 tsource95 t95 vss rppd w=0.5u l=1.7u b=0 m=1
vt96 tsource96 0 pwl(0 {sweep ? 0 : (code > 96 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 96 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 96 ? vdd : 0)})
xrt96 tsource96 t96 vss rppd w=0.5u l=1.7u b=0 m=1
vt97 tsource97 0 pwl(0 {sweep ? 0 : (code > 97 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 97 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 97 ? vdd : 0)})
xrt97 tsource97 t97 vss rppd w=0.5u l=1.7u b=0 m=1
vt98 tsource98 0 pwl(0 {sweep ? 0 : (code > 98 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 98 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 98 ? vdd : 0)})
xrt98 tsource98 t98 vss rppd w=0.5u l=1.7u b=0 m=1
vt99 tsource99 0 pwl(0 {sweep ? 0 : (code > 99 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 99 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 99 ? vdd : 0)})
xrt99 tsource99 t99 vss rppd w=0.5u l=1.7u b=0 m=1
vt100 tsource100 0 pwl(0 {sweep ? 0 : (code > 100 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 100 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 100 ? vdd : 0)})
xrt100 tsource100 t100 vss rppd w=0.5u l=1.7u b=0 m=1
vt101 tsource101 0 pwl(0 {sweep ? 0 : (code > 101 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 101 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 101 ? vdd : 0)})
xrt101 tsource101 t101 vss rppd w=0.5u l=1.7u b=0 m=1
vt102 tsource102 0 pwl(0 {sweep ? 0 : (code > 102 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 102 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 102 ? vdd : 0)})
xrt102 tsource102 t102 vss rppd w=0.5u l=1.7u b=0 m=1
vt103 tsource103 0 pwl(0 {sweep ? 0 : (code > 103 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 103 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 103 ? vdd : 0)})
xrt103 tsource103 t103 vss rppd w=0.5u l=1.7u b=0 m=1
vt104 tsource104 0 pwl(0 {sweep ? 0 : (code > 104 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 104 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 104 ? vdd : 0)})
xrt104 tsource104 t104 vss rppd w=0.5u l=1.7u b=0 m=1
vt105 tsource105 0 pwl(0 {sweep ? 0 : (code > 105 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 105 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 105 ? vdd : 0)})
xrt105 tsource105 t105 vss rppd w=0.5u l=1.7u b=0 m=1
vt106 tsource106 0 pwl(0 {sweep ? 0 : (code > 106 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 106 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 106 ? vdd : 0)})
xrt106 tsource106 t106 vss rppd w=0.5u l=1.7u b=0 m=1
vt107 tsource107 0 pwl(0 {sweep ? 0 : (code > 107 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 107 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 107 ? vdd : 0)})
xrt107 tsource107 t107 vss rppd w=0.5u l=1.7u b=0 m=1
vt108 tsource108 0 pwl(0 {sweep ? 0 : (code > 108 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 108 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 108 ? vdd : 0)})
xrt108 tsource108 t108 vss rppd w=0.5u l=1.7u b=0 m=1
vt109 tsource109 0 pwl(0 {sweep ? 0 : (code > 109 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 109 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 109 ? vdd : 0)})
xrt109 tsource109 t109 vss rppd w=0.5u l=1.7u b=0 m=1
vt110 tsource110 0 pwl(0 {sweep ? 0 : (code > 110 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 110 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 110 ? vdd : 0)})
xrt110 tsource110 t110 vss rppd w=0.5u l=1.7u b=0 m=1
vt111 tsource111 0 pwl(0 {sweep ? 0 : (code > 111 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 111 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 111 ? vdd : 0)})
xrt111 tsource111 t111 vss rppd w=0.5u l=1.7u b=0 m=1
vt112 tsource112 0 pwl(0 {sweep ? 0 : (code > 112 ? vdd : 0)} 41n {sweep ? 0 : (code > 112 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 112 ? vdd : 0)})
xrt112 tsource112 t112 vss rppd w=0.5u l=1.7u b=0 m=1
vt113 tsource113 0 pwl(0 {sweep ? 0 : (code > 113 ? vdd : 0)} 41n {sweep ? 0 : (code > 113 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 113 ? vdd : 0)})
xrt113 tsource113 t113 vss rppd w=0.5u l=1.7u b=0 m=1
vt114 tsource114 0 pwl(0 {sweep ? 0 : (code > 114 ? vdd : 0)} 41n {sweep ? 0 : (code > 114 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 114 ? vdd : 0)})
xrt114 tsource114 t114 vss rppd w=0.5u l=1.7u b=0 m=1
vt115 tsource115 0 pwl(0 {sweep ? 0 : (code > 115 ? vdd : 0)} 41n {sweep ? 0 : (code > 115 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 115 ? vdd : 0)})
xrt115 tsource115 t115 vss rppd w=0.5u l=1.7u b=0 m=1
vt116 tsource116 0 pwl(0 {sweep ? 0 : (code > 116 ? vdd : 0)} 41n {sweep ? 0 : (code > 116 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 116 ? vdd : 0)})
xrt116 tsource116 t116 vss rppd w=0.5u l=1.7u b=0 m=1
vt117 tsource117 0 pwl(0 {sweep ? 0 : (code > 117 ? vdd : 0)} 41n {sweep ? 0 : (code > 117 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 117 ? vdd : 0)})
xrt117 tsource117 t117 vss rppd w=0.5u l=1.7u b=0 m=1
vt118 tsource118 0 pwl(0 {sweep ? 0 : (code > 118 ? vdd : 0)} 41n {sweep ? 0 : (code > 118 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 118 ? vdd : 0)})
xrt118 tsource118 t118 vss rppd w=0.5u l=1.7u b=0 m=1
vt119 tsource119 0 pwl(0 {sweep ? 0 : (code > 119 ? vdd : 0)} 41n {sweep ? 0 : (code > 119 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 119 ? vdd : 0)})
xrt119 tsource119 t119 vss rppd w=0.5u l=1.7u b=0 m=1
vt120 tsource120 0 pwl(0 {sweep ? 0 : (code > 120 ? vdd : 0)} 41n {sweep ? 0 : (code > 120 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 120 ? vdd : 0)})
xrt120 tsource120 t120 vss rppd w=0.5u l=1.7u b=0 m=1
vt121 tsource121 0 pwl(0 {sweep ? 0 : (code > 121 ? vdd : 0)} 41n {sweep ? 0 : (code > 121 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 121 ? vdd : 0)})
xrt121 tsource121 t121 vss rppd w=0.5u l=1.7u b=0 m=1
vt122 tsource122 0 pwl(0 {sweep ? 0 : (code > 122 ? vdd : 0)} 41n {sweep ? 0 : (code > 122 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 122 ? vdd : 0)})
xrt122 tsource122 t122 vss rppd w=0.5u l=1.7u b=0 m=1
vt123 tsource123 0 pwl(0 {sweep ? 0 : (code > 123 ? vdd : 0)} 41n {sweep ? 0 : (code > 123 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 123 ? vdd : 0)})
xrt123 tsource123 t123 vss rppd w=0.5u l=1.7u b=0 m=1
vt124 tsource124 0 pwl(0 {sweep ? 0 : (code > 124 ? vdd : 0)} 41n {sweep ? 0 : (code > 124 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 124 ? vdd : 0)})
xrt124 tsource124 t124 vss rppd w=0.5u l=1.7u b=0 m=1
vt125 tsource125 0 pwl(0 {sweep ? 0 : (code > 125 ? vdd : 0)} 41n {sweep ? 0 : (code > 125 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 125 ? vdd : 0)})
xrt125 tsource125 t125 vss rppd w=0.5u l=1.7u b=0 m=1
vt126 tsource126 0 pwl(0 {sweep ? 0 : (code > 126 ? vdd : 0)} 41n {sweep ? 0 : (code > 126 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 126 ? vdd : 0)})
xrt126 tsource126 t126 vss rppd w=0.5u l=1.7u b=0 m=1
vt127 tsource127 0 pwl(0 {sweep ? 0 : (code > 127 ? vdd : 0)} 41n {sweep ? 0 : (code > 127 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 127 ? vdd : 0)})
xrt127 tsource127 t127 vss rppd w=0.5u l=1.7u b=0 m=1

.control
set num_threads=1
.include bench/deskew_qd_measure.inc
.endc

.end
