porphase compression bench: gain against input level in one transient

.include ../cells/porphase.spice
.include ../cells/sequencer_cosim.spice
.include fixture.spice
.param t_en=2n

* RF SOURCE
* -40 dBm until 445 ns for the small-signal gain, whose fit starts after ready (about 306 ns), then -28 to -10 dBm
* in 3 dB steps of 165 ns. The gain is 1 dB down by -13 dBm at every corner, so the sweep ends one step past it.
* The sine runs on through every amplitude step without a phase jump.
.param f_rf={f_lo/2+f_if}
.param e40={sqrt(8*r_source*1e-3*pwr(10,-4))} e28={sqrt(8*r_source*1e-3*pwr(10,-2.8))} e25={sqrt(8*r_source*1e-3*pwr(10,-2.5))}
.param e22={sqrt(8*r_source*1e-3*pwr(10,-2.2))} e19={sqrt(8*r_source*1e-3*pwr(10,-1.9))} e16={sqrt(8*r_source*1e-3*pwr(10,-1.6))}
.param e13={sqrt(8*r_source*1e-3*pwr(10,-1.3))} e10={sqrt(8*r_source*1e-3*pwr(10,-1))}
vamplitude amplitude 0 pwl(0 {e40} 445n {e40} 445.1n {e28} 610n {e28} 610.1n {e25} 775n {e25} 775.1n {e22}
+ 940n {e22} 940.1n {e19} 1105n {e19} 1105.1n {e16} 1270n {e16} 1270.1n {e13} 1435n {e13} 1435.1n {e10})
brf rf_emf 0 v={v(amplitude)*sin(2*3.14159265358979*f_rf*time)}
rsource rf_emf rf_in {r_source}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n) v(rf_in) v(en) v(ready) v(trim_code)
tran 5p 1600n 0 20p
wrdata compression.txt v(if_p) v(if_n) v(rf_in) v(en) v(ready) v(trim_code)
.endc

.end
