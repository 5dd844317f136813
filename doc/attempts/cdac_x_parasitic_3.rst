Node X of the main DAC, attempt 3
=================================

Every metal4 line of X was drawn at metal4's minimum width of 0.3 um (commit d8d7ff7), and the trim was then
refitted to 1.25 um x 1.25 um (commit ae0a676).

Node X's extracted capacitance besides its MIM units (extracted layout, every corner): 15.012 fF, and
15.007 fF with the refitted trim, which is kept. The whole ``.ci/run`` of commits ba9beba and 0d2e113 gave 15.007 fF at
tt, slow and fast. Magic counts the metal4 of X at about 0.075 fF/um over open substrate and 0.1 fF/um in a
row gap, and the 48 units with their capm on X need their pads (4.2 fF) and at least 80 um of line between
them, so the floor of this array is near 10 fF.
