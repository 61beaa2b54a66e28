Design notes
============

These are the failures met while the first transistor-level cut was built, each
with its cause and the fix that went in. Figures name the bench and the corner
that showed them, all on the schematic.

Reference unit and core
-----------------------

Steering cascodes out of headroom
   The kit's ``pfet_01v8`` needs a Vsg of about 1.07 V at 0.5 uA (1.15 V at
   ss, -20 C), so standard-Vt steering cascodes would have needed ``vcas_u``
   near 0 V at ss. The fixed, steering and copy cascodes are ``pfet_01v8_lvt``,
   and the unit itself stays standard-Vt.

Long narrow PMOS without a model
   ``pfet_01v8`` with w = 1 and l of 6 or more stops at ss with "Pclm is not
   positive". Long devices use w = 0.8.

Fixed cascode margin
   The first sizing left 48 mV of saturation margin on the fixed cascode at
   ss. The ``vcas_u`` diode became W 3, L 4 and the steering cascodes W 8, L 1,
   which leaves at least 110 mV at ss with a capacitor at 0.78 V.

Leaky dummy on C2
   The dummy that gives C2 the drain load of the copy cascode on C1 had its
   source at VDDA, and at ff, 85 C it leaked 9 nA, enough for a 1.9 % path
   spread. Its source moved to ``icopy``, which holds it off.

Role-dependent capacitance of the comparator input pair
   With the comparator's PMOS pair on the capacitors (tail common to both
   sides), the tail follows the lower input, so the charge that a capacitor
   node carries depends on its twin's voltage. The unit bench gave
   ``role_cap_ff`` = -52.8 fF at tt (budget 3 fF), a residue gain near 2.011,
   and a held capacitor pulled up by 1.5 % of its twin's ramp. Low-Vt or
   smaller pairs still gave 6 to 26 fF. Each capacitor now drives only the gate
   of its own low-Vt PMOS source follower with the bulk on its source, and the
   comparator works on the follower outputs. The unit bench then gave
   ``role_cap_ff`` = -0.28 fF and ``hold_pull_pct`` = 0.0003 at tt.

Residue gain set by the followers' settling after a reset
   The residue bench splits each gain into the trip-a part (Y's ramp to X's
   level) and the trip-b part (X's ramp back to Y after its reset). On the
   first cut at tt both gains were about 0.0015 high (2.0019 and 2.0014), all
   of it in the trip-b part (1.0016 and 1.0018), while the trip-a part stayed
   within 0.0001 of 1. A follower's output is still falling when the 30 ns
   reset of its capacitor ends (about 15 mV left at 0.5 uA), and the rest of
   that fall couples into the capacitor through the follower's gate, so X
   restarts lower the higher it was held. No asymmetry between C1 and C2 above
   0.0005 remained once each measured stage followed a stage of fixed length.
   The attempts, nominal, gain_12 and gain_21:

   ========================================  ===================  ===================  ===================
   Core                                      tt                   ss                   ff
   ========================================  ===================  ===================  ===================
   First cut (followers 0.5 uA, pair W 24)   2.0019, 2.0014       not run              not run
   Followers at 2 uA (``XMB`` W 2 to 8)      2.0008, 2.0010       1.9998, 2.0003       2.0018, 2.0010
   Followers at 2 uA, pair W 24 to 12        2.0001, 2.0006       2.0001, 1.9997       2.0007, 2.0001
   ========================================  ===================  ===================  ===================

   These figures are taken at the bench's 20 ns maximum step, where the
   half-step check moved a gain by up to 0.0007. At a 10 ns step the last row
   reads 2.0002, 1.9999 at tt and 2.0000, 2.0001 at ss.

   The fast corner is the worst, because its reset lasts only 21 ns. The
   smaller pair lightens the follower output, so it settles within the reset.
   Widening the followers instead would not help, because their gate
   capacitance is what couples the fall into the capacitor. The 2 uA followers
   raise the follower's Vsg to about 0.85 V at ss, so with a capacitor at
   0.65 V, near the top of the MSB range there, the follower current source
   keeps only about 0.12 V at 1.62 V.

Comparator and drivers
----------------------

Input pair out of range
   A ``pfet_01v8`` W 5, L 2 pair needs a Vsg of 1.06 V at tt and 1.15 V at ss,
   so at 0.8 V input its tail would need 1.95 V. At ss the 0.75 V level never
   tripped. This, with the role-dependent capacitance above, led to the source
   followers.

Power-down leakage of short PMOS
   An L = 0.15 pfet leaks about 57 nA per um of width at ff, 85 C, and the
   comparator's output inverter alone drew 57 nA. The inverter went to L = 1,
   and every pfet in the drivers to L = 0.35 or longer.

Latch b set inside the trip-a reset
   The enable "A and not osA" glitched at the rising edge of A, because osA
   lags A (seen when the comparator already reads tripped at the MSB ramp).
   The enable is now taken from the RC-delayed copy of A.

Parity flip-flop failed to toggle at ff
   The slave's keeper fought the master's feedback driver while the two
   phases of b overlapped. The flip-flop now has a separate forward buffer and
   weak long-channel keepers.

B glitched and the parity toggled twice
   The self-hold of latch b raced the clear of latch a, one gate each. Latch a
   is now cleared from the buffered copy of b, two gates after b.

Charge sharing in the latch-b stack at ss
   Whether latch b set depended on the solver settings. The enable is formed in
   its own gate and placed at the bottom of the stack.

Parity flip-flop open on both sides at each edge of b
   Each transmission gate of the flip-flop took one phase from ``bb`` and the
   other from ``bd``, one inverter later, so at both edges of b the master and
   the slave were open together for about 0.1 ns and the loop through both
   could flip p. In the residue bench at ff (mismatch sample 19) p did not
   toggle at the second trip b, and a whole-converter run at tt with a 50 ns
   step limit coded 40.5 LSB as 85 instead of 39. The master is now open only
   while a is high and b is low, and the slave only while b is high. Each phase
   waits for a late copy of the other, so the two are never open together. The
   drivers bench reads at most 0.19 V on the lesser of the two openings
   (``parity_overlap_v``) and a hand-over of 0.15 to 0.36 ns
   (``parity_gap_ns``). Clocked inverters write and hold both latches, with no
   weak keeper, and init sets the slave through a NAND. The drivers bench
   checks the order of 64 steps over a conversion, a stage that reads trip a
   before b clears, a dark input and power-down, and prints ``wrong_steps`` and
   ``level_errors``, which must both be 0 (``make drivers-sequence`` runs it at
   every corner and over 20 mismatch samples at ff). After the change the 20 ff
   samples of the residue bench gave gains from 1.978 to 2.037 each way, off
   the limit but with no wrong sequence. The whole converter at tt coded 40.5
   and 200.5 LSB as 34 and 184 with step limits of 10 ns and 5 ns
   (``make solver-check``), and as 31 and 183 with a 50 ns limit.

Master overwritten from the slave's side
   A first version of the new flip-flop wrote the slave through a transmission
   gate from the master's output inverter, which also fed the master's keeper.
   When the slave opened, its hold capacitor shared charge onto that output,
   and in one ff mismatch sample of the residue bench the master flipped and p
   did not toggle. The clocked inverters load only gates, so nothing can drive
   back into p or into the master.

Latch b enabled before the trip-a reset ended
   The enable rose one gate before ``osa`` fell, so latch b could set while X
   was still held in reset. The enable now also waits for a copy of ``osa``
   two inverters late.

Latch nodes flipped inside one solver step
   With the interlocked flip-flop, drivers bench runs at ff with a 5 ns or
   10 ns step limit flipped the slave, or set latch b, with nothing driving
   either, in the step in which the RC one-shot's inverter crossed over. A
   0.1 ns step limit kept both. ngspice's step control does not resolve the few
   femtocoulombs that a 3 fF node moves (its charge tolerance is 10 fC), so a
   step that lands a latch in its other state can be accepted. Each stage latch
   (master, slave, ``a_hold`` and ``b_hold``) now carries a 20 fF MIM
   capacitor. The drivers bench then gives the same sequence and the same
   figures at step limits of 2.5, 5, 10, 20 and 50 ns and with trapezoidal
   integration, at every corner.

Drivers too slow to simulate
   The drivers held 233 of the 335 transistors of the residue deck, and most
   of its accepted time points lay at their switching events, whose cost grows
   with the number of gates that switch one after another. Each steering
   signal (u1, u2) is now one complex gate of p, its complement, ``toxb`` and
   ``toyb`` in place of the chain through ``tox``, ``toy`` and the select
   gates. The dump signal is formed from ``arm``, a and b, so it no longer
   pulses while u1 and u2 swap. Each reset output is one complex gate on
   ``osab``, ``osbb``, ``inib`` and p. The slave's NAND output is p itself,
   and the slave node serves as its complement, one gate ahead of p. The trip
   output drives from ``bb``, the copy's pass pfets take ``cdon`` and ``c1on``
   as their complements, and the unused arm and sample buffers are gone. The
   latch-b enable takes ``ramp_ab`` directly, because it has fallen to about
   0.3 V by the time ``osa_late`` falls. The drivers now have 205 transistors.
   The residue deck's first pass at tt takes 21,081 accepted time points and
   102,102 iterations instead of 23,227 and 114,018, and the gains moved by
   at most 0.0005 at any corner.

Unit cascode gates without their pass pfet
   Driving ``gu1``, ``gu2`` and ``gud`` through the nfet to ``vcas_u`` alone,
   without the inverter and the pass pfet, failed the drivers bench. Its
   divider puts ``vcas_u`` at 5/9 of the supply, 1.0 V at tt and 0.9 V at ss,
   so the nfet has only 0.7 to 0.8 V of gate drive. The bench read 8 level
   errors at tt, where a gate took 18.8 ns to fall to 0.78 VDD, and 21 at ss,
   where it took 860 ns. In the macro ``vcas_u`` sits at 0.40 to 0.94 V, but the
   pass pfet and its inverter stay, and the copy's gates keep theirs as well.

Slow mirror in the folded comparator
   The first folded cascode on the followers had delays of 150 to 190 ns and a
   3 to 8 ns spread over trip levels, because its W 2, L 8 mirror put 270 fF on
   a low-current node. A small mirror (W 0.5, L 8) and a small second-stage
   gate fixed it.

Level-dependent falling delay
   Without a clamp the first-stage output rose to the cascode's drain, the
   cascode left saturation and its recovery depended on the level, giving a
   7 to 8 ns falling spread. A PMOS clamp on that node, gated by the bias,
   fixed it. A tail equal to the folding current emptied a drain node after
   long overdrive, so the tail is now 13/16 of the folding current.

Crowbar current in the comparator's second stage
   An inverter on the first-stage output drew 0.73 uA at ff with the output
   high. It became an NMOS common-source stage with a 0.22 uA PMOS load.

Offset and noise above their budgets
   The comparator alone has about 2 mV of offset sigma, but the core's
   followers add about 6.5 mV (their current sources enter at 1.23 times their
   Vt mismatch, and the lvt segments run at gm/Id of about 8), for 6 to 7.6 mV
   in four recorded attempts against about 6 mV. The input noise from 10 kHz
   to 10 MHz is 0.57 mV at tt, 0.42 mV of it from the followers, against
   0.3 mV. The followers then went to 2 uA each (see the residue gain notes)
   and the input pair to 12 um2 a side. The comparator bench gave 6.31 mV of
   offset sigma over 10 mismatch samples at tt, and comparator_noise 0.44 mV
   rms, both on the schematic. Both stay in ``signoff/pending``.

Rising delay against trip level at ss
   At ss, -20 C and 1.62 V a follower needs about 0.9 V of Vsg, so with a
   capacitor at 0.6 V its current source ``XMB`` keeps 0.13 V against a Vdsat
   of 0.12 V, and with one at 0.75 V it is in triode. The follower gain near
   the crossing then falls from 1.02 to 0.84, the ramping follower lags its
   capacitor by 10.2 ns in place of 8.4 ns, and the first stage sees the
   slower ramp. The comparator bench gave 57.6 ns of rising delay from 0 to
   0.33 V and 61.5 ns at 0.6 V, and the model bench's block runs gave 77.8 to
   78.1 ns up to 0.3 V and 89.1 ns at 0.75 V, against 3 ns of spread in the
   plan. The attempts, from the comparator bench at ss (rising delay in ns at
   each trip level, then the rising and falling spreads in ns, the supply
   current in uA with the followers' and the nominal offset in mV):

   ==================================  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======
   Comparator                          0       0.1     0.16    0.3     0.33    0.6     Spread  Falling  Idd      Offset
   ==================================  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======
   Unchanged                           57.599  57.579  57.559  57.567  57.586  61.457  3.898   2.966    7.2164   0.15669
   Reference at the followers' drain   57.567  57.54   57.516  57.513  57.526  61.638  4.125   2.972    7.2325   0.15675
   Followers at 2/3 of their current   59.242  59.226  59.202  59.202  59.211  61.082  1.88    1.741    6.5821   0.15623
   Five folding and five tail units    45.898  45.963  45.975  46.021  46.046  48.853  2.9551  2.953    9.2101   -0.26799
   The same with the mirror at L = 4   37.958  38.032  38.062  38.16   38.195  40.798  2.8402  2.714    9.1903   -0.35995
   ==================================  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======

   At tt the top level is 0.75 V:

   ==================================  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======
   Comparator                          0       0.1     0.16    0.3     0.33    0.75    Spread  Falling  Idd      Offset
   ==================================  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======
   Unchanged                           55.057  55.037  55.014  55.003  55.025  55.528  0.525   0.4007   7.4484   -0.26507
   Reference at the followers' drain   55.052  55.029  55.004  54.983  55.001  55.493  0.51    0.4145   7.4514   -0.26504
   Followers at 2/3 of their current   56.79   56.782  56.792  56.768  56.757  57.101  0.344   0.4143   6.7654   -0.26843
   Five folding and five tail units    42.782  42.872  42.899  42.946  42.983  43.579  0.7967  0.4092   9.4412   -0.53395
   The same with the mirror at L = 4   34.533  34.618  34.658  34.772  34.781  35.485  0.9521  0.4318   9.4365   -0.7724
   ==================================  ======  ======  ======  ======  ======  ======  ======  =======  =======  =======

   The first attempt took ``vbf`` from a reference device whose drain sat
   one low-Vt PMOS Vsg (W 4, L 0.5) above the tail, close to the followers'
   outputs, so that the followers kept their current near the top. The delay
   at 0.6 V grew, because a source driven further into triode lowers the
   follower gain further. The second attempt made ``XPF`` W 3, which cut the
   followers' current to 2/3 and lowered both their Vsg and their sources'
   Vdsat.
   It met the spread, but every delay grew by about 1.7 ns and the input
   noise at tt (``comparator_noise``) rose from 439.23 to 465.44 uV. A third
   attempt, run on a copy of the comparator bench, placed a replica of
   ``XMB`` (W 1.2, L 4) whose drain was held one NMOS Vgs above the tail by a
   diode into the tail, so that the pair took the current the replica lost
   near triode. It gave 3.34 ns of spread at ss with the pair at 0.8 uA in
   place of 1.2 uA. With a fourth tail unit and a fourth folding unit a side
   it gave 3.37 ns, against 3.44 ns for the same units without the replica,
   so the replica was dropped.

   The loss at the top scales with the time the first stage takes to swing
   ``o1``, so a faster first stage shrinks it. Five folding units a side and
   five tail units keep the tail 20 % under each side's folding current, and
   a mirror of L = 4 in place of L = 8 halves the gate load on ``n2``. This
   comparator is kept. It draws 1.99 uA more at tt, and its delay rises with
   level at ff (1.1809 ns of rising spread in place of 0.6052 ns). What is
   left at ss is mostly the follower's longer lag, about 1.7 ns at 0.6 V,
   which the comparator cannot reach.

   Over 10 mismatch samples at tt the offset sigma was 6.31 mV unchanged,
   3.99 mV with five units and 3.77 mV with the mirror at L = 4. The added
   devices move the seeded draws to other devices, though. With six inert
   devices in their places, the unchanged comparator gave 3.98 mV over the
   kept one's draws at tt and 4.16 mV at ss, where the kept one gives 3.97 mV
   (the benches' sample decks rerun with the cells swapped). The offset is
   therefore about the same, and 10 samples move its sigma by more than that
   when only the draws change. Over those draws at ss the rising spread
   reached 6.38 ns (6.96 ns unchanged) and the falling spread 7.05 ns
   (7.82 ns unchanged), so under mismatch the level-dependent part of the
   offset, not the nominal delay, sets the spread there. At tt the rising
   spread reached 1.97 ns in place of 1.32 ns. The input noise
   was 404.63 and 408.09 uV. The kept comparator gave these figures in the
   model bench's block runs and on the nominal residue bench, with the
   unchanged comparator's in parentheses:

   ======================================  ===================  ===================  ===================
   Figure                                  tt                   ss                   ff
   ======================================  ===================  ===================  ===================
   Delay at 0, 0.1, 0.3 and 0.75 V (ns)    45.474 to 46.464     56.217 to 59.347     35.365 to 36.755
                                           (63.688 to 64.198)   (77.841 to 89.091)   (49.539 to 50.579)
   INL (LSB)                               0.1879 (0.1622)      0.191 (0.3514)       0.2599 (0.2554)
   gain_12, gain_21                        2.0024, 2.0018       2.0016, 2.0009       2.0032, 2.0024
                                           (2.002, 2.0014)      (2.0016, 2.0009)     (2.0029, 2.0024)
   ======================================  ===================  ===================  ===================

   At ss the delay still spreads 3.13 ns in the model bench, 0.13 ns over the
   plan, all of it at 0.75 V, where the followers cannot stay saturated at
   1.62 V. The residue runs had no order errors, and the power bench read
   28.087 uW at tt.

Conveyor and bias
-----------------

Mirror without headroom
   A ``pfet_01v8`` diode needs 1.1 to 1.3 V of Vsg at these currents, which
   left M1 no headroom at ss. The conveyor's mirror devices are low-Vt.

Regulator starved at ss
   The regulator's feed was mirrored from the branch that sets ``vcas_c``,
   which clamps at ss, and the loop gain fell to 0.1 to 0.9. The feed has its
   own diode branch.

Oscillation with no light
   The bias-removal cascode was gated from the regulator output, so when the
   copy node collapsed with no light its charge kicked the loop into
   oscillation. The sinks are now self-cascoded with no tie to the loop.

Copy output impedance
   The copy node swings about 0.2 V with the log of the current, which gave
   1 to 5 % copy error. The copy is a cascoded mirror biased from the feed
   diode, with a replica of the steering cascode under the diode's cascode so
   the diode's drain follows the copy node.

Slow wake of the conveyor
   Three nodes took 4 to 12 us to settle after PD: the feed gate line with large
   cascode gates, 2.3 pF of input diode on the bias line, and the ``vcas_c``
   decoupling at ff. Smaller cascodes, a 0.2 uA level branch and a smaller
   low-Vt decoupling capacitor brought the copy to 3.5 to 3.6 us with no light.

Dead zone with no light
   A zero or negative copy offset empties the copy node and clamps dark inputs.
   One removal unit is weakened (L = 12.5), giving +17 to +40 nA of offset.

Leaky copy in power-down
   A large low-Vt copy device leaked 12 nA at ff through the core's dump
   cascode. Standard-Vt switches in the sources of the diode and the copy fix
   it.

Decoupling capacitor collapsed at ff
   A ``pfet_01v8`` gate capacitor loses its capacitance once ``vcas_c`` is near
   1 V. It is a low-Vt device now.

VDDA and VDDD apart
   The drivers make ``pda`` and ``pdab`` on VDDD and the cascode-gate
   pull-ups on VDDA, so the macro needs the two pins on one supply. With VDDD
   at 1.62 V and VDDA at 1.98 V a convert8 group at ff coded 5.5 and 40.5 LSB
   as 120 and 0. The ports table now states one supply, joined on the chip's
   grid within 50 mV. The ``supplies`` bench converts 128.5 LSB at ff with
   VDDD 50 mV above and below VDDA and coded 123 all three times on the
   schematic. The off-switches that were L = 0.15 in the bias, the comparator
   and the conveyor are L = 0.5 now, against leakage across the two pins.

Two operating points of the beta multiplier
   The operating point found the zero-current state at ff, 1.62 V. The conveyor
   bench gives ``.nodeset`` on the bias nodes; the start-up circuit handles the
   transient cases.

Copy linearity under mismatch
   The copy error is 0.014 % of full scale nominally but 0.13 to 0.49 % in three
   mismatch samples at tt, because the low-Vt mirror pair runs in moderate
   inversion, so a Vt mismatch gives a ratio error that changes with current.
   Three attempts are recorded, each from ``signoff sim ... copy --samples 3``
   at tt on the schematic, with the conveyor bench at every corner:

   1. Mirror area doubled: no clear change.
   2. Diode W 40, L 4 (copy 37.5/4), deeper in weak inversion with twice the
      area: 0.024 to 0.157 %, with a worst phase margin of 51.9 degrees at ss
      (49.2 with the mirror as it is), but the copy settled 4.1 us after PD in
      one sample, against 3.6 us.
   3. Diode W 40, L 2, the same area as now: 0.045 to 0.167 %, and the phase
      margin fell to 35 degrees at ss, below the 45 degree limit.

   Neither reaches 0.1 %, and the second spends most of the 4 us wake budget,
   so the mirror stays at W 10, L 8 (0.11 to 0.48 % with the 15/16 copy). The
   item stays in ``signoff/pending`` with these figures.

Phase margin read low in the conveyor deck
   After the conveyor's off-switches went to L = 0.5 and its source switches
   to W 12, L 0.5, the worst phase margin in the conveyor bench fell from 102
   to 49.2 degrees (ss, zero input). The drop came from the deck, which left
   the core's pedestal segment off the copy node. With no light the 15/16
   copy of the floor bias, smaller than the removal, emptied that node
   (0.11 V at ss), which the macro never does. With 0.125 uA fed into the
   copy node as the pedestal does, the same conveyor read 102.7, 102.6 and
   103.7 degrees at tt, ss and ff (``signoff sim`` of the conveyor bench).
   The deck now feeds the pedestal's current into the copy node.

Integration
-----------

Wrong stage sequence with long time steps
   With a 100 ns step limit the whole converter ran three times faster, but at
   some trips latch b set without latch a: one implicit step spanned the
   comparator crossing, the 30 ns reset one-shot and the latch-b enable, and
   the solver settled on the wrong state. With the default reltol of 1e-3 the
   MSB trip also moved by 11 to 19 ns (up to 1.2 LSB) against a 0.5 ns-step
   run. The converter benches now run with a 10 ns step limit and reltol
   1e-4, which kept every trip within 1 ns of a 5 ns-step run.

Convert16 too slow for CI as one run
   Sixteen conversions take about 800 us of transient, over 15 minutes in one
   ngspice run at that accuracy. The convert16 and convert8 benches split
   their levels into groups of up to five, one ngspice run each from power-up,
   run in parallel by ``benches/converter.tcl``.

Dark code spread over corners
   The pedestal was the unit into C1 for an RC one-shot of 134 ns at ff and
   226 ns at ss, 8 to 17 LSB. A dark input coded 2 at tt, 6 at ss and below 0
   at ff with K = 13. A capacitor stepped onto C1 was the first plan, but its
   step follows the supply by 10 %. The pedestal is now one more unit segment
   (Iref/4) in the core whose cascode feeds the copy node, so it rides on the
   copy into C1 for exactly the one-clock sample. It adds 16 LSB set by a
   device ratio and the clock, and the RC one-shot is gone. The same current
   keeps the copy node from emptying with no light, so the bias removal is
   matched again (its weakened unit is back at L = 8). With K = 8, runs of
   ``benches/converter.tcl`` with ``-ends`` on the schematic coded a dark
   input 6, 8 and 3 at tt, ss and ff.

Top of the input range above code 255
   With a code gain of 1, a dark code of at least 1 puts 4 Iref at code 257
   or more, so no K keeps both ends inside the codes. At ss the first cut
   already coded 250.5 LSB as 255. The conveyor's copy is 15/16 of its diode,
   which gives a code gain of 0.9375. The same runs coded 4 Iref 246, 251 and
   242 at tt, ss and ff, and code 255 is reached near 4.1 Iref.

Top of the input range clipped under mismatch
   With the 15/16 copy, 4 Iref coded 246, 251 and 242 at tt, ss and ff on
   the nominal devices, but the conversion gain has no trim. The ``ends``
   bench (dark input and 4 Iref, extracted core) coded 4 Iref 255 in samples
   1 and 8 of eight at ss, and ``make ends-mismatch`` coded it 255 in one of
   20 samples at tt and two of 20 at ss. DC runs of the gain chain (bias,
   reference mirror, conveyor and core at 2 uA, 30 mismatch samples a
   corner, scratch decks outside the project) put the spread of the 4 Iref
   code at 6.7 codes rms at ss. By the kit's mismatch coefficients and the
   devices' gm/I at ss, the unit against its master (four 0.8/8 segments
   each) gives about 1.6 % rms of gain, the copy mirror 1.2 % and the NMOS
   mirror 0.9 %. Larger devices are bounded by the wake, because the IREF
   node slews at 0.5 uA from power-down, and by headroom at ss, where
   ``vbp`` sits at 0.40 V. With a 4/5 copy, doubling the copy pair's area
   took the spread only from 5.8 to 5.4 codes in the same DC runs, so the
   fix is headroom.

   A 7/8 copy with the removal unchanged leaves the copied floor 62.5 nA
   short of the removal, which the 125 nA pedestal has to make up, and in
   one of the 30 ff samples of the DC runs the copy node emptied with no
   light. The floor is now six 0.1 uA units (0.6 uA), the copy is five of six
   equal fingers of the diode, and the five removal units take out exactly
   the copied floor, so the pedestal alone sets the dark offset, whatever
   the copy ratio. K stays 8. The DC runs predicted dark codes of 9.0, 10.1 and
   8.3 and 4 Iref codes of 224, 228 and 222 at tt, ss and ff, with about five
   standard deviations of margin at each end. ``make ends-mismatch`` on the
   final circuit (20 samples a corner, extracted core) coded the dark input
   6 to 12, 8 to 13 and 5 to 12 and 4 Iref 212 to 230, 214 to 237 and 210 to
   227 at tt, ss and ff.

   The first cut of the 5/6 copy kept the copy's source switch at the
   diode's width and the diode's steering replica at W 11.6, and the copy
   bench read a copy error of 0.069 % on the nominal devices at tt, against
   0.030 % for the 15/16 copy. The copy's switch carried 5/6 of the diode's
   current through the same width, so the two mirror sources sat apart by a
   drop that grows with the current, and the replica held the diode's drain
   on the copy node only near full scale. The copy's switch is now 5/6 of the
   diode's (W 10), and the replica is W 15, which tracks the copy node over
   most of the range (W 10, 11.6, 13, 15 and 18 gave 0.063, 0.044, 0.029,
   0.011 and 0.013 %). The copy error is now 0.011, 0.006 and 0.014 % at tt,
   ss and ff on the nominal devices, and 0.23 to 0.52 % in three mismatch
   samples at tt.

Gain of the unit against IREF over corners
   The first CI run gave a code gain of +1.9 % at ss and -2.6 % at ff in
   convert8, and the top level clipped at 255 at ss (code error 4.0 LSB). The
   unit bench showed the unit at 0.979, 1.005 and 1.026 times IREF at ss, tt
   and ff: the refmirror's NMOS mirror output sits at ``vbp``, 0.2 V below its
   diode at ss and 0.55 V above it at ff. Lengthening the NMOS mirror from 4 to
   16 um brought the unit to 0.987 and 1.010 times IREF at ss and ff. K went
   from 15 to 18 to centre the remaining offset and gain spread between the
   bottom and top convert8 levels. A cascoded NMOS mirror is the proper fix,
   once the unit's master leaves it headroom at ss.

Residue gain far outside its limit under mismatch
   The first residue bench measured each gain from two time-to-voltage
   lengths, about 1.2 and 1.7 us. In the CI run of the first cut the medians
   were 2.000, but only 22 of the 60 gain_12 values and 11 of the 60 gain_21
   values fell inside 2 +-0.3 %, and some ff samples gave gains of 4.9 or
   below 0. Three causes were found. The bench read its own numerics and
   history (see "Residue bench measuring its own history" under Benches), the
   parity flip-flop raced (see "Parity flip-flop open on both sides at each
   edge of b"), and the followers' settling set a systematic gain (see
   "Residue gain set by the followers' settling after a reset"). With all
   three fixed, ``signoff sim ... residue --samples 20`` on the extracted core
   gave gain_12 from 2.0015 to 2.0030 at tt, 2.0008 to 2.0020 at ss and
   2.0025 to 2.0038 at ff, and gain_21 from 2.0011 to 2.0021, 2.0001 to 2.0018
   and 2.0018 to 2.0029, with every stage in order. The extraction adds about
   0.001 to 0.002 to both gains over the schematic, all of it in the trip-b
   part.

CI over its CPU budget
   The first cut's CI run took about 210 CPU-minutes. The drawn core's cut
   printed the CPU time of ``.ci/run`` for the first time, 256.5 CPU-minutes
   against 200. Single runs measured on this machine put about half of it in
   the 63 runs of the residue rows (80 to 130 CPU-seconds a mismatch run,
   depending on how many other runs share the machine) and most of the rest
   in whole-converter conversions. Nearly all the time points of both lie at
   the drivers' switching events: a trip-b cascade flips about 60 nodes in
   4 ns at steps of about 10 ps, and a residue run spends 87 % of its 23,000
   points in such clusters. The attempts so far:

   1. A 20 ns maximum step in the converter benches (first cut's benches).
      The codes of solver_check and of convert8 at ss held, but the runs took
      as long, so the step stayed at 10 ns. With back-to-back conversions a
      20 ns step moved three of the thirty convert8 codes by one against the
      10 ns CI run (5.5 LSB at tt, 250.5 LSB at ss, 180.5 LSB at ff), so it is
      not used.
   2. Back-to-back conversions. Each converter run now converts up to five
      levels, and each START follows the last DONE by 4 us, the same settling
      time the photocurrent had before, so the idle tail of every 50 us slot,
      the tail after the last DONE (the run stops there) and three of every
      five power-ups are gone. A two-level run fell from 38,580 to 35,252
      time points, and convert8 at three corners from 15 runs to 6 (34.8
      CPU-minutes with three runs sharing the machine). Three codes moved by
      one against the isolated conversions: convert8's 110.5 LSB at ss (112
      to 113) and 180.5 LSB at ff (172 to 171), and convert16's 203.5 LSB
      (196 to 197). Each lies within half an LSB of a code edge on the fitted
      line, and the code errors went to 0.86, 0.71 and 0.57 LSB (tt, ss, ff)
      and stayed at 0.73 LSB for sixteen levels. A conversion now starts 6 us
      after the last one ended instead of about 20 us, so some state of the
      previous conversion still settles by a fraction of an LSB; what it is
      has not been traced. A first comparison had read every convert8 code
      unchanged, but that run had device bypass on (attempt 3). The core's own gain bench now runs the residue deck
      once, without its half-step pass, which the macro's residue rows keep.
   3. Device bypass (``.options bypass=1``) took a quarter off a residue run
      and a converter run, but it moved the code of 40.5 LSB at tt from 43 to
      44 and gain_21 of a mismatch sample by 0.0003, so it is not used.
   4. A residue deck of three sequences, each with two stages of one length,
      would cost a third less, but stage 2 then follows a stage 1 of its own
      length and gain_21 read 0.0006 to 0.002 low in seven samples at tt (see
      "Residue bench measuring its own history"), so the deck keeps five.
   5. A clock made of a smooth tanh edge in place of the pulse source, to
      spare the solver its restarts at the pulse's corners, made a run slower.
   6. Looser solver tolerances on the nominal residue deck at tt, against
      2.00199 and 2.00142 at reltol 1e-5 and a 20 ns step (109 s, 23,227
      points): reltol 3e-5 (70 s) and 1e-4 (48 s) put stages out of order,
      because the trip-a reset started before the comparator crossed; trtol
      14 (84 s) moved gain_12 by 0.0012 and trtol 30 (56 s) broke the order;
      reltol 1e-4 with a 5 ns step (72 s) moved gain_21 by 0.0008, and 1e-3
      with a 2 ns step (72 s) by 0.0012. Only reltol 1e-4 with a 2 ns step
      (92 s) agreed within 0.00003, which saves too little. None is used.
   7. A profile of a clean-clone CI run (ngspice runs timed one by one, 270.1
      CPU-minutes in all) gave 135.2 CPU-minutes to the residue rows, 49.3 to
      convert8, 28.5 to convert16 with its model block runs, 18.5 to wake,
      6.9 to power, 6.8 to the model bench, 6.7 to the planted fault that
      reruns it, 5.8 to core_gain and 5.4 to supplies. Block benches that no
      row uses are not run. The residue deck now runs three sequences of two
      stages in place of five sequences of eight stages, with the history of
      stage 2 fitted as a second term (see "Residue bench measuring its own
      history"). A mismatch run at tt fell from about 110 to about 72
      CPU-seconds, and the 20 samples at tt kept their gain ranges. The
      converter rig also drives the clock pin straight from its source: its
      50 ohm source into 20 fF put a 1 ps pole on every clock edge, and a
      first conversion at tt fell from 18,208 to 16,700 accepted points.
      convert8 at tt then gave the same ten codes as the profiled run (code
      error 0.86 LSB, dark code 5, 4 Iref at 246). Slower clock edges (5 and
      10 ns) saved under 2 % of the points and were not kept.

   With the model bench at three corners, the flow, the logic bench and three
   planted faults added, three clean-clone CI runs of the drawn core's cut
   took 246.2, 297.9 and 287.7 CPU-minutes (38, 46 and 44 minutes of wall
   time on 8 cores); the same work varies by a fifth between runs on this
   machine.

   The drivers were then cut down (see "Drivers too slow to simulate"): a
   residue run takes 10 % fewer iterations on 8 % fewer devices, and the
   power bench's two conversions at tt, run side by side with the old block,
   took 263,738 iterations against 287,050. With the three-sequence residue
   deck, the clock pin without its source resistance, these drivers and the
   five-unit comparator, a clean-clone CI run of commit a0141af took 199.1
   CPU-minutes in 30 minutes, and the run of commit da18ddc, after the
   residue deck's fix for a missing follower crossing, took 171.8
   CPU-minutes in 26 minutes, both on 8 cores, with every figure the same
   except the five voided residue runs of the first. The rest of each
   trip-b cascade is the parity flip-flop's interlock and the stage
   latches, which the notes above require.

   ``.ci/run`` now counts its cost in runs of a frozen reference deck (the
   residue deck and schematic blocks of commit f369d4c, one mismatch sample
   at tt, in ``tests/cases/reference``), timed beside the macro's sign-off
   run, against a budget of 100. The reference deck took 39 CPU-seconds a
   run alone on this machine and 50 with eight copies side by side. The
   residue rows alone run 63 residue decks, so they take about two thirds of
   the budget, and a whole-converter conversion (about 45 CPU-seconds at tt
   on its own) costs about as much as one reference run. Two solver settings
   were tried on a convert8 group of five conversions at tt (225 CPU-seconds
   as it stands): ``set xtrtol=7`` took 147 CPU-seconds but moved two of the
   five codes by one (14 to 13 at 5.5 LSB, 102 to 101 at 110.5 LSB), so the
   XSPICE trtol of 1 stays; logic bridges with 1 ns edges in place of
   100 ps kept the five codes and took 220 CPU-seconds, too little to be
   worth the slower edges. The clean-clone CI run of commit 6825877 took
   133.7 CPU-minutes and timed the reference deck at 43.4 CPU-seconds a run,
   so it cost 184.9 runs, and the budget stays in ``signoff/pending``.

Benches
-------

Residue runs voided by a missing follower crossing
   With the five-unit comparator the seeded draws fall on other devices, and
   in five of the 60 samples of a clean-clone CI run (tt and ss sample 9, ff
   samples 3, 9 and 19) the comparator tripped b before the followers
   crossed. The trip-b reset then ended X's ramp, the deck found the
   crossing only in the next sequence or not at all, and signoff voided the
   runs for a failed measure that other lines used. The crossing is now
   looked for only up to 20 ns after trip b. Where it is absent the hold
   levels are read at the comparator's trip, the deck prints that it tripped
   first in place of the trip-b delay, and the crossing is no longer a stage
   event of ``order_errors``; the bench lists ``t_fb`` as a measure that may
   fail. The same samples then gave order_errors 0 and their gains.

Unit bench reading the pedestal as dump current
   The pedestal segment feeds the copy node, and with the copy on its dump
   path its 0.125 uA left the core through the same VSS pin as the unit's
   dump current, so ``iu_dump`` read 0.62 uA and ``iu_spread_pct`` about
   25 % at every corner. The copy now goes onto held C1 while the dump
   current is read, so the VSS pin carries the unit alone and the clamp
   reads the pedestal (``pedestal_ua``). The wake is timed before the copy
   moves. ``signoff sim ... unit`` then gave ``iu_spread_pct`` of 0.016,
   0.010 and 0.13 % at tt, ss and ff, and ``pedestal_ua`` of 0.125, 0.123
   and 0.126.

Noise bench without its vectors
   ``comparator_noise`` saved only ``v(out)`` for its DC search, and the
   ``.noise`` run that followed then had no data ("no data saved for Noise
   analysis"), so the bench printed no figure. It now saves everything before
   the noise run, and gave 0.44 mV rms at tt.

Extremes deck without a maximum step
   The converter readout takes its maximum step from ``max_step``, which the
   converter bench sets, but the extremes deck includes the same readout and
   did not set it. It now sets 10 ns, as the converter bench does.

CPU time printed as zero
   ``.ci/run`` first piped ``times`` into awk. A pipeline runs ``times`` in a
   subshell, whose counters start at zero, so the first clean-clone run
   printed 0.0 minutes. ``times`` now writes a file in the main shell, and the
   next run printed 256.5 minutes.

Solver check judged in make
   ``make solver-check`` first compared its codes with an inline awk script, a
   second copy of the comparison in ``scripts/code_error.tcl``. It now calls
   ``scripts/solver_check.tcl``, which reads each run log and takes the largest
   shift with the tested procedures.

Active power never measured in the first CI run
   ``.meas ... param='{vdd}*(...)'`` failed in ngspice, so the power row had no
   value. The expression now names ``vdd`` without braces; the next run gave
   21.6 uW at tt.

Unit settling read during conversions
   The wake bench first took the last time ``vbp`` left a 40 uV band between
   the PD release and 160 us, a window that held the wake conversion itself,
   so the steering kicks gave about 40 us at every corner. The window now ends
   at the wake START (5.2 us after the release) and the reference value is the
   idle level between two conversions; the run gave 2.72, 3.95 and 2.88 us at
   tt, ss and ff. The figure cannot read above 5.2 us by construction.

Residue bench measuring its own history
   With trapezoidal integration and a 10 ns step the residue bench read its
   numerics, and with two sequences each way it read their history. It runs
   gear at reltol 1e-5. A stage 2 (C2 to C1) that followed a stage 1 of its
   own length read gain_21 about 0.001 low, because C2 starts its time to
   voltage from a reset residue that depends on its previous level. The
   first fix held every stage 2 behind a stage 1 of 1.45 us, in five
   sequences. The deck now runs three sequences of two stages, in which
   stage 1 takes 1.0, 1.45 and 1.9 us and stage 2 takes 1.45, 1.9 and
   1.0 us. Each gain_12 is the fitted slope of output time on input time, and
   gain_21 is fitted on its own input time with the stage 1 input time before
   it as a second term, whose coefficient the deck prints as ``history_21``
   (-0.0006 to -0.0018 on the nominal circuit at the three corners and
   -0.0003 to -0.0025 over the 60 samples of the CI run of commit da18ddc). Against the five-sequence deck,
   the 20 samples at tt moved by -0.00025 to +0.00013 in gain_12 and by
   -0.0007 to +0.0003 in gain_21, no more than halving the step moves the
   nominal gains, and the ranges stayed 2.0016 to 2.0029 and 2.0009 to
   2.0021. Each sequence starts with a 1.5 us init. With 0.3 us the stages
   of a sequence moved by 0.3 to 0.7 ns against the same stages after
   power-up, because ``vcas_u`` was still recovering from the previous
   sequence's kicks. With the first cut's 0.5 uA followers, identical stages
   also drifted by 0.1 ns a sequence, which the 2 uA followers removed. On the
   nominal circuit the deck runs again at half the 20 ns maximum step and
   prints ``gain_step_diff``, which the ``residue_step`` row holds under
   0.001; ``residue_order`` fails a run whose stage events are missing or out
   of order. A comparator with a large offset trips before its followers
   cross, so each trip is looked for from the start of its ramp, and the
   first deck that looked for it after the follower crossing flagged three
   good samples. Most of a run's accepted time points lie at the drivers'
   switching events, about 1,450 for each sequence's init and MSB trip and
   1,650 for each stage.

Converter readout of a single level
   A converter run of one level, as the supplies bench makes, stopped with
   "indexing a scalar": ngspice's ``compose`` makes a one-value list a scalar.
   The readout is now written level by level, with each level's value typed
   in.

Demo stopped by the model row
   ``signoff sim ... convert16`` exits non-zero while the model_agreement row
   has no model, which stopped ``make demo`` before it printed the codes. The
   demo now ignores that exit and fails only if the bench's log lacks a code.

Drawn core
----------

Device generators draw at the origin only
   In batch mode Magic's ``gencell`` places its instance through the window
   tools, which ``magic -dnull`` lacks, and each kit generator draws its device
   at the origin whatever the box. ``layout/tafslope_core.tcl`` therefore calls
   the generator's draw procedure at the origin, selects the new device and
   moves it to its place. The selection leaves the generator's p-well behind,
   and the capacitor generator sets the cell's fixed boundary to the last unit
   it drew, which gave the first GDS a stray 20 um boundary at the origin and a
   larger outline. The script erases the well after each move and sets the
   boundary to the finished outline.

Channel tracks failed metal3 spacing and area
   The via2 landing pads (0.33 um) were wider than the 0.3 um tracks, so two
   pads 0.3 um apart on one track left slivers under the spacing rule, and a
   track with a single stub fell under the metal3 minimum area. Tracks are
   0.34 um wide and at least 1 um long.

C1 and C2 loaded unequally by their tracks
   With the tracks ordered VSS, c1, vbpc, c2, the C1 track ran beside the
   full-width VSS track while the C2 track had only short neighbours, and the
   extraction gave C1 about 7 fF more to the supplies than C2 (0.2 % of gain
   in opposite directions). C1 and C2 now run between the two full-width
   supply tracks with a VSS shield track between them, and the extracted
   totals differ by 0.3 fF.

Coupling between C1 and C2 raised the gain both ways
   While one capacitor charges, its twin is held in reset, so a coupling
   capacitance Cc between them adds about 2 Cc/C to the residue gain in both
   directions. It does not cancel at the comparison. The first array had
   12.3 fF from lanes beside the other capacitor's plates and from the
   adjacent tracks, and the extracted core gave gains of 2.0075 and 2.0059
   against 2.0019 and 2.0012 on the schematic (residue bench with gear
   integration, tt). Every lane now runs between VSS shield lines in metal4,
   strapped to the bottom-plate sheet and opened only where an exit or a lane
   crosses them. The coupling fell to 0.1 fF and the gains to 2.0043 and
   2.0016. The first version of the openings also cut the plates under a
   vertical shield, which LVS reported as eight separate top plates.

Plate capacitance counted twice by the extraction
   Magic adds about 33 fF between the plates of every ``cap_mim_m3_1`` unit,
   from the metal4 top plate over the metal3 bottom plate, on top of the
   kit's model of the same unit. Each capacitor gains about 133 fF (4.4 %),
   equally for C1 and C2, so the gain holds, but the ramps on the extracted
   core run about 7 % slower than on the schematic.

Residue figures that move with the layout
   With the committed residue deck (trapezoidal integration, 10 ns maximum
   step) two extractions whose C1 and C2 agreed within 0.1 % gave gains of
   2.0213 and 1.9925, then 1.9943 and 2.0260, against 1.9987 and 2.0026 on
   the schematic. The same deck with gear integration at reltol 1e-5 gives the
   figures quoted above. The extracted core should be judged with the residue
   deck that converges.

Model and logic testbench
-------------------------

Comparator offset across a stage
   The offset does not cancel inside a residue stage. Y stops at X's level plus
   the offset at trip a, and X then ramps back to Y's level less the offset,
   so the stage lasts offset times C/Iref longer or shorter, with a sign that
   follows the parity. The six stages add up to 63 times that time against 64
   times in the MSB ramp, which leaves 1/64 of the offset in the code. A
   comparator that already reads tripped when the MSB ramp is enabled loses
   the MSB part but keeps the stages' part. With -60 mV of offset (more than
   the 41.7 mV pedestal) the model codes a dark input 15, not 0, and the logic
   testbench first expected the clamp. Its equation now carries both terms. A
   dark code well above its neighbours under mismatch therefore points to an
   offset beyond the pedestal.

Stray code at the start of the sweep
   With the plan's 0.44 mV of comparator noise, the conversion at 0 LSB coded
   9 and the rest of the first LSB coded 10 and 11, so the first fit took code
   10 as a whole code although the sweep never crossed its lower transition. The endpoint fit
   tilted, and INL read 0.68 LSB (seed 2). The fit now starts and ends at
   transitions with 1 LSB of sweep or more beyond them, and the same run reads
   0.46 LSB. Missing codes are still counted between the lowest and highest
   codes, so a missing code at either end is not hidden.

DNL of a noisy sweep
   The sweep converts once a step, 16 steps a LSB, so each transition level
   is found from a few conversions near it. With the typed-in typical
   parameters the model gives 0.055 LSB of DNL and 0.074 LSB of INL without
   noise, but 0.30 to 0.46 LSB of DNL and 0.32 to 0.46 LSB of INL over seeds 1
   to 3 with 0.44 mV of noise. Almost all of the spread is the comparator
   noise sampled by single conversions, and it leaves little margin on the
   0.5 LSB limit and misses the 0.3 LSB stretch row in two seeds of three.
   On the block parameters of the extracted core at tt (noise 0.439 mV from
   ``.noise``) the same sweep read 0.52 LSB of DNL. The model bench therefore
   sweeps in steps of 1/64 LSB, some 64 conversions a code, which read 0.18
   LSB of DNL and 0.16 LSB of INL on the same parameters. The sweep file
   carries six decimals of the input, since four made the 1/64 LSB steps look
   uneven to the linearity script, which then refused them.

Comparator delay that left out the followers' lag
   The block runs first timed the comparator from the followers' crossing.
   When the followers cross, C2 already lies about 2 mV above C1 at tt and ff,
   because the ramping follower lags its capacitor, which is about 13 ns of
   the ramp and 0.85 LSB of MSB time that the model would have missed. The
   delay is now timed from the capacitors' crossing, and the static offset's
   share (offset times the ramp's seconds a volt) is taken off it, since the
   model adds the offset on its own.

Planted C2 fault that stopped the model bench
   With one C2 unit marked dummy in the layout script, the block runs read
   C2/C1 near 0.76 and a C1-to-C2 gain near 1.76, but the stages after it ran
   out of order, so the residue deck printed no gains, the model bench
   stopped, and the CI run counted no row going from pass to fail. The patch
   stays in ``tests/faults`` as a listed miss. The model's planted fault is
   now a trip-a reset one-shot with a 20 um resistor in place of 240 um, which
   cut the reset to 4.8 ns and both gains to about 1.915, and gave 1.0 LSB of
   DNL, 3.8 LSB of INL and 3 missing codes at tt. Two milder slips were tried
   first and left the model's rows met: a C2 reset switch of 1.5 um in place
   of 4 um (gains 2.0014 and 2.0016) and a one-shot resistor of 80 um (reset
   11.5 ns, gains 2.0047 and 2.0044, DNL 0.25 LSB); 40 um gave 6.8 ns, gains
   near 1.987 and DNL 0.43 LSB.

Control logic flow
------------------

``make flow`` (``tclsh flow/flow.tcl``) takes ``tafslope_ctrl`` through the
stock OpenROAD flow on sky130_fd_sc_hd in ``build/flow`` and prints the
figures of the ``flow`` bench. These traps were met on the way.

Slack of each corner not in the flow's reports
   With ``CORNERS = slow fast`` the final report gives one worst setup and one
   worst hold slack over both corners, and ``report_worst_slack`` in this
   OpenROAD takes no ``-corner`` (STA-0562). ``flow/corner_slack.tcl`` runs as
   ``POST_FINAL_REPORT_TCL``, after the routed parasitics are read, and writes
   the worst path of each corner to ``6_corner_slack.rpt``.

Synchroniser inputs left untimed
   With ``set_max_delay`` alone on ``rst_n``, ``start``, ``pd`` and ``trip``,
   ``check_setup`` found the three first synchroniser registers unconstrained,
   although the reset's recovery path was timed. A zero input delay on
   ``clk`` makes every path start from the clock, so the 10 ns bound now
   applies to all four inputs. Their hold checks are false paths.

Liberty corners
   The kit has no fast library at 1.98 V. The fast corner is
   ``ff_n40C_1v95`` and the slow corner ``ss_100C_1v60``, which is beyond the
   specification's range at the slow end.

Cost and power
   A run takes about 3.7 CPU-minutes on one core, and pin access takes about
   50 s of it in global routing and again in detailed routing. The printed
   power uses the flow's default switching activity, not that of a
   conversion, so you should not compare it with the plan's 2 uW.
