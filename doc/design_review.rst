Design review
=============

The plan was reviewed twice by reading and arithmetic before any circuit was
drawn (rows 1 to 16, then rows 17 to 19), and row 20 was found by simulating
the first blocks. Rows 21 to 26 come from a review of the first cut, whose
benches were rerun unchanged, row 27 from the first extraction of the drawn
core, and rows 28 and 29 from runs of the built converter. The table keeps
each finding that held: the failing case, its severity, what was done, and
the test or run that covers it. Rows whose cover belongs to a part that is
not built yet point at the entry in ``signoff/pending`` that keeps them
open.

.. list-table::
   :header-rows: 1
   :widths: 4 10 36 28 22

   * - #
     - Severity
     - Failing case
     - Fix or reason for none
     - Covered by
   * - 1
     - blocking
     - Two large reference units put 6.5 pF on one gate line that a 0.5 uA
       diode pulls back after PD, so a conversion 5 us after wake codes 20 to
       55 % high.
     - One small unit does every ramp; voltage to time runs twice (on the
       twin, then on the first capacitor after its reset). The unit's gate
       line is well under 1 pF.
     - ``wake`` row (``wake.code_shift_lsb``, every corner) and its
       ``unit_settle_us``; ``unit`` bench ``wake_settle_us``
   * - 2
     - serious
     - Residue gain from two matched units carries half their mismatch, about
       0.1 % sigma, and the length needed is outside the kit's PMOS bins.
     - Same change as 1: the gain is 1 + C_Y/C_X.
     - ``residue_gain_12`` and ``residue_gain_21`` rows, 20 samples at every
       corner
   * - 3
     - blocking
     - A unit's output node moved between capacitors carries its charge along,
       and the comparator's gate capacitance differs between roles: gain 1.987.
     - Steering at the cascode sources, so each capacitor always carries the
       same drains. The comparator pair, which also made the capacitance
       depend on the role (52 fF in the ``unit`` bench), was replaced by one
       source follower per capacitor.
     - residue rows; ``unit`` bench ``role_cap_ff`` and ``hold_pull_pct``;
       extracted core pending (``layout``)
   * - 4
     - blocking
     - A bias sink on the C1 node starts each sample in triode, so C1 ends
       high and convert16 is off by -6.6 LSB after the fit.
     - The matched sink removes the bias at ``icopy``, the source of the
       copy's steering cascodes, near VDDA - 0.4 V.
     - ``code_error_typical`` and ``code_error_corners`` rows; ``copy`` bench
   * - 5
     - serious
     - At x = 0 both comparator inputs sit at 0 V when the MSB ramp is armed,
       so no edge may arrive; above x = 4.5 no trip is sure.
     - Trip latches are taken on level, and the MSB ramp times out at the
       fifth edge with code 255.
     - ``wake`` bench ``overrange_code`` (x = 6, every corner); ``make
       extremes`` on transistors at every corner (run on an earlier cut: 255
       at x = 6 at every corner; rerun pending, ``records``); ``logic`` bench
       cases dark, 4.3 Iref and 6 Iref (``logic_bench`` row)
   * - 6
     - serious
     - Constant delays shift every code, and codes 0 to 2 never occur.
     - The logic subtracts a fixed constant K so that a dark input codes 0.
     - ``missing_codes`` row on the model at every corner; ``logic`` bench
       dark case
   * - 7
     - serious
     - A common-source regulator on a current-source load gives two poles near
       0.5 MHz and 4 to 11 degrees of margin; compensating it costs 6 to 8 pF
       that wakes too slowly.
     - Degenerated low-gain regulator, so the photodiode node is the dominant
       pole.
     - ``conveyor_phase_margin`` row at zero and full-scale input; ``wake``
       bench ``m1_gate_settle_us``
   * - 8
     - blocking
     - In power-down IREF kept flowing and IREF-fed branches drew 0.5 to 1 uA.
     - Series switches open the IREF pin and every IREF-fed branch; the bench
       feeds IREF from a source referred to VDDA.
     - ``powerdown_current`` row
   * - 9
     - serious
     - A PMOS pair on an NMOS mirror load leaves saturation below about 0.25 V
       input, costing 6 ns of delay against a 3 ns budget.
     - The comparator works on follower outputs, 0.5 V or more above the
       capacitors, with a first stage that holds its input pair saturated.
     - ``comparator`` bench ``td_spread_ns`` at 0, 0.1, 0.3 and 0.75 V;
       convert16; the ``model`` bench's block runs time the delay at the same
       levels at every corner, and the model carries it into DNL and INL
   * - 10
     - serious
     - A planted fault on convert16 doubles the longest run and CI reaches 35
       minutes.
     - convert16 runs its levels as parallel ngspice runs; the planted
       faults aim at the ``startup``, ``logic`` and ``model`` benches.
     - CI time, printed by ``.ci/run`` and recorded in the README (over its
       budget, ``ci-cpu`` in ``signoff/pending``)
   * - 11
     - minor
     - The specification states the sixteen-level figure on the schematic,
       while benches run the extracted core once it is drawn.
     - The datasheet gives the extracted figure and names it so.
     - the schematic run is pending (``convert16-schematic``)
   * - 12
     - minor
     - The logic in d_cosim draws no current, so the active power leaves it out.
     - The power figure is named as transistor-level; the flow's estimate of
       the logic will stand beside it.
     - ``active_power`` row; the datasheet gives the ``flow`` bench's
       ``power_uw`` beside it
   * - 13
     - blocking
     - At the stage boundary the comparator already reads the level that sets
       the next latches; if the logic re-arms before the parity flips, C2 is
       reset while it holds the residue.
     - The stage state (parity, latches, one-shots) lives in the drivers and
       is taken on level; latch b is enabled only after the trip-a reset, and
       trip b clears latch a and toggles the parity after latch b has set.
     - convert16 and convert8 rows; ``drivers`` bench at every corner and in
       20 samples at ff (``make drivers-sequence``, doc/records); ``logic``
       bench cases with a trip one clock edge either side of the
       synchroniser's sampling edge (``logic_bench`` row)
   * - 14
     - serious
     - With a comparator offset of -12 mV the comparator reads tripped for
       every x below 0.047, so codes 0 to 2 never occur.
     - A pedestal of about 25 mV on C1 before the MSB ramp, K raised to match.
     - ``make dark-mismatch`` on transistors (doc/records: dark codes 4 to 9
       over 10 samples at tt); ``dark_code`` row at every corner; the model
       takes the offset from its block runs (``offset_v``) and the ``logic``
       bench runs offsets of -60 and +20 mV
   * - 15
     - serious
     - Incomplete reset, the comparator delay slope and the unit current
       changing with its cascode were missing from the gain budget.
     - D at least 10 time constants at slow, a fixed cascode under the unit and
       steering cascodes of 8 um2.
     - residue rows; ``residue`` bench ``reset_residue_mv``, ``iu_c1_ua``,
       ``iu_c2_ua``; ``unit`` bench ``iu_spread_pct``; ``comparator`` bench
       delay change over 0.1 to 0.3 V
   * - 16
     - minor
     - Three comparator decisions a stage give 0.19 LSB rms of noise.
     - Budget corrected.
     - ``comparator`` bench ``vnoise_uv``; the ``model`` bench draws the
       noise of ``comparator_noise`` at each corner into every decision
   * - 17
     - serious
     - Nothing returned the stage state to its start after an aborted
       conversion or an overrange, so a conversion after PD in mid-conversion
       could start with the parity inverted and the offset adding.
     - The logic holds ``init`` high while idle and at every START; ``init``
       and PD force the parity, both latches and the MSB state in the drivers.
     - ``wake`` bench: PD raised inside a conversion (``code_shift_lsb``) and a
       conversion after an overrange (``overrange_shift_lsb``), every corner
   * - 18
     - serious
     - Test levels 0.5 T apart give the later stages the same residue at every
       level, so the endpoint fit hides their errors.
     - convert16 uses 8.5 + 15k LSB and convert8 5.5 + 35k LSB.
     - ``code_error_typical`` and ``code_error_corners`` rows
   * - 19
     - serious
     - The power-down figure left out the drivers, which leak on VDDD.
     - ``idd_na`` is the VDDA current (IREF included) plus the VDDD current.
     - ``powerdown_current`` row
   * - 20
     - blocking
     - Found by simulation of the first blocks: a PMOS input pair on the
       capacitors needs a Vsg of 1.06 V at tt and 1.15 V at ss, so its tail
       would sit above VDDA at 0.8 V input, and the 0.75 V level never
       tripped at ss.
     - Source followers on the capacitors, with the comparator's low-Vt NMOS
       pair on their outputs (0.5 to 1.4 V over the corners).
     - ``comparator`` bench at 0, 0.1, 0.3 and 0.75 V (0.6 V at ss), every
       corner; convert8 at every corner
   * - 21
     - blocking
     - The parity flip-flop in the drivers took one phase from ``bb`` and the
       other from ``bd``, so master and slave were open together for about
       0.1 ns at both edges of b. At ff, mismatch sample 19, the parity did not
       toggle and gain_21 read -2.27; a whole-converter run at tt with a 50 ns
       maximum step coded 40.5 LSB as 85.
     - An interlocked static flip-flop: the master is open only while a is
       high and b low, the slave only while b is high and the master is shut,
       each waiting for a late copy of the other. Clocked inverters write both
       latches, and small hold capacitors keep the stage latches.
     - ``drivers`` bench ``wrong_steps`` = 0 at every corner and in 20 samples
       at ff (``make drivers-sequence``); ``make solver-check`` (equal codes at
       10 and 5 ns); ``residue_order`` row, 20 samples at every corner
   * - 22
     - serious
     - The residue bench measured its own numerics (trapezoidal integration at
       a 10 ns step gave 2.0079 and 2.0257 with no mismatch) and the history
       of its two sequences.
     - Gear at reltol 1e-5, three residue lengths each way with a fitted
       slope, stage 2 fitted with the stage 1 length before it as a second
       term, a settled ``vcas_u`` before every sequence, and the nominal run
       repeated at half the step.
     - ``residue_step`` row (``gain_step_diff`` at most 0.001, every corner);
       ``residue_order`` row
   * - 23
     - serious
     - The converged nominal gain was 2.0022 (C1 to C2) at tt and up to 2.0054
       at ff. The cause was not a C1 and C2 asymmetry: after the trip-a reset
       a 0.5 uA follower was still about 15 mV from settled, and the rest of
       its fall coupled into X through its gate.
     - Followers at 2 uA and the comparator input pair halved, so a follower
       settles within the reset; the nominal gains are within 0.05 % of 2 at
       every corner on the schematic.
     - ``residue_gain_12`` and ``residue_gain_21`` rows; ``core_residue_gain``
       on the extracted core
   * - 24
     - serious
     - Offset and gain moved with the corner and clipped both ends of the
       input range: the RC pedestal one-shot spanned 134 to 227 ns, a dark
       input coded 0 at tt and ff, and at ss 4 Iref would have coded about
       260.
     - The pedestal is a unit segment (Iref/4) into the copy node for the
       one-clock sample, the copy is 15/16 of the photocurrent, and K = 8.
     - ``dark_code`` (1 to 15) and ``full_scale_code`` (at most 254) rows,
       every corner
   * - 25
     - serious
     - Signals made on VDDD gate PMOS switches sourced on VDDA. With VDDD at
       1.62 V and VDDA at 1.98 V a convert8 group at ff coded 5.5 and 40.5 LSB
       as 120 and 0.
     - VDDA and VDDD are one supply, joined on the chip's grid within 50 mV,
       as the ports table states. The L = 0.15 off-switches are L = 0.5.
     - ``supply_split`` row at ff (VDDD 50 mV above and below VDDA)
   * - 26
     - serious
     - A whole-converter conversion cost about 2.8 CPU-minutes and a CI run
       about 210 CPU-minutes, beyond what a 2-core machine can run in
       120 minutes; the converter bench's own parallel runs oversubscribed the
       cores.
     - The converter bench runs a quarter as many decks at once as the
       machine has cores, up to five conversions back to back in each, and
       ``.ci/run`` prints its CPU time. The residue deck runs three sequences
       with the stage 2 history fitted, the clock pin has no source
       resistance, and the drivers have fewer gates in each cascade. The last
       clean-clone runs took 199.1 and 171.8 CPU-minutes with the model, the
       flow and three planted faults.
     - The cost that ``.ci/run`` prints in runs of its reference deck, over
       its budget of 100 and listed as ``ci-cost`` in ``signoff/pending``
   * - 27
     - serious
     - Found on the first extraction of the drawn core: 12.3 fF between the C1
       and C2 wiring raised both residue gains by about 2 Cc/C, which put
       gain_12 above 2.006 at tt, because the twin capacitor is held in reset
       while the other one charges.
     - Grounded shields between the C1 and C2 wiring, which leave 0.10 fF.
     - ``core_residue_gain`` row; residue rows on the extracted core
   * - 28
     - serious
     - Under mismatch at ss, 4 Iref coded 255 in two of eight samples,
       because the untrimmed gain spreads about 2.5 % rms.
     - Copy at 5/6, removal matched to the copied floor.
     - ``full_scale_code_mismatch`` and ``dark_code_mismatch`` rows;
       ``make ends-mismatch``
   * - 29
     - minor
     - The conveyor deck left the pedestal off the copy node, so with no light
       that node emptied and the phase margin read 49.2 degrees at ss.
     - The deck feeds the pedestal's current into the copy node.
     - ``conveyor_phase_margin`` row
