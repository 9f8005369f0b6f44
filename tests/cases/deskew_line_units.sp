Deskew measurement on a line with slower units in stages 3 and 6

.param vdd=1.2 base=10p
.param unit0=2p unit1=2p unit2=2p unit3=3p unit4=2p unit5=2p unit6=4p unit7=2p
.csparam vdd={vdd}
.param warmup=5n period=1.7n growth=3p short_hold=1.2n
.csparam warmup={warmup}
.csparam period={period}
.csparam growth={growth}
.csparam short_hold={short_hold}

* Stand in for a delay stage
* A steep comparator charges one RC node, so the delay is R C ln 2 and every
* bit that is on adds one switched capacitor and exactly one unit of delay.
.model unit_switch sw vt={vdd/2} vh=0 ron=1 roff=1e12
.subckt timed_stage in out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 unit=2p
bstep drive 0 v={vdd} * (0.5 + 0.5 * tanh(20 * (v(in) - {vdd/2})))
rcharge drive out 1k
cbase out 0 {base / (1k * ln(2))}
cunit0 out b0 {unit / (1k * ln(2))}
sunit0 b0 0 t0 0 unit_switch
cunit1 out b1 {unit / (1k * ln(2))}
sunit1 b1 0 t1 0 unit_switch
cunit2 out b2 {unit / (1k * ln(2))}
sunit2 b2 0 t2 0 unit_switch
cunit3 out b3 {unit / (1k * ln(2))}
sunit3 b3 0 t3 0 unit_switch
cunit4 out b4 {unit / (1k * ln(2))}
sunit4 b4 0 t4 0 unit_switch
cunit5 out b5 {unit / (1k * ln(2))}
sunit5 b5 0 t5 0 unit_switch
cunit6 out b6 {unit / (1k * ln(2))}
sunit6 b6 0 t6 0 unit_switch
cunit7 out b7 {unit / (1k * ln(2))}
sunit7 b7 0 t7 0 unit_switch
cunit8 out b8 {unit / (1k * ln(2))}
sunit8 b8 0 t8 0 unit_switch
cunit9 out b9 {unit / (1k * ln(2))}
sunit9 b9 0 t9 0 unit_switch
cunit10 out b10 {unit / (1k * ln(2))}
sunit10 b10 0 t10 0 unit_switch
cunit11 out b11 {unit / (1k * ln(2))}
sunit11 b11 0 t11 0 unit_switch
cunit12 out b12 {unit / (1k * ln(2))}
sunit12 b12 0 t12 0 unit_switch
cunit13 out b13 {unit / (1k * ln(2))}
sunit13 b13 0 t13 0 unit_switch
cunit14 out b14 {unit / (1k * ln(2))}
sunit14 b14 0 t14 0 unit_switch
cunit15 out b15 {unit / (1k * ln(2))}
sunit15 b15 0 t15 0 unit_switch
.ends

* Stand in for the line: bit j on stage j mod 8, and an unloaded buffer stage
.subckt rx_dly in out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ vdd vss
xstage0 in n1 t0 t8 t16 t24 t32 t40 t48 t56 t64 t72 t80 t88 t96 t104 t112 t120 timed_stage unit={unit0}
xstage1 n1 n2 t1 t9 t17 t25 t33 t41 t49 t57 t65 t73 t81 t89 t97 t105 t113 t121 timed_stage unit={unit1}
xstage2 n2 n3 t2 t10 t18 t26 t34 t42 t50 t58 t66 t74 t82 t90 t98 t106 t114 t122 timed_stage unit={unit2}
xstage3 n3 n4 t3 t11 t19 t27 t35 t43 t51 t59 t67 t75 t83 t91 t99 t107 t115 t123 timed_stage unit={unit3}
xstage4 n4 n5 t4 t12 t20 t28 t36 t44 t52 t60 t68 t76 t84 t92 t100 t108 t116 t124 timed_stage unit={unit4}
xstage5 n5 n6 t5 t13 t21 t29 t37 t45 t53 t61 t69 t77 t85 t93 t101 t109 t117 t125 timed_stage unit={unit5}
xstage6 n6 n7 t6 t14 t22 t30 t38 t46 t54 t62 t70 t78 t86 t94 t102 t110 t118 t126 timed_stage unit={unit6}
xstage7 n7 n8 t7 t15 t23 t31 t39 t47 t55 t63 t71 t79 t87 t95 t103 t111 t119 t127 timed_stage unit={unit7}
xbuffer n8 out vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss timed_stage
.ends

* Drive the clock and place the line
vsupply vdd_core 0 {vdd}
vground vss 0 0
vclock in 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
xline in out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ vdd_core vss rx_dly

* Step the code
.include bench/deskew_codes.inc

.control
set num_threads=1
tran 2p 238.82n
let node0 = v(in)
let node1 = v(xline.n1)
let node2 = v(xline.n2)
let node3 = v(xline.n3)
let node4 = v(xline.n4)
let node5 = v(xline.n5)
let node6 = v(xline.n6)
let node7 = v(xline.n7)
let node8 = v(xline.n8)
let node9 = v(out)
.include bench/deskew_measure.inc
.endc

.end
