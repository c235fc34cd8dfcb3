# Bench flip-flop lost its state

The first timer bench sequenced REFH and the end of each ramp with two
sky130_fd_sc_hd__dfrtp_1 flip-flops clocked by the comparator. At tt the MOS
ramp never stopped and TMOS reached 2.43 V: the REFH flip-flop's output fell
from 1.8 V to 0.76 V in one time step with no clock edge, just as the
comparator began to switch, so the stop flip-flop clocked in a zero. The trap
integrator also rang on the flip-flop outputs. Gear integration cured one
run, but the loss came back at tt after a later change in the comparator.

Fix: the sequencer, which stands in for the logic and is not part of the
block, is event-driven (XSPICE flip-flops, a 1.4 us buffer delay and bridges
with 200 ps edges into the sky130_fd_sc_hd__buf_2 drivers). All five corners
now run both ramps to the end.

The bench also took a wrong 0.9 V crossing at ss_hot. Before the
switches had low-threshold pfets, the kickback when REFH switches
lifted RAMP by up to 0.14 V, and on its way back RAMP crossed 0.9 V upward a
second time, which the bench counted as the MOS ramp's crossing. Each ramp's
crossings are now searched from that ramp's own start.
