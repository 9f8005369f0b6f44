Slicer offset search on a comparator with a known offset

.param vdd=1.2 vcm=0.85 offset=200m
.param first=25m second=-25m third=25m fourth=-25m
.csparam supply={vdd}

* Clock and input as in the slicer bench
Vck ck 0 pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
Vckb ckb 0 pulse({vdd} 0 0.2n 50p 50p 450p 1n)
Vdiff vd 0 pwl(0 {first} 0.9n {first} 0.91n {second} 1.9n {second} 1.91n {third} 2.9n {third}
+ 2.91n {fourth} 3.9n {fourth})
Bp inp_src 0 v={vcm}+0.5*v(vd)
Bn inn_src 0 v={vcm}-0.5*v(vd)
Rp inp_src inp 1.5k
Rn inn_src inn 1.5k
Cp inp 0 10f
Cn inn 0 10f

* Stand in for the slicer with an ideal comparator
.subckt rx_slicer inp inn ck ckb q vdd vss
Blq lq vss v={vdd} * (v(inp, inn) > {offset} ? 1 : 0)
Rq lq q 1k
.ends
Xdut inp inn ck ckb q vdd 0 rx_slicer
Vdd vdd 0 {vdd}

.control
set num_threads=1
.include bench/slicer_offset.inc
.endc

.end
