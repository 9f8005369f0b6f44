* Deskew code steps

* Raise one thermometer bit every 2.2 ns, each behind 1 kohm
vt0 tsource0 0 pwl(0 0 7.2n 0 7.25n {vdd})
xrt0 tsource0 t0 vss rppd w=0.5u l=1.7u b=0 m=1
vt1 tsource1 0 pwl(0 0 9.4n 0 9.45n {vdd})
xrt1 tsource1 t1 vss rppd w=0.5u l=1.7u b=0 m=1
vt2 tsource2 0 pwl(0 0 11.6n 0 11.65n {vdd})
xrt2 tsource2 t2 vss rppd w=0.5u l=1.7u b=0 m=1
vt3 tsource3 0 pwl(0 0 13.8n 0 13.85n {vdd})
xrt3 tsource3 t3 vss rppd w=0.5u l=1.7u b=0 m=1
vt4 tsource4 0 pwl(0 0 16n 0 16.05n {vdd})
xrt4 tsource4 t4 vss rppd w=0.5u l=1.7u b=0 m=1
vt5 tsource5 0 pwl(0 0 18.2n 0 18.25n {vdd})
xrt5 tsource5 t5 vss rppd w=0.5u l=1.7u b=0 m=1
vt6 tsource6 0 pwl(0 0 20.4n 0 20.45n {vdd})
xrt6 tsource6 t6 vss rppd w=0.5u l=1.7u b=0 m=1
vt7 tsource7 0 pwl(0 0 22.6n 0 22.65n {vdd})
xrt7 tsource7 t7 vss rppd w=0.5u l=1.7u b=0 m=1
vt8 tsource8 0 pwl(0 0 24.8n 0 24.85n {vdd})
xrt8 tsource8 t8 vss rppd w=0.5u l=1.7u b=0 m=1
vt9 tsource9 0 pwl(0 0 27n 0 27.05n {vdd})
xrt9 tsource9 t9 vss rppd w=0.5u l=1.7u b=0 m=1
vt10 tsource10 0 pwl(0 0 29.2n 0 29.25n {vdd})
xrt10 tsource10 t10 vss rppd w=0.5u l=1.7u b=0 m=1
vt11 tsource11 0 pwl(0 0 31.4n 0 31.45n {vdd})
xrt11 tsource11 t11 vss rppd w=0.5u l=1.7u b=0 m=1
vt12 tsource12 0 pwl(0 0 33.6n 0 33.65n {vdd})
xrt12 tsource12 t12 vss rppd w=0.5u l=1.7u b=0 m=1
vt13 tsource13 0 pwl(0 0 35.8n 0 35.85n {vdd})
xrt13 tsource13 t13 vss rppd w=0.5u l=1.7u b=0 m=1
vt14 tsource14 0 pwl(0 0 38n 0 38.05n {vdd})
xrt14 tsource14 t14 vss rppd w=0.5u l=1.7u b=0 m=1
vt15 tsource15 0 pwl(0 0 40.2n 0 40.25n {vdd})
xrt15 tsource15 t15 vss rppd w=0.5u l=1.7u b=0 m=1
vt16 tsource16 0 pwl(0 0 42.4n 0 42.45n {vdd})
xrt16 tsource16 t16 vss rppd w=0.5u l=1.7u b=0 m=1
vt17 tsource17 0 pwl(0 0 44.6n 0 44.65n {vdd})
xrt17 tsource17 t17 vss rppd w=0.5u l=1.7u b=0 m=1
vt18 tsource18 0 pwl(0 0 46.8n 0 46.85n {vdd})
xrt18 tsource18 t18 vss rppd w=0.5u l=1.7u b=0 m=1
vt19 tsource19 0 pwl(0 0 49n 0 49.05n {vdd})
xrt19 tsource19 t19 vss rppd w=0.5u l=1.7u b=0 m=1
vt20 tsource20 0 pwl(0 0 51.2n 0 51.25n {vdd})
xrt20 tsource20 t20 vss rppd w=0.5u l=1.7u b=0 m=1
vt21 tsource21 0 pwl(0 0 53.4n 0 53.45n {vdd})
xrt21 tsource21 t21 vss rppd w=0.5u l=1.7u b=0 m=1
vt22 tsource22 0 pwl(0 0 55.6n 0 55.65n {vdd})
xrt22 tsource22 t22 vss rppd w=0.5u l=1.7u b=0 m=1
vt23 tsource23 0 pwl(0 0 57.8n 0 57.85n {vdd})
xrt23 tsource23 t23 vss rppd w=0.5u l=1.7u b=0 m=1
vt24 tsource24 0 pwl(0 0 60n 0 60.05n {vdd})
xrt24 tsource24 t24 vss rppd w=0.5u l=1.7u b=0 m=1
vt25 tsource25 0 pwl(0 0 62.2n 0 62.25n {vdd})
xrt25 tsource25 t25 vss rppd w=0.5u l=1.7u b=0 m=1
vt26 tsource26 0 pwl(0 0 64.4n 0 64.45n {vdd})
xrt26 tsource26 t26 vss rppd w=0.5u l=1.7u b=0 m=1
vt27 tsource27 0 pwl(0 0 66.6n 0 66.65n {vdd})
xrt27 tsource27 t27 vss rppd w=0.5u l=1.7u b=0 m=1
vt28 tsource28 0 pwl(0 0 68.8n 0 68.85n {vdd})
xrt28 tsource28 t28 vss rppd w=0.5u l=1.7u b=0 m=1
vt29 tsource29 0 pwl(0 0 71n 0 71.05n {vdd})
xrt29 tsource29 t29 vss rppd w=0.5u l=1.7u b=0 m=1
vt30 tsource30 0 pwl(0 0 73.2n 0 73.25n {vdd})
xrt30 tsource30 t30 vss rppd w=0.5u l=1.7u b=0 m=1
vt31 tsource31 0 pwl(0 0 75.4n 0 75.45n {vdd})
xrt31 tsource31 t31 vss rppd w=0.5u l=1.7u b=0 m=1
vt32 tsource32 0 pwl(0 0 77.6n 0 77.65n {vdd})
xrt32 tsource32 t32 vss rppd w=0.5u l=1.7u b=0 m=1
vt33 tsource33 0 pwl(0 0 79.8n 0 79.85n {vdd})
xrt33 tsource33 t33 vss rppd w=0.5u l=1.7u b=0 m=1
vt34 tsource34 0 pwl(0 0 82n 0 82.05n {vdd})
xrt34 tsource34 t34 vss rppd w=0.5u l=1.7u b=0 m=1
vt35 tsource35 0 pwl(0 0 84.2n 0 84.25n {vdd})
xrt35 tsource35 t35 vss rppd w=0.5u l=1.7u b=0 m=1
vt36 tsource36 0 pwl(0 0 86.4n 0 86.45n {vdd})
xrt36 tsource36 t36 vss rppd w=0.5u l=1.7u b=0 m=1
vt37 tsource37 0 pwl(0 0 88.6n 0 88.65n {vdd})
xrt37 tsource37 t37 vss rppd w=0.5u l=1.7u b=0 m=1
vt38 tsource38 0 pwl(0 0 90.8n 0 90.85n {vdd})
xrt38 tsource38 t38 vss rppd w=0.5u l=1.7u b=0 m=1
vt39 tsource39 0 pwl(0 0 93n 0 93.05n {vdd})
xrt39 tsource39 t39 vss rppd w=0.5u l=1.7u b=0 m=1
vt40 tsource40 0 pwl(0 0 95.2n 0 95.25n {vdd})
xrt40 tsource40 t40 vss rppd w=0.5u l=1.7u b=0 m=1
vt41 tsource41 0 pwl(0 0 97.4n 0 97.45n {vdd})
xrt41 tsource41 t41 vss rppd w=0.5u l=1.7u b=0 m=1
vt42 tsource42 0 pwl(0 0 99.6n 0 99.65n {vdd})
xrt42 tsource42 t42 vss rppd w=0.5u l=1.7u b=0 m=1
vt43 tsource43 0 pwl(0 0 101.8n 0 101.85n {vdd})
xrt43 tsource43 t43 vss rppd w=0.5u l=1.7u b=0 m=1
vt44 tsource44 0 pwl(0 0 104n 0 104.05n {vdd})
xrt44 tsource44 t44 vss rppd w=0.5u l=1.7u b=0 m=1
vt45 tsource45 0 pwl(0 0 106.2n 0 106.25n {vdd})
xrt45 tsource45 t45 vss rppd w=0.5u l=1.7u b=0 m=1
vt46 tsource46 0 pwl(0 0 108.4n 0 108.45n {vdd})
xrt46 tsource46 t46 vss rppd w=0.5u l=1.7u b=0 m=1
vt47 tsource47 0 pwl(0 0 110.6n 0 110.65n {vdd})
xrt47 tsource47 t47 vss rppd w=0.5u l=1.7u b=0 m=1
vt48 tsource48 0 pwl(0 0 112.8n 0 112.85n {vdd})
xrt48 tsource48 t48 vss rppd w=0.5u l=1.7u b=0 m=1
vt49 tsource49 0 pwl(0 0 115n 0 115.05n {vdd})
xrt49 tsource49 t49 vss rppd w=0.5u l=1.7u b=0 m=1
vt50 tsource50 0 pwl(0 0 117.2n 0 117.25n {vdd})
xrt50 tsource50 t50 vss rppd w=0.5u l=1.7u b=0 m=1
vt51 tsource51 0 pwl(0 0 119.4n 0 119.45n {vdd})
xrt51 tsource51 t51 vss rppd w=0.5u l=1.7u b=0 m=1
vt52 tsource52 0 pwl(0 0 121.6n 0 121.65n {vdd})
xrt52 tsource52 t52 vss rppd w=0.5u l=1.7u b=0 m=1
vt53 tsource53 0 pwl(0 0 123.8n 0 123.85n {vdd})
xrt53 tsource53 t53 vss rppd w=0.5u l=1.7u b=0 m=1
vt54 tsource54 0 pwl(0 0 126n 0 126.05n {vdd})
xrt54 tsource54 t54 vss rppd w=0.5u l=1.7u b=0 m=1
vt55 tsource55 0 pwl(0 0 128.2n 0 128.25n {vdd})
xrt55 tsource55 t55 vss rppd w=0.5u l=1.7u b=0 m=1
vt56 tsource56 0 pwl(0 0 130.4n 0 130.45n {vdd})
xrt56 tsource56 t56 vss rppd w=0.5u l=1.7u b=0 m=1
vt57 tsource57 0 pwl(0 0 132.6n 0 132.65n {vdd})
xrt57 tsource57 t57 vss rppd w=0.5u l=1.7u b=0 m=1
vt58 tsource58 0 pwl(0 0 134.8n 0 134.85n {vdd})
xrt58 tsource58 t58 vss rppd w=0.5u l=1.7u b=0 m=1
vt59 tsource59 0 pwl(0 0 137n 0 137.05n {vdd})
xrt59 tsource59 t59 vss rppd w=0.5u l=1.7u b=0 m=1
vt60 tsource60 0 pwl(0 0 139.2n 0 139.25n {vdd})
xrt60 tsource60 t60 vss rppd w=0.5u l=1.7u b=0 m=1
vt61 tsource61 0 pwl(0 0 141.4n 0 141.45n {vdd})
xrt61 tsource61 t61 vss rppd w=0.5u l=1.7u b=0 m=1
vt62 tsource62 0 pwl(0 0 143.6n 0 143.65n {vdd})
xrt62 tsource62 t62 vss rppd w=0.5u l=1.7u b=0 m=1
vt63 tsource63 0 pwl(0 0 145.8n 0 145.85n {vdd})
xrt63 tsource63 t63 vss rppd w=0.5u l=1.7u b=0 m=1
vt64 tsource64 0 pwl(0 0 148n 0 148.05n {vdd})
xrt64 tsource64 t64 vss rppd w=0.5u l=1.7u b=0 m=1
vt65 tsource65 0 pwl(0 0 150.2n 0 150.25n {vdd})
xrt65 tsource65 t65 vss rppd w=0.5u l=1.7u b=0 m=1
vt66 tsource66 0 pwl(0 0 152.4n 0 152.45n {vdd})
xrt66 tsource66 t66 vss rppd w=0.5u l=1.7u b=0 m=1
vt67 tsource67 0 pwl(0 0 154.6n 0 154.65n {vdd})
xrt67 tsource67 t67 vss rppd w=0.5u l=1.7u b=0 m=1
vt68 tsource68 0 pwl(0 0 156.8n 0 156.85n {vdd})
xrt68 tsource68 t68 vss rppd w=0.5u l=1.7u b=0 m=1
vt69 tsource69 0 pwl(0 0 159n 0 159.05n {vdd})
xrt69 tsource69 t69 vss rppd w=0.5u l=1.7u b=0 m=1
vt70 tsource70 0 pwl(0 0 161.2n 0 161.25n {vdd})
xrt70 tsource70 t70 vss rppd w=0.5u l=1.7u b=0 m=1
vt71 tsource71 0 pwl(0 0 163.4n 0 163.45n {vdd})
xrt71 tsource71 t71 vss rppd w=0.5u l=1.7u b=0 m=1
vt72 tsource72 0 pwl(0 0 165.6n 0 165.65n {vdd})
xrt72 tsource72 t72 vss rppd w=0.5u l=1.7u b=0 m=1
vt73 tsource73 0 pwl(0 0 167.8n 0 167.85n {vdd})
xrt73 tsource73 t73 vss rppd w=0.5u l=1.7u b=0 m=1
vt74 tsource74 0 pwl(0 0 170n 0 170.05n {vdd})
xrt74 tsource74 t74 vss rppd w=0.5u l=1.7u b=0 m=1
vt75 tsource75 0 pwl(0 0 172.2n 0 172.25n {vdd})
xrt75 tsource75 t75 vss rppd w=0.5u l=1.7u b=0 m=1
vt76 tsource76 0 pwl(0 0 174.4n 0 174.45n {vdd})
xrt76 tsource76 t76 vss rppd w=0.5u l=1.7u b=0 m=1
vt77 tsource77 0 pwl(0 0 176.6n 0 176.65n {vdd})
xrt77 tsource77 t77 vss rppd w=0.5u l=1.7u b=0 m=1
vt78 tsource78 0 pwl(0 0 178.8n 0 178.85n {vdd})
xrt78 tsource78 t78 vss rppd w=0.5u l=1.7u b=0 m=1
vt79 tsource79 0 pwl(0 0 181n 0 181.05n {vdd})
xrt79 tsource79 t79 vss rppd w=0.5u l=1.7u b=0 m=1
vt80 tsource80 0 pwl(0 0 183.2n 0 183.25n {vdd})
xrt80 tsource80 t80 vss rppd w=0.5u l=1.7u b=0 m=1
vt81 tsource81 0 pwl(0 0 185.4n 0 185.45n {vdd})
xrt81 tsource81 t81 vss rppd w=0.5u l=1.7u b=0 m=1
vt82 tsource82 0 pwl(0 0 187.6n 0 187.65n {vdd})
xrt82 tsource82 t82 vss rppd w=0.5u l=1.7u b=0 m=1
vt83 tsource83 0 pwl(0 0 189.8n 0 189.85n {vdd})
xrt83 tsource83 t83 vss rppd w=0.5u l=1.7u b=0 m=1
vt84 tsource84 0 pwl(0 0 192n 0 192.05n {vdd})
xrt84 tsource84 t84 vss rppd w=0.5u l=1.7u b=0 m=1
vt85 tsource85 0 pwl(0 0 194.2n 0 194.25n {vdd})
xrt85 tsource85 t85 vss rppd w=0.5u l=1.7u b=0 m=1
vt86 tsource86 0 pwl(0 0 196.4n 0 196.45n {vdd})
xrt86 tsource86 t86 vss rppd w=0.5u l=1.7u b=0 m=1
vt87 tsource87 0 pwl(0 0 198.6n 0 198.65n {vdd})
xrt87 tsource87 t87 vss rppd w=0.5u l=1.7u b=0 m=1
vt88 tsource88 0 pwl(0 0 200.8n 0 200.85n {vdd})
xrt88 tsource88 t88 vss rppd w=0.5u l=1.7u b=0 m=1
vt89 tsource89 0 pwl(0 0 203n 0 203.05n {vdd})
xrt89 tsource89 t89 vss rppd w=0.5u l=1.7u b=0 m=1
vt90 tsource90 0 pwl(0 0 205.2n 0 205.25n {vdd})
xrt90 tsource90 t90 vss rppd w=0.5u l=1.7u b=0 m=1
vt91 tsource91 0 pwl(0 0 207.4n 0 207.45n {vdd})
xrt91 tsource91 t91 vss rppd w=0.5u l=1.7u b=0 m=1
vt92 tsource92 0 pwl(0 0 209.6n 0 209.65n {vdd})
xrt92 tsource92 t92 vss rppd w=0.5u l=1.7u b=0 m=1
vt93 tsource93 0 pwl(0 0 211.8n 0 211.85n {vdd})
xrt93 tsource93 t93 vss rppd w=0.5u l=1.7u b=0 m=1
vt94 tsource94 0 pwl(0 0 214n 0 214.05n {vdd})
xrt94 tsource94 t94 vss rppd w=0.5u l=1.7u b=0 m=1
vt95 tsource95 0 pwl(0 0 216.2n 0 216.25n {vdd})
xrt95 tsource95 t95 vss rppd w=0.5u l=1.7u b=0 m=1
vt96 tsource96 0 pwl(0 0 218.4n 0 218.45n {vdd})
xrt96 tsource96 t96 vss rppd w=0.5u l=1.7u b=0 m=1
vt97 tsource97 0 pwl(0 0 220.6n 0 220.65n {vdd})
xrt97 tsource97 t97 vss rppd w=0.5u l=1.7u b=0 m=1
vt98 tsource98 0 pwl(0 0 222.8n 0 222.85n {vdd})
xrt98 tsource98 t98 vss rppd w=0.5u l=1.7u b=0 m=1
vt99 tsource99 0 pwl(0 0 225n 0 225.05n {vdd})
xrt99 tsource99 t99 vss rppd w=0.5u l=1.7u b=0 m=1
vt100 tsource100 0 pwl(0 0 227.2n 0 227.25n {vdd})
xrt100 tsource100 t100 vss rppd w=0.5u l=1.7u b=0 m=1
vt101 tsource101 0 pwl(0 0 229.4n 0 229.45n {vdd})
xrt101 tsource101 t101 vss rppd w=0.5u l=1.7u b=0 m=1
vt102 tsource102 0 pwl(0 0 231.6n 0 231.65n {vdd})
xrt102 tsource102 t102 vss rppd w=0.5u l=1.7u b=0 m=1
vt103 tsource103 0 pwl(0 0 233.8n 0 233.85n {vdd})
xrt103 tsource103 t103 vss rppd w=0.5u l=1.7u b=0 m=1
vt104 tsource104 0 pwl(0 0 236n 0 236.05n {vdd})
xrt104 tsource104 t104 vss rppd w=0.5u l=1.7u b=0 m=1
vt105 tsource105 0 pwl(0 0 238.2n 0 238.25n {vdd})
xrt105 tsource105 t105 vss rppd w=0.5u l=1.7u b=0 m=1
vt106 tsource106 0 pwl(0 0 240.4n 0 240.45n {vdd})
xrt106 tsource106 t106 vss rppd w=0.5u l=1.7u b=0 m=1
vt107 tsource107 0 pwl(0 0 242.6n 0 242.65n {vdd})
xrt107 tsource107 t107 vss rppd w=0.5u l=1.7u b=0 m=1
vt108 tsource108 0 pwl(0 0 244.8n 0 244.85n {vdd})
xrt108 tsource108 t108 vss rppd w=0.5u l=1.7u b=0 m=1
vt109 tsource109 0 pwl(0 0 247n 0 247.05n {vdd})
xrt109 tsource109 t109 vss rppd w=0.5u l=1.7u b=0 m=1
vt110 tsource110 0 pwl(0 0 249.2n 0 249.25n {vdd})
xrt110 tsource110 t110 vss rppd w=0.5u l=1.7u b=0 m=1
vt111 tsource111 0 pwl(0 0 251.4n 0 251.45n {vdd})
xrt111 tsource111 t111 vss rppd w=0.5u l=1.7u b=0 m=1
vt112 tsource112 0 pwl(0 0 253.6n 0 253.65n {vdd})
xrt112 tsource112 t112 vss rppd w=0.5u l=1.7u b=0 m=1
vt113 tsource113 0 pwl(0 0 255.8n 0 255.85n {vdd})
xrt113 tsource113 t113 vss rppd w=0.5u l=1.7u b=0 m=1
vt114 tsource114 0 pwl(0 0 258n 0 258.05n {vdd})
xrt114 tsource114 t114 vss rppd w=0.5u l=1.7u b=0 m=1
vt115 tsource115 0 pwl(0 0 260.2n 0 260.25n {vdd})
xrt115 tsource115 t115 vss rppd w=0.5u l=1.7u b=0 m=1
vt116 tsource116 0 pwl(0 0 262.4n 0 262.45n {vdd})
xrt116 tsource116 t116 vss rppd w=0.5u l=1.7u b=0 m=1
vt117 tsource117 0 pwl(0 0 264.6n 0 264.65n {vdd})
xrt117 tsource117 t117 vss rppd w=0.5u l=1.7u b=0 m=1
vt118 tsource118 0 pwl(0 0 266.8n 0 266.85n {vdd})
xrt118 tsource118 t118 vss rppd w=0.5u l=1.7u b=0 m=1
vt119 tsource119 0 pwl(0 0 269n 0 269.05n {vdd})
xrt119 tsource119 t119 vss rppd w=0.5u l=1.7u b=0 m=1
vt120 tsource120 0 pwl(0 0 271.2n 0 271.25n {vdd})
xrt120 tsource120 t120 vss rppd w=0.5u l=1.7u b=0 m=1
vt121 tsource121 0 pwl(0 0 273.4n 0 273.45n {vdd})
xrt121 tsource121 t121 vss rppd w=0.5u l=1.7u b=0 m=1
vt122 tsource122 0 pwl(0 0 275.6n 0 275.65n {vdd})
xrt122 tsource122 t122 vss rppd w=0.5u l=1.7u b=0 m=1
vt123 tsource123 0 pwl(0 0 277.8n 0 277.85n {vdd})
xrt123 tsource123 t123 vss rppd w=0.5u l=1.7u b=0 m=1
vt124 tsource124 0 pwl(0 0 280n 0 280.05n {vdd})
xrt124 tsource124 t124 vss rppd w=0.5u l=1.7u b=0 m=1
vt125 tsource125 0 pwl(0 0 282.2n 0 282.25n {vdd})
xrt125 tsource125 t125 vss rppd w=0.5u l=1.7u b=0 m=1
vt126 tsource126 0 pwl(0 0 284.4n 0 284.45n {vdd})
xrt126 tsource126 t126 vss rppd w=0.5u l=1.7u b=0 m=1
vt127 tsource127 0 pwl(0 0 286.6n 0 286.65n {vdd})
xrt127 tsource127 t127 vss rppd w=0.5u l=1.7u b=0 m=1
