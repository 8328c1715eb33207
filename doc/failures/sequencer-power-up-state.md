# Sequencer outputs raised by a corrupted power-up state

The signed-off sequencer decoded each output as the AND of every stage up to its own, and its comment said that
a corrupted power-up state could not raise sw_en or ready early. Powered up with en high in stage state
11111101111111, it raised sw_en at once with div_rst already released and bias_en and lo_en up for no time at
all, and the all-ones state raised ready at once. The testbench deposited four such states, checked only ready
and left the all-ones state out, so neither case failed.

Cause: the AND of a run of stages only shows that those flops hold 1, not that the 1s arrived one edge at a
time from the synchroniser. A deposited run of 1s with a 0 above it looks the same to the decode as a wake-up
that reached that stage.

Fix: the synchroniser flops and the stages form one register, in which the sequence only ever holds a row of 1s
growing from bit 0. A state with a 1 above a 0 holds every output off and is cleared at the next edge, after
which the wake-up runs with its normal timing. The testbench now tries all 65536 states of the sixteen flops
(and all 512 of a nine-flop variant). A state that the sequence passes through must carry on from its point of
the sequence, and any other one must start with every output off and then step through the sequence with
exactly five cycles biased, one released and seven switching. The old decode fails 102658 of those checks and
the new one none.

A power-up into a state of the sequence itself, the running state included, can't be told from a wake-up that
reached it, so no decode can hold its outputs off. en must still be low while vdd ramps.
