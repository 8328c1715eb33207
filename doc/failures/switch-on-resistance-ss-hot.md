# Switch on-resistance over 25 ohm at ss_hot after extraction

The extracted switch bank reads 25.07 ohm at ss_hot (1.62 V, 125 C) against the 25 ohm row of its own sign-off.
The schematic reads 24.84 ohm there and 21.0 ohm at ss_cold, the corner that the budget was sized at.

Cause: the schematic had 0.6% of margin at ss_hot, where the mobility is lowest. The extraction gives each of the
24 fingers as a device of its own, which the kit's model reads about 1% higher than one instance with nf = 24.

Fix: W = 130 um as 26 fingers of 5 um. On a copy of the cell with that switch, the layout script redraws the bank
and its extraction reads 23.1 ohm at ss_hot, with DRC and LVS clean. The cell in the project still has
W = 120 um, so the row stays missed until it changes.
