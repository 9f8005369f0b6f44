rx_div2 reset, clock stop and restart

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clock with a stop low from 7 to 10.5 ns and a stop high from 13.5 to 17 ns
Vck ck_src vss pwl(0 0 0.5n 0 0.53n {vdd} 1.0n {vdd} 1.03n 0 1.5n 0 1.53n {vdd} 2.0n {vdd} 2.03n 0 2.5n 0 2.53n {vdd} 3.0n {vdd} 3.03n 0 3.5n 0 3.53n {vdd} 4.0n {vdd} 4.03n 0 4.5n 0 4.53n {vdd} 5.0n {vdd} 5.03n 0 5.5n 0 5.53n {vdd} 6.0n {vdd} 6.03n 0 6.5n 0 6.53n {vdd} 7.0n {vdd} 7.03n 0 10.5n 0 10.53n {vdd} 11.0n {vdd} 11.03n 0 11.5n 0 11.53n {vdd} 12.0n {vdd} 12.03n 0 12.5n 0 12.53n {vdd} 13.0n {vdd} 13.03n 0 13.5n 0 13.53n {vdd} 17.0n {vdd} 17.03n 0 17.5n 0 17.53n {vdd} 18.0n {vdd} 18.03n 0 18.5n 0 18.53n {vdd} 19.0n {vdd} 19.03n 0 19.5n 0 19.53n {vdd} 20.0n {vdd} 20.03n 0 20.5n 0 20.53n {vdd} 21.0n {vdd} 21.03n 0 21.5n 0 21.53n {vdd} 22.0n {vdd} 22.03n 0)
Xcp1 ck_pre ck_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xcn1 ck_pre ck_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xcp2 ckd ck_pre vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
Xcn2 ckd ck_pre vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* resets while running (to 2.2 ns and 20 to 21 ns) and while stopped high
Vrst rst_src vss pwl(0 0 2.2n 0 2.23n {vdd} 15n {vdd} 15.03n 0 16n 0 16.03n {vdd} 20n {vdd} 20.03n 0 21n 0 21.03n {vdd})
Xrp1 rst_pre rst_src vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xrn1 rst_pre rst_src vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
Xrp2 rstb rst_pre vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xrn2 rstb rst_pre vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* dividers in series with the lane's loads
Xdiv1 ckd rstb ck500 ck500b vdd vss rx_div2
Xdiv2 ck500b rstb ck250 ck250b vdd vss rx_div2
Xw500 ck500 vss cparasitic C=30f
Xw250 ck250 vss cparasitic C=50f

.control
set num_threads=1
save vdd ckd rstb ck500

* Every sample sits at a rail, so steps of up to 20 ps leave it there
tran 5p 22.5n 0 20p

* compare ck500 with the expected state at each sample time
compose times values 2.1n 6.98n 10.4n 14.4n 14.9n 15.9n 17.4n 19.95n 20.9n 21.95n
compose expect values 0 1 1 1 1 0 0 1 0 1
let vfull = v(vdd)[0]
let wrong = 0
let p = 0
while p < length(times)
  let at = times[p]
  meas tran level find v(ck500) at=$&at
  let frac = level / vfull
  if expect[p] > 0.5
    if frac < 0.8
      let wrong = wrong + 1
    end
  else
    if frac > 0.2
      let wrong = wrong + 1
    end
  end
  let p = p + 1
end
let demux_div_errors = wrong
let demux_div_samples = length(times)
print demux_div_errors demux_div_samples
.endc
.end
