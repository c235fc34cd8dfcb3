# Timer layout: amplify-mode hold moved by the logic's wiring

With the timer extracted in `signoff/toplark.toml`, the timer bench's
amplify-mode hold rows (`timer_hold_tmim`, `timer_hold_tmos`: the references'
peak while STM and STS are driven high against HOLD) read 0.0078 and
0.024 mV at tt against 0.0001 and 0.0009 mV with the schematic timer
(`signoff sim signoff/toplark.toml timer`, 5 corners: up to 0.0117 and
0.031 mV). Their limit is 10 mV, but the rows had moved 50 to 90 times.

Cause, found by deleting groups of the extracted timer's coupling
capacitors in a copy of the tt run: removing every coupling onto TMIM and
TMOS changed the peak by under 20%, removing the timer's whole wiring gave
the schematic's figure back, and removing STM's and STS's couplings alone
took off 70%. The edges of STM and STS reached the gates of the devices on
the references: STM coupled 0.55 to 0.80 fF to RSTI and 2.25 fF to STMN,
and STS 0.39 fF to STMI, because the long m2 lane of each input's nfet gate
(from the nfet row up to its track) ran about 1 um beside the long lanes of
RSTI and STMI (from the pfet row down to theirs) for 15 um. RSTI and STMI
then rose 20 to 30 mV and their gates' overlaps put the charge on TMIM and
TMOS.

Fix (`layout/timer.tcl`): the nfet and pfet of each input's gate (Amn1 and
Amp1, Asn1 and Asp1) have their gate lanes side by side, so each input's
long lane runs beside its own gate's strips, and the RST gate that drives
RSTI moved to the logic's end by the ring. STM and STS no longer couple to
RSTI, STMI or STSI above 0.1 fF, STMN's coupling fell to 0.69 fF, and the
hold rows read 0.0009 to 0.0017 mV (TMIM) and 0.0032 to 0.0042 mV (TMOS)
at the five corners.
