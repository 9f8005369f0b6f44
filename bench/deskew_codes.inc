* Deskew code steps

* Raise one thermometer bit at a time, each behind 1 kohm
* Code k is held for 1.7 ns plus 3 ps for each unit that is on, because the
* edge taken for it must clear two stages whose delay grows with the code.
* The resistors are ideal, because the kit's rppd model took a quarter of the
* bench's CPU for 128 bits that only hold their levels while an edge is timed.
vt0 tsource0 0 pwl(0 0 6.7n 0 6.75n {vdd})
rt0 tsource0 t0 1k
vt1 tsource1 0 pwl(0 0 8.403n 0 8.453n {vdd})
rt1 tsource1 t1 1k
vt2 tsource2 0 pwl(0 0 10.109n 0 10.159n {vdd})
rt2 tsource2 t2 1k
vt3 tsource3 0 pwl(0 0 11.818n 0 11.868n {vdd})
rt3 tsource3 t3 1k
vt4 tsource4 0 pwl(0 0 13.53n 0 13.58n {vdd})
rt4 tsource4 t4 1k
vt5 tsource5 0 pwl(0 0 15.245n 0 15.295n {vdd})
rt5 tsource5 t5 1k
vt6 tsource6 0 pwl(0 0 16.963n 0 17.013n {vdd})
rt6 tsource6 t6 1k
vt7 tsource7 0 pwl(0 0 18.684n 0 18.734n {vdd})
rt7 tsource7 t7 1k
vt8 tsource8 0 pwl(0 0 20.408n 0 20.458n {vdd})
rt8 tsource8 t8 1k
vt9 tsource9 0 pwl(0 0 22.135n 0 22.185n {vdd})
rt9 tsource9 t9 1k
vt10 tsource10 0 pwl(0 0 23.865n 0 23.915n {vdd})
rt10 tsource10 t10 1k
vt11 tsource11 0 pwl(0 0 25.598n 0 25.648n {vdd})
rt11 tsource11 t11 1k
vt12 tsource12 0 pwl(0 0 27.334n 0 27.384n {vdd})
rt12 tsource12 t12 1k
vt13 tsource13 0 pwl(0 0 29.073n 0 29.123n {vdd})
rt13 tsource13 t13 1k
vt14 tsource14 0 pwl(0 0 30.815n 0 30.865n {vdd})
rt14 tsource14 t14 1k
vt15 tsource15 0 pwl(0 0 32.56n 0 32.61n {vdd})
rt15 tsource15 t15 1k
vt16 tsource16 0 pwl(0 0 34.308n 0 34.358n {vdd})
rt16 tsource16 t16 1k
vt17 tsource17 0 pwl(0 0 36.059n 0 36.109n {vdd})
rt17 tsource17 t17 1k
vt18 tsource18 0 pwl(0 0 37.813n 0 37.863n {vdd})
rt18 tsource18 t18 1k
vt19 tsource19 0 pwl(0 0 39.57n 0 39.62n {vdd})
rt19 tsource19 t19 1k
vt20 tsource20 0 pwl(0 0 41.33n 0 41.38n {vdd})
rt20 tsource20 t20 1k
vt21 tsource21 0 pwl(0 0 43.093n 0 43.143n {vdd})
rt21 tsource21 t21 1k
vt22 tsource22 0 pwl(0 0 44.859n 0 44.909n {vdd})
rt22 tsource22 t22 1k
vt23 tsource23 0 pwl(0 0 46.628n 0 46.678n {vdd})
rt23 tsource23 t23 1k
vt24 tsource24 0 pwl(0 0 48.4n 0 48.45n {vdd})
rt24 tsource24 t24 1k
vt25 tsource25 0 pwl(0 0 50.175n 0 50.225n {vdd})
rt25 tsource25 t25 1k
vt26 tsource26 0 pwl(0 0 51.953n 0 52.003n {vdd})
rt26 tsource26 t26 1k
vt27 tsource27 0 pwl(0 0 53.734n 0 53.784n {vdd})
rt27 tsource27 t27 1k
vt28 tsource28 0 pwl(0 0 55.518n 0 55.568n {vdd})
rt28 tsource28 t28 1k
vt29 tsource29 0 pwl(0 0 57.305n 0 57.355n {vdd})
rt29 tsource29 t29 1k
vt30 tsource30 0 pwl(0 0 59.095n 0 59.145n {vdd})
rt30 tsource30 t30 1k
vt31 tsource31 0 pwl(0 0 60.888n 0 60.938n {vdd})
rt31 tsource31 t31 1k
vt32 tsource32 0 pwl(0 0 62.684n 0 62.734n {vdd})
rt32 tsource32 t32 1k
vt33 tsource33 0 pwl(0 0 64.483n 0 64.533n {vdd})
rt33 tsource33 t33 1k
vt34 tsource34 0 pwl(0 0 66.285n 0 66.335n {vdd})
rt34 tsource34 t34 1k
vt35 tsource35 0 pwl(0 0 68.09n 0 68.14n {vdd})
rt35 tsource35 t35 1k
vt36 tsource36 0 pwl(0 0 69.898n 0 69.948n {vdd})
rt36 tsource36 t36 1k
vt37 tsource37 0 pwl(0 0 71.709n 0 71.759n {vdd})
rt37 tsource37 t37 1k
vt38 tsource38 0 pwl(0 0 73.523n 0 73.573n {vdd})
rt38 tsource38 t38 1k
vt39 tsource39 0 pwl(0 0 75.34n 0 75.39n {vdd})
rt39 tsource39 t39 1k
vt40 tsource40 0 pwl(0 0 77.16n 0 77.21n {vdd})
rt40 tsource40 t40 1k
vt41 tsource41 0 pwl(0 0 78.983n 0 79.033n {vdd})
rt41 tsource41 t41 1k
vt42 tsource42 0 pwl(0 0 80.809n 0 80.859n {vdd})
rt42 tsource42 t42 1k
vt43 tsource43 0 pwl(0 0 82.638n 0 82.688n {vdd})
rt43 tsource43 t43 1k
vt44 tsource44 0 pwl(0 0 84.47n 0 84.52n {vdd})
rt44 tsource44 t44 1k
vt45 tsource45 0 pwl(0 0 86.305n 0 86.355n {vdd})
rt45 tsource45 t45 1k
vt46 tsource46 0 pwl(0 0 88.143n 0 88.193n {vdd})
rt46 tsource46 t46 1k
vt47 tsource47 0 pwl(0 0 89.984n 0 90.034n {vdd})
rt47 tsource47 t47 1k
vt48 tsource48 0 pwl(0 0 91.828n 0 91.878n {vdd})
rt48 tsource48 t48 1k
vt49 tsource49 0 pwl(0 0 93.675n 0 93.725n {vdd})
rt49 tsource49 t49 1k
vt50 tsource50 0 pwl(0 0 95.525n 0 95.575n {vdd})
rt50 tsource50 t50 1k
vt51 tsource51 0 pwl(0 0 97.378n 0 97.428n {vdd})
rt51 tsource51 t51 1k
vt52 tsource52 0 pwl(0 0 99.234n 0 99.284n {vdd})
rt52 tsource52 t52 1k
vt53 tsource53 0 pwl(0 0 101.093n 0 101.143n {vdd})
rt53 tsource53 t53 1k
vt54 tsource54 0 pwl(0 0 102.955n 0 103.005n {vdd})
rt54 tsource54 t54 1k
vt55 tsource55 0 pwl(0 0 104.82n 0 104.87n {vdd})
rt55 tsource55 t55 1k
vt56 tsource56 0 pwl(0 0 106.688n 0 106.738n {vdd})
rt56 tsource56 t56 1k
vt57 tsource57 0 pwl(0 0 108.559n 0 108.609n {vdd})
rt57 tsource57 t57 1k
vt58 tsource58 0 pwl(0 0 110.433n 0 110.483n {vdd})
rt58 tsource58 t58 1k
vt59 tsource59 0 pwl(0 0 112.31n 0 112.36n {vdd})
rt59 tsource59 t59 1k
vt60 tsource60 0 pwl(0 0 114.19n 0 114.24n {vdd})
rt60 tsource60 t60 1k
vt61 tsource61 0 pwl(0 0 116.073n 0 116.123n {vdd})
rt61 tsource61 t61 1k
vt62 tsource62 0 pwl(0 0 117.959n 0 118.009n {vdd})
rt62 tsource62 t62 1k
vt63 tsource63 0 pwl(0 0 119.848n 0 119.898n {vdd})
rt63 tsource63 t63 1k
vt64 tsource64 0 pwl(0 0 121.74n 0 121.79n {vdd})
rt64 tsource64 t64 1k
vt65 tsource65 0 pwl(0 0 123.635n 0 123.685n {vdd})
rt65 tsource65 t65 1k
vt66 tsource66 0 pwl(0 0 125.533n 0 125.583n {vdd})
rt66 tsource66 t66 1k
vt67 tsource67 0 pwl(0 0 127.434n 0 127.484n {vdd})
rt67 tsource67 t67 1k
vt68 tsource68 0 pwl(0 0 129.338n 0 129.388n {vdd})
rt68 tsource68 t68 1k
vt69 tsource69 0 pwl(0 0 131.245n 0 131.295n {vdd})
rt69 tsource69 t69 1k
vt70 tsource70 0 pwl(0 0 133.155n 0 133.205n {vdd})
rt70 tsource70 t70 1k
vt71 tsource71 0 pwl(0 0 135.068n 0 135.118n {vdd})
rt71 tsource71 t71 1k
vt72 tsource72 0 pwl(0 0 136.984n 0 137.034n {vdd})
rt72 tsource72 t72 1k
vt73 tsource73 0 pwl(0 0 138.903n 0 138.953n {vdd})
rt73 tsource73 t73 1k
vt74 tsource74 0 pwl(0 0 140.825n 0 140.875n {vdd})
rt74 tsource74 t74 1k
vt75 tsource75 0 pwl(0 0 142.75n 0 142.8n {vdd})
rt75 tsource75 t75 1k
vt76 tsource76 0 pwl(0 0 144.678n 0 144.728n {vdd})
rt76 tsource76 t76 1k
vt77 tsource77 0 pwl(0 0 146.609n 0 146.659n {vdd})
rt77 tsource77 t77 1k
vt78 tsource78 0 pwl(0 0 148.543n 0 148.593n {vdd})
rt78 tsource78 t78 1k
vt79 tsource79 0 pwl(0 0 150.48n 0 150.53n {vdd})
rt79 tsource79 t79 1k
vt80 tsource80 0 pwl(0 0 152.42n 0 152.47n {vdd})
rt80 tsource80 t80 1k
vt81 tsource81 0 pwl(0 0 154.363n 0 154.413n {vdd})
rt81 tsource81 t81 1k
vt82 tsource82 0 pwl(0 0 156.309n 0 156.359n {vdd})
rt82 tsource82 t82 1k
vt83 tsource83 0 pwl(0 0 158.258n 0 158.308n {vdd})
rt83 tsource83 t83 1k
vt84 tsource84 0 pwl(0 0 160.21n 0 160.26n {vdd})
rt84 tsource84 t84 1k
vt85 tsource85 0 pwl(0 0 162.165n 0 162.215n {vdd})
rt85 tsource85 t85 1k
vt86 tsource86 0 pwl(0 0 164.123n 0 164.173n {vdd})
rt86 tsource86 t86 1k
vt87 tsource87 0 pwl(0 0 166.084n 0 166.134n {vdd})
rt87 tsource87 t87 1k
vt88 tsource88 0 pwl(0 0 168.048n 0 168.098n {vdd})
rt88 tsource88 t88 1k
vt89 tsource89 0 pwl(0 0 170.015n 0 170.065n {vdd})
rt89 tsource89 t89 1k
vt90 tsource90 0 pwl(0 0 171.985n 0 172.035n {vdd})
rt90 tsource90 t90 1k
vt91 tsource91 0 pwl(0 0 173.958n 0 174.008n {vdd})
rt91 tsource91 t91 1k
vt92 tsource92 0 pwl(0 0 175.934n 0 175.984n {vdd})
rt92 tsource92 t92 1k
vt93 tsource93 0 pwl(0 0 177.913n 0 177.963n {vdd})
rt93 tsource93 t93 1k
vt94 tsource94 0 pwl(0 0 179.895n 0 179.945n {vdd})
rt94 tsource94 t94 1k
vt95 tsource95 0 pwl(0 0 181.88n 0 181.93n {vdd})
rt95 tsource95 t95 1k
vt96 tsource96 0 pwl(0 0 183.868n 0 183.918n {vdd})
rt96 tsource96 t96 1k
vt97 tsource97 0 pwl(0 0 185.859n 0 185.909n {vdd})
rt97 tsource97 t97 1k
vt98 tsource98 0 pwl(0 0 187.853n 0 187.903n {vdd})
rt98 tsource98 t98 1k
vt99 tsource99 0 pwl(0 0 189.85n 0 189.9n {vdd})
rt99 tsource99 t99 1k
vt100 tsource100 0 pwl(0 0 191.85n 0 191.9n {vdd})
rt100 tsource100 t100 1k
vt101 tsource101 0 pwl(0 0 193.853n 0 193.903n {vdd})
rt101 tsource101 t101 1k
vt102 tsource102 0 pwl(0 0 195.859n 0 195.909n {vdd})
rt102 tsource102 t102 1k
vt103 tsource103 0 pwl(0 0 197.868n 0 197.918n {vdd})
rt103 tsource103 t103 1k
vt104 tsource104 0 pwl(0 0 199.88n 0 199.93n {vdd})
rt104 tsource104 t104 1k
vt105 tsource105 0 pwl(0 0 201.895n 0 201.945n {vdd})
rt105 tsource105 t105 1k
vt106 tsource106 0 pwl(0 0 203.913n 0 203.963n {vdd})
rt106 tsource106 t106 1k
vt107 tsource107 0 pwl(0 0 205.934n 0 205.984n {vdd})
rt107 tsource107 t107 1k
vt108 tsource108 0 pwl(0 0 207.958n 0 208.008n {vdd})
rt108 tsource108 t108 1k
vt109 tsource109 0 pwl(0 0 209.985n 0 210.035n {vdd})
rt109 tsource109 t109 1k
vt110 tsource110 0 pwl(0 0 212.015n 0 212.065n {vdd})
rt110 tsource110 t110 1k
vt111 tsource111 0 pwl(0 0 214.048n 0 214.098n {vdd})
rt111 tsource111 t111 1k
vt112 tsource112 0 pwl(0 0 216.084n 0 216.134n {vdd})
rt112 tsource112 t112 1k
vt113 tsource113 0 pwl(0 0 218.123n 0 218.173n {vdd})
rt113 tsource113 t113 1k
vt114 tsource114 0 pwl(0 0 220.165n 0 220.215n {vdd})
rt114 tsource114 t114 1k
vt115 tsource115 0 pwl(0 0 222.21n 0 222.26n {vdd})
rt115 tsource115 t115 1k
vt116 tsource116 0 pwl(0 0 224.258n 0 224.308n {vdd})
rt116 tsource116 t116 1k
vt117 tsource117 0 pwl(0 0 226.309n 0 226.359n {vdd})
rt117 tsource117 t117 1k
vt118 tsource118 0 pwl(0 0 228.363n 0 228.413n {vdd})
rt118 tsource118 t118 1k
vt119 tsource119 0 pwl(0 0 230.42n 0 230.47n {vdd})
rt119 tsource119 t119 1k
vt120 tsource120 0 pwl(0 0 232.48n 0 232.53n {vdd})
rt120 tsource120 t120 1k
vt121 tsource121 0 pwl(0 0 234.543n 0 234.593n {vdd})
rt121 tsource121 t121 1k
vt122 tsource122 0 pwl(0 0 236.609n 0 236.659n {vdd})
rt122 tsource122 t122 1k
vt123 tsource123 0 pwl(0 0 238.678n 0 238.728n {vdd})
rt123 tsource123 t123 1k
vt124 tsource124 0 pwl(0 0 240.75n 0 240.8n {vdd})
rt124 tsource124 t124 1k
vt125 tsource125 0 pwl(0 0 242.825n 0 242.875n {vdd})
rt125 tsource125 t125 1k
vt126 tsource126 0 pwl(0 0 244.903n 0 244.953n {vdd})
rt126 tsource126 t126 1k
vt127 tsource127 0 pwl(0 0 246.984n 0 247.034n {vdd})
rt127 tsource127 t127 1k
