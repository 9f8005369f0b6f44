Droop stand-in, worst pattern first

* Both rails ring at 400 MHz with a set amplitude in each pattern's window; the
* amplitudes change between the windows.
.param a1=25e-3 a2=20e-3 a3=15e-3 a4=10e-3 avss=0
bvdd vdd_die 0 v = 1.2 + ((time < 31e-9) ? a1 : (time < 61e-9) ? a2 : (time < 92.5e-9) ? a3 : a4) * sin(2 * pi * 400e6 * time)
bvss vss_die 0 v = ((time > 92.5e-9) ? -avss : 0) * sin(2 * pi * 400e6 * time)
rvdd vdd_die 0 1k
rvss vss_die 0 1k

.tran 5p 156.0n 0 10p

.control
set num_threads=1
run
.include bench/droop_measure.inc
quit
.endc

.end
