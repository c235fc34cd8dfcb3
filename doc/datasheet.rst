..
   ============================================================================
   datasheet.rst: Toplark self-tuning LNA, datasheet
   ============================================================================

==================================
Toplark self-tuning LNA, datasheet
==================================

1. Description
==============

Toplark is a low-noise amplifier for the lower band of an IEEE 802.15.4a
impulse-radio UWB receiver (channel 2, 3993.6 MHz, 499.2 MHz wide), in
SKY130 at 1.8 V. A cascode common-source stage with inductive source
degeneration drives an LC tank at OUT, de-Q'd by a res_high_po resistor,
whose capacitance a 5-bit binary MIM bank trims. The tank holds MIM
capacitance, which moves with the dielectric thickness, and MOS gate
capacitance, which moves with the oxide. Toplark measures both on chip. A
ramp timer steers the 1 uA reference current onto a 10 pF MIM reference and
then onto a 10 pF nfet_01v8 gate reference, a comparator times each ramp
between 0.9 V and 1.3 V on both edges of the 50 MHz clock, and the
calibration logic weights the two counts by their shares of the tank and sets
the bank code. After this calibration the gain peak stays near 4.0 GHz at
every corner of process, supply (1.71 to 1.89 V) and temperature (-40 to
85 C).

The coils are lumped models with a Q of 10 at 4 GHz and lie outside the
drawn core. The input is driven from 50 ohm and OUT is loaded by a mixer's
input pair through 0.5 pF. Gain is the voltage at the mixer input over half
the source EMF.

The key figures in the following table are the limits of the Toplark
specification. They hold after trim at every corner unless the table says
otherwise. The measured figures are given in section 5.

.. list-table::
   :header-rows: 1
   :widths: 50 30 20

   * - parameter
     - limit
     - condition
   * - gain peak
     - 4.0 GHz within 3%
     -
   * - gain at 4.0 GHz
     - at least 8 dB
     -
   * - -3 dB bandwidth
     - at least 700 MHz
     -
   * - input reflection S11 at 4.0 GHz
     - at most -7 dB
     -
   * - noise figure at 4.0 GHz, from .noise
     - at most 5.5 dB (4.5 dB stretch)
     -
   * - calibration code against the best-centring code
     - within 1 LSB
     - also in 20 mismatch samples at tt
   * - bank step
     - 0.6 to 1.0% of 4.0 GHz
     - at the trimmed code
   * - amplify-mode supply current
     - at most 8 mA
     - tt
   * - input third-order intercept
     - at least -12 dBm (stretch)
     - extracted two-tone run

2. Block diagram
================

The analog blocks and the calibration logic are connected as shown below.
The drawn core holds the LNA devices, the bank and the reference pair; the
timer, the comparator and the bias mirror are drawn too, and every analog
block is simulated as extracted from its layout, with estimated routes
between the blocks and lumped coils.

::

   VDD ──┬──────────────┬────────────────┬──────────────┐
         Ld 2.0 nH      Rdeq 785 ohm     bank 5 bit     │
         └──────┬───────┴────────────────┴──── OUT ─────┴──► mixer input pair
                M2 cascode, 50 um, L 0.25 um
   RFIN ─Lg 3.7 nH─ GX ─Cdc 3 pF─ G ─ M1, 300 um
                                  │   S ─ Ls 0.34 nH ─ VSS
                                  Rb 20 kohm ◄── VB ◄── biasmirror ◄── DUMP
   IREF 1 uA ─► timer steering ─┬─► DUMP (mirror input, always on)
                                ├─► TMIM: MIM units, 10 pF ───┐
                                └─► TMOS: nfet gates, 10 pF ──┴─ select ─► RAMP ─┐
   VL 0.9 V | VH 1.3 V ─ select ─► VREF ─────────────────────────────────► comparator ─► CMP
   CMP ─► calibration logic (two-edge counts, watchdog, rounding search) ─► B0..B4, AMP_EN, timer controls

The bank holds 31 identical slices (bit k has 2\ :sup:`k`), each a MIM unit
with its own nfet_01v8 switch and pfet pull-up, and 25 fixed units. The MIM
reference is built from the same unit cell, drawn beside the bank in the same
orientation. The comparator is a five-transistor OTA and an inverter, and the
reference level switches from VL to VH at the first crossing, so that its
offset and delay cancel between the two crossings.

3. Pins
=======

The pins of the IP are given in the following table. VL, VH and IREF are
driven through 1 kohm, 1 kohm and 200 Mohm with 0.1 pF in every testbench.
The calibration takes IREF and VH - VL as exact, because each count is
proportional to (VH - VL) / IREF. An error in that ratio moves k* (section 4)
by about 0.52 LSB a percent at tt and 0.65 LSB at the MIM-low corners
(ss_hot, ff_cold), down for a larger ratio, so the ratio, with IREF taken as
the current that reaches the pin between 0.9 and 1.3 V (in the testbenches
about 0.5% under 1 uA, the rest lost in the 200 Mohm), must stay within 1.0%
of the testbench's from the reset's release to DONE for the code to stay
within 1 LSB of the best-centring code at the locked corners (0.9% at the
crossings of section 6), figures that allow for the counts' whole steps (one
MIM count moves k* by up to 0.17 LSB), and a larger error can put the code
2 LSB off. These figures are the derivative of k* with the constants of
``rtl/calib_constants_pkg.sv`` at the counts and codes of the tables in
sections 4 and 6 (the run “|run|” and ``make crossings`` on commit cbb1e87).

.. list-table::
   :header-rows: 1
   :widths: 14 10 50 26

   * - pin
     - direction
     - description
     - level
   * - RFIN
     - in
     - RF input, to M1's gate through Lg and the DC block Cdc
     - RF from 50 ohm
   * - OUT
     - out
     - tank node, to the mixer's input pair
     - RF, DC at VDD through Ld
   * - IREF
     - in
     - reference current, onto the references while calibrating and into
       the bias mirror's input diode otherwise
     - 1 uA, see the tolerance above
   * - VL
     - in
     - lower comparator level
     - 0.9 V, see the tolerance above
   * - VH
     - in
     - upper comparator level
     - 1.3 V, see the tolerance above
   * - CLK
     - in
     - logic clock
     - 50 MHz, VDDD levels
   * - RSTN
     - in
     - reset, active low, asserted at once and released on the clock
     - VDDD levels
   * - CAL
     - in
     - sampled after the reset's release, high to calibrate and low to go
       to amplify mode with code 16, which is untrimmed (section 4)
     - VDDD levels
   * - CODE[4:0]
     - out
     - bank code (B0 to B4)
     - VDDD levels
   * - DONE
     - out
     - calibration over, amplify mode
     - VDDD levels
   * - ERR
     - out
     - a count outside its window or a watchdog, with code 16 kept
     - VDDD levels
   * - VDD, VSS
     - supply
     - LNA, bank, bias mirror, timer and comparator
     - 1.71 to 1.89 V
   * - VDDD, VSSD
     - supply
     - calibration logic and its output buffers
     - held at VDD's level in the testbenches

The logic drives the analog blocks through the internal signals in the
following table. Each leaves the logic registered, through one
sky130_fd_sc_hd__buf_2, and CMP enters it through another.

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - signal
     - state in reset
     - function
   * - AMP_EN
     - 0
     - amplify mode, which enables the bias mirror's output and holds the
       timer on the dump and both references in reset whatever the other
       controls say
   * - STM
     - 0
     - IREF onto the MIM reference
   * - STS
     - 0
     - IREF onto the MOS reference
   * - RST
     - 1
     - both references held at VSS
   * - SELS
     - 0
     - RAMP from the MOS reference
   * - REFH
     - 0
     - VREF at VH
   * - CMPEN
     - 0
     - comparator enabled
   * - CMP
     - (input)
     - comparator output, sampled on both clock edges

4. Modes and calibration sequence
=================================

Toplark has four modes, which follow each other once after every reset.

Reset
   CODE is 16, AMP_EN is low, both references are held at VSS and IREF
   flows into the bias mirror's input diode.

Calibrate
   Four clocks after the reset's release, CAL is sampled. If it is high, the
   MIM reference and then the MOS reference are timed. For each, the
   reference is held at VSS with VREF at VL and the comparator enabled for 16
   clocks, then its reset is released and IREF is steered onto it. The first
   rise of CMP starts the counts and switches VREF to VH. CMP falls, and its
   next rise stops the counts. Each clock edge has its own synchroniser,
   detector and counter, and the two counts are summed, so one count is half
   a clock period (10 ns). An exact 10 pF reference gives 400 counts.

Compute
   After the MOS ramp, a 5-step rounding search returns round(k*), with
   k* = (k0 - a m - b s) / (1 + mu m), where 1 + m and 1 + s are the MIM and
   MOS counts over their typical values. It takes 16 clocks.

Amplify
   AMP_EN and DONE go high, the references are reset, the comparator is off
   and CODE is held until the next reset. The bias mirror's enable holds the
   timer's steering on the dump whatever the logic drives.

A count outside 256 to 640, or a ramp still unfinished 1536 clocks
(30.72 us) after its reset's release, sets ERR. The logic then keeps code 16
and goes to amplify mode, where ERR stays high until the next reset. The
logic's Icarus testbench covers both cases, with CMP stuck high, stuck low,
starting high, rising early and rising late. Code 16, which CAL low gives as
well, is not trimmed and does not centre the gain peak on 4.0 GHz: at tt
the peak lies at 3.86 GHz, 3.6% low (the trim bench's code sweep,
``make trim`` on commit c3d1b63, the code-16 curve of section 10), and
further below at the MIM-high corners.

.. include:: datasheet_timing.rst

5. Electrical characteristics
=============================

The tables below give every row of the Toplark specification and of the
design's own configuration, as measured in the run “|run|”. The
source column says where each figure comes from. "Extracted blocks" is the
whole circuit, or a block bench, with the four drawn blocks extracted
(capacitance only), the lumped coils and estimated routes between the
blocks; signoff's own table labels such a row "on the schematic", because
the coils, the routes and the kit's logic buffers of the bench have no
layout. "Extracted core" is the core's own configuration: the extracted core
alone with the lumped coils, a bench bias and the mixer load. "Extracted
NAME alone" is a drawn block's own configuration, its block bench on the
extracted block. "Schematic lna and bank" is the rf bench, which takes the
amplifier and the bank from their schematics (with the extracted mirror), so
that the junctions on OUT can be read by device. "Model", "logic bench" and
"flow" are the real-number model against the extracted blocks, the logic's
own testbench and the logic's OpenROAD run. A stretch row is printed and
gates nothing.

.. include:: datasheet_rows.rst

6. Tank and calibration floor
=============================

The tank capacitance at OUT is

   C(k) = Cmim (1 + m) + Cmos (1 + s) + Cj (1 + j) + k Clsb (1 + mu m) + Cw,

where Cmim is the fixed MIM, Cmos the MOS gate capacitance (the mixer pair
through its coupling capacitor, M2's gate-drain overlap and the switches'
overlaps), Cj the drain junctions on OUT and on the off slices, and Cw the
wiring. The MIM reference follows m and the MOS reference follows s. Nothing
follows j or the wiring, so a change of Cj from its typical value moves the
gain peak while both counts stay where they were.

That sets the calibration's floor. The code that the counts give can only be
as close to the best-centring code as the untracked capacitance allows,
however fine the counts and however exact the constants. The rounding to a
whole code then adds up to half an LSB. More untracked capacitance than at
typical lowers the best code, so the code of the counts lies above it and
the column "counts less best" in the table below is positive. The design's row
``untracked_lsb`` holds this offset to 0.30 LSB, the share of it in the
code-error budget, and the row ``junction_share`` holds the junctions to
2.5% of the tank. Both are on the pending list with their attempts
(section 5).

.. include:: datasheet_floor.rst

The code's error adds the counts' quantisation (up to 0.19 LSB in the
cap-low corner's own LSB) and the comparator's window (about 0.12 LSB) to the
untracked offset above, then the rounding. Its margin is taken from the
logic's own counts, so all of these are in it. The margin at every locked
corner and at every crossing of the specification's ranges is given below.

.. include:: datasheet_margin.rst

7. Worth of the MOS path over oxide spread
==========================================

The kit's corners do not move nfet_01v8's gate oxide, so on transistors the
MOS count moves only with temperature and threshold (under 1% in section 4),
and the MOS path corrects little of the code. Its worth over an oxide spread
is taken from the real-number model, with the calibration logic closed
around it over a grid of 49 MIM spreads (-12 to +12%) by 41 MOS-gate spreads
(-10 to +10%), wider than the kit's corners (``make model-sweep`` on commit
04bbe12, with the logic on its clock gate and the model's parameters and
the constants fitted on the four drawn blocks, ``doc/model_sweep.csv``). The MOS gate capacitance is 1.8% of the
tank at the trimmed code (model bench at tt, section 5).

The following table gives the model's best-centring code, as a real number,
at three MIM spreads and the two ends and the middle of the MOS-gate spread.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - MIM spread
     - MOS-gate -10%
     - MOS-gate 0%
     - MOS-gate +10%
   * - -12%
     - 18.61
     - 18.48
     - 18.35
   * - 0%
     - 11.48
     - 11.37
     - 11.26
   * - +12%
     - 6.12
     - 6.03
     - 5.93

Over the whole oxide spread the best code moves by about 0.2 LSB, about
0.16% of 4.0 GHz. That is the worth of the MOS path, against a code error
budget of 1 LSB. With the MOS weight in place the logic's code is within
1 LSB of the best-centring code at all 2009 points (0 LSB at 1722 points and
-1 LSB at 287, where the best code lies within 0.20 LSB of a half step and
the logic's estimate rounds the other way), and the gain peak at the code picked stays within -0.34 to +0.54% of
4.0 GHz.

.. figure:: model_sweep.png
   :width: 640

   Code error and centre error of the logic around the model over the MIM
   and MOS-gate spreads (``make model-sweep`` on commit 04bbe12).

8. Supply current
=================

In amplify mode the comparator's tail is off, the references are held at
VSS, and IREF flows into the bias mirror. The analog supply current is taken
from the trim bench's transient after calibration. In amplify mode the
calibration logic's counters, search and state registers stop on the kit's
clock gate, and only its synchronizers, output registers and the gate
itself take the clock. Its power is an estimate from the OpenROAD flow's
power report at the fast corner, with the activity of a gate-level run of
the routed logic around the real-number model: once from the reset's release
to DONE, once over 10 us of amplify mode. The analog current during
calibration is not measured as a figure.

.. include:: datasheet_supply.rst

9. Layout
=========

Four blocks are drawn, each by a Magic script of its own from the kit's
device generators, signed off alone and simulated as extracted in every
whole-circuit figure. The drawn core holds M1 and M2 in fingers, the bank
and its fixed units as one array with OUT on one top-metal strap, and the
reference array beside it in the same unit geometry, with a ring of dummy
units around both. The timer draws the TMIM and TMOS paths (reset, RAMP
select and steering gate) as mirror images about the dump gate inside a
guard ring, and its two VREF selects alike. The comparator's input pair is a
common-centroid row with dummies at both ends, its load interdigitated with
the inverter's pfet beside it, and its tail stacks and reference diode in
one row. The bias mirror's ratios are common-centroid rows with dummies, and
its replica is drawn in M1's finger. The coils are not drawn, and the routes
between the blocks are estimates. The pictures below are made by
``scripts/layout_png.py`` from the GDS that each ``layout/NAME.tcl`` builds
(drawing layers only).

.. figure:: core_layout.png
   :width: 640

   The drawn core.

.. figure:: timer_layout.png
   :width: 640

   The ramp timer.

.. figure:: comparator_layout.png
   :width: 640

   The ramp comparator.

.. figure:: biasmirror_layout.png
   :width: 640

   The bias mirror.

.. include:: datasheet_layout.rst

10. Plots
=========

.. include:: datasheet_plots.rst
