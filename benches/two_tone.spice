* RF SOURCE
* The image at LO - IF until t_wanted, then the wanted tone at LO + IF from the same -40 dBm source, so one run
* gives both gains. The wanted tone comes last, so a circuit that stops converting reads a low gain rather than a
* high rejection. The IF filter settles within 200 ns of the change.
.param t_wanted=600n
.param f_wanted={f_lo/2+f_if} f_image={f_lo/2-f_if}
.param emf={sqrt(8*r_source*1e-3*pwr(10,-40/10))}
brf rf_emf 0 v={emf*(sin(2*3.14159265358979*f_image*time)*(1-u(time-t_wanted))+sin(2*3.14159265358979*f_wanted*time)*u(time-t_wanted))}
rsource rf_emf rf_in {r_source}

.control
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(if_p) v(if_n) v(rf_in) v(trim_code)
tran 5p 1000n 0 20p
wrdata two_tone.txt v(if_p) v(if_n) v(rf_in) v(trim_code)
.endc
