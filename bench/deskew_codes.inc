* Deskew code steps

* Raise one thermometer bit at a time, each behind 1 kohm
* Code k is held for 1.7 ns plus 3 ps for each unit that is on, because the
* edge taken for it must clear two stages whose delay grows with the code.
* A code whose last unit is on stage 7 is held for 1.2 ns only, because the
* next step falls on stage 0, which its edge has long left.
* Code k switches at step_time(k), the warm-up and the holds of codes 0 to k-1,
* which the measurement lists again from the same parameters.
.func step_time(k) {warmup + (k - floor((k - 1) / 8)) * period + growth * (k * (k - 1) / 2 - 4 * floor((k - 1) / 8) * (floor((k - 1) / 8) + 1)) + floor((k - 1) / 8) * short_hold}

* The resistors are ideal, because the kit's rppd model took a quarter of the
* bench's CPU for 128 bits that only hold their levels while an edge is timed.
vt0 tsource0 0 pwl(0 0 {step_time(1)} 0 {step_time(1)+50p} {vdd})
rt0 tsource0 t0 1k
vt1 tsource1 0 pwl(0 0 {step_time(2)} 0 {step_time(2)+50p} {vdd})
rt1 tsource1 t1 1k
vt2 tsource2 0 pwl(0 0 {step_time(3)} 0 {step_time(3)+50p} {vdd})
rt2 tsource2 t2 1k
vt3 tsource3 0 pwl(0 0 {step_time(4)} 0 {step_time(4)+50p} {vdd})
rt3 tsource3 t3 1k
vt4 tsource4 0 pwl(0 0 {step_time(5)} 0 {step_time(5)+50p} {vdd})
rt4 tsource4 t4 1k
vt5 tsource5 0 pwl(0 0 {step_time(6)} 0 {step_time(6)+50p} {vdd})
rt5 tsource5 t5 1k
vt6 tsource6 0 pwl(0 0 {step_time(7)} 0 {step_time(7)+50p} {vdd})
rt6 tsource6 t6 1k
vt7 tsource7 0 pwl(0 0 {step_time(8)} 0 {step_time(8)+50p} {vdd})
rt7 tsource7 t7 1k
vt8 tsource8 0 pwl(0 0 {step_time(9)} 0 {step_time(9)+50p} {vdd})
rt8 tsource8 t8 1k
vt9 tsource9 0 pwl(0 0 {step_time(10)} 0 {step_time(10)+50p} {vdd})
rt9 tsource9 t9 1k
vt10 tsource10 0 pwl(0 0 {step_time(11)} 0 {step_time(11)+50p} {vdd})
rt10 tsource10 t10 1k
vt11 tsource11 0 pwl(0 0 {step_time(12)} 0 {step_time(12)+50p} {vdd})
rt11 tsource11 t11 1k
vt12 tsource12 0 pwl(0 0 {step_time(13)} 0 {step_time(13)+50p} {vdd})
rt12 tsource12 t12 1k
vt13 tsource13 0 pwl(0 0 {step_time(14)} 0 {step_time(14)+50p} {vdd})
rt13 tsource13 t13 1k
vt14 tsource14 0 pwl(0 0 {step_time(15)} 0 {step_time(15)+50p} {vdd})
rt14 tsource14 t14 1k
vt15 tsource15 0 pwl(0 0 {step_time(16)} 0 {step_time(16)+50p} {vdd})
rt15 tsource15 t15 1k
vt16 tsource16 0 pwl(0 0 {step_time(17)} 0 {step_time(17)+50p} {vdd})
rt16 tsource16 t16 1k
vt17 tsource17 0 pwl(0 0 {step_time(18)} 0 {step_time(18)+50p} {vdd})
rt17 tsource17 t17 1k
vt18 tsource18 0 pwl(0 0 {step_time(19)} 0 {step_time(19)+50p} {vdd})
rt18 tsource18 t18 1k
vt19 tsource19 0 pwl(0 0 {step_time(20)} 0 {step_time(20)+50p} {vdd})
rt19 tsource19 t19 1k
vt20 tsource20 0 pwl(0 0 {step_time(21)} 0 {step_time(21)+50p} {vdd})
rt20 tsource20 t20 1k
vt21 tsource21 0 pwl(0 0 {step_time(22)} 0 {step_time(22)+50p} {vdd})
rt21 tsource21 t21 1k
vt22 tsource22 0 pwl(0 0 {step_time(23)} 0 {step_time(23)+50p} {vdd})
rt22 tsource22 t22 1k
vt23 tsource23 0 pwl(0 0 {step_time(24)} 0 {step_time(24)+50p} {vdd})
rt23 tsource23 t23 1k
vt24 tsource24 0 pwl(0 0 {step_time(25)} 0 {step_time(25)+50p} {vdd})
rt24 tsource24 t24 1k
vt25 tsource25 0 pwl(0 0 {step_time(26)} 0 {step_time(26)+50p} {vdd})
rt25 tsource25 t25 1k
vt26 tsource26 0 pwl(0 0 {step_time(27)} 0 {step_time(27)+50p} {vdd})
rt26 tsource26 t26 1k
vt27 tsource27 0 pwl(0 0 {step_time(28)} 0 {step_time(28)+50p} {vdd})
rt27 tsource27 t27 1k
vt28 tsource28 0 pwl(0 0 {step_time(29)} 0 {step_time(29)+50p} {vdd})
rt28 tsource28 t28 1k
vt29 tsource29 0 pwl(0 0 {step_time(30)} 0 {step_time(30)+50p} {vdd})
rt29 tsource29 t29 1k
vt30 tsource30 0 pwl(0 0 {step_time(31)} 0 {step_time(31)+50p} {vdd})
rt30 tsource30 t30 1k
vt31 tsource31 0 pwl(0 0 {step_time(32)} 0 {step_time(32)+50p} {vdd})
rt31 tsource31 t31 1k
vt32 tsource32 0 pwl(0 0 {step_time(33)} 0 {step_time(33)+50p} {vdd})
rt32 tsource32 t32 1k
vt33 tsource33 0 pwl(0 0 {step_time(34)} 0 {step_time(34)+50p} {vdd})
rt33 tsource33 t33 1k
vt34 tsource34 0 pwl(0 0 {step_time(35)} 0 {step_time(35)+50p} {vdd})
rt34 tsource34 t34 1k
vt35 tsource35 0 pwl(0 0 {step_time(36)} 0 {step_time(36)+50p} {vdd})
rt35 tsource35 t35 1k
vt36 tsource36 0 pwl(0 0 {step_time(37)} 0 {step_time(37)+50p} {vdd})
rt36 tsource36 t36 1k
vt37 tsource37 0 pwl(0 0 {step_time(38)} 0 {step_time(38)+50p} {vdd})
rt37 tsource37 t37 1k
vt38 tsource38 0 pwl(0 0 {step_time(39)} 0 {step_time(39)+50p} {vdd})
rt38 tsource38 t38 1k
vt39 tsource39 0 pwl(0 0 {step_time(40)} 0 {step_time(40)+50p} {vdd})
rt39 tsource39 t39 1k
vt40 tsource40 0 pwl(0 0 {step_time(41)} 0 {step_time(41)+50p} {vdd})
rt40 tsource40 t40 1k
vt41 tsource41 0 pwl(0 0 {step_time(42)} 0 {step_time(42)+50p} {vdd})
rt41 tsource41 t41 1k
vt42 tsource42 0 pwl(0 0 {step_time(43)} 0 {step_time(43)+50p} {vdd})
rt42 tsource42 t42 1k
vt43 tsource43 0 pwl(0 0 {step_time(44)} 0 {step_time(44)+50p} {vdd})
rt43 tsource43 t43 1k
vt44 tsource44 0 pwl(0 0 {step_time(45)} 0 {step_time(45)+50p} {vdd})
rt44 tsource44 t44 1k
vt45 tsource45 0 pwl(0 0 {step_time(46)} 0 {step_time(46)+50p} {vdd})
rt45 tsource45 t45 1k
vt46 tsource46 0 pwl(0 0 {step_time(47)} 0 {step_time(47)+50p} {vdd})
rt46 tsource46 t46 1k
vt47 tsource47 0 pwl(0 0 {step_time(48)} 0 {step_time(48)+50p} {vdd})
rt47 tsource47 t47 1k
vt48 tsource48 0 pwl(0 0 {step_time(49)} 0 {step_time(49)+50p} {vdd})
rt48 tsource48 t48 1k
vt49 tsource49 0 pwl(0 0 {step_time(50)} 0 {step_time(50)+50p} {vdd})
rt49 tsource49 t49 1k
vt50 tsource50 0 pwl(0 0 {step_time(51)} 0 {step_time(51)+50p} {vdd})
rt50 tsource50 t50 1k
vt51 tsource51 0 pwl(0 0 {step_time(52)} 0 {step_time(52)+50p} {vdd})
rt51 tsource51 t51 1k
vt52 tsource52 0 pwl(0 0 {step_time(53)} 0 {step_time(53)+50p} {vdd})
rt52 tsource52 t52 1k
vt53 tsource53 0 pwl(0 0 {step_time(54)} 0 {step_time(54)+50p} {vdd})
rt53 tsource53 t53 1k
vt54 tsource54 0 pwl(0 0 {step_time(55)} 0 {step_time(55)+50p} {vdd})
rt54 tsource54 t54 1k
vt55 tsource55 0 pwl(0 0 {step_time(56)} 0 {step_time(56)+50p} {vdd})
rt55 tsource55 t55 1k
vt56 tsource56 0 pwl(0 0 {step_time(57)} 0 {step_time(57)+50p} {vdd})
rt56 tsource56 t56 1k
vt57 tsource57 0 pwl(0 0 {step_time(58)} 0 {step_time(58)+50p} {vdd})
rt57 tsource57 t57 1k
vt58 tsource58 0 pwl(0 0 {step_time(59)} 0 {step_time(59)+50p} {vdd})
rt58 tsource58 t58 1k
vt59 tsource59 0 pwl(0 0 {step_time(60)} 0 {step_time(60)+50p} {vdd})
rt59 tsource59 t59 1k
vt60 tsource60 0 pwl(0 0 {step_time(61)} 0 {step_time(61)+50p} {vdd})
rt60 tsource60 t60 1k
vt61 tsource61 0 pwl(0 0 {step_time(62)} 0 {step_time(62)+50p} {vdd})
rt61 tsource61 t61 1k
vt62 tsource62 0 pwl(0 0 {step_time(63)} 0 {step_time(63)+50p} {vdd})
rt62 tsource62 t62 1k
vt63 tsource63 0 pwl(0 0 {step_time(64)} 0 {step_time(64)+50p} {vdd})
rt63 tsource63 t63 1k
vt64 tsource64 0 pwl(0 0 {step_time(65)} 0 {step_time(65)+50p} {vdd})
rt64 tsource64 t64 1k
vt65 tsource65 0 pwl(0 0 {step_time(66)} 0 {step_time(66)+50p} {vdd})
rt65 tsource65 t65 1k
vt66 tsource66 0 pwl(0 0 {step_time(67)} 0 {step_time(67)+50p} {vdd})
rt66 tsource66 t66 1k
vt67 tsource67 0 pwl(0 0 {step_time(68)} 0 {step_time(68)+50p} {vdd})
rt67 tsource67 t67 1k
vt68 tsource68 0 pwl(0 0 {step_time(69)} 0 {step_time(69)+50p} {vdd})
rt68 tsource68 t68 1k
vt69 tsource69 0 pwl(0 0 {step_time(70)} 0 {step_time(70)+50p} {vdd})
rt69 tsource69 t69 1k
vt70 tsource70 0 pwl(0 0 {step_time(71)} 0 {step_time(71)+50p} {vdd})
rt70 tsource70 t70 1k
vt71 tsource71 0 pwl(0 0 {step_time(72)} 0 {step_time(72)+50p} {vdd})
rt71 tsource71 t71 1k
vt72 tsource72 0 pwl(0 0 {step_time(73)} 0 {step_time(73)+50p} {vdd})
rt72 tsource72 t72 1k
vt73 tsource73 0 pwl(0 0 {step_time(74)} 0 {step_time(74)+50p} {vdd})
rt73 tsource73 t73 1k
vt74 tsource74 0 pwl(0 0 {step_time(75)} 0 {step_time(75)+50p} {vdd})
rt74 tsource74 t74 1k
vt75 tsource75 0 pwl(0 0 {step_time(76)} 0 {step_time(76)+50p} {vdd})
rt75 tsource75 t75 1k
vt76 tsource76 0 pwl(0 0 {step_time(77)} 0 {step_time(77)+50p} {vdd})
rt76 tsource76 t76 1k
vt77 tsource77 0 pwl(0 0 {step_time(78)} 0 {step_time(78)+50p} {vdd})
rt77 tsource77 t77 1k
vt78 tsource78 0 pwl(0 0 {step_time(79)} 0 {step_time(79)+50p} {vdd})
rt78 tsource78 t78 1k
vt79 tsource79 0 pwl(0 0 {step_time(80)} 0 {step_time(80)+50p} {vdd})
rt79 tsource79 t79 1k
vt80 tsource80 0 pwl(0 0 {step_time(81)} 0 {step_time(81)+50p} {vdd})
rt80 tsource80 t80 1k
vt81 tsource81 0 pwl(0 0 {step_time(82)} 0 {step_time(82)+50p} {vdd})
rt81 tsource81 t81 1k
vt82 tsource82 0 pwl(0 0 {step_time(83)} 0 {step_time(83)+50p} {vdd})
rt82 tsource82 t82 1k
vt83 tsource83 0 pwl(0 0 {step_time(84)} 0 {step_time(84)+50p} {vdd})
rt83 tsource83 t83 1k
vt84 tsource84 0 pwl(0 0 {step_time(85)} 0 {step_time(85)+50p} {vdd})
rt84 tsource84 t84 1k
vt85 tsource85 0 pwl(0 0 {step_time(86)} 0 {step_time(86)+50p} {vdd})
rt85 tsource85 t85 1k
vt86 tsource86 0 pwl(0 0 {step_time(87)} 0 {step_time(87)+50p} {vdd})
rt86 tsource86 t86 1k
vt87 tsource87 0 pwl(0 0 {step_time(88)} 0 {step_time(88)+50p} {vdd})
rt87 tsource87 t87 1k
vt88 tsource88 0 pwl(0 0 {step_time(89)} 0 {step_time(89)+50p} {vdd})
rt88 tsource88 t88 1k
vt89 tsource89 0 pwl(0 0 {step_time(90)} 0 {step_time(90)+50p} {vdd})
rt89 tsource89 t89 1k
vt90 tsource90 0 pwl(0 0 {step_time(91)} 0 {step_time(91)+50p} {vdd})
rt90 tsource90 t90 1k
vt91 tsource91 0 pwl(0 0 {step_time(92)} 0 {step_time(92)+50p} {vdd})
rt91 tsource91 t91 1k
vt92 tsource92 0 pwl(0 0 {step_time(93)} 0 {step_time(93)+50p} {vdd})
rt92 tsource92 t92 1k
vt93 tsource93 0 pwl(0 0 {step_time(94)} 0 {step_time(94)+50p} {vdd})
rt93 tsource93 t93 1k
vt94 tsource94 0 pwl(0 0 {step_time(95)} 0 {step_time(95)+50p} {vdd})
rt94 tsource94 t94 1k
vt95 tsource95 0 pwl(0 0 {step_time(96)} 0 {step_time(96)+50p} {vdd})
rt95 tsource95 t95 1k
vt96 tsource96 0 pwl(0 0 {step_time(97)} 0 {step_time(97)+50p} {vdd})
rt96 tsource96 t96 1k
vt97 tsource97 0 pwl(0 0 {step_time(98)} 0 {step_time(98)+50p} {vdd})
rt97 tsource97 t97 1k
vt98 tsource98 0 pwl(0 0 {step_time(99)} 0 {step_time(99)+50p} {vdd})
rt98 tsource98 t98 1k
vt99 tsource99 0 pwl(0 0 {step_time(100)} 0 {step_time(100)+50p} {vdd})
rt99 tsource99 t99 1k
vt100 tsource100 0 pwl(0 0 {step_time(101)} 0 {step_time(101)+50p} {vdd})
rt100 tsource100 t100 1k
vt101 tsource101 0 pwl(0 0 {step_time(102)} 0 {step_time(102)+50p} {vdd})
rt101 tsource101 t101 1k
vt102 tsource102 0 pwl(0 0 {step_time(103)} 0 {step_time(103)+50p} {vdd})
rt102 tsource102 t102 1k
vt103 tsource103 0 pwl(0 0 {step_time(104)} 0 {step_time(104)+50p} {vdd})
rt103 tsource103 t103 1k
vt104 tsource104 0 pwl(0 0 {step_time(105)} 0 {step_time(105)+50p} {vdd})
rt104 tsource104 t104 1k
vt105 tsource105 0 pwl(0 0 {step_time(106)} 0 {step_time(106)+50p} {vdd})
rt105 tsource105 t105 1k
vt106 tsource106 0 pwl(0 0 {step_time(107)} 0 {step_time(107)+50p} {vdd})
rt106 tsource106 t106 1k
vt107 tsource107 0 pwl(0 0 {step_time(108)} 0 {step_time(108)+50p} {vdd})
rt107 tsource107 t107 1k
vt108 tsource108 0 pwl(0 0 {step_time(109)} 0 {step_time(109)+50p} {vdd})
rt108 tsource108 t108 1k
vt109 tsource109 0 pwl(0 0 {step_time(110)} 0 {step_time(110)+50p} {vdd})
rt109 tsource109 t109 1k
vt110 tsource110 0 pwl(0 0 {step_time(111)} 0 {step_time(111)+50p} {vdd})
rt110 tsource110 t110 1k
vt111 tsource111 0 pwl(0 0 {step_time(112)} 0 {step_time(112)+50p} {vdd})
rt111 tsource111 t111 1k
vt112 tsource112 0 pwl(0 0 {step_time(113)} 0 {step_time(113)+50p} {vdd})
rt112 tsource112 t112 1k
vt113 tsource113 0 pwl(0 0 {step_time(114)} 0 {step_time(114)+50p} {vdd})
rt113 tsource113 t113 1k
vt114 tsource114 0 pwl(0 0 {step_time(115)} 0 {step_time(115)+50p} {vdd})
rt114 tsource114 t114 1k
vt115 tsource115 0 pwl(0 0 {step_time(116)} 0 {step_time(116)+50p} {vdd})
rt115 tsource115 t115 1k
vt116 tsource116 0 pwl(0 0 {step_time(117)} 0 {step_time(117)+50p} {vdd})
rt116 tsource116 t116 1k
vt117 tsource117 0 pwl(0 0 {step_time(118)} 0 {step_time(118)+50p} {vdd})
rt117 tsource117 t117 1k
vt118 tsource118 0 pwl(0 0 {step_time(119)} 0 {step_time(119)+50p} {vdd})
rt118 tsource118 t118 1k
vt119 tsource119 0 pwl(0 0 {step_time(120)} 0 {step_time(120)+50p} {vdd})
rt119 tsource119 t119 1k
vt120 tsource120 0 pwl(0 0 {step_time(121)} 0 {step_time(121)+50p} {vdd})
rt120 tsource120 t120 1k
vt121 tsource121 0 pwl(0 0 {step_time(122)} 0 {step_time(122)+50p} {vdd})
rt121 tsource121 t121 1k
vt122 tsource122 0 pwl(0 0 {step_time(123)} 0 {step_time(123)+50p} {vdd})
rt122 tsource122 t122 1k
vt123 tsource123 0 pwl(0 0 {step_time(124)} 0 {step_time(124)+50p} {vdd})
rt123 tsource123 t123 1k
vt124 tsource124 0 pwl(0 0 {step_time(125)} 0 {step_time(125)+50p} {vdd})
rt124 tsource124 t124 1k
vt125 tsource125 0 pwl(0 0 {step_time(126)} 0 {step_time(126)+50p} {vdd})
rt125 tsource125 t125 1k
vt126 tsource126 0 pwl(0 0 {step_time(127)} 0 {step_time(127)+50p} {vdd})
rt126 tsource126 t126 1k
vt127 tsource127 0 pwl(0 0 {step_time(128)} 0 {step_time(128)+50p} {vdd})
rt127 tsource127 t127 1k
