OTTRA equaliser PRBS7 eye at every code

* Supplies and static controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vhigh code_high 0 {vdd}
Vlow code_low 0 0

* Hold the enable high
Ven en_source 0 {vdd}
Ren en_source en 1k

* Each code has its own cell supply, line, termination, reference and reference current.
* The line is a 50 ohm driver into shunt RC branches fitted to 6 dB at 1 GHz
* (3.6 dB at 500 MHz, 1.2 dB at 100 MHz), in place of the channel model.
* The reference current comes from a PMOS mirror, so it loses compliance when the cell opens it.

* Code 0
Vcell0 vdd_cell0 0 {vdd}
Vpattern0 pattern0 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver0 pattern0 pad0 50
Cline0 pad0 0 9.3p
Rskin0 pad0 skin0 284
Cskin0 skin0 0 36.4p
Rdielectric0 pad0 dielectric0 111
Cdielectric0 dielectric0 0 6.25p
Xterm0 vdd pad0 vss rppd w=10u l=1.65u m=1 b=0
Vref0 vref_source0 0 0.9
Rref0 vref_source0 vref0 2k
Xcrefh0 vdd vref0 cap_cmim w=25u l=25u m=1
Xcrefl0 vref0 vss cap_cmim w=25u l=25u m=1
Ibias0 gate0 0 50u
Xmirror0 gate0 gate0 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource0 iref_bench0 gate0 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref0 iref_bench0 iref0 0
X0 pad0 vref0 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low en iref0 outp0 outn0 vdd_cell0 vdd_cell0 vss rx_eq
Xslp0 outp0 vss cparasitic C=20f
Xwp0 outp0 vss cparasitic C=10f
Xsln0 outn0 vss cparasitic C=20f
Xwn0 outn0 vss cparasitic C=10f

* Code 1
Vcell1 vdd_cell1 0 {vdd}
Vpattern1 pattern1 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver1 pattern1 pad1 50
Cline1 pad1 0 9.3p
Rskin1 pad1 skin1 284
Cskin1 skin1 0 36.4p
Rdielectric1 pad1 dielectric1 111
Cdielectric1 dielectric1 0 6.25p
Xterm1 vdd pad1 vss rppd w=10u l=1.65u m=1 b=0
Vref1 vref_source1 0 0.9
Rref1 vref_source1 vref1 2k
Xcrefh1 vdd vref1 cap_cmim w=25u l=25u m=1
Xcrefl1 vref1 vss cap_cmim w=25u l=25u m=1
Ibias1 gate1 0 50u
Xmirror1 gate1 gate1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource1 iref_bench1 gate1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref1 iref_bench1 iref1 0
X1 pad1 vref1 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high en iref1 outp1 outn1 vdd_cell1 vdd_cell1 vss rx_eq
Xslp1 outp1 vss cparasitic C=20f
Xwp1 outp1 vss cparasitic C=10f
Xsln1 outn1 vss cparasitic C=20f
Xwn1 outn1 vss cparasitic C=10f

* Code 2
Vcell2 vdd_cell2 0 {vdd}
Vpattern2 pattern2 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver2 pattern2 pad2 50
Cline2 pad2 0 9.3p
Rskin2 pad2 skin2 284
Cskin2 skin2 0 36.4p
Rdielectric2 pad2 dielectric2 111
Cdielectric2 dielectric2 0 6.25p
Xterm2 vdd pad2 vss rppd w=10u l=1.65u m=1 b=0
Vref2 vref_source2 0 0.9
Rref2 vref_source2 vref2 2k
Xcrefh2 vdd vref2 cap_cmim w=25u l=25u m=1
Xcrefl2 vref2 vss cap_cmim w=25u l=25u m=1
Ibias2 gate2 0 50u
Xmirror2 gate2 gate2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource2 iref_bench2 gate2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref2 iref_bench2 iref2 0
X2 pad2 vref2 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high en iref2 outp2 outn2 vdd_cell2 vdd_cell2 vss rx_eq
Xslp2 outp2 vss cparasitic C=20f
Xwp2 outp2 vss cparasitic C=10f
Xsln2 outn2 vss cparasitic C=20f
Xwn2 outn2 vss cparasitic C=10f

* Code 3
Vcell3 vdd_cell3 0 {vdd}
Vpattern3 pattern3 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver3 pattern3 pad3 50
Cline3 pad3 0 9.3p
Rskin3 pad3 skin3 284
Cskin3 skin3 0 36.4p
Rdielectric3 pad3 dielectric3 111
Cdielectric3 dielectric3 0 6.25p
Xterm3 vdd pad3 vss rppd w=10u l=1.65u m=1 b=0
Vref3 vref_source3 0 0.9
Rref3 vref_source3 vref3 2k
Xcrefh3 vdd vref3 cap_cmim w=25u l=25u m=1
Xcrefl3 vref3 vss cap_cmim w=25u l=25u m=1
Ibias3 gate3 0 50u
Xmirror3 gate3 gate3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource3 iref_bench3 gate3 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref3 iref_bench3 iref3 0
X3 pad3 vref3 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high en iref3 outp3 outn3 vdd_cell3 vdd_cell3 vss rx_eq
Xslp3 outp3 vss cparasitic C=20f
Xwp3 outp3 vss cparasitic C=10f
Xsln3 outn3 vss cparasitic C=20f
Xwn3 outn3 vss cparasitic C=10f

* Code 4
Vcell4 vdd_cell4 0 {vdd}
Vpattern4 pattern4 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver4 pattern4 pad4 50
Cline4 pad4 0 9.3p
Rskin4 pad4 skin4 284
Cskin4 skin4 0 36.4p
Rdielectric4 pad4 dielectric4 111
Cdielectric4 dielectric4 0 6.25p
Xterm4 vdd pad4 vss rppd w=10u l=1.65u m=1 b=0
Vref4 vref_source4 0 0.9
Rref4 vref_source4 vref4 2k
Xcrefh4 vdd vref4 cap_cmim w=25u l=25u m=1
Xcrefl4 vref4 vss cap_cmim w=25u l=25u m=1
Ibias4 gate4 0 50u
Xmirror4 gate4 gate4 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource4 iref_bench4 gate4 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref4 iref_bench4 iref4 0
X4 pad4 vref4 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high en iref4 outp4 outn4 vdd_cell4 vdd_cell4 vss rx_eq
Xslp4 outp4 vss cparasitic C=20f
Xwp4 outp4 vss cparasitic C=10f
Xsln4 outn4 vss cparasitic C=20f
Xwn4 outn4 vss cparasitic C=10f

* Code 5
Vcell5 vdd_cell5 0 {vdd}
Vpattern5 pattern5 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver5 pattern5 pad5 50
Cline5 pad5 0 9.3p
Rskin5 pad5 skin5 284
Cskin5 skin5 0 36.4p
Rdielectric5 pad5 dielectric5 111
Cdielectric5 dielectric5 0 6.25p
Xterm5 vdd pad5 vss rppd w=10u l=1.65u m=1 b=0
Vref5 vref_source5 0 0.9
Rref5 vref_source5 vref5 2k
Xcrefh5 vdd vref5 cap_cmim w=25u l=25u m=1
Xcrefl5 vref5 vss cap_cmim w=25u l=25u m=1
Ibias5 gate5 0 50u
Xmirror5 gate5 gate5 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource5 iref_bench5 gate5 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref5 iref_bench5 iref5 0
X5 pad5 vref5 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high en iref5 outp5 outn5 vdd_cell5 vdd_cell5 vss rx_eq
Xslp5 outp5 vss cparasitic C=20f
Xwp5 outp5 vss cparasitic C=10f
Xsln5 outn5 vss cparasitic C=20f
Xwn5 outn5 vss cparasitic C=10f

* Code 6
Vcell6 vdd_cell6 0 {vdd}
Vpattern6 pattern6 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver6 pattern6 pad6 50
Cline6 pad6 0 9.3p
Rskin6 pad6 skin6 284
Cskin6 skin6 0 36.4p
Rdielectric6 pad6 dielectric6 111
Cdielectric6 dielectric6 0 6.25p
Xterm6 vdd pad6 vss rppd w=10u l=1.65u m=1 b=0
Vref6 vref_source6 0 0.9
Rref6 vref_source6 vref6 2k
Xcrefh6 vdd vref6 cap_cmim w=25u l=25u m=1
Xcrefl6 vref6 vss cap_cmim w=25u l=25u m=1
Ibias6 gate6 0 50u
Xmirror6 gate6 gate6 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource6 iref_bench6 gate6 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref6 iref_bench6 iref6 0
X6 pad6 vref6 code_low code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high en iref6 outp6 outn6 vdd_cell6 vdd_cell6 vss rx_eq
Xslp6 outp6 vss cparasitic C=20f
Xwp6 outp6 vss cparasitic C=10f
Xsln6 outn6 vss cparasitic C=20f
Xwn6 outn6 vss cparasitic C=10f

* Code 7
Vcell7 vdd_cell7 0 {vdd}
Vpattern7 pattern7 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver7 pattern7 pad7 50
Cline7 pad7 0 9.3p
Rskin7 pad7 skin7 284
Cskin7 skin7 0 36.4p
Rdielectric7 pad7 dielectric7 111
Cdielectric7 dielectric7 0 6.25p
Xterm7 vdd pad7 vss rppd w=10u l=1.65u m=1 b=0
Vref7 vref_source7 0 0.9
Rref7 vref_source7 vref7 2k
Xcrefh7 vdd vref7 cap_cmim w=25u l=25u m=1
Xcrefl7 vref7 vss cap_cmim w=25u l=25u m=1
Ibias7 gate7 0 50u
Xmirror7 gate7 gate7 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource7 iref_bench7 gate7 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref7 iref_bench7 iref7 0
X7 pad7 vref7 code_low code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high en iref7 outp7 outn7 vdd_cell7 vdd_cell7 vss rx_eq
Xslp7 outp7 vss cparasitic C=20f
Xwp7 outp7 vss cparasitic C=10f
Xsln7 outn7 vss cparasitic C=20f
Xwn7 outn7 vss cparasitic C=10f

* Code 8
Vcell8 vdd_cell8 0 {vdd}
Vpattern8 pattern8 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver8 pattern8 pad8 50
Cline8 pad8 0 9.3p
Rskin8 pad8 skin8 284
Cskin8 skin8 0 36.4p
Rdielectric8 pad8 dielectric8 111
Cdielectric8 dielectric8 0 6.25p
Xterm8 vdd pad8 vss rppd w=10u l=1.65u m=1 b=0
Vref8 vref_source8 0 0.9
Rref8 vref_source8 vref8 2k
Xcrefh8 vdd vref8 cap_cmim w=25u l=25u m=1
Xcrefl8 vref8 vss cap_cmim w=25u l=25u m=1
Ibias8 gate8 0 50u
Xmirror8 gate8 gate8 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource8 iref_bench8 gate8 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref8 iref_bench8 iref8 0
X8 pad8 vref8 code_low code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high en iref8 outp8 outn8 vdd_cell8 vdd_cell8 vss rx_eq
Xslp8 outp8 vss cparasitic C=20f
Xwp8 outp8 vss cparasitic C=10f
Xsln8 outn8 vss cparasitic C=20f
Xwn8 outn8 vss cparasitic C=10f

* Code 9
Vcell9 vdd_cell9 0 {vdd}
Vpattern9 pattern9 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver9 pattern9 pad9 50
Cline9 pad9 0 9.3p
Rskin9 pad9 skin9 284
Cskin9 skin9 0 36.4p
Rdielectric9 pad9 dielectric9 111
Cdielectric9 dielectric9 0 6.25p
Xterm9 vdd pad9 vss rppd w=10u l=1.65u m=1 b=0
Vref9 vref_source9 0 0.9
Rref9 vref_source9 vref9 2k
Xcrefh9 vdd vref9 cap_cmim w=25u l=25u m=1
Xcrefl9 vref9 vss cap_cmim w=25u l=25u m=1
Ibias9 gate9 0 50u
Xmirror9 gate9 gate9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource9 iref_bench9 gate9 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref9 iref_bench9 iref9 0
X9 pad9 vref9 code_low code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref9 outp9 outn9 vdd_cell9 vdd_cell9 vss rx_eq
Xslp9 outp9 vss cparasitic C=20f
Xwp9 outp9 vss cparasitic C=10f
Xsln9 outn9 vss cparasitic C=20f
Xwn9 outn9 vss cparasitic C=10f

* Code 10
Vcell10 vdd_cell10 0 {vdd}
Vpattern10 pattern10 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver10 pattern10 pad10 50
Cline10 pad10 0 9.3p
Rskin10 pad10 skin10 284
Cskin10 skin10 0 36.4p
Rdielectric10 pad10 dielectric10 111
Cdielectric10 dielectric10 0 6.25p
Xterm10 vdd pad10 vss rppd w=10u l=1.65u m=1 b=0
Vref10 vref_source10 0 0.9
Rref10 vref_source10 vref10 2k
Xcrefh10 vdd vref10 cap_cmim w=25u l=25u m=1
Xcrefl10 vref10 vss cap_cmim w=25u l=25u m=1
Ibias10 gate10 0 50u
Xmirror10 gate10 gate10 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource10 iref_bench10 gate10 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref10 iref_bench10 iref10 0
X10 pad10 vref10 code_low code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref10 outp10 outn10 vdd_cell10 vdd_cell10 vss rx_eq
Xslp10 outp10 vss cparasitic C=20f
Xwp10 outp10 vss cparasitic C=10f
Xsln10 outn10 vss cparasitic C=20f
Xwn10 outn10 vss cparasitic C=10f

* Code 11
Vcell11 vdd_cell11 0 {vdd}
Vpattern11 pattern11 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver11 pattern11 pad11 50
Cline11 pad11 0 9.3p
Rskin11 pad11 skin11 284
Cskin11 skin11 0 36.4p
Rdielectric11 pad11 dielectric11 111
Cdielectric11 dielectric11 0 6.25p
Xterm11 vdd pad11 vss rppd w=10u l=1.65u m=1 b=0
Vref11 vref_source11 0 0.9
Rref11 vref_source11 vref11 2k
Xcrefh11 vdd vref11 cap_cmim w=25u l=25u m=1
Xcrefl11 vref11 vss cap_cmim w=25u l=25u m=1
Ibias11 gate11 0 50u
Xmirror11 gate11 gate11 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource11 iref_bench11 gate11 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref11 iref_bench11 iref11 0
X11 pad11 vref11 code_low code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref11 outp11 outn11 vdd_cell11 vdd_cell11 vss rx_eq
Xslp11 outp11 vss cparasitic C=20f
Xwp11 outp11 vss cparasitic C=10f
Xsln11 outn11 vss cparasitic C=20f
Xwn11 outn11 vss cparasitic C=10f

* Code 12
Vcell12 vdd_cell12 0 {vdd}
Vpattern12 pattern12 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver12 pattern12 pad12 50
Cline12 pad12 0 9.3p
Rskin12 pad12 skin12 284
Cskin12 skin12 0 36.4p
Rdielectric12 pad12 dielectric12 111
Cdielectric12 dielectric12 0 6.25p
Xterm12 vdd pad12 vss rppd w=10u l=1.65u m=1 b=0
Vref12 vref_source12 0 0.9
Rref12 vref_source12 vref12 2k
Xcrefh12 vdd vref12 cap_cmim w=25u l=25u m=1
Xcrefl12 vref12 vss cap_cmim w=25u l=25u m=1
Ibias12 gate12 0 50u
Xmirror12 gate12 gate12 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource12 iref_bench12 gate12 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref12 iref_bench12 iref12 0
X12 pad12 vref12 code_low code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref12 outp12 outn12 vdd_cell12 vdd_cell12 vss rx_eq
Xslp12 outp12 vss cparasitic C=20f
Xwp12 outp12 vss cparasitic C=10f
Xsln12 outn12 vss cparasitic C=20f
Xwn12 outn12 vss cparasitic C=10f

* Code 13
Vcell13 vdd_cell13 0 {vdd}
Vpattern13 pattern13 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver13 pattern13 pad13 50
Cline13 pad13 0 9.3p
Rskin13 pad13 skin13 284
Cskin13 skin13 0 36.4p
Rdielectric13 pad13 dielectric13 111
Cdielectric13 dielectric13 0 6.25p
Xterm13 vdd pad13 vss rppd w=10u l=1.65u m=1 b=0
Vref13 vref_source13 0 0.9
Rref13 vref_source13 vref13 2k
Xcrefh13 vdd vref13 cap_cmim w=25u l=25u m=1
Xcrefl13 vref13 vss cap_cmim w=25u l=25u m=1
Ibias13 gate13 0 50u
Xmirror13 gate13 gate13 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource13 iref_bench13 gate13 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref13 iref_bench13 iref13 0
X13 pad13 vref13 code_low code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref13 outp13 outn13 vdd_cell13 vdd_cell13 vss rx_eq
Xslp13 outp13 vss cparasitic C=20f
Xwp13 outp13 vss cparasitic C=10f
Xsln13 outn13 vss cparasitic C=20f
Xwn13 outn13 vss cparasitic C=10f

* Code 14
Vcell14 vdd_cell14 0 {vdd}
Vpattern14 pattern14 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver14 pattern14 pad14 50
Cline14 pad14 0 9.3p
Rskin14 pad14 skin14 284
Cskin14 skin14 0 36.4p
Rdielectric14 pad14 dielectric14 111
Cdielectric14 dielectric14 0 6.25p
Xterm14 vdd pad14 vss rppd w=10u l=1.65u m=1 b=0
Vref14 vref_source14 0 0.9
Rref14 vref_source14 vref14 2k
Xcrefh14 vdd vref14 cap_cmim w=25u l=25u m=1
Xcrefl14 vref14 vss cap_cmim w=25u l=25u m=1
Ibias14 gate14 0 50u
Xmirror14 gate14 gate14 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource14 iref_bench14 gate14 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref14 iref_bench14 iref14 0
X14 pad14 vref14 code_low code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref14 outp14 outn14 vdd_cell14 vdd_cell14 vss rx_eq
Xslp14 outp14 vss cparasitic C=20f
Xwp14 outp14 vss cparasitic C=10f
Xsln14 outn14 vss cparasitic C=20f
Xwn14 outn14 vss cparasitic C=10f

* Code 15
Vcell15 vdd_cell15 0 {vdd}
Vpattern15 pattern15 0 PWL(0.000n {vdd} 0.500n {vdd} 0.550n 0 3.500n 0 3.550n {vdd} 4.000n {vdd} 4.050n 0 6.500n 0 6.550n {vdd} 7.500n {vdd} 7.550n 0 9.500n 0 9.550n {vdd} 10.000n {vdd} 10.050n 0 10.500n 0 10.550n {vdd} 11.000n {vdd} 11.050n 0 12.500n 0 12.550n {vdd} 14.500n {vdd} 14.550n 0 15.500n 0 15.550n {vdd} 16.000n {vdd} 16.050n 0 17.500n 0 17.550n {vdd} 18.000n {vdd} 18.050n 0 18.500n 0 18.550n {vdd} 19.500n {vdd} 19.550n 0 20.500n 0 20.550n {vdd} 22.000n {vdd} 22.050n 0 22.500n 0 22.550n {vdd} 23.000n {vdd} 23.050n 0 23.500n 0 23.550n {vdd} 24.000n {vdd} 24.050n 0 25.000n 0 25.050n {vdd} 27.500n {vdd} 27.550n 0 28.000n 0 28.050n {vdd} 28.500n {vdd} 28.550n 0 30.500n 0 30.550n {vdd} 32.000n {vdd} 32.050n 0 33.500n 0 33.550n {vdd} 34.000n {vdd} 34.050n 0 35.000n 0 35.050n {vdd} 35.500n {vdd} 35.550n 0 36.500n 0 36.550n {vdd} 37.500n {vdd} 37.550n 0 38.000n 0 38.050n {vdd} 39.000n {vdd} 39.050n 0 39.500n 0 39.550n {vdd} 40.000n {vdd} 40.050n 0 40.500n 0 40.550n {vdd} 41.500n {vdd} 41.550n 0 42.000n 0 42.050n {vdd} 44.000n {vdd} 44.050n 0 44.500n 0 44.550n {vdd} 45.500n {vdd} 45.550n 0 47.000n 0 47.050n {vdd} 48.000n {vdd} 48.050n 0 48.500n 0 48.550n {vdd} 49.000n {vdd} 49.050n 0 50.000n 0 50.050n {vdd} 50.500n {vdd} 50.550n 0 51.000n 0 51.050n {vdd} 52.500n {vdd} 52.550n 0 53.000n 0 53.050n {vdd} 54.500n {vdd} 54.550n 0 55.500n 0 55.550n {vdd} 56.500n {vdd} 56.550n 0 57.500n 0 57.550n {vdd} 58.000n {vdd} 58.050n 0 58.500n 0 58.550n {vdd} 59.000n {vdd} 59.050n 0 59.500n 0 59.550n {vdd} 60.000n {vdd} 60.050n 0 60.500n 0 60.550n {vdd})
Rdriver15 pattern15 pad15 50
Cline15 pad15 0 9.3p
Rskin15 pad15 skin15 284
Cskin15 skin15 0 36.4p
Rdielectric15 pad15 dielectric15 111
Cdielectric15 dielectric15 0 6.25p
Xterm15 vdd pad15 vss rppd w=10u l=1.65u m=1 b=0
Vref15 vref_source15 0 0.9
Rref15 vref_source15 vref15 2k
Xcrefh15 vdd vref15 cap_cmim w=25u l=25u m=1
Xcrefl15 vref15 vss cap_cmim w=25u l=25u m=1
Ibias15 gate15 0 50u
Xmirror15 gate15 gate15 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Xsource15 iref_bench15 gate15 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1
Viref15 iref_bench15 iref15 0
X15 pad15 vref15 code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high code_high en iref15 outp15 outn15 vdd_cell15 vdd_cell15 vss rx_eq
Xslp15 outp15 vss cparasitic C=20f
Xwp15 outp15 vss cparasitic C=10f
Xsln15 outn15 vss cparasitic C=20f
Xwn15 outn15 vss cparasitic C=10f

.control
set num_threads=1
tran 25p 65n

* Check the line levels
meas tran pad_high max v(pad0) from=5n to=60n
meas tran pad_low min v(pad0) from=5n to=60n
echo pad_high_v = $&pad_high
echo pad_low_v = $&pad_low

* Measure the common mode and the supply current while running
let cm_low = 10
let cm_high = 0
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let common$n = (v(outp$n) + v(outn$n)) / 2
  meas tran cm$n avg common$n from=5n to=64n
  meas tran run$n avg i(Vcell$n) from=5n to=64n
  let cm = cm$n
  let run = -run$n * 1e6
  echo outcm_code{$n}_v = $&cm
  echo supply_code{$n}_ua = $&run
  if cm < cm_low
    let cm_low = cm
  end
  if cm > cm_high
    let cm_high = cm
  end
end
echo outcm_min_v = $&cm_low
echo outcm_max_v = $&cm_high

* Resample on the 25 ps grid, 20 points a bit
linearize

* Mark the first point of each bit from 16 to 123, and read the bit sent at its middle
let first = 320
let last = 2479
let point = vector(last - first + 1)
let bit_start = (point - 20 * floor(point / 20)) eq 0

* Search 1.5 UI of sampling phase for the widest vertical opening
let best_code = -1
let best_eye = -10
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let diff = v(outp$n) - v(outn$n)
  let sent = v(pattern$n)
  let mid_low = first + 10
  let mid_high = last + 10
  let one = sent[$&mid_low, $&mid_high] gt 0.5
  let one_mask = bit_start * one
  let zero_mask = bit_start * (1 - one)
  let best = -10
  let best_phase = 0
  let best_open = 0
  let phase = 0
  while phase < 30
    let low = first + phase
    let high = last + phase
    let window = diff[$&low, $&high]
    let one_low = vecmin(window + 10 * (1 - one_mask))
    let one_high = vecmax(window - 10 * (1 - one_mask))
    let zero_high = vecmax(window - 10 * (1 - zero_mask))
    let zero_low = vecmin(window + 10 * (1 - zero_mask))
    let height = one_low - zero_high
    if height > best
      let best = height
      let best_phase = phase
      let best_open = height / (one_high - zero_low)
    end
    let phase = phase + 1
  end
  if best > best_eye
    let best_eye = best
    let best_code = $n
  end
  let phase_ps = best_phase * 25
  let best = best * 1000
  echo eye_height_code{$n}_mv = $&best
  echo eye_phase_code{$n}_ps = $&phase_ps
  echo eye_open_code{$n} = $&best_open
end
let best_eye = best_eye * 1000
echo eye_best_code = $&best_code
echo eye_best_mv = $&best_eye
.endc

.end
