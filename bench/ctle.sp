OTTRA equaliser AC response at every code

* Supplies and static controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh code_high 0 {vdd}
Vlow code_low 0 0
Ven en 0 {vdd}

* Each code has its own input, reference and reference current, so no cell loads another.
* The input is the terminated line's 25 ohm, and the reference sits behind 2 kohm and caps split between the rails.

* Code 0
Vin0 source0 0 dc 0.9 ac 1
Rin0 source0 in0 25
Iref0 vdd iref0 50u
Vref0 vref_source0 0 0.9
Rref0 vref_source0 vref0 2k
Xcrefh0 vdd vref0 cap_cmim w=25u l=25u m=1
Xcrefl0 vref0 vss cap_cmim w=25u l=25u m=1
X0 in0 vref0 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low en iref0 outp0 outn0 vdd vdd vss rx_eq
Xslp0 outp0 vss cparasitic C=20f
Xwp0 outp0 vss cparasitic C=10f
Xsln0 outn0 vss cparasitic C=20f
Xwn0 outn0 vss cparasitic C=10f

* Code 1
Vin1 source1 0 dc 0.9 ac 1
Rin1 source1 in1 25
Iref1 vdd iref1 50u
Vref1 vref_source1 0 0.9
Rref1 vref_source1 vref1 2k
Xcrefh1 vdd vref1 cap_cmim w=25u l=25u m=1
Xcrefl1 vref1 vss cap_cmim w=25u l=25u m=1
X1 in1 vref1 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high en iref1 outp1 outn1 vdd vdd vss rx_eq
Xslp1 outp1 vss cparasitic C=20f
Xwp1 outp1 vss cparasitic C=10f
Xsln1 outn1 vss cparasitic C=20f
Xwn1 outn1 vss cparasitic C=10f

* Code 2
Vin2 source2 0 dc 0.9 ac 1
Rin2 source2 in2 25
Iref2 vdd iref2 50u
Vref2 vref_source2 0 0.9
Rref2 vref_source2 vref2 2k
Xcrefh2 vdd vref2 cap_cmim w=25u l=25u m=1
Xcrefl2 vref2 vss cap_cmim w=25u l=25u m=1
X2 in2 vref2 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high en iref2 outp2 outn2 vdd vdd vss rx_eq
Xslp2 outp2 vss cparasitic C=20f
Xwp2 outp2 vss cparasitic C=10f
Xsln2 outn2 vss cparasitic C=20f
Xwn2 outn2 vss cparasitic C=10f

* Code 3
Vin3 source3 0 dc 0.9 ac 1
Rin3 source3 in3 25
Iref3 vdd iref3 50u
Vref3 vref_source3 0 0.9
Rref3 vref_source3 vref3 2k
Xcrefh3 vdd vref3 cap_cmim w=25u l=25u m=1
Xcrefl3 vref3 vss cap_cmim w=25u l=25u m=1
X3 in3 vref3 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high en iref3 outp3 outn3 vdd vdd vss rx_eq
Xslp3 outp3 vss cparasitic C=20f
Xwp3 outp3 vss cparasitic C=10f
Xsln3 outn3 vss cparasitic C=20f
Xwn3 outn3 vss cparasitic C=10f

* Code 4
Vin4 source4 0 dc 0.9 ac 1
Rin4 source4 in4 25
Iref4 vdd iref4 50u
Vref4 vref_source4 0 0.9
Rref4 vref_source4 vref4 2k
Xcrefh4 vdd vref4 cap_cmim w=25u l=25u m=1
Xcrefl4 vref4 vss cap_cmim w=25u l=25u m=1
X4 in4 vref4 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high en iref4 outp4 outn4 vdd vdd vss rx_eq
Xslp4 outp4 vss cparasitic C=20f
Xwp4 outp4 vss cparasitic C=10f
Xsln4 outn4 vss cparasitic C=20f
Xwn4 outn4 vss cparasitic C=10f

* Code 5
Vin5 source5 0 dc 0.9 ac 1
Rin5 source5 in5 25
Iref5 vdd iref5 50u
Vref5 vref_source5 0 0.9
Rref5 vref_source5 vref5 2k
Xcrefh5 vdd vref5 cap_cmim w=25u l=25u m=1
Xcrefl5 vref5 vss cap_cmim w=25u l=25u m=1
X5 in5 vref5 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high en iref5 outp5 outn5 vdd vdd vss rx_eq
Xslp5 outp5 vss cparasitic C=20f
Xwp5 outp5 vss cparasitic C=10f
Xsln5 outn5 vss cparasitic C=20f
Xwn5 outn5 vss cparasitic C=10f

* Code 6
Vin6 source6 0 dc 0.9 ac 1
Rin6 source6 in6 25
Iref6 vdd iref6 50u
Vref6 vref_source6 0 0.9
Rref6 vref_source6 vref6 2k
Xcrefh6 vdd vref6 cap_cmim w=25u l=25u m=1
Xcrefl6 vref6 vss cap_cmim w=25u l=25u m=1
X6 in6 vref6 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high en iref6 outp6 outn6 vdd vdd vss rx_eq
Xslp6 outp6 vss cparasitic C=20f
Xwp6 outp6 vss cparasitic C=10f
Xsln6 outn6 vss cparasitic C=20f
Xwn6 outn6 vss cparasitic C=10f

* Code 7
Vin7 source7 0 dc 0.9 ac 1
Rin7 source7 in7 25
Iref7 vdd iref7 50u
Vref7 vref_source7 0 0.9
Rref7 vref_source7 vref7 2k
Xcrefh7 vdd vref7 cap_cmim w=25u l=25u m=1
Xcrefl7 vref7 vss cap_cmim w=25u l=25u m=1
X7 in7 vref7 code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high en iref7 outp7 outn7 vdd vdd vss rx_eq
Xslp7 outp7 vss cparasitic C=20f
Xwp7 outp7 vss cparasitic C=10f
Xsln7 outn7 vss cparasitic C=20f
Xwn7 outn7 vss cparasitic C=10f

* Code 8
Vin8 source8 0 dc 0.9 ac 1
Rin8 source8 in8 25
Iref8 vdd iref8 50u
Vref8 vref_source8 0 0.9
Rref8 vref_source8 vref8 2k
Xcrefh8 vdd vref8 cap_cmim w=25u l=25u m=1
Xcrefl8 vref8 vss cap_cmim w=25u l=25u m=1
X8 in8 vref8 code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high en iref8 outp8 outn8 vdd vdd vss rx_eq
Xslp8 outp8 vss cparasitic C=20f
Xwp8 outp8 vss cparasitic C=10f
Xsln8 outn8 vss cparasitic C=20f
Xwn8 outn8 vss cparasitic C=10f

* Code 9
Vin9 source9 0 dc 0.9 ac 1
Rin9 source9 in9 25
Iref9 vdd iref9 50u
Vref9 vref_source9 0 0.9
Rref9 vref_source9 vref9 2k
Xcrefh9 vdd vref9 cap_cmim w=25u l=25u m=1
Xcrefl9 vref9 vss cap_cmim w=25u l=25u m=1
X9 in9 vref9 code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref9 outp9 outn9 vdd vdd vss rx_eq
Xslp9 outp9 vss cparasitic C=20f
Xwp9 outp9 vss cparasitic C=10f
Xsln9 outn9 vss cparasitic C=20f
Xwn9 outn9 vss cparasitic C=10f

* Code 10
Vin10 source10 0 dc 0.9 ac 1
Rin10 source10 in10 25
Iref10 vdd iref10 50u
Vref10 vref_source10 0 0.9
Rref10 vref_source10 vref10 2k
Xcrefh10 vdd vref10 cap_cmim w=25u l=25u m=1
Xcrefl10 vref10 vss cap_cmim w=25u l=25u m=1
X10 in10 vref10 code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref10 outp10 outn10 vdd vdd vss rx_eq
Xslp10 outp10 vss cparasitic C=20f
Xwp10 outp10 vss cparasitic C=10f
Xsln10 outn10 vss cparasitic C=20f
Xwn10 outn10 vss cparasitic C=10f

* Code 11
Vin11 source11 0 dc 0.9 ac 1
Rin11 source11 in11 25
Iref11 vdd iref11 50u
Vref11 vref_source11 0 0.9
Rref11 vref_source11 vref11 2k
Xcrefh11 vdd vref11 cap_cmim w=25u l=25u m=1
Xcrefl11 vref11 vss cap_cmim w=25u l=25u m=1
X11 in11 vref11 code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref11 outp11 outn11 vdd vdd vss rx_eq
Xslp11 outp11 vss cparasitic C=20f
Xwp11 outp11 vss cparasitic C=10f
Xsln11 outn11 vss cparasitic C=20f
Xwn11 outn11 vss cparasitic C=10f

* Code 12
Vin12 source12 0 dc 0.9 ac 1
Rin12 source12 in12 25
Iref12 vdd iref12 50u
Vref12 vref_source12 0 0.9
Rref12 vref_source12 vref12 2k
Xcrefh12 vdd vref12 cap_cmim w=25u l=25u m=1
Xcrefl12 vref12 vss cap_cmim w=25u l=25u m=1
X12 in12 vref12 code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref12 outp12 outn12 vdd vdd vss rx_eq
Xslp12 outp12 vss cparasitic C=20f
Xwp12 outp12 vss cparasitic C=10f
Xsln12 outn12 vss cparasitic C=20f
Xwn12 outn12 vss cparasitic C=10f

* Code 13
Vin13 source13 0 dc 0.9 ac 1
Rin13 source13 in13 25
Iref13 vdd iref13 50u
Vref13 vref_source13 0 0.9
Rref13 vref_source13 vref13 2k
Xcrefh13 vdd vref13 cap_cmim w=25u l=25u m=1
Xcrefl13 vref13 vss cap_cmim w=25u l=25u m=1
X13 in13 vref13 code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref13 outp13 outn13 vdd vdd vss rx_eq
Xslp13 outp13 vss cparasitic C=20f
Xwp13 outp13 vss cparasitic C=10f
Xsln13 outn13 vss cparasitic C=20f
Xwn13 outn13 vss cparasitic C=10f

* Code 14
Vin14 source14 0 dc 0.9 ac 1
Rin14 source14 in14 25
Iref14 vdd iref14 50u
Vref14 vref_source14 0 0.9
Rref14 vref_source14 vref14 2k
Xcrefh14 vdd vref14 cap_cmim w=25u l=25u m=1
Xcrefl14 vref14 vss cap_cmim w=25u l=25u m=1
X14 in14 vref14 code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref14 outp14 outn14 vdd vdd vss rx_eq
Xslp14 outp14 vss cparasitic C=20f
Xwp14 outp14 vss cparasitic C=10f
Xsln14 outn14 vss cparasitic C=20f
Xwn14 outn14 vss cparasitic C=10f

* Code 15
Vin15 source15 0 dc 0.9 ac 1
Rin15 source15 in15 25
Iref15 vdd iref15 50u
Vref15 vref_source15 0 0.9
Rref15 vref_source15 vref15 2k
Xcrefh15 vdd vref15 cap_cmim w=25u l=25u m=1
Xcrefl15 vref15 vss cap_cmim w=25u l=25u m=1
X15 in15 vref15 code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref15 outp15 outn15 vdd vdd vss rx_eq
Xslp15 outp15 vss cparasitic C=20f
Xwp15 outp15 vss cparasitic C=10f
Xsln15 outn15 vss cparasitic C=20f
Xwn15 outn15 vss cparasitic C=10f

.control
set num_threads=1

* Find the output common mode and offset over all codes
op
let cm_low = 10
let cm_high = 0
let offset_high = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let cm = (v(outp$n) + v(outn$n)) / 2
  let offset = (v(outp$n) - v(outn$n)) * 1000
  echo offset_code{$n}_mv = $&offset
  if abs(offset) > offset_high
    let offset_high = abs(offset)
  end
  if cm < cm_low
    let cm_low = cm
  end
  if cm > cm_high
    let cm_high = cm
  end
end
let outcm = (v(outp0) + v(outn0)) / 2
echo outcm_v = $&outcm
echo outcm_min_v = $&cm_low
echo outcm_max_v = $&cm_high
echo offset_worst_mv = $&offset_high

* Take peaking as the differential gain at 1 GHz over that at 1 kHz
ac dec 20 1e3 10e9
let step_low = 100
let last = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let gain$n = vdb(outp$n, outn$n)
  meas ac low$n find gain$n at=1e3
  meas ac high$n find gain$n at=1e9
  let dc = low$n
  let hf = high$n
  let peak = hf - dc
  echo peaking_code{$n}_db = $&peak
  echo dc_gain_code{$n}_db = $&dc
  echo gain_1ghz_code{$n}_db = $&hf
  if $n > 0
    let rise = peak - last
    if rise < step_low
      let step_low = rise
    end
  end
  let last = peak
end
echo peaking_min_step_db = $&step_low
.endc

.end
