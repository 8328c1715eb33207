# vcm settled late after a start with the OTA outputs at vdd

With the lower-impedance combiner, the start-up run that begins with both OTA outputs at vdd took 222 ns to
settle at ss_cold against the 200 ns row; vcm was the last quantity outside 5%.

Cause: the outputs at vdd push charge through R_F, R_S and R1 into the arms and vcm, and the vcm follower can only
source. Its 25 uA pull-down was all that brought vcm back.

Fix: the pull-down under the follower is 50 uA (194 ns at ss_cold). 100 uA gave 201 ns and pulled vcm to 0.49 V
at ss_hot, so it was not kept.
