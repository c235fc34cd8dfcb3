# Bias mirror pfet in a failing model bin

The bias mirror's pfet diode, 6 um wide in three fingers at L = 1 um, fell in
the kit's pfet_01v8 bin for 5 to 7 um of total width, whose parameters fail
BSIM4's own check at that length (negative vsat and pclm, printed as "Fatal").
At L = 1.5 um the neighbouring bin fails in the same way. ngspice bins on the
total width, not the finger width. signoff's runs set `ng_nomodcheck`, so the
messages appear only when a deck is run by hand without signoff's start-up file.

Fix: the diode is 12 um (six fingers of 2 um) at L = 1.5 um, and the mirror
output 236 um, both outside that bin. A plain ngspice run of the RF bench now
prints warnings only.
