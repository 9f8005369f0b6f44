Quadrature line delay against code with the lane's loads

.include spice/rx_dly.spice
.csparam vdd={vdd}
.csparam warmup=5n
.csparam period=4.5n

* Feed the supplies
* The supply net is not named vdd, which ngspice would wrap in braces on the
* lines' instances of more than 100 ports.
vsupply vdd_core 0 {vdd}
vground vss 0 0

* Drive a 1 GHz clock through the receiver's last inverter
vclock clock_source 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
xrsource clock_source clock_gate vss rppd w=0.5u l=0.5u b=0 m=1
xdrivep dsk_in clock_gate vdd_core vdd_core sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xdriven dsk_in clock_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* Stand in for the deskew line with its own output buffer
* The buffer is the only part of the deskew line that the quadrature line sees.
xdskbuffer dsk_in cke vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vdd_core vss rx_dly_stage

* Load the edge clock with its clock buffer and wire
xckewire cke vss cparasitic c=10f
xckep ckeb cke vdd_core vdd_core sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xcken ckeb cke vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xckebwire ckeb vss cparasitic c=20f

* Place the quadrature line
xqd cke qd_out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ vdd_core vss rx_dly

* Load it with the data clock buffer and wire
xqdwire qd_out vss cparasitic c=10f
xckdp ckd qd_out vdd_core vdd_core sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xckdn ckd qd_out vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xckdwire ckd vss cparasitic c=20f

* Place the replica on the same code, after the data clock buffer
xreplica ckd replica_out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ vdd_core vss rx_dly

* Load the replica with the phase detector flop and wire
xreplicawire replica_out vss cparasitic c=5f
xpdp pd replica_out vdd_core vdd_core sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xpdn pd replica_out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xpdwire pd vss cparasitic c=5f

* Raise eight thermometer bits every 4.5 ns, one in each stage, each behind 1 kohm
vt0 tsource0 0 pwl(0 0 9.5n 0 9.55n {vdd})
xrt0 tsource0 t0 vss rppd w=0.5u l=1.7u b=0 m=1
vt1 tsource1 0 pwl(0 0 9.5n 0 9.55n {vdd})
xrt1 tsource1 t1 vss rppd w=0.5u l=1.7u b=0 m=1
vt2 tsource2 0 pwl(0 0 9.5n 0 9.55n {vdd})
xrt2 tsource2 t2 vss rppd w=0.5u l=1.7u b=0 m=1
vt3 tsource3 0 pwl(0 0 9.5n 0 9.55n {vdd})
xrt3 tsource3 t3 vss rppd w=0.5u l=1.7u b=0 m=1
vt4 tsource4 0 pwl(0 0 9.5n 0 9.55n {vdd})
xrt4 tsource4 t4 vss rppd w=0.5u l=1.7u b=0 m=1
vt5 tsource5 0 pwl(0 0 9.5n 0 9.55n {vdd})
xrt5 tsource5 t5 vss rppd w=0.5u l=1.7u b=0 m=1
vt6 tsource6 0 pwl(0 0 9.5n 0 9.55n {vdd})
xrt6 tsource6 t6 vss rppd w=0.5u l=1.7u b=0 m=1
vt7 tsource7 0 pwl(0 0 9.5n 0 9.55n {vdd})
xrt7 tsource7 t7 vss rppd w=0.5u l=1.7u b=0 m=1
vt8 tsource8 0 pwl(0 0 14n 0 14.05n {vdd})
xrt8 tsource8 t8 vss rppd w=0.5u l=1.7u b=0 m=1
vt9 tsource9 0 pwl(0 0 14n 0 14.05n {vdd})
xrt9 tsource9 t9 vss rppd w=0.5u l=1.7u b=0 m=1
vt10 tsource10 0 pwl(0 0 14n 0 14.05n {vdd})
xrt10 tsource10 t10 vss rppd w=0.5u l=1.7u b=0 m=1
vt11 tsource11 0 pwl(0 0 14n 0 14.05n {vdd})
xrt11 tsource11 t11 vss rppd w=0.5u l=1.7u b=0 m=1
vt12 tsource12 0 pwl(0 0 14n 0 14.05n {vdd})
xrt12 tsource12 t12 vss rppd w=0.5u l=1.7u b=0 m=1
vt13 tsource13 0 pwl(0 0 14n 0 14.05n {vdd})
xrt13 tsource13 t13 vss rppd w=0.5u l=1.7u b=0 m=1
vt14 tsource14 0 pwl(0 0 14n 0 14.05n {vdd})
xrt14 tsource14 t14 vss rppd w=0.5u l=1.7u b=0 m=1
vt15 tsource15 0 pwl(0 0 14n 0 14.05n {vdd})
xrt15 tsource15 t15 vss rppd w=0.5u l=1.7u b=0 m=1
vt16 tsource16 0 pwl(0 0 18.5n 0 18.55n {vdd})
xrt16 tsource16 t16 vss rppd w=0.5u l=1.7u b=0 m=1
vt17 tsource17 0 pwl(0 0 18.5n 0 18.55n {vdd})
xrt17 tsource17 t17 vss rppd w=0.5u l=1.7u b=0 m=1
vt18 tsource18 0 pwl(0 0 18.5n 0 18.55n {vdd})
xrt18 tsource18 t18 vss rppd w=0.5u l=1.7u b=0 m=1
vt19 tsource19 0 pwl(0 0 18.5n 0 18.55n {vdd})
xrt19 tsource19 t19 vss rppd w=0.5u l=1.7u b=0 m=1
vt20 tsource20 0 pwl(0 0 18.5n 0 18.55n {vdd})
xrt20 tsource20 t20 vss rppd w=0.5u l=1.7u b=0 m=1
vt21 tsource21 0 pwl(0 0 18.5n 0 18.55n {vdd})
xrt21 tsource21 t21 vss rppd w=0.5u l=1.7u b=0 m=1
vt22 tsource22 0 pwl(0 0 18.5n 0 18.55n {vdd})
xrt22 tsource22 t22 vss rppd w=0.5u l=1.7u b=0 m=1
vt23 tsource23 0 pwl(0 0 18.5n 0 18.55n {vdd})
xrt23 tsource23 t23 vss rppd w=0.5u l=1.7u b=0 m=1
vt24 tsource24 0 pwl(0 0 23n 0 23.05n {vdd})
xrt24 tsource24 t24 vss rppd w=0.5u l=1.7u b=0 m=1
vt25 tsource25 0 pwl(0 0 23n 0 23.05n {vdd})
xrt25 tsource25 t25 vss rppd w=0.5u l=1.7u b=0 m=1
vt26 tsource26 0 pwl(0 0 23n 0 23.05n {vdd})
xrt26 tsource26 t26 vss rppd w=0.5u l=1.7u b=0 m=1
vt27 tsource27 0 pwl(0 0 23n 0 23.05n {vdd})
xrt27 tsource27 t27 vss rppd w=0.5u l=1.7u b=0 m=1
vt28 tsource28 0 pwl(0 0 23n 0 23.05n {vdd})
xrt28 tsource28 t28 vss rppd w=0.5u l=1.7u b=0 m=1
vt29 tsource29 0 pwl(0 0 23n 0 23.05n {vdd})
xrt29 tsource29 t29 vss rppd w=0.5u l=1.7u b=0 m=1
vt30 tsource30 0 pwl(0 0 23n 0 23.05n {vdd})
xrt30 tsource30 t30 vss rppd w=0.5u l=1.7u b=0 m=1
vt31 tsource31 0 pwl(0 0 23n 0 23.05n {vdd})
xrt31 tsource31 t31 vss rppd w=0.5u l=1.7u b=0 m=1
vt32 tsource32 0 pwl(0 0 27.5n 0 27.55n {vdd})
xrt32 tsource32 t32 vss rppd w=0.5u l=1.7u b=0 m=1
vt33 tsource33 0 pwl(0 0 27.5n 0 27.55n {vdd})
xrt33 tsource33 t33 vss rppd w=0.5u l=1.7u b=0 m=1
vt34 tsource34 0 pwl(0 0 27.5n 0 27.55n {vdd})
xrt34 tsource34 t34 vss rppd w=0.5u l=1.7u b=0 m=1
vt35 tsource35 0 pwl(0 0 27.5n 0 27.55n {vdd})
xrt35 tsource35 t35 vss rppd w=0.5u l=1.7u b=0 m=1
vt36 tsource36 0 pwl(0 0 27.5n 0 27.55n {vdd})
xrt36 tsource36 t36 vss rppd w=0.5u l=1.7u b=0 m=1
vt37 tsource37 0 pwl(0 0 27.5n 0 27.55n {vdd})
xrt37 tsource37 t37 vss rppd w=0.5u l=1.7u b=0 m=1
vt38 tsource38 0 pwl(0 0 27.5n 0 27.55n {vdd})
xrt38 tsource38 t38 vss rppd w=0.5u l=1.7u b=0 m=1
vt39 tsource39 0 pwl(0 0 27.5n 0 27.55n {vdd})
xrt39 tsource39 t39 vss rppd w=0.5u l=1.7u b=0 m=1
vt40 tsource40 0 pwl(0 0 32n 0 32.05n {vdd})
xrt40 tsource40 t40 vss rppd w=0.5u l=1.7u b=0 m=1
vt41 tsource41 0 pwl(0 0 32n 0 32.05n {vdd})
xrt41 tsource41 t41 vss rppd w=0.5u l=1.7u b=0 m=1
vt42 tsource42 0 pwl(0 0 32n 0 32.05n {vdd})
xrt42 tsource42 t42 vss rppd w=0.5u l=1.7u b=0 m=1
vt43 tsource43 0 pwl(0 0 32n 0 32.05n {vdd})
xrt43 tsource43 t43 vss rppd w=0.5u l=1.7u b=0 m=1
vt44 tsource44 0 pwl(0 0 32n 0 32.05n {vdd})
xrt44 tsource44 t44 vss rppd w=0.5u l=1.7u b=0 m=1
vt45 tsource45 0 pwl(0 0 32n 0 32.05n {vdd})
xrt45 tsource45 t45 vss rppd w=0.5u l=1.7u b=0 m=1
vt46 tsource46 0 pwl(0 0 32n 0 32.05n {vdd})
xrt46 tsource46 t46 vss rppd w=0.5u l=1.7u b=0 m=1
vt47 tsource47 0 pwl(0 0 32n 0 32.05n {vdd})
xrt47 tsource47 t47 vss rppd w=0.5u l=1.7u b=0 m=1
vt48 tsource48 0 pwl(0 0 36.5n 0 36.55n {vdd})
xrt48 tsource48 t48 vss rppd w=0.5u l=1.7u b=0 m=1
vt49 tsource49 0 pwl(0 0 36.5n 0 36.55n {vdd})
xrt49 tsource49 t49 vss rppd w=0.5u l=1.7u b=0 m=1
vt50 tsource50 0 pwl(0 0 36.5n 0 36.55n {vdd})
xrt50 tsource50 t50 vss rppd w=0.5u l=1.7u b=0 m=1
vt51 tsource51 0 pwl(0 0 36.5n 0 36.55n {vdd})
xrt51 tsource51 t51 vss rppd w=0.5u l=1.7u b=0 m=1
vt52 tsource52 0 pwl(0 0 36.5n 0 36.55n {vdd})
xrt52 tsource52 t52 vss rppd w=0.5u l=1.7u b=0 m=1
vt53 tsource53 0 pwl(0 0 36.5n 0 36.55n {vdd})
xrt53 tsource53 t53 vss rppd w=0.5u l=1.7u b=0 m=1
vt54 tsource54 0 pwl(0 0 36.5n 0 36.55n {vdd})
xrt54 tsource54 t54 vss rppd w=0.5u l=1.7u b=0 m=1
vt55 tsource55 0 pwl(0 0 36.5n 0 36.55n {vdd})
xrt55 tsource55 t55 vss rppd w=0.5u l=1.7u b=0 m=1
vt56 tsource56 0 pwl(0 0 41n 0 41.05n {vdd})
xrt56 tsource56 t56 vss rppd w=0.5u l=1.7u b=0 m=1
vt57 tsource57 0 pwl(0 0 41n 0 41.05n {vdd})
xrt57 tsource57 t57 vss rppd w=0.5u l=1.7u b=0 m=1
vt58 tsource58 0 pwl(0 0 41n 0 41.05n {vdd})
xrt58 tsource58 t58 vss rppd w=0.5u l=1.7u b=0 m=1
vt59 tsource59 0 pwl(0 0 41n 0 41.05n {vdd})
xrt59 tsource59 t59 vss rppd w=0.5u l=1.7u b=0 m=1
vt60 tsource60 0 pwl(0 0 41n 0 41.05n {vdd})
xrt60 tsource60 t60 vss rppd w=0.5u l=1.7u b=0 m=1
vt61 tsource61 0 pwl(0 0 41n 0 41.05n {vdd})
xrt61 tsource61 t61 vss rppd w=0.5u l=1.7u b=0 m=1
vt62 tsource62 0 pwl(0 0 41n 0 41.05n {vdd})
xrt62 tsource62 t62 vss rppd w=0.5u l=1.7u b=0 m=1
vt63 tsource63 0 pwl(0 0 41n 0 41.05n {vdd})
xrt63 tsource63 t63 vss rppd w=0.5u l=1.7u b=0 m=1
vt64 tsource64 0 pwl(0 0 45.5n 0 45.55n {vdd})
xrt64 tsource64 t64 vss rppd w=0.5u l=1.7u b=0 m=1
vt65 tsource65 0 pwl(0 0 45.5n 0 45.55n {vdd})
xrt65 tsource65 t65 vss rppd w=0.5u l=1.7u b=0 m=1
vt66 tsource66 0 pwl(0 0 45.5n 0 45.55n {vdd})
xrt66 tsource66 t66 vss rppd w=0.5u l=1.7u b=0 m=1
vt67 tsource67 0 pwl(0 0 45.5n 0 45.55n {vdd})
xrt67 tsource67 t67 vss rppd w=0.5u l=1.7u b=0 m=1
vt68 tsource68 0 pwl(0 0 45.5n 0 45.55n {vdd})
xrt68 tsource68 t68 vss rppd w=0.5u l=1.7u b=0 m=1
vt69 tsource69 0 pwl(0 0 45.5n 0 45.55n {vdd})
xrt69 tsource69 t69 vss rppd w=0.5u l=1.7u b=0 m=1
vt70 tsource70 0 pwl(0 0 45.5n 0 45.55n {vdd})
xrt70 tsource70 t70 vss rppd w=0.5u l=1.7u b=0 m=1
vt71 tsource71 0 pwl(0 0 45.5n 0 45.55n {vdd})
xrt71 tsource71 t71 vss rppd w=0.5u l=1.7u b=0 m=1
vt72 tsource72 0 pwl(0 0 50n 0 50.05n {vdd})
xrt72 tsource72 t72 vss rppd w=0.5u l=1.7u b=0 m=1
vt73 tsource73 0 pwl(0 0 50n 0 50.05n {vdd})
xrt73 tsource73 t73 vss rppd w=0.5u l=1.7u b=0 m=1
vt74 tsource74 0 pwl(0 0 50n 0 50.05n {vdd})
xrt74 tsource74 t74 vss rppd w=0.5u l=1.7u b=0 m=1
vt75 tsource75 0 pwl(0 0 50n 0 50.05n {vdd})
xrt75 tsource75 t75 vss rppd w=0.5u l=1.7u b=0 m=1
vt76 tsource76 0 pwl(0 0 50n 0 50.05n {vdd})
xrt76 tsource76 t76 vss rppd w=0.5u l=1.7u b=0 m=1
vt77 tsource77 0 pwl(0 0 50n 0 50.05n {vdd})
xrt77 tsource77 t77 vss rppd w=0.5u l=1.7u b=0 m=1
vt78 tsource78 0 pwl(0 0 50n 0 50.05n {vdd})
xrt78 tsource78 t78 vss rppd w=0.5u l=1.7u b=0 m=1
vt79 tsource79 0 pwl(0 0 50n 0 50.05n {vdd})
xrt79 tsource79 t79 vss rppd w=0.5u l=1.7u b=0 m=1
vt80 tsource80 0 pwl(0 0 54.5n 0 54.55n {vdd})
xrt80 tsource80 t80 vss rppd w=0.5u l=1.7u b=0 m=1
vt81 tsource81 0 pwl(0 0 54.5n 0 54.55n {vdd})
xrt81 tsource81 t81 vss rppd w=0.5u l=1.7u b=0 m=1
vt82 tsource82 0 pwl(0 0 54.5n 0 54.55n {vdd})
xrt82 tsource82 t82 vss rppd w=0.5u l=1.7u b=0 m=1
vt83 tsource83 0 pwl(0 0 54.5n 0 54.55n {vdd})
xrt83 tsource83 t83 vss rppd w=0.5u l=1.7u b=0 m=1
vt84 tsource84 0 pwl(0 0 54.5n 0 54.55n {vdd})
xrt84 tsource84 t84 vss rppd w=0.5u l=1.7u b=0 m=1
vt85 tsource85 0 pwl(0 0 54.5n 0 54.55n {vdd})
xrt85 tsource85 t85 vss rppd w=0.5u l=1.7u b=0 m=1
vt86 tsource86 0 pwl(0 0 54.5n 0 54.55n {vdd})
xrt86 tsource86 t86 vss rppd w=0.5u l=1.7u b=0 m=1
vt87 tsource87 0 pwl(0 0 54.5n 0 54.55n {vdd})
xrt87 tsource87 t87 vss rppd w=0.5u l=1.7u b=0 m=1
vt88 tsource88 0 pwl(0 0 59n 0 59.05n {vdd})
xrt88 tsource88 t88 vss rppd w=0.5u l=1.7u b=0 m=1
vt89 tsource89 0 pwl(0 0 59n 0 59.05n {vdd})
xrt89 tsource89 t89 vss rppd w=0.5u l=1.7u b=0 m=1
vt90 tsource90 0 pwl(0 0 59n 0 59.05n {vdd})
xrt90 tsource90 t90 vss rppd w=0.5u l=1.7u b=0 m=1
vt91 tsource91 0 pwl(0 0 59n 0 59.05n {vdd})
xrt91 tsource91 t91 vss rppd w=0.5u l=1.7u b=0 m=1
vt92 tsource92 0 pwl(0 0 59n 0 59.05n {vdd})
xrt92 tsource92 t92 vss rppd w=0.5u l=1.7u b=0 m=1
vt93 tsource93 0 pwl(0 0 59n 0 59.05n {vdd})
xrt93 tsource93 t93 vss rppd w=0.5u l=1.7u b=0 m=1
vt94 tsource94 0 pwl(0 0 59n 0 59.05n {vdd})
xrt94 tsource94 t94 vss rppd w=0.5u l=1.7u b=0 m=1
vt95 tsource95 0 pwl(0 0 59n 0 59.05n {vdd})
xrt95 tsource95 t95 vss rppd w=0.5u l=1.7u b=0 m=1
vt96 tsource96 0 pwl(0 0 63.5n 0 63.55n {vdd})
xrt96 tsource96 t96 vss rppd w=0.5u l=1.7u b=0 m=1
vt97 tsource97 0 pwl(0 0 63.5n 0 63.55n {vdd})
xrt97 tsource97 t97 vss rppd w=0.5u l=1.7u b=0 m=1
vt98 tsource98 0 pwl(0 0 63.5n 0 63.55n {vdd})
xrt98 tsource98 t98 vss rppd w=0.5u l=1.7u b=0 m=1
vt99 tsource99 0 pwl(0 0 63.5n 0 63.55n {vdd})
xrt99 tsource99 t99 vss rppd w=0.5u l=1.7u b=0 m=1
vt100 tsource100 0 pwl(0 0 63.5n 0 63.55n {vdd})
xrt100 tsource100 t100 vss rppd w=0.5u l=1.7u b=0 m=1
vt101 tsource101 0 pwl(0 0 63.5n 0 63.55n {vdd})
xrt101 tsource101 t101 vss rppd w=0.5u l=1.7u b=0 m=1
vt102 tsource102 0 pwl(0 0 63.5n 0 63.55n {vdd})
xrt102 tsource102 t102 vss rppd w=0.5u l=1.7u b=0 m=1
vt103 tsource103 0 pwl(0 0 63.5n 0 63.55n {vdd})
xrt103 tsource103 t103 vss rppd w=0.5u l=1.7u b=0 m=1
vt104 tsource104 0 pwl(0 0 68n 0 68.05n {vdd})
xrt104 tsource104 t104 vss rppd w=0.5u l=1.7u b=0 m=1
vt105 tsource105 0 pwl(0 0 68n 0 68.05n {vdd})
xrt105 tsource105 t105 vss rppd w=0.5u l=1.7u b=0 m=1
vt106 tsource106 0 pwl(0 0 68n 0 68.05n {vdd})
xrt106 tsource106 t106 vss rppd w=0.5u l=1.7u b=0 m=1
vt107 tsource107 0 pwl(0 0 68n 0 68.05n {vdd})
xrt107 tsource107 t107 vss rppd w=0.5u l=1.7u b=0 m=1
vt108 tsource108 0 pwl(0 0 68n 0 68.05n {vdd})
xrt108 tsource108 t108 vss rppd w=0.5u l=1.7u b=0 m=1
vt109 tsource109 0 pwl(0 0 68n 0 68.05n {vdd})
xrt109 tsource109 t109 vss rppd w=0.5u l=1.7u b=0 m=1
vt110 tsource110 0 pwl(0 0 68n 0 68.05n {vdd})
xrt110 tsource110 t110 vss rppd w=0.5u l=1.7u b=0 m=1
vt111 tsource111 0 pwl(0 0 68n 0 68.05n {vdd})
xrt111 tsource111 t111 vss rppd w=0.5u l=1.7u b=0 m=1
vt112 tsource112 0 pwl(0 0 72.5n 0 72.55n {vdd})
xrt112 tsource112 t112 vss rppd w=0.5u l=1.7u b=0 m=1
vt113 tsource113 0 pwl(0 0 72.5n 0 72.55n {vdd})
xrt113 tsource113 t113 vss rppd w=0.5u l=1.7u b=0 m=1
vt114 tsource114 0 pwl(0 0 72.5n 0 72.55n {vdd})
xrt114 tsource114 t114 vss rppd w=0.5u l=1.7u b=0 m=1
vt115 tsource115 0 pwl(0 0 72.5n 0 72.55n {vdd})
xrt115 tsource115 t115 vss rppd w=0.5u l=1.7u b=0 m=1
vt116 tsource116 0 pwl(0 0 72.5n 0 72.55n {vdd})
xrt116 tsource116 t116 vss rppd w=0.5u l=1.7u b=0 m=1
vt117 tsource117 0 pwl(0 0 72.5n 0 72.55n {vdd})
xrt117 tsource117 t117 vss rppd w=0.5u l=1.7u b=0 m=1
vt118 tsource118 0 pwl(0 0 72.5n 0 72.55n {vdd})
xrt118 tsource118 t118 vss rppd w=0.5u l=1.7u b=0 m=1
vt119 tsource119 0 pwl(0 0 72.5n 0 72.55n {vdd})
xrt119 tsource119 t119 vss rppd w=0.5u l=1.7u b=0 m=1
vt120 tsource120 0 pwl(0 0 77n 0 77.05n {vdd})
xrt120 tsource120 t120 vss rppd w=0.5u l=1.7u b=0 m=1
vt121 tsource121 0 pwl(0 0 77n 0 77.05n {vdd})
xrt121 tsource121 t121 vss rppd w=0.5u l=1.7u b=0 m=1
vt122 tsource122 0 pwl(0 0 77n 0 77.05n {vdd})
xrt122 tsource122 t122 vss rppd w=0.5u l=1.7u b=0 m=1
vt123 tsource123 0 pwl(0 0 77n 0 77.05n {vdd})
xrt123 tsource123 t123 vss rppd w=0.5u l=1.7u b=0 m=1
vt124 tsource124 0 pwl(0 0 77n 0 77.05n {vdd})
xrt124 tsource124 t124 vss rppd w=0.5u l=1.7u b=0 m=1
vt125 tsource125 0 pwl(0 0 77n 0 77.05n {vdd})
xrt125 tsource125 t125 vss rppd w=0.5u l=1.7u b=0 m=1
vt126 tsource126 0 pwl(0 0 77n 0 77.05n {vdd})
xrt126 tsource126 t126 vss rppd w=0.5u l=1.7u b=0 m=1
vt127 tsource127 0 pwl(0 0 77n 0 77.05n {vdd})
xrt127 tsource127 t127 vss rppd w=0.5u l=1.7u b=0 m=1

.control
set num_threads=1
save cke qd_out ckd replica_out xqd.n1 xqd.n2 xqd.n3 xqd.n4 xqd.n5 xqd.n6 xqd.n7 xqd.n8 xreplica.n1 xreplica.n2 xreplica.n3 xreplica.n4 xreplica.n5 xreplica.n6 xreplica.n7 xreplica.n8
echo deskew_qd: stepping the code by 8 from 0 to 128 under a running clock
tran 20p 81.5n
echo deskew_qd: transient done, timing 17 codes on both lines

* Name both lines' stage nodes in order
let qd0 = v(cke)
let qd1 = v(xqd.n1)
let qd2 = v(xqd.n2)
let qd3 = v(xqd.n3)
let qd4 = v(xqd.n4)
let qd5 = v(xqd.n5)
let qd6 = v(xqd.n6)
let qd7 = v(xqd.n7)
let qd8 = v(xqd.n8)
let qd9 = v(qd_out)
let replica0 = v(ckd)
let replica1 = v(xreplica.n1)
let replica2 = v(xreplica.n2)
let replica3 = v(xreplica.n3)
let replica4 = v(xreplica.n4)
let replica5 = v(xreplica.n5)
let replica6 = v(xreplica.n6)
let replica7 = v(xreplica.n7)
let replica8 = v(xreplica.n8)
let replica9 = v(replica_out)

* Follow one rising and one falling edge through each line for every eighth
* code. The edge taken is the first to enter the line after the step has
* settled, and it must leave the line before the next step.
let half = vdd / 2
let first = 0
let settle = 250p
let margin = 100p
let qd_delay = vector(17)
let replica_delay = vector(17)
let group = 0
while group <= 16
  let code = 8 * group
  if group = 0
    let start = warmup - 1n
  else
    let start = warmup + group * period
  end
  let which = 0
  while which < 2
    if which = 0
      set target = qd
    else
      set target = replica
    end
    let sum = 0
    let polarity = 0
    while polarity < 2
      if polarity = 0
        set edge = rise
      else
        set edge = fall
      end
      let found = -1
      meas tran found when $target$&first=$&half $edge=1 td=$&start+$&settle
      if found < 0
        echo deskew_qd: no $edge edge into $target for code $&code
        quit 1
      end
      let entry = found
      let exit = found
      let node = 1
      while node <= 9
        let found = -1
        meas tran found when $target$&node=$&half $edge=1 td=$&exit
        if found < 0 | found > exit + 0.9n
          echo deskew_qd: lost the $edge edge at $target node $&node for code $&code
          quit 1
        end
        let exit = found
        let node = node + 1
      end
      if group < 16 & exit + margin > warmup + (group + 1) * period
        echo deskew_qd: the $edge edge on $target for code $&code is overtaken by the next step
        quit 1
      end
      let sum = sum + exit - entry
      let polarity = polarity + 1
    end
    if which = 0
      let qd_delay[group] = sum / 2
    else
      let replica_delay[group] = sum / 2
    end
    let which = which + 1
  end
  let qd_ps = qd_delay[group] * 1e12
  let replica_ps = replica_delay[group] * 1e12
  echo deskew_qd: code $&code qd $&qd_ps ps replica $&replica_ps ps
  let group = group + 1
end

* Interpolate the code for a given quadrature delay between listed codes
let qd_code_250 = -1
let qd_code_750 = -1
let group = 0
while group < 16
  let low = qd_delay[group]
  let high = qd_delay[group + 1]
  if low <= 250p & high > 250p
    let qd_code_250 = 8 * (group + (250p - low) / (high - low))
  end
  if low <= 750p & high > 750p
    let qd_code_750 = 8 * (group + (750p - low) / (high - low))
  end
  let group = group + 1
end
if qd_code_250 < 0
  echo deskew_qd: 250 ps is outside the range
else
  print qd_code_250
end
if qd_code_750 < 0
  echo deskew_qd: 750 ps is outside the range
else
  print qd_code_750
end

* Find the first DLL lock, where both lines add up to an odd number of half periods
let total = qd_delay + replica_delay
let halves = 2 * floor(total[0] / 1n) + 1
if total[0] > halves * 500p
  let halves = halves + 2
end
let dll_code = -1
let group = 0
while group < 16
  let low = total[group]
  let high = total[group + 1]
  if low <= halves * 500p & high > halves * 500p
    let share = (halves * 500p - low) / (high - low)
    let dll_code = 8 * (group + share)
    let lock_qd = qd_delay[group] + share * (qd_delay[group + 1] - qd_delay[group])
  end
  let group = group + 1
end
if dll_code < 0
  echo deskew_qd: the DLL finds no lock within the range
  quit 1
end
let dll_half_periods = halves
let ckd_minus_cke_ps = lock_qd * 1e12
let ckd_error_ps = (lock_qd - halves * 250p) * 1e12
print dll_code dll_half_periods ckd_minus_cke_ps ckd_error_ps
.endc

.end
