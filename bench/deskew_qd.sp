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
* The resistors are ideal, because the kit's rppd model took about a tenth of
* the CPU for bits that only hold their levels while an edge is timed.
vt0 tsource0 0 pwl(0 {sweep ? 0 : (code > 0 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 0 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 0 ? vdd : 0)})
rt0 tsource0 t0 1k
vt1 tsource1 0 pwl(0 {sweep ? 0 : (code > 1 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 1 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 1 ? vdd : 0)})
rt1 tsource1 t1 1k
vt2 tsource2 0 pwl(0 {sweep ? 0 : (code > 2 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 2 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 2 ? vdd : 0)})
rt2 tsource2 t2 1k
vt3 tsource3 0 pwl(0 {sweep ? 0 : (code > 3 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 3 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 3 ? vdd : 0)})
rt3 tsource3 t3 1k
vt4 tsource4 0 pwl(0 {sweep ? 0 : (code > 4 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 4 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 4 ? vdd : 0)})
rt4 tsource4 t4 1k
vt5 tsource5 0 pwl(0 {sweep ? 0 : (code > 5 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 5 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 5 ? vdd : 0)})
rt5 tsource5 t5 1k
vt6 tsource6 0 pwl(0 {sweep ? 0 : (code > 6 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 6 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 6 ? vdd : 0)})
rt6 tsource6 t6 1k
vt7 tsource7 0 pwl(0 {sweep ? 0 : (code > 7 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 7 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 7 ? vdd : 0)})
rt7 tsource7 t7 1k
vt8 tsource8 0 pwl(0 {sweep ? 0 : (code > 8 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 8 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 8 ? vdd : 0)})
rt8 tsource8 t8 1k
vt9 tsource9 0 pwl(0 {sweep ? 0 : (code > 9 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 9 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 9 ? vdd : 0)})
rt9 tsource9 t9 1k
vt10 tsource10 0 pwl(0 {sweep ? 0 : (code > 10 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 10 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 10 ? vdd : 0)})
rt10 tsource10 t10 1k
vt11 tsource11 0 pwl(0 {sweep ? 0 : (code > 11 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 11 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 11 ? vdd : 0)})
rt11 tsource11 t11 1k
vt12 tsource12 0 pwl(0 {sweep ? 0 : (code > 12 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 12 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 12 ? vdd : 0)})
rt12 tsource12 t12 1k
vt13 tsource13 0 pwl(0 {sweep ? 0 : (code > 13 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 13 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 13 ? vdd : 0)})
rt13 tsource13 t13 1k
vt14 tsource14 0 pwl(0 {sweep ? 0 : (code > 14 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 14 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 14 ? vdd : 0)})
rt14 tsource14 t14 1k
vt15 tsource15 0 pwl(0 {sweep ? 0 : (code > 15 ? vdd : 0)} 9.5n {sweep ? 0 : (code > 15 ? vdd : 0)} 9.55n {sweep ? vdd : (code > 15 ? vdd : 0)})
rt15 tsource15 t15 1k
vt16 tsource16 0 pwl(0 {sweep ? 0 : (code > 16 ? vdd : 0)} 14n {sweep ? 0 : (code > 16 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 16 ? vdd : 0)})
rt16 tsource16 t16 1k
vt17 tsource17 0 pwl(0 {sweep ? 0 : (code > 17 ? vdd : 0)} 14n {sweep ? 0 : (code > 17 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 17 ? vdd : 0)})
rt17 tsource17 t17 1k
vt18 tsource18 0 pwl(0 {sweep ? 0 : (code > 18 ? vdd : 0)} 14n {sweep ? 0 : (code > 18 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 18 ? vdd : 0)})
rt18 tsource18 t18 1k
vt19 tsource19 0 pwl(0 {sweep ? 0 : (code > 19 ? vdd : 0)} 14n {sweep ? 0 : (code > 19 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 19 ? vdd : 0)})
rt19 tsource19 t19 1k
vt20 tsource20 0 pwl(0 {sweep ? 0 : (code > 20 ? vdd : 0)} 14n {sweep ? 0 : (code > 20 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 20 ? vdd : 0)})
rt20 tsource20 t20 1k
vt21 tsource21 0 pwl(0 {sweep ? 0 : (code > 21 ? vdd : 0)} 14n {sweep ? 0 : (code > 21 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 21 ? vdd : 0)})
rt21 tsource21 t21 1k
vt22 tsource22 0 pwl(0 {sweep ? 0 : (code > 22 ? vdd : 0)} 14n {sweep ? 0 : (code > 22 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 22 ? vdd : 0)})
rt22 tsource22 t22 1k
vt23 tsource23 0 pwl(0 {sweep ? 0 : (code > 23 ? vdd : 0)} 14n {sweep ? 0 : (code > 23 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 23 ? vdd : 0)})
rt23 tsource23 t23 1k
vt24 tsource24 0 pwl(0 {sweep ? 0 : (code > 24 ? vdd : 0)} 14n {sweep ? 0 : (code > 24 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 24 ? vdd : 0)})
rt24 tsource24 t24 1k
vt25 tsource25 0 pwl(0 {sweep ? 0 : (code > 25 ? vdd : 0)} 14n {sweep ? 0 : (code > 25 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 25 ? vdd : 0)})
rt25 tsource25 t25 1k
vt26 tsource26 0 pwl(0 {sweep ? 0 : (code > 26 ? vdd : 0)} 14n {sweep ? 0 : (code > 26 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 26 ? vdd : 0)})
rt26 tsource26 t26 1k
vt27 tsource27 0 pwl(0 {sweep ? 0 : (code > 27 ? vdd : 0)} 14n {sweep ? 0 : (code > 27 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 27 ? vdd : 0)})
rt27 tsource27 t27 1k
vt28 tsource28 0 pwl(0 {sweep ? 0 : (code > 28 ? vdd : 0)} 14n {sweep ? 0 : (code > 28 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 28 ? vdd : 0)})
rt28 tsource28 t28 1k
vt29 tsource29 0 pwl(0 {sweep ? 0 : (code > 29 ? vdd : 0)} 14n {sweep ? 0 : (code > 29 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 29 ? vdd : 0)})
rt29 tsource29 t29 1k
vt30 tsource30 0 pwl(0 {sweep ? 0 : (code > 30 ? vdd : 0)} 14n {sweep ? 0 : (code > 30 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 30 ? vdd : 0)})
rt30 tsource30 t30 1k
vt31 tsource31 0 pwl(0 {sweep ? 0 : (code > 31 ? vdd : 0)} 14n {sweep ? 0 : (code > 31 ? vdd : 0)} 14.05n {sweep ? vdd : (code > 31 ? vdd : 0)})
rt31 tsource31 t31 1k
vt32 tsource32 0 pwl(0 {sweep ? 0 : (code > 32 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 32 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 32 ? vdd : 0)})
rt32 tsource32 t32 1k
vt33 tsource33 0 pwl(0 {sweep ? 0 : (code > 33 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 33 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 33 ? vdd : 0)})
rt33 tsource33 t33 1k
vt34 tsource34 0 pwl(0 {sweep ? 0 : (code > 34 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 34 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 34 ? vdd : 0)})
rt34 tsource34 t34 1k
vt35 tsource35 0 pwl(0 {sweep ? 0 : (code > 35 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 35 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 35 ? vdd : 0)})
rt35 tsource35 t35 1k
vt36 tsource36 0 pwl(0 {sweep ? 0 : (code > 36 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 36 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 36 ? vdd : 0)})
rt36 tsource36 t36 1k
vt37 tsource37 0 pwl(0 {sweep ? 0 : (code > 37 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 37 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 37 ? vdd : 0)})
rt37 tsource37 t37 1k
vt38 tsource38 0 pwl(0 {sweep ? 0 : (code > 38 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 38 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 38 ? vdd : 0)})
rt38 tsource38 t38 1k
vt39 tsource39 0 pwl(0 {sweep ? 0 : (code > 39 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 39 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 39 ? vdd : 0)})
rt39 tsource39 t39 1k
vt40 tsource40 0 pwl(0 {sweep ? 0 : (code > 40 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 40 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 40 ? vdd : 0)})
rt40 tsource40 t40 1k
vt41 tsource41 0 pwl(0 {sweep ? 0 : (code > 41 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 41 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 41 ? vdd : 0)})
rt41 tsource41 t41 1k
vt42 tsource42 0 pwl(0 {sweep ? 0 : (code > 42 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 42 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 42 ? vdd : 0)})
rt42 tsource42 t42 1k
vt43 tsource43 0 pwl(0 {sweep ? 0 : (code > 43 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 43 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 43 ? vdd : 0)})
rt43 tsource43 t43 1k
vt44 tsource44 0 pwl(0 {sweep ? 0 : (code > 44 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 44 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 44 ? vdd : 0)})
rt44 tsource44 t44 1k
vt45 tsource45 0 pwl(0 {sweep ? 0 : (code > 45 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 45 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 45 ? vdd : 0)})
rt45 tsource45 t45 1k
vt46 tsource46 0 pwl(0 {sweep ? 0 : (code > 46 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 46 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 46 ? vdd : 0)})
rt46 tsource46 t46 1k
vt47 tsource47 0 pwl(0 {sweep ? 0 : (code > 47 ? vdd : 0)} 18.5n {sweep ? 0 : (code > 47 ? vdd : 0)} 18.55n {sweep ? vdd : (code > 47 ? vdd : 0)})
rt47 tsource47 t47 1k
vt48 tsource48 0 pwl(0 {sweep ? 0 : (code > 48 ? vdd : 0)} 23n {sweep ? 0 : (code > 48 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 48 ? vdd : 0)})
rt48 tsource48 t48 1k
vt49 tsource49 0 pwl(0 {sweep ? 0 : (code > 49 ? vdd : 0)} 23n {sweep ? 0 : (code > 49 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 49 ? vdd : 0)})
rt49 tsource49 t49 1k
vt50 tsource50 0 pwl(0 {sweep ? 0 : (code > 50 ? vdd : 0)} 23n {sweep ? 0 : (code > 50 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 50 ? vdd : 0)})
rt50 tsource50 t50 1k
vt51 tsource51 0 pwl(0 {sweep ? 0 : (code > 51 ? vdd : 0)} 23n {sweep ? 0 : (code > 51 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 51 ? vdd : 0)})
rt51 tsource51 t51 1k
vt52 tsource52 0 pwl(0 {sweep ? 0 : (code > 52 ? vdd : 0)} 23n {sweep ? 0 : (code > 52 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 52 ? vdd : 0)})
rt52 tsource52 t52 1k
vt53 tsource53 0 pwl(0 {sweep ? 0 : (code > 53 ? vdd : 0)} 23n {sweep ? 0 : (code > 53 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 53 ? vdd : 0)})
rt53 tsource53 t53 1k
vt54 tsource54 0 pwl(0 {sweep ? 0 : (code > 54 ? vdd : 0)} 23n {sweep ? 0 : (code > 54 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 54 ? vdd : 0)})
rt54 tsource54 t54 1k
vt55 tsource55 0 pwl(0 {sweep ? 0 : (code > 55 ? vdd : 0)} 23n {sweep ? 0 : (code > 55 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 55 ? vdd : 0)})
rt55 tsource55 t55 1k
vt56 tsource56 0 pwl(0 {sweep ? 0 : (code > 56 ? vdd : 0)} 23n {sweep ? 0 : (code > 56 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 56 ? vdd : 0)})
rt56 tsource56 t56 1k
vt57 tsource57 0 pwl(0 {sweep ? 0 : (code > 57 ? vdd : 0)} 23n {sweep ? 0 : (code > 57 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 57 ? vdd : 0)})
rt57 tsource57 t57 1k
vt58 tsource58 0 pwl(0 {sweep ? 0 : (code > 58 ? vdd : 0)} 23n {sweep ? 0 : (code > 58 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 58 ? vdd : 0)})
rt58 tsource58 t58 1k
vt59 tsource59 0 pwl(0 {sweep ? 0 : (code > 59 ? vdd : 0)} 23n {sweep ? 0 : (code > 59 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 59 ? vdd : 0)})
rt59 tsource59 t59 1k
vt60 tsource60 0 pwl(0 {sweep ? 0 : (code > 60 ? vdd : 0)} 23n {sweep ? 0 : (code > 60 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 60 ? vdd : 0)})
rt60 tsource60 t60 1k
vt61 tsource61 0 pwl(0 {sweep ? 0 : (code > 61 ? vdd : 0)} 23n {sweep ? 0 : (code > 61 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 61 ? vdd : 0)})
rt61 tsource61 t61 1k
vt62 tsource62 0 pwl(0 {sweep ? 0 : (code > 62 ? vdd : 0)} 23n {sweep ? 0 : (code > 62 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 62 ? vdd : 0)})
rt62 tsource62 t62 1k
vt63 tsource63 0 pwl(0 {sweep ? 0 : (code > 63 ? vdd : 0)} 23n {sweep ? 0 : (code > 63 ? vdd : 0)} 23.05n {sweep ? vdd : (code > 63 ? vdd : 0)})
rt63 tsource63 t63 1k
vt64 tsource64 0 pwl(0 {sweep ? 0 : (code > 64 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 64 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 64 ? vdd : 0)})
rt64 tsource64 t64 1k
vt65 tsource65 0 pwl(0 {sweep ? 0 : (code > 65 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 65 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 65 ? vdd : 0)})
rt65 tsource65 t65 1k
vt66 tsource66 0 pwl(0 {sweep ? 0 : (code > 66 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 66 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 66 ? vdd : 0)})
rt66 tsource66 t66 1k
vt67 tsource67 0 pwl(0 {sweep ? 0 : (code > 67 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 67 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 67 ? vdd : 0)})
rt67 tsource67 t67 1k
vt68 tsource68 0 pwl(0 {sweep ? 0 : (code > 68 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 68 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 68 ? vdd : 0)})
rt68 tsource68 t68 1k
vt69 tsource69 0 pwl(0 {sweep ? 0 : (code > 69 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 69 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 69 ? vdd : 0)})
rt69 tsource69 t69 1k
vt70 tsource70 0 pwl(0 {sweep ? 0 : (code > 70 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 70 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 70 ? vdd : 0)})
rt70 tsource70 t70 1k
vt71 tsource71 0 pwl(0 {sweep ? 0 : (code > 71 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 71 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 71 ? vdd : 0)})
rt71 tsource71 t71 1k
vt72 tsource72 0 pwl(0 {sweep ? 0 : (code > 72 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 72 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 72 ? vdd : 0)})
rt72 tsource72 t72 1k
vt73 tsource73 0 pwl(0 {sweep ? 0 : (code > 73 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 73 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 73 ? vdd : 0)})
rt73 tsource73 t73 1k
vt74 tsource74 0 pwl(0 {sweep ? 0 : (code > 74 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 74 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 74 ? vdd : 0)})
rt74 tsource74 t74 1k
vt75 tsource75 0 pwl(0 {sweep ? 0 : (code > 75 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 75 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 75 ? vdd : 0)})
rt75 tsource75 t75 1k
vt76 tsource76 0 pwl(0 {sweep ? 0 : (code > 76 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 76 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 76 ? vdd : 0)})
rt76 tsource76 t76 1k
vt77 tsource77 0 pwl(0 {sweep ? 0 : (code > 77 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 77 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 77 ? vdd : 0)})
rt77 tsource77 t77 1k
vt78 tsource78 0 pwl(0 {sweep ? 0 : (code > 78 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 78 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 78 ? vdd : 0)})
rt78 tsource78 t78 1k
vt79 tsource79 0 pwl(0 {sweep ? 0 : (code > 79 ? vdd : 0)} 27.5n {sweep ? 0 : (code > 79 ? vdd : 0)} 27.55n {sweep ? vdd : (code > 79 ? vdd : 0)})
rt79 tsource79 t79 1k
vt80 tsource80 0 pwl(0 {sweep ? 0 : (code > 80 ? vdd : 0)} 32n {sweep ? 0 : (code > 80 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 80 ? vdd : 0)})
rt80 tsource80 t80 1k
vt81 tsource81 0 pwl(0 {sweep ? 0 : (code > 81 ? vdd : 0)} 32n {sweep ? 0 : (code > 81 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 81 ? vdd : 0)})
rt81 tsource81 t81 1k
vt82 tsource82 0 pwl(0 {sweep ? 0 : (code > 82 ? vdd : 0)} 32n {sweep ? 0 : (code > 82 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 82 ? vdd : 0)})
rt82 tsource82 t82 1k
vt83 tsource83 0 pwl(0 {sweep ? 0 : (code > 83 ? vdd : 0)} 32n {sweep ? 0 : (code > 83 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 83 ? vdd : 0)})
rt83 tsource83 t83 1k
vt84 tsource84 0 pwl(0 {sweep ? 0 : (code > 84 ? vdd : 0)} 32n {sweep ? 0 : (code > 84 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 84 ? vdd : 0)})
rt84 tsource84 t84 1k
vt85 tsource85 0 pwl(0 {sweep ? 0 : (code > 85 ? vdd : 0)} 32n {sweep ? 0 : (code > 85 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 85 ? vdd : 0)})
rt85 tsource85 t85 1k
vt86 tsource86 0 pwl(0 {sweep ? 0 : (code > 86 ? vdd : 0)} 32n {sweep ? 0 : (code > 86 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 86 ? vdd : 0)})
rt86 tsource86 t86 1k
vt87 tsource87 0 pwl(0 {sweep ? 0 : (code > 87 ? vdd : 0)} 32n {sweep ? 0 : (code > 87 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 87 ? vdd : 0)})
rt87 tsource87 t87 1k
vt88 tsource88 0 pwl(0 {sweep ? 0 : (code > 88 ? vdd : 0)} 32n {sweep ? 0 : (code > 88 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 88 ? vdd : 0)})
rt88 tsource88 t88 1k
vt89 tsource89 0 pwl(0 {sweep ? 0 : (code > 89 ? vdd : 0)} 32n {sweep ? 0 : (code > 89 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 89 ? vdd : 0)})
rt89 tsource89 t89 1k
vt90 tsource90 0 pwl(0 {sweep ? 0 : (code > 90 ? vdd : 0)} 32n {sweep ? 0 : (code > 90 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 90 ? vdd : 0)})
rt90 tsource90 t90 1k
vt91 tsource91 0 pwl(0 {sweep ? 0 : (code > 91 ? vdd : 0)} 32n {sweep ? 0 : (code > 91 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 91 ? vdd : 0)})
rt91 tsource91 t91 1k
vt92 tsource92 0 pwl(0 {sweep ? 0 : (code > 92 ? vdd : 0)} 32n {sweep ? 0 : (code > 92 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 92 ? vdd : 0)})
rt92 tsource92 t92 1k
vt93 tsource93 0 pwl(0 {sweep ? 0 : (code > 93 ? vdd : 0)} 32n {sweep ? 0 : (code > 93 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 93 ? vdd : 0)})
rt93 tsource93 t93 1k
vt94 tsource94 0 pwl(0 {sweep ? 0 : (code > 94 ? vdd : 0)} 32n {sweep ? 0 : (code > 94 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 94 ? vdd : 0)})
rt94 tsource94 t94 1k
vt95 tsource95 0 pwl(0 {sweep ? 0 : (code > 95 ? vdd : 0)} 32n {sweep ? 0 : (code > 95 ? vdd : 0)} 32.05n {sweep ? vdd : (code > 95 ? vdd : 0)})
rt95 tsource95 t95 1k
vt96 tsource96 0 pwl(0 {sweep ? 0 : (code > 96 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 96 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 96 ? vdd : 0)})
rt96 tsource96 t96 1k
vt97 tsource97 0 pwl(0 {sweep ? 0 : (code > 97 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 97 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 97 ? vdd : 0)})
rt97 tsource97 t97 1k
vt98 tsource98 0 pwl(0 {sweep ? 0 : (code > 98 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 98 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 98 ? vdd : 0)})
rt98 tsource98 t98 1k
vt99 tsource99 0 pwl(0 {sweep ? 0 : (code > 99 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 99 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 99 ? vdd : 0)})
rt99 tsource99 t99 1k
vt100 tsource100 0 pwl(0 {sweep ? 0 : (code > 100 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 100 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 100 ? vdd : 0)})
rt100 tsource100 t100 1k
vt101 tsource101 0 pwl(0 {sweep ? 0 : (code > 101 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 101 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 101 ? vdd : 0)})
rt101 tsource101 t101 1k
vt102 tsource102 0 pwl(0 {sweep ? 0 : (code > 102 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 102 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 102 ? vdd : 0)})
rt102 tsource102 t102 1k
vt103 tsource103 0 pwl(0 {sweep ? 0 : (code > 103 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 103 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 103 ? vdd : 0)})
rt103 tsource103 t103 1k
vt104 tsource104 0 pwl(0 {sweep ? 0 : (code > 104 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 104 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 104 ? vdd : 0)})
rt104 tsource104 t104 1k
vt105 tsource105 0 pwl(0 {sweep ? 0 : (code > 105 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 105 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 105 ? vdd : 0)})
rt105 tsource105 t105 1k
vt106 tsource106 0 pwl(0 {sweep ? 0 : (code > 106 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 106 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 106 ? vdd : 0)})
rt106 tsource106 t106 1k
vt107 tsource107 0 pwl(0 {sweep ? 0 : (code > 107 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 107 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 107 ? vdd : 0)})
rt107 tsource107 t107 1k
vt108 tsource108 0 pwl(0 {sweep ? 0 : (code > 108 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 108 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 108 ? vdd : 0)})
rt108 tsource108 t108 1k
vt109 tsource109 0 pwl(0 {sweep ? 0 : (code > 109 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 109 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 109 ? vdd : 0)})
rt109 tsource109 t109 1k
vt110 tsource110 0 pwl(0 {sweep ? 0 : (code > 110 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 110 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 110 ? vdd : 0)})
rt110 tsource110 t110 1k
vt111 tsource111 0 pwl(0 {sweep ? 0 : (code > 111 ? vdd : 0)} 36.5n {sweep ? 0 : (code > 111 ? vdd : 0)} 36.55n {sweep ? vdd : (code > 111 ? vdd : 0)})
rt111 tsource111 t111 1k
vt112 tsource112 0 pwl(0 {sweep ? 0 : (code > 112 ? vdd : 0)} 41n {sweep ? 0 : (code > 112 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 112 ? vdd : 0)})
rt112 tsource112 t112 1k
vt113 tsource113 0 pwl(0 {sweep ? 0 : (code > 113 ? vdd : 0)} 41n {sweep ? 0 : (code > 113 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 113 ? vdd : 0)})
rt113 tsource113 t113 1k
vt114 tsource114 0 pwl(0 {sweep ? 0 : (code > 114 ? vdd : 0)} 41n {sweep ? 0 : (code > 114 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 114 ? vdd : 0)})
rt114 tsource114 t114 1k
vt115 tsource115 0 pwl(0 {sweep ? 0 : (code > 115 ? vdd : 0)} 41n {sweep ? 0 : (code > 115 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 115 ? vdd : 0)})
rt115 tsource115 t115 1k
vt116 tsource116 0 pwl(0 {sweep ? 0 : (code > 116 ? vdd : 0)} 41n {sweep ? 0 : (code > 116 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 116 ? vdd : 0)})
rt116 tsource116 t116 1k
vt117 tsource117 0 pwl(0 {sweep ? 0 : (code > 117 ? vdd : 0)} 41n {sweep ? 0 : (code > 117 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 117 ? vdd : 0)})
rt117 tsource117 t117 1k
vt118 tsource118 0 pwl(0 {sweep ? 0 : (code > 118 ? vdd : 0)} 41n {sweep ? 0 : (code > 118 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 118 ? vdd : 0)})
rt118 tsource118 t118 1k
vt119 tsource119 0 pwl(0 {sweep ? 0 : (code > 119 ? vdd : 0)} 41n {sweep ? 0 : (code > 119 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 119 ? vdd : 0)})
rt119 tsource119 t119 1k
vt120 tsource120 0 pwl(0 {sweep ? 0 : (code > 120 ? vdd : 0)} 41n {sweep ? 0 : (code > 120 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 120 ? vdd : 0)})
rt120 tsource120 t120 1k
vt121 tsource121 0 pwl(0 {sweep ? 0 : (code > 121 ? vdd : 0)} 41n {sweep ? 0 : (code > 121 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 121 ? vdd : 0)})
rt121 tsource121 t121 1k
vt122 tsource122 0 pwl(0 {sweep ? 0 : (code > 122 ? vdd : 0)} 41n {sweep ? 0 : (code > 122 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 122 ? vdd : 0)})
rt122 tsource122 t122 1k
vt123 tsource123 0 pwl(0 {sweep ? 0 : (code > 123 ? vdd : 0)} 41n {sweep ? 0 : (code > 123 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 123 ? vdd : 0)})
rt123 tsource123 t123 1k
vt124 tsource124 0 pwl(0 {sweep ? 0 : (code > 124 ? vdd : 0)} 41n {sweep ? 0 : (code > 124 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 124 ? vdd : 0)})
rt124 tsource124 t124 1k
vt125 tsource125 0 pwl(0 {sweep ? 0 : (code > 125 ? vdd : 0)} 41n {sweep ? 0 : (code > 125 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 125 ? vdd : 0)})
rt125 tsource125 t125 1k
vt126 tsource126 0 pwl(0 {sweep ? 0 : (code > 126 ? vdd : 0)} 41n {sweep ? 0 : (code > 126 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 126 ? vdd : 0)})
rt126 tsource126 t126 1k
vt127 tsource127 0 pwl(0 {sweep ? 0 : (code > 127 ? vdd : 0)} 41n {sweep ? 0 : (code > 127 ? vdd : 0)} 41.05n {sweep ? vdd : (code > 127 ? vdd : 0)})
rt127 tsource127 t127 1k

.control
set num_threads=1
.include bench/deskew_qd_measure.inc
.endc

.end
