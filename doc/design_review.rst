..
   ============================================================================
   design_review.rst: review findings and the runs that cover them
   ============================================================================

=======================
Toplark design review
=======================

1. Findings on the plan
=======================

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, and worked concrete cases by hand from the kit's
model files. A second review of the plan added cases R2-1 and R2-2. Each
finding below is a case that fails without its fix. The last column names the
test or the signoff row that shows the fix holds. "With the corners" marks a
run that is made once the corners are closed.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - DR-1
     - RFIN reaches M1's gate through Lg with no DC block, so the 50 ohm
       source holds the gate near 0 V and M1 is off.
     - serious
     - Cdc (MIM) from GX to G inside ``lna``, Rb from VB on the gate side.
     - ``trim`` prints ``id_m1_ua`` at every corner; rows gain_4g, s11_4g,
       nf_4g.
   * - DR-2
     - nfet-only switches stop passing near VDD - Vth (0.84 V at ss_cold,
       1.71 V), so the ramps never reach VL or VH.
     - serious
     - Transmission gates for steering, RAMP select and VREF select; nfets
       only for the resets.
     - ``timer`` bench prints ``tmim_max_v``, ``tmos_max_v``, ``ramp_max_v``,
       ``vref_max_v`` at every corner; row loop_done.
   * - DR-3
     - A floor search with integer constants can land two codes off.
     - serious
     - Round to nearest: (32k - 16) Nmim + A32 Nmim + B32 Nmos <= K32 with
       five fractional bits (since section 3, with the step's own MIM
       share MU256).
     - Icarus tests at k* = n + 0.4 and n + 0.6 at both ends of the range,
       at k* = 0.5 and past 31.5; rows cal_code, cal_code_mismatch.
   * - DR-4
     - A reference or fixed MIM of another cell size mis-tracks the bank by
       about 1 LSB, and the step leaves 0.6 to 1.0% at cap high.
     - serious
     - Every MIM on OUT and the MIM reference built from one unit cell.
     - Row bank_step; ``rf`` prints ``cunit_ff`` and ``timer`` prints
       ``cref_mim_pf`` at every corner.
   * - DR-5
     - The code-error budget used typical LSBs and 15% junction spread; in
       each corner's own LSB it exceeds 1 LSB.
     - serious
     - Budget per corner, count on both clock edges, junction share on OUT
       at most 2.5%.
     - Rows cal_code, cal_code_mismatch; ``rf`` prints ``cj_share_pct``.
   * - DR-6
     - A time-out shorter than a normal ramp, counted from the first
       crossing, hangs the FSM when CMP is stuck low.
     - serious
     - Watchdog per ramp from the reset's release at 1536 clocks; a count
       outside 256 to 640 sets ERR, keeps code 16 and goes to amplify.
     - Icarus tests with CMP stuck high, stuck low, starting high and late;
       row loop_done at the cap-high corners.
   * - DR-7
     - A resistor tail makes the comparator's current, offset and delay
       differ between 0.9 V and 1.3 V.
     - serious
     - nfet tail mirrored from a resistor-fed diode (L >= 1 um).
     - ``comparator`` bench prints ``offset_diff_mv`` and ``delay_diff_ns``
       at every corner; rows cal_code.
   * - DR-8
     - A disabled mirror that cuts its input diode lets IREF charge towards
       breakdown and dump charge onto the next ramp.
     - minor
     - The mirror's input diode is always on; EN gates only its output.
     - ``trim`` prints ``iref_max_v`` (highest IREF voltage during
       calibration).
   * - DR-9
     - The MOS share of the tank was given as 25 to 35%; the listed parts add
       to about 7%.
     - minor
     - Tank split corrected; B32 from block runs.
     - ``make constants`` prints the MOS capacitance on OUT; the model bench
       prints the MIM, MOS, junction and wiring shares at every corner.
   * - DR-10
     - The 900 MHz bandwidth was the output tank alone.
     - minor
     - Budget restated to 800 MHz at typical.
     - Row bw_3db at every corner.
   * - DR-11
     - NF was budgeted at typical only; ss_hot reaches 5.1 to 5.6 dB.
     - minor
     - Typical target 4.0 dB, ss_hot 5.0 dB.
     - Row nf_4g at every corner.
   * - DR-12
     - A comparator fault on the trim bench that also reruns the 20-sample
       row would take CI to about 30 minutes.
     - minor
     - A fault on the trim bench names cal_code alone.
     - CI time in the README. The faults aim at short benches: the steering
       fault at the timer bench, the bank fault at the model bench, the
       logic fault at the logic bench.
   * - R2-1
     - Two counters started by one synchronised CMP rise both count rising
       edges, so the sum is always even and the resolution is 20 ns, not
       10 ns: the quantisation error doubles to 0.34 LSB at cap low.
     - serious
     - CMP is sampled on both clock edges, each edge with its own
       synchroniser, crossing detector and counter; only the rising-edge
       detector switches VREF.
     - Icarus test that expects an odd count sum.
   * - R2-2
     - The step and code-error budgets used the output tank alone, but the
       rows use the gain peak, which the input loop pulls: the step at cap
       low falls to 0.55%.
     - serious
     - The unit cell is sized on the gain-peak step (2.53 um, 14.3 fF, about
       13% above the tank-only size); A32 comes from the gain-peak shift of
       a cap-high run, so the input loop's MIM (Cdc) is in it.
     - Row bank_step at every corner; ``make constants`` reports the MIM
       share of the peak's slope.

2. Findings on the first circuit
================================

The first circuit (every block as schematic transistors, the loop closed at
typical, five corners and 20 samples in CI) was reviewed by reading its
netlists, benches, logic and tests, and by block runs in a copy of the
project. The plan was changed where a fix needed it, and the changed plan was
read once more (R3-10 to R3-12). The table below names the row or test that
now covers each case.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R3-1
     - cal_code is 2 LSB off at ff_cold. At L = 0.15 um the cascode's gds
       grows 3.7 times at ff, so OUT sees more of M1's drain: 20 of the
       22 fF that the tank moves between ss_hot and ff_cold at one code,
       which neither reference sees.
     - serious
     - M2 at L = 0.25 um, width resized; constants refitted from the
       typical block runs.
     - Rows cal_code and cal_code_mismatch; ``trim`` prints ``k_true`` (the
       continuous best code from its sweep), ``k_counts`` (the code that
       the ramp times give before rounding) and the project row
       untracked_lsb, their difference.
   * - R3-2
     - The bank is not binary: every branch had the same pull-up, so the
       small branches carried more fixed capacitance per unit, and the
       carries into bits 3 and 4 were 16 and 18% above the mean step.
     - serious
     - Bit k is 2^k identical slices, each a unit with its own switch and
       pull-up.
     - Project rows step_min and step_max (the least and greatest of the
       31 steps, referred to the 4.0 GHz tank) at every corner; rows
       bank_step and core_step.
   * - R3-3
     - Interleaving the bank among the reference units would run about
       1 mm of OUT and D strap (100 to 150 fF) and spend the tuning range;
       bottom plates and a scattered Cdc would load D and M1's gate.
     - serious
     - Bank and fixed units in one compact array with a short OUT strap,
       the reference beside it, a dummy ring, bottom plates on D or VSS,
       Cdc with a shared plate, no OUT wiring beside G, GX or S.
     - ``signoff/core.toml`` (DRC, LVS, extraction, core_step); every trim
       row on the extracted core; project row core_out_wiring on the extracted
       OUT wiring; rows code0_range and code31_range.
   * - R3-4
     - The comparator added a gain stage, a clamp and a delayed enable to
       the five-transistor OTA and inverter that the specification names.
     - serious
     - OTA and inverter only, with bias, enable and park devices. The
       inverter's pull-down runs through a bias sink (half a tail unit), so
       its trip follows the OTA's balance level at every corner (section 3).
     - ``comparator`` bench at both levels at every corner (rows
       cmp_offset_diff, cmp_delay_diff, cmp_current, cmp_trip_margin);
       cal_code.
   * - R3-5
     - The bias mirror's enable reached only the mirror, so a logic fault
       that drives STM in amplify mode would steer IREF off the mirror.
     - minor
     - The enable also holds the steering on the dump and both references
       in reset (timer port HOLD, tied to AMP_EN).
     - ``timer`` bench, amplify-mode case with STM and STS driven high and
       RST low (project rows on the held references and the dump).
   * - R3-6
     - The stability row read the edge of its sweep (least mu at 0.1 GHz,
       where both DC-blocked ports reflect) and a two-port test cannot see
       an internal loop.
     - serious
     - ``stab`` runs codes 0, 16 and 31, prints where the least mu lies and
       the least mu where the gain exceeds 1, and kicks OUT in a transient
       with the real mixer load.
     - Row stability; project rows on in-band mu at each code and on the
       kick's decay.
   * - R3-7
     - The bench mixer's tail sat in triode, so each pair device carried
       0.1 to 0.27 mA instead of 0.5 mA and the load was taken at the wrong
       bias.
     - minor
     - The tail stays saturated at every corner.
     - ``rf`` prints the pair's current at every corner.
   * - R3-8
     - The trim bench took the code at the end of the run whatever DONE and
       ERR said; code 16 is both the error code and the typical best code,
       so a loop in ERR passed every row at tt.
     - serious
     - The trim bench exits non-zero unless DONE is high and ERR low.
     - ``tests/test_trim.py``: a loop log that ends in ERR, and one without
       DONE, must fail.
   * - R3-9
     - Block runs ran without the configuration's simulator options; the
       README quoted superseded constants; the testbench's case parser took
       "1.4x" and "400.9"; k* = 0.5, the top clamp and resets while counting
       or in the search were not cases; a cosim test named "counts" timed
       the stand-in.
     - minor
     - Block runs take ``[spice]`` options; README figures from the
       package; a strict parser that also refuses a hold with no fault;
       the missing cases; the cosim test renamed for what it checks.
     - ``tests/cases/logic_cases.txt`` (half_to_1, clamp_31, clamp_31_far,
       reset_counting, reset_mos_ramp, reset_in_search);
       ``tests/test_logic.py`` garbled lines.
   * - R3-10
     - Slices that copy the old bit 0 (30 kohm poly pull-up) put every step
       6 to 9% under the mean, under 0.6% at cap low, and draw 51 uA each
       when on.
     - serious
     - Each slice's pull-up is a pfet gated by its bit (0.42/1 um, C-2);
       the unit (2.65 um) and the fixed count (24) are set on the extracted
       core so that every step stays within 0.6 to 1.0% at every corner.
     - Rows bank_step, core_step, step_min, step_max, code0_range (the
       cap-high corners).
   * - R3-11
     - The code-error budget used typical conversions; in the cap-low
       corner's own LSB (9.95 fF) it reaches 1.0 to 1.2 LSB.
     - serious
     - Budget restated at cap low, with the untracked spread held to
       0.30 LSB.
     - cal_code at every corner and in 20 samples; project row
       untracked_lsb; ``k_true`` beside the code.
   * - R3-12
     - With the OTA and an inverter alone, the OTA's output cannot fall
       below its tail (about 0.8 V at VH at ff_hot) while a small inverter
       trips near 0.85 to 0.9 V: the VH crossing is lost.
     - serious
     - The inverter's pfet is lvt and matched to the mirror load, its nfet
       sized to trip near the OTA's balance level.
     - ``comparator`` bench at both levels at every corner and at the
       crossings (project row cmp_trip_margin); loop_done at every corner.

3. Findings while closing the corners
=====================================

The cases below were met while the repairs of section 2 were made and the
corners were closed. Each has a design note under ``doc/notes/``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C-1
     - Each bank step is the unit less about 1.7 fF (the off slice's drains
       in series with the unit, the on switch's resistance) that does not
       follow the MIM corner, so the step moves as 1 + mu m with mu near
       1.1, not as 1 + m. With every constant exact that alone left
       -0.63 LSB at ss_hot and -0.52 LSB at ff_cold.
     - serious
     - The search divides by 1 + mu m: (32k - 16) W <= 256 (K32 - A32 Nmim
       - B32 Nmos) with W = MU256 Nmim + STEP0; mu from the typical block
       runs, a and b taken over the typical step.
     - Icarus cases far from typical at both ends of the code range (fail
       with mu ignored); rows cal_code, cal_code_mismatch, untracked_lsb.
   * - C-2
     - A minimum pfet pull-up (7.5 kohm) on each slice's drain loaded OUT
       with 13 kohm per off slice, 0.43 kohm at code 0.
     - serious
     - A long pfet (0.42/1 um) as the pull-up.
     - Rows gain_4g and bw_3db at every corner; ``rf`` at code 0.
   * - C-3
     - The off slices' drains couple into their bit lines through the
       switch overlap, and a bit line with 16 slices rose 16 times as much
       as bit 0's behind its buffer: the 15 to 16 carry came out 9% above
       the other steps.
     - minor
     - A gate capacitor to VDD on each bit line, 50 fF per slice.
     - Rows step_min and step_max.
   * - C-4
     - A plain inverter behind the OTA trips 0.2 V below the OTA's balance
       level at ff_hot (balance moves from 0.99 V at ss_cold to 1.50 V at
       ff_hot): 6.5 mV of offset and 80 ns of delay.
     - serious
     - The inverter's nfet pulls down through a sink that copies half a
       tail unit, so the trip follows the balance level.
     - Rows cmp_delay, cmp_trip_margin, cmp_offset_diff at every corner
       and at the crossings (``doc/notes/corner-crossings.md``).

4. Findings on the specification as built
=========================================

The landed design (every locked row met at the five corners and the 20
samples with the core extracted) was reviewed by reading its files, by a
clean-clone CI run, by the closed loop at crossings of the specification's
ranges that the five corners do not pair, and by timing the calibration
transient. The cases below are that review's. R4-9 belongs to the receiver
modes, which are not built yet. R5-12 is from the review of the margins as
built (commit 10df37e).

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R4-1
     - At a skewed-process crossing (fs, 1.89 V, 85 C, MIM low) the step
       at the trimmed code read 0.599% against 0.6%. Every step follows the
       unit as 1 + x (x near 0.18), and the referred step also falls about
       9% from code 0 to code 31, because the input loop's drive falls with
       frequency and pulls the gain peak hardest at the top of the range
       (``rf-bank-step-code-slope.md``). The extremes of the 31 steps sit at
       the ends of the code range, so scaling every step up would push
       code 1's step past 1.0% at the cap-high corners.
     - serious
     - The cascode at 50 um (less drain junction on OUT, every step about
       0.6% larger) and 25 fixed units (code 0's step back under 1.0%).
       Over tt and the 22 crossings the step at the best code spans 0.615
       to 0.975%, 2.5% and 2.6% inside the window's ends, and the 31 steps
       0.606 to 0.993% (``rf-bank-step-centring.md``). In the closed loop
       the step at the trimmed code spans 0.605 to 0.971% (a code one LSB
       above the best at the hot cap-low crossings), so it is not centred;
       the 31 steps' extremes, already centred, bound any further scaling.
       On the pending list (margins:step_centring) with its attempts.
     - Rows bank_step, step_min, step_max at the five corners; make
       crossings with the closed loop at 23 corners, sf and fs included
       (``corner-crossings.md``).
   * - R4-2
     - The code error was 1 LSB, its limit, at ss_hot and at two crossings,
       with an untracked spread of 0.54 to 0.68 LSB: the junctions on OUT
       and the on switches' resistance move with neither count.
     - serious
     - The cascode at 50 um takes 2.6 fF of junction off OUT at ss_hot
       (``rf-cascode-drain-width.md``); the off slices' parts without Ron
       leave nothing to win (the pull-up is the least pfet, the D wiring
       does not move with the corner). The trim bench prints the code's
       margin from the logic's own counts (code_margin_lsb).
     - Rows cal_code, cal_code_mismatch; untracked_lsb and junction_share
       on the pending list with their attempts; the datasheet's margin
       table at every corner and crossing.
   * - R4-3
     - A trim run took 6.5 minutes, 93% of it the calibration transient;
       the analog 50 MHz clock, read only by the logic's adc_bridge, made
       two thirds of its 47,000 time points (``trim-transient-profile.md``).
     - serious
     - The logic's clock in the event domain (a d_osc into d_cosim), and
       d_cosim's output delay 10 ps over the maximum step so that no step
       is cut back to a clock edge (time reversals in Icarus otherwise):
       0.43 to 0.45 times the time points at every corner; then a 4 ns
       maximum step on the event clock (ramp crossings within 0.01 count
       of 2 ns, code and supply equal at the five corners), about 0.3
       times the analog clock's points in all.
     - ``make clock-check`` (``signoff/clock/clock.toml``): code, counts,
       supply and t_done against the analog clock at the five corners
       (``trim-event-clock.md``); CI time in the README.
   * - R4-4
     - The logic's clock never stopped: the flow's power report gave the
       logic 1.29 mW at its fast corner, more than the timer, comparator
       and mirror together, for a state machine that waits in amplify
       mode.
     - minor
     - The counters, the search and the state registers run on the kit's
       clock gate (``sky130_fd_sc_hd__dlclkp_1``, ``rtl/clock_gate.sv``),
       closed in amplify mode; the free clock's branch is built of small
       buffers without the delay chain that balanced it to the gated one
       (``logic-clock-gate-power.md``). The flow bench reads the power from
       the routed netlist's own gate-level activity, in amplify mode and
       while calibrating.
     - Row amplify_power (at most 90 uW at the fast corner); the datasheet's
       supply.
   * - R4-5
     - The stretch IIP3 was taken at code 16 at every corner, up to 11 LSB
       off the tank's centre at the MIM corners.
     - minor
     - The iip3 deck sweeps every code by AC, takes the code whose peak is
       nearest 4.0 GHz and runs the two tones there; it prints the code.
     - Row iip3 (stretch) at every corner, with code_used.
   * - R4-6
     - Over the 20 samples the supply spread 5.7% (sigma over mean): the
       mirror's 2 by 1 um diode at 1 uA was the largest term.
     - minor
     - Both mirror ratios long (N0 and N1 at 1 by 8 um a finger, P0 and P1
       at L = 2 um): 3.3% in a mismatch bench of 300 samples, 3.93% over
       the 20 trim samples (CI on commit 8c3e131). The replica
       (two of M1's fingers, 1.5 um2, 3.3% of M1's current) is the floor;
       four fingers would meet 2.5% for about 210 uA more of mirror
       current, past the 0.3 mA in which the planned idle mode keeps the
       mirror live (``rf-mirror-matching.md``).
     - Row idd_spread (sigma over mean of the trim bench's supply over the
       20 samples, at most 2.5%), on the pending list with its attempts.
   * - R4-7
     - The datasheet's generated parts named a temporary folder of the run;
       the README told four CI times in prose.
     - minor
     - The parts name the run and the configurations; the README has one
       results table and its run; the CI times are in ``ci-time.md``.
     - ``tests/test_datasheet.py``; read at review.
   * - R4-8
     - Every whole-circuit row was labelled "on the schematic": the timer,
       comparator and mirror were not drawn, and their wire loads were
       estimates.
     - minor
     - Each drawn by a Magic script of its own (``layout/timer.tcl``,
       ``comparator.tcl``, ``biasmirror.tcl``) with the matching of the
       plan's table, signed off alone by a configuration of its own with
       one row on the block, and simulated as extracted in every
       whole-circuit run (``signoff/drawn.toml``); ``wires.spice`` keeps
       the routes between the blocks.
     - Configurations ``signoff/timer.toml`` (timer_block_leak),
       ``comparator.toml`` (cmp_layout_delay_diff) and ``biasmirror.toml``
       (mirror_m1_current), each with DRC, LVS and extraction; every
       whole-circuit row on the four extracted blocks.
   * - R4-10
     - Gating every register but the synchronizers would stop the output
       registers, which take the mode one clock after the state: AMP_EN
       and DONE would never rise.
     - serious
     - AMP_EN, DONE, the timer controls, CMPEN, the code and ERR stay on
       the free clock with both synchronizers; the code and ERR load on the
       same edges as before the gate.
     - Logic-bench checks gated_entry (AMP_EN and DONE up one clock after
       the gate closes), gate_open and gated_hold; the planted fault
       ``tests/faults/outputs_gated.patch`` fails logic_bench; loop_done.
   * - R4-11
     - The step's arithmetic compared a linear change with a logarithmic
       window and left out the trimmed code's own offset (about 2.3% of
       the step an LSB).
     - serious
     - The centring is taken from the measured extremes at every corner
       and crossing, as ratios to the window's ends; the unit stays at
       2.65 um (the next size on Magic's grid takes 0.85% off every step,
       more than the greatest step leaves).
     - Rows bank_step, step_min, step_max; make crossings.
   * - R4-12
     - A narrower switch lowers x but raises Ron, whose term grows as its
       square and widens the step's spread.
     - serious
     - The switch keeps its width; x is not lowered, since no part without
       Ron on D is large enough to matter.
     - Rows untracked_lsb, bank_step, step_min, step_max.
   * - R4-13
     - The margin left by the untracked spread left out the comparator's
       window.
     - minor
     - The margin is read from the logic's own counts (CMP's edges on the
       clock), so quantisation and the comparator are in it.
     - The datasheet's margin table (section 6), trim.code_margin_lsb.
   * - R4-14
     - The plan's own figures missed the CI budget: 3.35 minutes a trim
       run, four waves of eight and the flow after them.
     - serious
     - The cut of R4-3, with a 4 ns maximum step; 5 ns (10,651 points)
       was not taken because it moved the MOS ramp's crossings by 3.2 ns
       and the logic's MOS count by one; a shorter hold after DONE and
       fewer sweep points move the printed figures. The block runs run one
       process a passive corner, the tests beside them, and both
       configurations' sign-off runs side by side.
     - CI time in the README with its run.
   * - R4-15
     - A recalibration for temperature returns the same code: the drift
       comes from the junctions and switches, which neither count sees.
     - minor
     - No recalibrate mode in the logic. The drift is a datasheet figure.
     - None yet: the drift bench comes with the receiver modes, not built.
   * - R4-16
     - A clock made in the event domain has no source impedance and no
       analog edges, which the specification asks of the benches' clocks.
     - minor
     - Taken as a deviation: no analog block sees the clock (only the
       logic's d_cosim reads it, and it read the analog clock's edges as
       events through an adc_bridge anyway).
     - ``make clock-check`` on commit 5c054e3, CLOCK CHECK PASS at the five
       corners: code and ramp counts equal, the logic's counts within one,
       supply within 0.0002%, t_done 4 ns later (24 ns at ss_hot, a ramp
       end caught one edge later) (``trim-event-clock.md``).
   * - R5-12
     - IREF / (VH - VL) scales both counts: IREF at 1.01 uA put tt's
       code 1 LSB high; the pins gave no tolerance.
     - serious
     - Datasheet section 3: sensitivity and tolerance. CODE_IN and a
       bench figure not built.
     - None: a derivative.
