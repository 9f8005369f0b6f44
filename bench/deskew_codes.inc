* Deskew code steps

* Raise one thermometer bit at a time, each behind 1 kohm
* Code k is held for 1.7 ns plus 3 ps for each unit that is on, because the
* edge taken for it must clear two stages whose delay grows with the code.
* A code whose last unit is on stage 7 is held for 1.2 ns only, because the
* next step falls on stage 0, which its edge has long left.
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
vt8 tsource8 0 pwl(0 0 19.884n 0 19.934n {vdd})
rt8 tsource8 t8 1k
vt9 tsource9 0 pwl(0 0 21.611n 0 21.661n {vdd})
rt9 tsource9 t9 1k
vt10 tsource10 0 pwl(0 0 23.341n 0 23.391n {vdd})
rt10 tsource10 t10 1k
vt11 tsource11 0 pwl(0 0 25.074n 0 25.124n {vdd})
rt11 tsource11 t11 1k
vt12 tsource12 0 pwl(0 0 26.81n 0 26.86n {vdd})
rt12 tsource12 t12 1k
vt13 tsource13 0 pwl(0 0 28.549n 0 28.599n {vdd})
rt13 tsource13 t13 1k
vt14 tsource14 0 pwl(0 0 30.291n 0 30.341n {vdd})
rt14 tsource14 t14 1k
vt15 tsource15 0 pwl(0 0 32.036n 0 32.086n {vdd})
rt15 tsource15 t15 1k
vt16 tsource16 0 pwl(0 0 33.236n 0 33.286n {vdd})
rt16 tsource16 t16 1k
vt17 tsource17 0 pwl(0 0 34.987n 0 35.037n {vdd})
rt17 tsource17 t17 1k
vt18 tsource18 0 pwl(0 0 36.741n 0 36.791n {vdd})
rt18 tsource18 t18 1k
vt19 tsource19 0 pwl(0 0 38.498n 0 38.548n {vdd})
rt19 tsource19 t19 1k
vt20 tsource20 0 pwl(0 0 40.258n 0 40.308n {vdd})
rt20 tsource20 t20 1k
vt21 tsource21 0 pwl(0 0 42.021n 0 42.071n {vdd})
rt21 tsource21 t21 1k
vt22 tsource22 0 pwl(0 0 43.787n 0 43.837n {vdd})
rt22 tsource22 t22 1k
vt23 tsource23 0 pwl(0 0 45.556n 0 45.606n {vdd})
rt23 tsource23 t23 1k
vt24 tsource24 0 pwl(0 0 46.756n 0 46.806n {vdd})
rt24 tsource24 t24 1k
vt25 tsource25 0 pwl(0 0 48.531n 0 48.581n {vdd})
rt25 tsource25 t25 1k
vt26 tsource26 0 pwl(0 0 50.309n 0 50.359n {vdd})
rt26 tsource26 t26 1k
vt27 tsource27 0 pwl(0 0 52.09n 0 52.14n {vdd})
rt27 tsource27 t27 1k
vt28 tsource28 0 pwl(0 0 53.874n 0 53.924n {vdd})
rt28 tsource28 t28 1k
vt29 tsource29 0 pwl(0 0 55.661n 0 55.711n {vdd})
rt29 tsource29 t29 1k
vt30 tsource30 0 pwl(0 0 57.451n 0 57.501n {vdd})
rt30 tsource30 t30 1k
vt31 tsource31 0 pwl(0 0 59.244n 0 59.294n {vdd})
rt31 tsource31 t31 1k
vt32 tsource32 0 pwl(0 0 60.444n 0 60.494n {vdd})
rt32 tsource32 t32 1k
vt33 tsource33 0 pwl(0 0 62.243n 0 62.293n {vdd})
rt33 tsource33 t33 1k
vt34 tsource34 0 pwl(0 0 64.045n 0 64.095n {vdd})
rt34 tsource34 t34 1k
vt35 tsource35 0 pwl(0 0 65.85n 0 65.9n {vdd})
rt35 tsource35 t35 1k
vt36 tsource36 0 pwl(0 0 67.658n 0 67.708n {vdd})
rt36 tsource36 t36 1k
vt37 tsource37 0 pwl(0 0 69.469n 0 69.519n {vdd})
rt37 tsource37 t37 1k
vt38 tsource38 0 pwl(0 0 71.283n 0 71.333n {vdd})
rt38 tsource38 t38 1k
vt39 tsource39 0 pwl(0 0 73.1n 0 73.15n {vdd})
rt39 tsource39 t39 1k
vt40 tsource40 0 pwl(0 0 74.3n 0 74.35n {vdd})
rt40 tsource40 t40 1k
vt41 tsource41 0 pwl(0 0 76.123n 0 76.173n {vdd})
rt41 tsource41 t41 1k
vt42 tsource42 0 pwl(0 0 77.949n 0 77.999n {vdd})
rt42 tsource42 t42 1k
vt43 tsource43 0 pwl(0 0 79.778n 0 79.828n {vdd})
rt43 tsource43 t43 1k
vt44 tsource44 0 pwl(0 0 81.61n 0 81.66n {vdd})
rt44 tsource44 t44 1k
vt45 tsource45 0 pwl(0 0 83.445n 0 83.495n {vdd})
rt45 tsource45 t45 1k
vt46 tsource46 0 pwl(0 0 85.283n 0 85.333n {vdd})
rt46 tsource46 t46 1k
vt47 tsource47 0 pwl(0 0 87.124n 0 87.174n {vdd})
rt47 tsource47 t47 1k
vt48 tsource48 0 pwl(0 0 88.324n 0 88.374n {vdd})
rt48 tsource48 t48 1k
vt49 tsource49 0 pwl(0 0 90.171n 0 90.221n {vdd})
rt49 tsource49 t49 1k
vt50 tsource50 0 pwl(0 0 92.021n 0 92.071n {vdd})
rt50 tsource50 t50 1k
vt51 tsource51 0 pwl(0 0 93.874n 0 93.924n {vdd})
rt51 tsource51 t51 1k
vt52 tsource52 0 pwl(0 0 95.73n 0 95.78n {vdd})
rt52 tsource52 t52 1k
vt53 tsource53 0 pwl(0 0 97.589n 0 97.639n {vdd})
rt53 tsource53 t53 1k
vt54 tsource54 0 pwl(0 0 99.451n 0 99.501n {vdd})
rt54 tsource54 t54 1k
vt55 tsource55 0 pwl(0 0 101.316n 0 101.366n {vdd})
rt55 tsource55 t55 1k
vt56 tsource56 0 pwl(0 0 102.516n 0 102.566n {vdd})
rt56 tsource56 t56 1k
vt57 tsource57 0 pwl(0 0 104.387n 0 104.437n {vdd})
rt57 tsource57 t57 1k
vt58 tsource58 0 pwl(0 0 106.261n 0 106.311n {vdd})
rt58 tsource58 t58 1k
vt59 tsource59 0 pwl(0 0 108.138n 0 108.188n {vdd})
rt59 tsource59 t59 1k
vt60 tsource60 0 pwl(0 0 110.018n 0 110.068n {vdd})
rt60 tsource60 t60 1k
vt61 tsource61 0 pwl(0 0 111.901n 0 111.951n {vdd})
rt61 tsource61 t61 1k
vt62 tsource62 0 pwl(0 0 113.787n 0 113.837n {vdd})
rt62 tsource62 t62 1k
vt63 tsource63 0 pwl(0 0 115.676n 0 115.726n {vdd})
rt63 tsource63 t63 1k
vt64 tsource64 0 pwl(0 0 116.876n 0 116.926n {vdd})
rt64 tsource64 t64 1k
vt65 tsource65 0 pwl(0 0 118.771n 0 118.821n {vdd})
rt65 tsource65 t65 1k
vt66 tsource66 0 pwl(0 0 120.669n 0 120.719n {vdd})
rt66 tsource66 t66 1k
vt67 tsource67 0 pwl(0 0 122.57n 0 122.62n {vdd})
rt67 tsource67 t67 1k
vt68 tsource68 0 pwl(0 0 124.474n 0 124.524n {vdd})
rt68 tsource68 t68 1k
vt69 tsource69 0 pwl(0 0 126.381n 0 126.431n {vdd})
rt69 tsource69 t69 1k
vt70 tsource70 0 pwl(0 0 128.291n 0 128.341n {vdd})
rt70 tsource70 t70 1k
vt71 tsource71 0 pwl(0 0 130.204n 0 130.254n {vdd})
rt71 tsource71 t71 1k
vt72 tsource72 0 pwl(0 0 131.404n 0 131.454n {vdd})
rt72 tsource72 t72 1k
vt73 tsource73 0 pwl(0 0 133.323n 0 133.373n {vdd})
rt73 tsource73 t73 1k
vt74 tsource74 0 pwl(0 0 135.245n 0 135.295n {vdd})
rt74 tsource74 t74 1k
vt75 tsource75 0 pwl(0 0 137.17n 0 137.22n {vdd})
rt75 tsource75 t75 1k
vt76 tsource76 0 pwl(0 0 139.098n 0 139.148n {vdd})
rt76 tsource76 t76 1k
vt77 tsource77 0 pwl(0 0 141.029n 0 141.079n {vdd})
rt77 tsource77 t77 1k
vt78 tsource78 0 pwl(0 0 142.963n 0 143.013n {vdd})
rt78 tsource78 t78 1k
vt79 tsource79 0 pwl(0 0 144.9n 0 144.95n {vdd})
rt79 tsource79 t79 1k
vt80 tsource80 0 pwl(0 0 146.1n 0 146.15n {vdd})
rt80 tsource80 t80 1k
vt81 tsource81 0 pwl(0 0 148.043n 0 148.093n {vdd})
rt81 tsource81 t81 1k
vt82 tsource82 0 pwl(0 0 149.989n 0 150.039n {vdd})
rt82 tsource82 t82 1k
vt83 tsource83 0 pwl(0 0 151.938n 0 151.988n {vdd})
rt83 tsource83 t83 1k
vt84 tsource84 0 pwl(0 0 153.89n 0 153.94n {vdd})
rt84 tsource84 t84 1k
vt85 tsource85 0 pwl(0 0 155.845n 0 155.895n {vdd})
rt85 tsource85 t85 1k
vt86 tsource86 0 pwl(0 0 157.803n 0 157.853n {vdd})
rt86 tsource86 t86 1k
vt87 tsource87 0 pwl(0 0 159.764n 0 159.814n {vdd})
rt87 tsource87 t87 1k
vt88 tsource88 0 pwl(0 0 160.964n 0 161.014n {vdd})
rt88 tsource88 t88 1k
vt89 tsource89 0 pwl(0 0 162.931n 0 162.981n {vdd})
rt89 tsource89 t89 1k
vt90 tsource90 0 pwl(0 0 164.901n 0 164.951n {vdd})
rt90 tsource90 t90 1k
vt91 tsource91 0 pwl(0 0 166.874n 0 166.924n {vdd})
rt91 tsource91 t91 1k
vt92 tsource92 0 pwl(0 0 168.85n 0 168.9n {vdd})
rt92 tsource92 t92 1k
vt93 tsource93 0 pwl(0 0 170.829n 0 170.879n {vdd})
rt93 tsource93 t93 1k
vt94 tsource94 0 pwl(0 0 172.811n 0 172.861n {vdd})
rt94 tsource94 t94 1k
vt95 tsource95 0 pwl(0 0 174.796n 0 174.846n {vdd})
rt95 tsource95 t95 1k
vt96 tsource96 0 pwl(0 0 175.996n 0 176.046n {vdd})
rt96 tsource96 t96 1k
vt97 tsource97 0 pwl(0 0 177.987n 0 178.037n {vdd})
rt97 tsource97 t97 1k
vt98 tsource98 0 pwl(0 0 179.981n 0 180.031n {vdd})
rt98 tsource98 t98 1k
vt99 tsource99 0 pwl(0 0 181.978n 0 182.028n {vdd})
rt99 tsource99 t99 1k
vt100 tsource100 0 pwl(0 0 183.978n 0 184.028n {vdd})
rt100 tsource100 t100 1k
vt101 tsource101 0 pwl(0 0 185.981n 0 186.031n {vdd})
rt101 tsource101 t101 1k
vt102 tsource102 0 pwl(0 0 187.987n 0 188.037n {vdd})
rt102 tsource102 t102 1k
vt103 tsource103 0 pwl(0 0 189.996n 0 190.046n {vdd})
rt103 tsource103 t103 1k
vt104 tsource104 0 pwl(0 0 191.196n 0 191.246n {vdd})
rt104 tsource104 t104 1k
vt105 tsource105 0 pwl(0 0 193.211n 0 193.261n {vdd})
rt105 tsource105 t105 1k
vt106 tsource106 0 pwl(0 0 195.229n 0 195.279n {vdd})
rt106 tsource106 t106 1k
vt107 tsource107 0 pwl(0 0 197.25n 0 197.3n {vdd})
rt107 tsource107 t107 1k
vt108 tsource108 0 pwl(0 0 199.274n 0 199.324n {vdd})
rt108 tsource108 t108 1k
vt109 tsource109 0 pwl(0 0 201.301n 0 201.351n {vdd})
rt109 tsource109 t109 1k
vt110 tsource110 0 pwl(0 0 203.331n 0 203.381n {vdd})
rt110 tsource110 t110 1k
vt111 tsource111 0 pwl(0 0 205.364n 0 205.414n {vdd})
rt111 tsource111 t111 1k
vt112 tsource112 0 pwl(0 0 206.564n 0 206.614n {vdd})
rt112 tsource112 t112 1k
vt113 tsource113 0 pwl(0 0 208.603n 0 208.653n {vdd})
rt113 tsource113 t113 1k
vt114 tsource114 0 pwl(0 0 210.645n 0 210.695n {vdd})
rt114 tsource114 t114 1k
vt115 tsource115 0 pwl(0 0 212.69n 0 212.74n {vdd})
rt115 tsource115 t115 1k
vt116 tsource116 0 pwl(0 0 214.738n 0 214.788n {vdd})
rt116 tsource116 t116 1k
vt117 tsource117 0 pwl(0 0 216.789n 0 216.839n {vdd})
rt117 tsource117 t117 1k
vt118 tsource118 0 pwl(0 0 218.843n 0 218.893n {vdd})
rt118 tsource118 t118 1k
vt119 tsource119 0 pwl(0 0 220.9n 0 220.95n {vdd})
rt119 tsource119 t119 1k
vt120 tsource120 0 pwl(0 0 222.1n 0 222.15n {vdd})
rt120 tsource120 t120 1k
vt121 tsource121 0 pwl(0 0 224.163n 0 224.213n {vdd})
rt121 tsource121 t121 1k
vt122 tsource122 0 pwl(0 0 226.229n 0 226.279n {vdd})
rt122 tsource122 t122 1k
vt123 tsource123 0 pwl(0 0 228.298n 0 228.348n {vdd})
rt123 tsource123 t123 1k
vt124 tsource124 0 pwl(0 0 230.37n 0 230.42n {vdd})
rt124 tsource124 t124 1k
vt125 tsource125 0 pwl(0 0 232.445n 0 232.495n {vdd})
rt125 tsource125 t125 1k
vt126 tsource126 0 pwl(0 0 234.523n 0 234.573n {vdd})
rt126 tsource126 t126 1k
vt127 tsource127 0 pwl(0 0 236.604n 0 236.654n {vdd})
rt127 tsource127 t127 1k
