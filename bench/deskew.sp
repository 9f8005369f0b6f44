Deskew line code sweep

.include spice/rx_dly.spice
.csparam vdd={vdd}
.param warmup=5n period=1.7n growth=3p short_hold=1.2n
.csparam warmup={warmup}
.csparam period={period}
.csparam growth={growth}
.csparam short_hold={short_hold}

* Feed the supplies
* The supply net is not named vdd, which ngspice would wrap in braces on the
* line's instance of more than 100 ports.
vsupply vdd_core 0 {vdd}
vground vss 0 0

* Drive a 1 GHz clock through the receiver's last inverter
vclock clock_source 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
xrsource clock_source clock_gate vss rppd w=0.5u l=0.5u b=0 m=1
xdrivep in clock_gate vdd_core vdd_core sg13_lv_pmos w=4u l=0.13u ng=2 m=1
xdriven in clock_gate vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* Place the line
xline in out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ t64 t65 t66 t67 t68 t69 t70 t71 t72 t73 t74 t75 t76 t77 t78 t79 t80 t81 t82 t83 t84 t85 t86 t87 t88 t89 t90 t91 t92 t93 t94 t95
+ t96 t97 t98 t99 t100 t101 t102 t103 t104 t105 t106 t107 t108 t109 t110 t111 t112 t113 t114 t115 t116 t117 t118 t119 t120 t121 t122 t123 t124 t125 t126 t127
+ vdd_core vss rx_dly

* Load it with the clock buffer's input and wire
xwire out vss cparasitic c=10f
xloadp ck out vdd_core vdd_core sg13_lv_pmos w=8u l=0.13u ng=4 m=1
xloadn ck out vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=1
xckwire ck vss cparasitic c=20f

* Step the code
.include bench/deskew_codes.inc

.control
set num_threads=1
save in out xline.n1 xline.n2 xline.n3 xline.n4 xline.n5 xline.n6 xline.n7 xline.n8
echo deskew: stepping the code from 0 to 128 under a running clock
tran 20p 238.82n
echo deskew: transient done, timing 129 codes

* Name the line's stage nodes in order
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
