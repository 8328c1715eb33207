porphase compression bench: gain against input level in one transient

.include ../cells/porphase.spice
.include ../cells/sequencer_cosim.spice
.include fixture.spice
.param t_en=2n

* RF SOURCE
* -40 dBm until 375 ns for the small-signal gain, then -29 to -17 dBm in 2 dB steps of 175 ns. The amplitude
* steps at whole RF periods' worth of time; the sine itself runs on without a phase jump.
.param f_rf={f_lo/2+f_if}
.param e40={sqrt(8*r_source*1e-3*pwr(10,-4))}
.param e29={sqrt(8*r_source*1e-3*pwr(10,-2.9))} e27={sqrt(8*r_source*1e-3*pwr(10,-2.7))}
.param e25={sqrt(8*r_source*1e-3*pwr(10,-2.5))} e23={sqrt(8*r_source*1e-3*pwr(10,-2.3))}
.param e21={sqrt(8*r_source*1e-3*pwr(10,-2.1))} e19={sqrt(8*r_source*1e-3*pwr(10,-1.9))}
.param e17={sqrt(8*r_source*1e-3*pwr(10,-1.7))}
vamplitude amplitude 0 pwl(0 {e40} 375n {e40} 375.1n {e29} 550n {e29} 550.1n {e27} 725n {e27} 725.1n {e25}
+ 900n {e25} 900.1n {e23} 1075n {e23} 1075.1n {e21} 1250n {e21} 1250.1n {e19} 1425n {e19} 1425.1n {e17})
brf rf_emf 0 v={v(amplitude)*sin(2*3.14159265358979*f_rf*time)}
rsource rf_emf rf_in {r_source}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n) v(rf_in)
tran 5p 1600n 0 20p
wrdata compression.txt v(if_p) v(if_n) v(rf_in)
.endc

.end
