porphase image rejection of one mismatch sample at the nominal trim code

.include ../cells/porphase.spice
.include ../cells/sequencer_cosim.spice
.include fixture.spice
.param t_en=2n
.include two_tone.spice

.end
