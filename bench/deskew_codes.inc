* Deskew code steps

* Raise one thermometer bit at a time, each behind 1 kohm
* Code k is held for 1.7 ns plus 3 ps for each unit that is on, because the
* edge taken for it must clear two stages whose delay grows with the code.
vt0 tsource0 0 pwl(0 0 6.7n 0 6.75n {vdd})
xrt0 tsource0 t0 vss rppd w=0.5u l=1.7u b=0 m=1
vt1 tsource1 0 pwl(0 0 8.403n 0 8.453n {vdd})
xrt1 tsource1 t1 vss rppd w=0.5u l=1.7u b=0 m=1
vt2 tsource2 0 pwl(0 0 10.109n 0 10.159n {vdd})
xrt2 tsource2 t2 vss rppd w=0.5u l=1.7u b=0 m=1
vt3 tsource3 0 pwl(0 0 11.818n 0 11.868n {vdd})
xrt3 tsource3 t3 vss rppd w=0.5u l=1.7u b=0 m=1
vt4 tsource4 0 pwl(0 0 13.53n 0 13.58n {vdd})
xrt4 tsource4 t4 vss rppd w=0.5u l=1.7u b=0 m=1
vt5 tsource5 0 pwl(0 0 15.245n 0 15.295n {vdd})
xrt5 tsource5 t5 vss rppd w=0.5u l=1.7u b=0 m=1
vt6 tsource6 0 pwl(0 0 16.963n 0 17.013n {vdd})
xrt6 tsource6 t6 vss rppd w=0.5u l=1.7u b=0 m=1
vt7 tsource7 0 pwl(0 0 18.684n 0 18.734n {vdd})
xrt7 tsource7 t7 vss rppd w=0.5u l=1.7u b=0 m=1
vt8 tsource8 0 pwl(0 0 20.408n 0 20.458n {vdd})
xrt8 tsource8 t8 vss rppd w=0.5u l=1.7u b=0 m=1
vt9 tsource9 0 pwl(0 0 22.135n 0 22.185n {vdd})
xrt9 tsource9 t9 vss rppd w=0.5u l=1.7u b=0 m=1
vt10 tsource10 0 pwl(0 0 23.865n 0 23.915n {vdd})
xrt10 tsource10 t10 vss rppd w=0.5u l=1.7u b=0 m=1
vt11 tsource11 0 pwl(0 0 25.598n 0 25.648n {vdd})
xrt11 tsource11 t11 vss rppd w=0.5u l=1.7u b=0 m=1
vt12 tsource12 0 pwl(0 0 27.334n 0 27.384n {vdd})
xrt12 tsource12 t12 vss rppd w=0.5u l=1.7u b=0 m=1
vt13 tsource13 0 pwl(0 0 29.073n 0 29.123n {vdd})
xrt13 tsource13 t13 vss rppd w=0.5u l=1.7u b=0 m=1
vt14 tsource14 0 pwl(0 0 30.815n 0 30.865n {vdd})
xrt14 tsource14 t14 vss rppd w=0.5u l=1.7u b=0 m=1
vt15 tsource15 0 pwl(0 0 32.56n 0 32.61n {vdd})
xrt15 tsource15 t15 vss rppd w=0.5u l=1.7u b=0 m=1
vt16 tsource16 0 pwl(0 0 34.308n 0 34.358n {vdd})
xrt16 tsource16 t16 vss rppd w=0.5u l=1.7u b=0 m=1
vt17 tsource17 0 pwl(0 0 36.059n 0 36.109n {vdd})
xrt17 tsource17 t17 vss rppd w=0.5u l=1.7u b=0 m=1
vt18 tsource18 0 pwl(0 0 37.813n 0 37.863n {vdd})
xrt18 tsource18 t18 vss rppd w=0.5u l=1.7u b=0 m=1
vt19 tsource19 0 pwl(0 0 39.57n 0 39.62n {vdd})
xrt19 tsource19 t19 vss rppd w=0.5u l=1.7u b=0 m=1
vt20 tsource20 0 pwl(0 0 41.33n 0 41.38n {vdd})
xrt20 tsource20 t20 vss rppd w=0.5u l=1.7u b=0 m=1
vt21 tsource21 0 pwl(0 0 43.093n 0 43.143n {vdd})
xrt21 tsource21 t21 vss rppd w=0.5u l=1.7u b=0 m=1
vt22 tsource22 0 pwl(0 0 44.859n 0 44.909n {vdd})
xrt22 tsource22 t22 vss rppd w=0.5u l=1.7u b=0 m=1
vt23 tsource23 0 pwl(0 0 46.628n 0 46.678n {vdd})
xrt23 tsource23 t23 vss rppd w=0.5u l=1.7u b=0 m=1
vt24 tsource24 0 pwl(0 0 48.4n 0 48.45n {vdd})
xrt24 tsource24 t24 vss rppd w=0.5u l=1.7u b=0 m=1
vt25 tsource25 0 pwl(0 0 50.175n 0 50.225n {vdd})
xrt25 tsource25 t25 vss rppd w=0.5u l=1.7u b=0 m=1
vt26 tsource26 0 pwl(0 0 51.953n 0 52.003n {vdd})
xrt26 tsource26 t26 vss rppd w=0.5u l=1.7u b=0 m=1
vt27 tsource27 0 pwl(0 0 53.734n 0 53.784n {vdd})
xrt27 tsource27 t27 vss rppd w=0.5u l=1.7u b=0 m=1
vt28 tsource28 0 pwl(0 0 55.518n 0 55.568n {vdd})
xrt28 tsource28 t28 vss rppd w=0.5u l=1.7u b=0 m=1
vt29 tsource29 0 pwl(0 0 57.305n 0 57.355n {vdd})
xrt29 tsource29 t29 vss rppd w=0.5u l=1.7u b=0 m=1
vt30 tsource30 0 pwl(0 0 59.095n 0 59.145n {vdd})
xrt30 tsource30 t30 vss rppd w=0.5u l=1.7u b=0 m=1
vt31 tsource31 0 pwl(0 0 60.888n 0 60.938n {vdd})
xrt31 tsource31 t31 vss rppd w=0.5u l=1.7u b=0 m=1
vt32 tsource32 0 pwl(0 0 62.684n 0 62.734n {vdd})
xrt32 tsource32 t32 vss rppd w=0.5u l=1.7u b=0 m=1
vt33 tsource33 0 pwl(0 0 64.483n 0 64.533n {vdd})
xrt33 tsource33 t33 vss rppd w=0.5u l=1.7u b=0 m=1
vt34 tsource34 0 pwl(0 0 66.285n 0 66.335n {vdd})
xrt34 tsource34 t34 vss rppd w=0.5u l=1.7u b=0 m=1
vt35 tsource35 0 pwl(0 0 68.09n 0 68.14n {vdd})
xrt35 tsource35 t35 vss rppd w=0.5u l=1.7u b=0 m=1
vt36 tsource36 0 pwl(0 0 69.898n 0 69.948n {vdd})
xrt36 tsource36 t36 vss rppd w=0.5u l=1.7u b=0 m=1
vt37 tsource37 0 pwl(0 0 71.709n 0 71.759n {vdd})
xrt37 tsource37 t37 vss rppd w=0.5u l=1.7u b=0 m=1
vt38 tsource38 0 pwl(0 0 73.523n 0 73.573n {vdd})
xrt38 tsource38 t38 vss rppd w=0.5u l=1.7u b=0 m=1
vt39 tsource39 0 pwl(0 0 75.34n 0 75.39n {vdd})
xrt39 tsource39 t39 vss rppd w=0.5u l=1.7u b=0 m=1
vt40 tsource40 0 pwl(0 0 77.16n 0 77.21n {vdd})
xrt40 tsource40 t40 vss rppd w=0.5u l=1.7u b=0 m=1
vt41 tsource41 0 pwl(0 0 78.983n 0 79.033n {vdd})
xrt41 tsource41 t41 vss rppd w=0.5u l=1.7u b=0 m=1
vt42 tsource42 0 pwl(0 0 80.809n 0 80.859n {vdd})
xrt42 tsource42 t42 vss rppd w=0.5u l=1.7u b=0 m=1
vt43 tsource43 0 pwl(0 0 82.638n 0 82.688n {vdd})
xrt43 tsource43 t43 vss rppd w=0.5u l=1.7u b=0 m=1
vt44 tsource44 0 pwl(0 0 84.47n 0 84.52n {vdd})
xrt44 tsource44 t44 vss rppd w=0.5u l=1.7u b=0 m=1
vt45 tsource45 0 pwl(0 0 86.305n 0 86.355n {vdd})
xrt45 tsource45 t45 vss rppd w=0.5u l=1.7u b=0 m=1
vt46 tsource46 0 pwl(0 0 88.143n 0 88.193n {vdd})
xrt46 tsource46 t46 vss rppd w=0.5u l=1.7u b=0 m=1
vt47 tsource47 0 pwl(0 0 89.984n 0 90.034n {vdd})
xrt47 tsource47 t47 vss rppd w=0.5u l=1.7u b=0 m=1
vt48 tsource48 0 pwl(0 0 91.828n 0 91.878n {vdd})
xrt48 tsource48 t48 vss rppd w=0.5u l=1.7u b=0 m=1
vt49 tsource49 0 pwl(0 0 93.675n 0 93.725n {vdd})
xrt49 tsource49 t49 vss rppd w=0.5u l=1.7u b=0 m=1
vt50 tsource50 0 pwl(0 0 95.525n 0 95.575n {vdd})
xrt50 tsource50 t50 vss rppd w=0.5u l=1.7u b=0 m=1
vt51 tsource51 0 pwl(0 0 97.378n 0 97.428n {vdd})
xrt51 tsource51 t51 vss rppd w=0.5u l=1.7u b=0 m=1
vt52 tsource52 0 pwl(0 0 99.234n 0 99.284n {vdd})
xrt52 tsource52 t52 vss rppd w=0.5u l=1.7u b=0 m=1
vt53 tsource53 0 pwl(0 0 101.093n 0 101.143n {vdd})
xrt53 tsource53 t53 vss rppd w=0.5u l=1.7u b=0 m=1
vt54 tsource54 0 pwl(0 0 102.955n 0 103.005n {vdd})
xrt54 tsource54 t54 vss rppd w=0.5u l=1.7u b=0 m=1
vt55 tsource55 0 pwl(0 0 104.82n 0 104.87n {vdd})
xrt55 tsource55 t55 vss rppd w=0.5u l=1.7u b=0 m=1
vt56 tsource56 0 pwl(0 0 106.688n 0 106.738n {vdd})
xrt56 tsource56 t56 vss rppd w=0.5u l=1.7u b=0 m=1
vt57 tsource57 0 pwl(0 0 108.559n 0 108.609n {vdd})
xrt57 tsource57 t57 vss rppd w=0.5u l=1.7u b=0 m=1
vt58 tsource58 0 pwl(0 0 110.433n 0 110.483n {vdd})
xrt58 tsource58 t58 vss rppd w=0.5u l=1.7u b=0 m=1
vt59 tsource59 0 pwl(0 0 112.31n 0 112.36n {vdd})
xrt59 tsource59 t59 vss rppd w=0.5u l=1.7u b=0 m=1
vt60 tsource60 0 pwl(0 0 114.19n 0 114.24n {vdd})
xrt60 tsource60 t60 vss rppd w=0.5u l=1.7u b=0 m=1
vt61 tsource61 0 pwl(0 0 116.073n 0 116.123n {vdd})
xrt61 tsource61 t61 vss rppd w=0.5u l=1.7u b=0 m=1
vt62 tsource62 0 pwl(0 0 117.959n 0 118.009n {vdd})
xrt62 tsource62 t62 vss rppd w=0.5u l=1.7u b=0 m=1
vt63 tsource63 0 pwl(0 0 119.848n 0 119.898n {vdd})
xrt63 tsource63 t63 vss rppd w=0.5u l=1.7u b=0 m=1
vt64 tsource64 0 pwl(0 0 121.74n 0 121.79n {vdd})
xrt64 tsource64 t64 vss rppd w=0.5u l=1.7u b=0 m=1
vt65 tsource65 0 pwl(0 0 123.635n 0 123.685n {vdd})
xrt65 tsource65 t65 vss rppd w=0.5u l=1.7u b=0 m=1
vt66 tsource66 0 pwl(0 0 125.533n 0 125.583n {vdd})
xrt66 tsource66 t66 vss rppd w=0.5u l=1.7u b=0 m=1
vt67 tsource67 0 pwl(0 0 127.434n 0 127.484n {vdd})
xrt67 tsource67 t67 vss rppd w=0.5u l=1.7u b=0 m=1
vt68 tsource68 0 pwl(0 0 129.338n 0 129.388n {vdd})
xrt68 tsource68 t68 vss rppd w=0.5u l=1.7u b=0 m=1
vt69 tsource69 0 pwl(0 0 131.245n 0 131.295n {vdd})
xrt69 tsource69 t69 vss rppd w=0.5u l=1.7u b=0 m=1
vt70 tsource70 0 pwl(0 0 133.155n 0 133.205n {vdd})
xrt70 tsource70 t70 vss rppd w=0.5u l=1.7u b=0 m=1
vt71 tsource71 0 pwl(0 0 135.068n 0 135.118n {vdd})
xrt71 tsource71 t71 vss rppd w=0.5u l=1.7u b=0 m=1
vt72 tsource72 0 pwl(0 0 136.984n 0 137.034n {vdd})
xrt72 tsource72 t72 vss rppd w=0.5u l=1.7u b=0 m=1
vt73 tsource73 0 pwl(0 0 138.903n 0 138.953n {vdd})
xrt73 tsource73 t73 vss rppd w=0.5u l=1.7u b=0 m=1
vt74 tsource74 0 pwl(0 0 140.825n 0 140.875n {vdd})
xrt74 tsource74 t74 vss rppd w=0.5u l=1.7u b=0 m=1
vt75 tsource75 0 pwl(0 0 142.75n 0 142.8n {vdd})
xrt75 tsource75 t75 vss rppd w=0.5u l=1.7u b=0 m=1
vt76 tsource76 0 pwl(0 0 144.678n 0 144.728n {vdd})
xrt76 tsource76 t76 vss rppd w=0.5u l=1.7u b=0 m=1
vt77 tsource77 0 pwl(0 0 146.609n 0 146.659n {vdd})
xrt77 tsource77 t77 vss rppd w=0.5u l=1.7u b=0 m=1
vt78 tsource78 0 pwl(0 0 148.543n 0 148.593n {vdd})
xrt78 tsource78 t78 vss rppd w=0.5u l=1.7u b=0 m=1
vt79 tsource79 0 pwl(0 0 150.48n 0 150.53n {vdd})
xrt79 tsource79 t79 vss rppd w=0.5u l=1.7u b=0 m=1
vt80 tsource80 0 pwl(0 0 152.42n 0 152.47n {vdd})
xrt80 tsource80 t80 vss rppd w=0.5u l=1.7u b=0 m=1
vt81 tsource81 0 pwl(0 0 154.363n 0 154.413n {vdd})
xrt81 tsource81 t81 vss rppd w=0.5u l=1.7u b=0 m=1
vt82 tsource82 0 pwl(0 0 156.309n 0 156.359n {vdd})
xrt82 tsource82 t82 vss rppd w=0.5u l=1.7u b=0 m=1
vt83 tsource83 0 pwl(0 0 158.258n 0 158.308n {vdd})
xrt83 tsource83 t83 vss rppd w=0.5u l=1.7u b=0 m=1
vt84 tsource84 0 pwl(0 0 160.21n 0 160.26n {vdd})
xrt84 tsource84 t84 vss rppd w=0.5u l=1.7u b=0 m=1
vt85 tsource85 0 pwl(0 0 162.165n 0 162.215n {vdd})
xrt85 tsource85 t85 vss rppd w=0.5u l=1.7u b=0 m=1
vt86 tsource86 0 pwl(0 0 164.123n 0 164.173n {vdd})
xrt86 tsource86 t86 vss rppd w=0.5u l=1.7u b=0 m=1
vt87 tsource87 0 pwl(0 0 166.084n 0 166.134n {vdd})
xrt87 tsource87 t87 vss rppd w=0.5u l=1.7u b=0 m=1
vt88 tsource88 0 pwl(0 0 168.048n 0 168.098n {vdd})
xrt88 tsource88 t88 vss rppd w=0.5u l=1.7u b=0 m=1
vt89 tsource89 0 pwl(0 0 170.015n 0 170.065n {vdd})
xrt89 tsource89 t89 vss rppd w=0.5u l=1.7u b=0 m=1
vt90 tsource90 0 pwl(0 0 171.985n 0 172.035n {vdd})
xrt90 tsource90 t90 vss rppd w=0.5u l=1.7u b=0 m=1
vt91 tsource91 0 pwl(0 0 173.958n 0 174.008n {vdd})
xrt91 tsource91 t91 vss rppd w=0.5u l=1.7u b=0 m=1
vt92 tsource92 0 pwl(0 0 175.934n 0 175.984n {vdd})
xrt92 tsource92 t92 vss rppd w=0.5u l=1.7u b=0 m=1
vt93 tsource93 0 pwl(0 0 177.913n 0 177.963n {vdd})
xrt93 tsource93 t93 vss rppd w=0.5u l=1.7u b=0 m=1
vt94 tsource94 0 pwl(0 0 179.895n 0 179.945n {vdd})
xrt94 tsource94 t94 vss rppd w=0.5u l=1.7u b=0 m=1
vt95 tsource95 0 pwl(0 0 181.88n 0 181.93n {vdd})
xrt95 tsource95 t95 vss rppd w=0.5u l=1.7u b=0 m=1
vt96 tsource96 0 pwl(0 0 183.868n 0 183.918n {vdd})
xrt96 tsource96 t96 vss rppd w=0.5u l=1.7u b=0 m=1
vt97 tsource97 0 pwl(0 0 185.859n 0 185.909n {vdd})
xrt97 tsource97 t97 vss rppd w=0.5u l=1.7u b=0 m=1
vt98 tsource98 0 pwl(0 0 187.853n 0 187.903n {vdd})
xrt98 tsource98 t98 vss rppd w=0.5u l=1.7u b=0 m=1
vt99 tsource99 0 pwl(0 0 189.85n 0 189.9n {vdd})
xrt99 tsource99 t99 vss rppd w=0.5u l=1.7u b=0 m=1
vt100 tsource100 0 pwl(0 0 191.85n 0 191.9n {vdd})
xrt100 tsource100 t100 vss rppd w=0.5u l=1.7u b=0 m=1
vt101 tsource101 0 pwl(0 0 193.853n 0 193.903n {vdd})
xrt101 tsource101 t101 vss rppd w=0.5u l=1.7u b=0 m=1
vt102 tsource102 0 pwl(0 0 195.859n 0 195.909n {vdd})
xrt102 tsource102 t102 vss rppd w=0.5u l=1.7u b=0 m=1
vt103 tsource103 0 pwl(0 0 197.868n 0 197.918n {vdd})
xrt103 tsource103 t103 vss rppd w=0.5u l=1.7u b=0 m=1
vt104 tsource104 0 pwl(0 0 199.88n 0 199.93n {vdd})
xrt104 tsource104 t104 vss rppd w=0.5u l=1.7u b=0 m=1
vt105 tsource105 0 pwl(0 0 201.895n 0 201.945n {vdd})
xrt105 tsource105 t105 vss rppd w=0.5u l=1.7u b=0 m=1
vt106 tsource106 0 pwl(0 0 203.913n 0 203.963n {vdd})
xrt106 tsource106 t106 vss rppd w=0.5u l=1.7u b=0 m=1
vt107 tsource107 0 pwl(0 0 205.934n 0 205.984n {vdd})
xrt107 tsource107 t107 vss rppd w=0.5u l=1.7u b=0 m=1
vt108 tsource108 0 pwl(0 0 207.958n 0 208.008n {vdd})
xrt108 tsource108 t108 vss rppd w=0.5u l=1.7u b=0 m=1
vt109 tsource109 0 pwl(0 0 209.985n 0 210.035n {vdd})
xrt109 tsource109 t109 vss rppd w=0.5u l=1.7u b=0 m=1
vt110 tsource110 0 pwl(0 0 212.015n 0 212.065n {vdd})
xrt110 tsource110 t110 vss rppd w=0.5u l=1.7u b=0 m=1
vt111 tsource111 0 pwl(0 0 214.048n 0 214.098n {vdd})
xrt111 tsource111 t111 vss rppd w=0.5u l=1.7u b=0 m=1
vt112 tsource112 0 pwl(0 0 216.084n 0 216.134n {vdd})
xrt112 tsource112 t112 vss rppd w=0.5u l=1.7u b=0 m=1
vt113 tsource113 0 pwl(0 0 218.123n 0 218.173n {vdd})
xrt113 tsource113 t113 vss rppd w=0.5u l=1.7u b=0 m=1
vt114 tsource114 0 pwl(0 0 220.165n 0 220.215n {vdd})
xrt114 tsource114 t114 vss rppd w=0.5u l=1.7u b=0 m=1
vt115 tsource115 0 pwl(0 0 222.21n 0 222.26n {vdd})
xrt115 tsource115 t115 vss rppd w=0.5u l=1.7u b=0 m=1
vt116 tsource116 0 pwl(0 0 224.258n 0 224.308n {vdd})
xrt116 tsource116 t116 vss rppd w=0.5u l=1.7u b=0 m=1
vt117 tsource117 0 pwl(0 0 226.309n 0 226.359n {vdd})
xrt117 tsource117 t117 vss rppd w=0.5u l=1.7u b=0 m=1
vt118 tsource118 0 pwl(0 0 228.363n 0 228.413n {vdd})
xrt118 tsource118 t118 vss rppd w=0.5u l=1.7u b=0 m=1
vt119 tsource119 0 pwl(0 0 230.42n 0 230.47n {vdd})
xrt119 tsource119 t119 vss rppd w=0.5u l=1.7u b=0 m=1
vt120 tsource120 0 pwl(0 0 232.48n 0 232.53n {vdd})
xrt120 tsource120 t120 vss rppd w=0.5u l=1.7u b=0 m=1
vt121 tsource121 0 pwl(0 0 234.543n 0 234.593n {vdd})
xrt121 tsource121 t121 vss rppd w=0.5u l=1.7u b=0 m=1
vt122 tsource122 0 pwl(0 0 236.609n 0 236.659n {vdd})
xrt122 tsource122 t122 vss rppd w=0.5u l=1.7u b=0 m=1
vt123 tsource123 0 pwl(0 0 238.678n 0 238.728n {vdd})
xrt123 tsource123 t123 vss rppd w=0.5u l=1.7u b=0 m=1
vt124 tsource124 0 pwl(0 0 240.75n 0 240.8n {vdd})
xrt124 tsource124 t124 vss rppd w=0.5u l=1.7u b=0 m=1
vt125 tsource125 0 pwl(0 0 242.825n 0 242.875n {vdd})
xrt125 tsource125 t125 vss rppd w=0.5u l=1.7u b=0 m=1
vt126 tsource126 0 pwl(0 0 244.903n 0 244.953n {vdd})
xrt126 tsource126 t126 vss rppd w=0.5u l=1.7u b=0 m=1
vt127 tsource127 0 pwl(0 0 246.984n 0 247.034n {vdd})
xrt127 tsource127 t127 vss rppd w=0.5u l=1.7u b=0 m=1
