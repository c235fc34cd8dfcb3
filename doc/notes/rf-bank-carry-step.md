# Bank carry steps above the others

With 31 identical slices, the step from code 15 to 16 still came out 9% above
its neighbours (0.791% against 0.725% at tt), and the 7 to 8 and 23 to 24
carries by 2 to 3%. With ideal sources on the bit lines every step fell
smoothly from 0.747% to 0.711%, so the cause was the drive: each off slice's
drain swings with OUT and couples into its bit line through the switch's
gate-drain overlap, and the sky130_fd_sc_hd__buf_2 driving the line has a few
hundred ohms of output resistance. A line with 16 slices on it rose 16 times
as much as the line of bit 0, so an off slice of bit 4 held less capacitance
than one of bit 0.

Fix: every slice has its own gate decoupling, a pfet_01v8 of 2 x 3 um with
its gate on the bit and source, drain and body at VDD, about 50 fF while the
bit is low. Each line's impedance then falls with the number of slices on
it, and the carry steps sit on the smooth curve (0.780% between 0.782% and
0.778% at tt). A 1 x 2 um capacitor left a 0.6% bump.
