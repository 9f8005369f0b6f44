* Deskew and quadrature delay line

* Feed an instance from a supply net that is not named like a parameter. On an
* instance of more than 100 ports, ngspice wraps such a node (vdd beside
* .param vdd) in braces and leaves the line unpowered.
.subckt rx_dly in out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ vdd vss

* Loaded stages
* Bit j loads stage j mod 8, so consecutive codes walk along the line and every
* stage holds either n or n+1 units. Odd stages take the first eight bits of each
* group of 16 on their second inverter, so that the units on first and second
* inverters never differ by more than one, which keeps rise and fall together.
xstage0 in n1
+ t120 t112 t104 t96 t88 t80 t72 t64 t56 t48 t40 t32 t24 t16 t8 t0
+ vdd vss rx_dly_stage
xstage1 n1 n2
+ t113 t121 t97 t105 t81 t89 t65 t73 t49 t57 t33 t41 t17 t25 t1 t9
+ vdd vss rx_dly_stage
xstage2 n2 n3
+ t122 t114 t106 t98 t90 t82 t74 t66 t58 t50 t42 t34 t26 t18 t10 t2
+ vdd vss rx_dly_stage
xstage3 n3 n4
+ t115 t123 t99 t107 t83 t91 t67 t75 t51 t59 t35 t43 t19 t27 t3 t11
+ vdd vss rx_dly_stage
xstage4 n4 n5
+ t124 t116 t108 t100 t92 t84 t76 t68 t60 t52 t44 t36 t28 t20 t12 t4
+ vdd vss rx_dly_stage
xstage5 n5 n6
+ t117 t125 t101 t109 t85 t93 t69 t77 t53 t61 t37 t45 t21 t29 t5 t13
+ vdd vss rx_dly_stage
xstage6 n6 n7
+ t126 t118 t110 t102 t94 t86 t78 t70 t62 t54 t46 t38 t30 t22 t14 t6
+ vdd vss rx_dly_stage
xstage7 n7 n8
+ t119 t127 t103 t111 t87 t95 t71 t79 t55 t63 t39 t47 t23 t31 t7 t15
+ vdd vss rx_dly_stage

* Output buffer
* An unloaded stage, so the last loaded stage sees the same load as the others.
xbuffer n8 out
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vss rx_dly_stage
.ends rx_dly
