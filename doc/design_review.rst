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
       five fractional bits.
     - Icarus tests at k* = n + 0.4 and n + 0.6 at both ends of the range;
       rows cal_code, cal_code_mismatch.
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
       prints the shares (not built yet).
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
     - CI time in the README (faults not built yet).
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
