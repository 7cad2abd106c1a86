Design review
=============

The plan was reviewed before design work. Each finding is a concrete case worked through the plan
by hand, with short models and with single-device runs, before the circuits existed. A second
review, by reading the plan and the specification, later added one case (S1), and a review of the
landed design added three (V1 to V3). A review of the built specification added W1 to W3 and L1,
and a review of the plan to draw the rest of the core added P1, P2 and P7. The table keeps
each finding, the case that failed, the fix, and the test or run that covers it now. A run that
belongs to a part not built yet is named as such, and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Monotonic switching let the comparator common mode fall from 0.60 V to 0.20 V, where a
       PMOS pair at slow lost most of its gm/ID; the last decisions were made at 2.5 times the
       budgeted noise, and the offset moved with common mode.
     - serious
     - Split-capacitor switching holds the common mode at 0.60 V, and the input pair is NMOS.
     - ``decision`` at slow and ``noise`` at every corner, both at 0.60 V common mode, on the
       extracted comparator (``signoff run``; figures in the README), and the same benches at the
       crossings of the ranges (``make crossings``). ``make mismatch`` records ``dc_transfer``
       over ten mismatch seeds (``doc/characterisation.rst``).
   * - R2
     - The logic took each decision on the edge that also reset the comparator, with a margin of
       two sub-nanosecond paths.
     - serious
     - An SR latch in the comparator holds the decision through reset. The clock gate is the
       kit's cell, instantiated by name. cmp gets a minimum input delay of 0 in the flow.
     - Whole-converter benches on transistors (``dc_transfer``, ``sine``, ``offset``,
       ``power``), and the flow's hold slack at fast with cmp at a minimum input delay of 0
       (``flow``, 0.119 ns on the routed logic, in the sign-off run inside ``.ci/run`` on a clean
       clone of e9dd8e6, 2026-12-24).
   * - R3
     - Planted faults on long rows and a 0.2 ns step would have taken CI past 30 minutes and a
       run past its time limit.
     - serious
     - Transients state a largest step of 1 ns. Faults will aim at short rows only.
     - Every transient deck states ``1n``. CI's own time (see the README).
   * - R4
     - A drive of 0.8 V peak on each side is 3.2 Vpp differential, twice the full scale.
     - serious
     - 0.4 V peak on each side.
     - ``sine`` (function_tt) drives 0.356 V peak on each side, -1 dBFS of 0.4 V, and its codes
       fit a sine to 0.46 LSB at tt (``signoff run``, 2026-12-24, comparator extracted, rest
       schematic).
   * - R5
     - The model had no DAC gain term, so it would miss the transistors by about 5 LSB at the
       ends.
     - serious
     - The model takes the DAC gain from a transistor run at its corner.
     - ``model_agreement`` at every corner: the model, with the DAC gain of its corner's block
       run, and the transistors convert the 21 DC inputs of ``dc_transfer`` to within 1 LSB (1, 0
       and 1 LSB at tt, slow and fast, model against transistors with the comparator extracted
       and the other blocks schematic, same sign-off run of e9dd8e6).
   * - R6
     - tst_en rising mid-frame gave the tester a frame without its start.
     - minor
     - tst_en is sampled at eoc.
     - The logic bench toggles tst_en mid-frame both ways, and its Python reassembly of the test
       stream must give the corrected code of every framed conversion (``stream_reassembly``, 0
       mismatches over 984 frames, logic with the model, same sign-off run of e9dd8e6).
   * - R7
     - A static droop bench saw no voltage across the off switch and no comparator.
     - minor
     - The droop bench samples +full scale, applies -full scale, sets the bottom plates to the
       end state and clocks the comparator.
     - ``droop`` at fast.
   * - R8
     - The top-plate parasitic scales every DAC step, so the full scale shrinks below 1.6 Vpp.
     - minor
     - Cp stays small, and the input-sampled units of S1 restore the range.
     - ``dc_transfer`` prints its saturation margin at every corner.
   * - R9
     - MSB settling used nearly the whole correction range, leaving nothing for noise.
     - minor
     - MSB drivers settle to 0.7 LSB at slow.
     - ``settling`` at every corner, held at 0.7 LSB by the project's row (0.632 LSB at slow, see
       V1). The model takes each step's time constant and the comparator's noise from block
       runs at its corner, and its SNDR row holds at every corner (59.1, 59.9 and 57.3 dB at tt,
       slow and fast, model, same sign-off run of e9dd8e6).
   * - R10
     - A rule of every terminal pair below 1.32 V cannot hold for a bootstrapped switch, and the
       gate pull-down truly saw 2.3 V.
     - minor
     - The rule is Vgs, Vgd and Vds of every device. A series NMOS with its gate at vdd sits in the
       pull-down.
     - ``bootstrap`` prints the largest device voltage over track and hold cycles, held by the
       project's row at every corner (see V2). The row is unmet at 1.337 V at fast (``signoff run``, 2026-12-24, schematic),
       from edge overshoot of nodes that sit at the supply, and stands in ``signoff/pending``.
   * - R11
     - The CDAC power budget was ten times the charge drawn, so it would hide a large fault.
     - minor
     - 0.3 uW for the DAC and drivers.
     - ``power`` prints the reference energy a conversion on its own line: 1.99 pJ at tt (0.40 uW;
       the sign-off run inside ``.ci/run`` on a clean clone of 377796b). That is over the 1.5 pJ
       that the budget allows, since the drawn lines charge their capacitance to the other lines as
       well (design notes, "Reference energy over the plan's allowance"); the power row holds.
   * - R12
     - The plan said an unsettled step can only read 0 where 1 was right; either error occurs.
     - minor
     - Wording. The -1 LSB offset recentres the window, so B is never high.
     - The logic bench's ``logic_msb_short`` and ``logic_all_short`` cases leave the MSB steps
       short through the model, and its self-checks and ``correction_adds_only`` find 0 failures
       (logic with the model, sign-off run of e9dd8e6); ``dc_transfer`` prints raw and corrected
       errors side by side.
   * - R13
     - An analog configuration that includes the locked models file stops with "kind is already
       set".
     - minor
     - The comparator's analog configuration keeps its own limits.
     - ``signoff/comparator.toml`` includes ``signoff/comparator.limits.toml`` alone, and
       ``signoff run`` of it passes its DRC, LVS and decision-time row in CI.
   * - S1
     - Every DAC step is scaled by Ctot/(Ctot + Cp), so at fast +0.77 V and +0.80 V both read
       1023, and about 22 LSB are lost at each end. Inputs that stop at 0.75 V hide it.
     - serious
     - While tracking, the b6a units (128 fF a side) have their bottom plates on the input through
       a small second switch driven by the same boosted gate. Their tristate drivers return them to
       vref when the sample is held, which takes back the input charge of up to 128 fF of Cp and
       puts the full scale about 4 % above 1.6 Vpp with the estimated 58 fF (``dc_transfer``,
       schematic). The DC inputs now span -0.8 V to +0.8 V.
     - ``dc_transfer`` at every corner, with the project's row on its saturation margin.
   * - V1
     - The correction never worked: ``dc_transfer`` printed ``corrections_made`` 0, 0 and 1 at
       tt, slow and fast (``signoff run`` of b39456f, schematic), since the b8 drivers (about 3 ns on 0.4 pF) settled some 60 time
       constants before the next decision.
     - serious
     - rhigh in the switching branch of each b8 and b7 half (14 um and 33 um) leaves the step 0.5
       to 0.7 LSB short at slow. Every PMOS that holds a plate without rhigh is 1.3u, so that the
       comparator's clock kick stays common mode whatever the code (design notes,
       "Code-dependent kick").
     - ``settling`` at every corner holds each step's error at 0.7 LSB or less (0.632 at slow,
       0.048 at tt, 0.0014 at fast) and the b8 and b7 steps at 0.5 LSB or more at slow (0.584);
       ``correction`` with 0 step-backs and 0 skipped codes at tt, slow and fast, and 5
       corrections at slow; ``dc_transfer`` prints ``corrections_made`` at every corner
       (``signoff run`` and, for ``correction`` at tt and fast, ``signoff sim``, 2026-12-24,
       extracted comparator). The planted fault ``slow_msb_fall`` fails the settling row in CI.
   * - V2
     - The series device of the bootstrap's gate pull-down saw 1.49 V at the hold edge at slow and
       1.43 V at tt (``bootstrap`` run at those corners on b39456f, schematic), while the row ran
       at fast alone.
     - serious
     - The pull-down ends on the boost capacitor's bottom plate and opens only once the plate has
       been reset (nor of smp and the reset's complement), and smp is slowed inside the cell.
     - ``bootstrap`` at every corner: 1.214 V at tt, 1.150 V at slow, 1.337 V at fast (schematic,
       2026-12-24). The edge overshoot at fast misses the 1.32 V row after three attempts and
       stands in ``signoff/pending``.
   * - V3
     - The driver netlist repeated one comment on twenty devices.
     - minor
     - One comment above each group of equal devices gives the reason once.
     - Reading ``cells/cdac_driver.sp``.
   * - W1
     - The model's sampler table was read 20 ns after smp fell, with hold still low and the b6a
       plates floating. Their tristate's pmos had its gate at vref, so above 0.8 V it was not off
       and the plate drifted, and the model then applied the b6a return a second time: at fast the
       table bent by 2.77 mV at the ends of the range where the converter's held difference bent by
       0.95 mV, and the model gave 61.3 dB SFDR and 57.3 dB SNDR.
     - serious
     - The enable complement runs on vdd, so the pmos is off up to 1.0 V. The sampler deck raises
       hold where the logic does and reads the held difference where the first decision starts; the
       model starts the b6a plates at vref and applies no return of its own.
     - ``model`` at every corner (the sign-off run inside ``.ci/run`` on a clean clone of
       377796b): SNDR 58.7, 59.7 and 58.7 dB, SFDR 66.6, 75.2 and 67.3 dB at tt, slow and fast.
       The SFDR left unmet at tt and fast comes from the sampler's bend and the drawn array's ratio
       errors in about equal parts (design notes, "SFDR fell with the drawn array").
   * - W2
     - The harness said reset is released halfway through the first clock low phase; it is released
       at 99.8 ns, inside the first high phase.
     - minor
     - The comment says the high phase.
     - Reading ``benches/harness.sp``.
   * - W3
     - The agreement bench gave the model a capacitor mismatch draw while the transistors at the
       corner had none, so the 1 LSB row compared two arrays. On 21 inputs shifted by 0.37 LSB from
       the bench's own set the largest difference was 1 LSB at slow and at fast.
     - serious
     - The model takes each group's capacitance from the same netlist as the transistors and the
       agreement bench draws no mismatch; the mismatch stays in the datasheet's long records.
     - ``agreement`` at every corner (the sign-off run inside ``.ci/run`` on a clean clone of
       377796b): 1 LSB at tt, slow and fast. A held-out run of ``agreement`` at slow and fast on
       the 21 inputs shifted by 0.37 LSB (a copy of the bench with its levels moved, ``signoff
       sim``, 2026-12-24, the same netlists) still gives 1 LSB at both, at the row's limit: 2 of 21
       codes differ at slow, and 6 at fast, where the model reads about 0.15 % more gain than the
       transistors (one code high at five positive inputs, one low at -0.8 V). That gain difference
       was not run down.
   * - P1
     - The drawn array loads the MSB lines more than the schematic, and the drivers' window at slow
       is narrow (b8's time constant may move by -4 % to +2 %). A driver row into a fixed load would
       not see it.
     - serious
     - The b8 and b7 resistors are retuned on the extracted array at slow, each branch on its own:
       b8a 9.2 um, b8b 8.0 um, b7a 21.5 um, b7b 19.5 um (from 14 um and 33 um). The drawn lines
       carry 35 % to 50 % more than the plan's units, not 24 %.
     - ``settling`` on the whole extracted core (the sign-off run inside ``.ci/run`` on a clean
       clone of 377796b): 0.058, 0.598 and 0.0020 LSB at tt, slow and fast, and the least b8 or b7
       error at slow 0.592 LSB. ``driver_tau`` in ``signoff/cdac_driver.toml``, the b8 steps into
       the extracted array: 29.5 ns at slow (window 28.6 ns to 30.2 ns).
   * - P2
     - Taking Cp from the extracted array alone would leave out the comparator input, the switches
       and the top-level wires, some 28 fF, about 6.6 LSB at the ends of the range.
     - serious
     - Cp is taken from the settled b8 step of the whole extracted core; only the groups'
       capacitances come from the array.
     - The model's block runs (the sign-off run inside ``.ci/run`` on a clean clone of 377796b)
       give Cp 59.9, 60.8 and 59.0 fF at tt, slow and fast, of which the array's own share is 28.4
       fF at tt (``cdac_ratio``); ``agreement`` at every corner as for W3.
   * - P7
     - A dummy ring under the top plate's TopMetal1 would join its units to the top plate, since
       every MIM needs its TopVia1: about 400 fF of Cp and a full scale near 1.38 Vpp.
     - minor
     - The ring's units have both plates and their own TopMetal1 at vss; the top plate's TopMetal1
       covers the active units only.
     - ``signoff run signoff/cdac.toml``: LVS matches the 512 active units (the shorted dummies are
       dropped), and ``cdac_ratio`` prints 28.4 fF from the top plate to everything but the lines,
       24.3 fF of it to vss, at tt. ``dc_transfer`` leaves 17, 18 and 16 codes at each end at tt,
       slow and fast.
   * - L1
     - All 78 flops were clocked every cycle and the tree had 21 buffers: 23.2 uW at tt, 33 times
       the analog part. Only the 58 port pins got activity from the VCD, and the report counts each
       flop clock pin's state-independent table on top of its state-dependent ones.
     - serious
     - Every register group is clocked through a kit clock gate only in the cycles that can change
       it, the raw flops that the dac registers hold are dropped (67 flops, 12 gates), the clock
       tree uses small buffers, and the activity comes from a replay of the routed netlist with the
       kit's cell models. The flow prints the report's figure, the figure with each table counted
       once, the clock tree's share and the leakage, and the project's own row holds the report's
       figure at 8 uW.
     - ``flow`` (the sign-off run inside ``.ci/run`` on a clean clone of 377796b):
       ``logic_power_uw`` 7.30 uW, 6.06 uW with each table counted once, 2.48 uW in the clock tree,
       0.08 uW of leakage, 1193 of 1193 pins annotated, 67 flops and 12 clock gates, no violation,
       setup slack 8.49 ns and hold slack 0.106 ns. ``logic``: failures 0 over 333,407 checks and
       2,515 conversions, and 0 mismatches in the replay of the trace in Icarus.
