Four slicers on one input pair, retiming and kick

.param vcm=0.85

* Feed the supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* Buffer CKE, CKD, CKEB and CKDB, 250 ps apart, through 200 ohm and two inverters
.subckt clock_buffer src out vdd vss
Xr src in vss rppd w=2u l=1.6u b=0 m=1
X1p mid in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X1n mid in vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X2p out mid vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2 m=1
X2n out mid vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1
.ends
Vcke cke_src vss pulse(0 {vdd} 0.2n 50p 50p 450p 1n)
Vckd ckd_src vss pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
Vckeb ckeb_src vss pulse(0 {vdd} 0.7n 50p 50p 450p 1n)
Vckdb ckdb_src vss pulse(0 {vdd} 0.95n 50p 50p 450p 1n)
Xbe cke_src cke vdd vss clock_buffer
Xbd ckd_src ckd vdd vss clock_buffer
Xbeb ckeb_src ckeb vdd vss clock_buffer
Xbdb ckdb_src ckdb vdd vss clock_buffer

* Flip the input sign each cycle, 100 ps after the CKDB edge, so that every phase alternates
Vsign sign vss pulse(1 -1 1.1n 20p 20p 980p 2n)

* Step the amplitude through 1, 2, 5, 10, 20, 50, 100, 200 and 300 mV, four cycles each from cycle 2
Vamp amp vss pwl(0 1m 6.1n 1m 6.12n 2m 10.1n 2m 10.12n 5m 14.1n 5m 14.12n 10m 18.1n 10m 18.12n 20m
+ 22.1n 20m 22.12n 50m 26.1n 50m 26.12n 100m 30.1n 100m 30.12n 200m 34.1n 200m 34.12n 300m 38.1n 300m 38.12n 0)

* Hold +10 mV in cycles 38 and 39 and -10 mV in cycles 40 and 41 for the kick
Vquiet quiet vss pwl(0 0 38.1n 0 38.12n 10m 40.1n 10m 40.12n -10m)
Bp inp_src vss v={vcm}+0.5*(v(amp)*v(sign)+v(quiet))
Bn inn_src vss v={vcm}-0.5*(v(amp)*v(sign)+v(quiet))

* Model the combiner as 1.5 kohm of rppd and 10 fF a side
Xrp inp_src inp vss rppd w=1u l=5.8u b=0 m=1
Xrn inn_src inn vss rppd w=1u l=5.8u b=0 m=1
Xcp inp vss cparasitic C=10f
Xcn inn vss cparasitic C=10f

* Place the four slicers on one input pair
Xedge inp inn cke ckeb qe vdd vss rx_slicer
Xdata inp inn ckd ckdb qd vdd vss rx_slicer
Xedgeb inp inn ckeb cke qeb vdd vss rx_slicer
Xdatab inp inn ckdb ckd qdb vdd vss rx_slicer

* Load each q with a demultiplexer flop input
.subckt flop_load in vdd vss
Xp out in vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Xn out in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
.ends
Xle qe vdd vss flop_load
Xld qd vdd vss flop_load
Xleb qeb vdd vss flop_load
Xldb qdb vdd vss flop_load

.control
set num_threads=1

* Run the whole pattern with steps of up to 5 ps
* Against 2 ps steps no bit changed and the kick moved by at most 3 uV at
* the three corners. Steps of 10 ps moved it by 18 uV at slow.
tran 2p 42.2n 0 5p

* Stop without figures unless the transient reached its end
let finished = time[length(time) - 1] gt 42.1e-9
if finished eq 0
  echo the transient stopped early, no figures
  quit 1
end

* Resample the outputs on a uniform grid
linearize v(qe) v(qd) v(qeb) v(qdb) v(xedge.lq) v(xdata.lq) v(xedgeb.lq) v(xdatab.lq) v(inp) v(inn) v(vdd)
let grid = time[1] - time[0]
let half = v(vdd)[0]/2

* Check every bit of cycles 2 to 37 just after its retiming latch opens and just before it opens again
* A bit whose SR latch held the wrong value at the end of its cycle is a wrong
* decision. A bit that the latch held right but q did not carry in its own
* cycle is late, which is a timing fault of the retimer at any amplitude.
compose amplitude_mv values 1 2 5 10 20 50 100 200 300
let errors = 0
let small_errors = 0
let wrong_bits = 0
let late_bits = 0
let bits = 0
let worst_mv = 0
let phase_index = 0
foreach phase qe qd qeb qdb
  let phase_index = phase_index + 1
  if phase_index = 1
    set latch = xedge.lq
  end
  if phase_index = 2
    set latch = xdata.lq
  end
  if phase_index = 3
    set latch = xedgeb.lq
  end
  if phase_index = 4
    set latch = xdatab.lq
  end
  echo checking $phase
  let cycle = 2
  while cycle < 38
    let expect = 1 - (cycle - 2*floor(cycle/2))
    let amplitude = amplitude_mv[floor((cycle - 2)/4)]
    let held = v($latch)[floor(((cycle + 0.25*phase_index + 0.9)*1e-9 - time[0])/grid + 0.5)]
    let early = v($phase)[floor(((cycle + 0.25*phase_index + 0.75)*1e-9 - time[0])/grid + 0.5)]
    let late = v($phase)[floor(((cycle + 0.25*phase_index + 1.45)*1e-9 - time[0])/grid + 0.5)]
    let bits = bits + 1
    let wrong = ((early gt half) ne expect) + ((late gt half) ne expect)
    if wrong gt 0
      if amplitude lt 5
        let small_errors = small_errors + 1
      else
        let errors = errors + 1
      end
      if ((held gt half) ne expect)
        let wrong_bits = wrong_bits + 1
        echo wrong decision on $phase in cycle $&cycle at $&amplitude mV
      else
        let late_bits = late_bits + 1
        echo late bit on $phase in cycle $&cycle at $&amplitude mV
      end
      if amplitude gt worst_mv
        let worst_mv = amplitude
      end
    end
    let cycle = cycle + 1
  end
end

* Take the kick as the peak deviation of inp-inn from the held input
* Read each polarity over the cycle after the one in which it settles. The cycle
* read at +10 mV, 1 ns after the 300 mV steps end, holds the peak at every
* corner, and later cycles repeat lower (about 0.5 mV at slow).
let input_diff = v(inp) - v(inn)
let high = input_diff[floor((39.1e-9 - time[0])/grid),floor((40.1e-9 - time[0])/grid)]
let low = input_diff[floor((41.1e-9 - time[0])/grid),floor((42.1e-9 - time[0])/grid)]
let kick = vector(4)
let kick[0] = vecmax(high) - 10e-3
let kick[1] = 10e-3 - vecmin(high)
let kick[2] = vecmax(low) + 10e-3
let kick[3] = -10e-3 - vecmin(low)
let kick_mv = 1e3*vecmax(kick)

echo retimer_errors = $&errors
echo retimer_small_errors = $&small_errors
echo retimer_bits = $&bits
echo retimer_wrong_bits = $&wrong_bits
echo retimer_late_bits = $&late_bits
echo retimer_worst_mv = $&worst_mv
echo kick_mv = $&kick_mv
.endc

.end
