Design review
=============

The plan was reviewed before design work. Each finding is a concrete case worked through the plan
by hand, with short models and with single-device runs, before the circuits existed. A second
review, by reading the plan and the specification, later added one case (S1), and a review of the
landed design added three (V1 to V3). A review of the built specification added W1 to W3 and L1,
and a review of the plan to draw the rest of the core and to add the two modes added P1 to P10. A review of the drawn
array and the gated logic added X1 to X6, and a review of the logic plan for recovery and
power-down added Q1 to Q5. The review of the drawn array also found X7 (the top-plate parasitic's
dependence on the held difference), which belongs to later work on the sampler and is not in the
table yet. The table keeps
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
       kit's cell, instantiated by name. cmp got a minimum input delay of 0 in the flow, and since
       X4 half a period plus 1 ns, because it changes only in the low half.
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
   * - X1
     - A dac slice told its decision edge from its eoc edge by its own a halves. Once both were low
       after a decision, or the slice saw an edge outside its two cycles, it returned to rest at its
       decision and took cmp at eoc in every later conversion, until the next reset: both a halves
       of weight 5 forced low once left it out of phase in 100 of the next 100 conversions (RTL). On
       the routed netlist at tt, rst_n released 0.32 ns to 1.00 ns before a rising edge locked 1 to
       8 slices, because reset held every gate open and a gate passed that edge while its flops had
       already left reset. The constraints treated rst_n as synchronous.
     - serious
     - A slice takes cmp at its own decision only, keeps its value at its partner's decision, and
       returns to rest on every other edge where it is clocked (eoc, and the codes 14 and 15 of the
       counter). rst_n clears a two-flop synchroniser asynchronously and is released through it on
       clk, so every other register leaves reset on a clock edge. The constraints bound rst_n's own
       path and time the recovery and removal of the synchroniser's output.
     - ``logic_recovery`` in the flow bench: 0 wrong conversions after 40 release instants over a
       clock period (10 of them inside 1 ns before a rising edge) and one upset of each of the 53
       flops of the routed netlist, 279 conversions checked. The planted fault
       ``slice_rest_from_halves``, the slice as it was, leaves 48 wrong (the sign-off run inside
       ``.ci/run`` on a clean clone of 8d625ef).
   * - X2
     - ``in_reset``, a workaround for Verilator, drove all eleven gate enables from rst_n in the
       silicon, and a lint waiver hid it.
     - minor
     - No register group's gate enable depends on reset (the synchroniser's gate takes its own
       second flop). While reset holds the counter at its after-reset code, the
       register groups with a rest state are clocked and reach it at a clock edge, which Verilator
       needs as well, since it sees no reset edge through the synchroniser. The logic bench gives
       rst_n an edge at time zero.
     - The logic bench lints the design alone with every Verilator warning and no waiver, and its
       self-checks, reset test and replays are clean (``logic``, same run).
   * - X3
     - No run disturbed the logic. The reset test counted unknown outputs on the RTL only, nothing
       varied the reset release or upset a routed register, and the replay kept tst_en low, so the
       test path never ran at gate level.
     - minor
     - The recovery bench (``benches/logic/recovery.py``) on the routed netlist with the kit's cell
       models and tt delays, and a second replay, of a trace with tst_en high, that must match.
     - ``flow``: the recovery figures as for X1, and both replays match their traces in 14,037 of
       14,037 output samples (same run). An upset of the synchroniser's first flop stays until the
       next reset, since the released second flop keeps the synchroniser's gate closed; it changes
       no output, and the bench counts no wrong conversion from it.
   * - X4
     - Of 7.30 uW, the root tree and the 12 gates took about 1.9 uW, the trees that CTS built under
       each gate 0.44 uW, combinational logic 1.28 uW and hold cells on cmp, rst_n and tst_en
       0.09 uW. 16 flops held the complements of others, and cmp had a minimum input delay of 0.
     - serious
     - Each b half is the complement of the other side's a half (16 flops fewer). hold and eoc sit
       behind a gate open in cycles 13, 0 and 1, smp behind a gate on the inverted clock open in
       cycles 0 and 1, and the synchroniser stops once it has released. The counter counts in a
       Gray code with its two upper bits behind a gate, the slices are gated in pairs, and the
       synchroniser's and the code's gates take their clock from the hold and eoc gate. CTS builds
       no tree under a gate that drives 8 flops or fewer, and the root's sinks hang on two
       ``sg13g2_buf_1``. The ports have no buffers, cmp's minimum input delay is half a period plus
       1 ns, and E1 and E0 reach the adder only at eoc.
     - ``logic_power`` at 5 uW (own row, tightened from 8 uW): 4.81 uW at tt, with 53 flops and 12
       clock gates, no violation, setup slack 8.68 ns and hold slack 0.105 ns (``flow``, same run).
   * - X5
     - OpenSTA adds the default internal power table on top of the state-dependent ones also on the
       gates' GATE pins, flop D pins and some select pins, and on all 67 flop clock pins, where the
       README spoke of 14.
     - minor
     - In the counted-once figure every such default table covers only the states that no
       conditional table covers, or is dropped where they cover all; the README names the pins.
     - ``flow`` prints ``logic_power_counted_once_uw`` (3.88 uW) and lists the pins in its log
       (same run); ``tests/test_flow.py`` checks the tables on a small Liberty of known energies.
   * - X6
     - The README gave the SFDR miss two sources of about equal size and the array's ratio errors as
       0.04 LSB. A bit's weight adds its a and b halves, so its error is larger than a group's,
       and the sampler's bend is the larger of the two sources.
     - minor
     - The README and the design notes give the sampler as the larger source and the ratio errors
       per bit.
     - The model with one parameter changed at a time (design notes, "SFDR fell with the drawn
       array").
   * - Q1
     - The synchroniser moves the first conversion two edges later. With the harness taking the
       first edge after the release as cycle 0, ``conversions.inc`` would read each code 1.5 cycles
       before its eoc, ``offset``'s first decision would fall in tracking and the logic bench would
       expect the first eoc two edges early.
     - serious
     - Cycle 0 of the first conversion is the third rising edge after rst_n rises. The harness's
       tstart and the logic bench's count start there.
     - ``dc_transfer``, ``sine``, ``offset``, ``power`` and ``correction`` convert from the first
       conversion on, and the logic bench checks the outputs at their reset values on the two
       edges of the synchroniser and the first eoc 14 edges after the third (same run). The
       recovery bench finds cycle 0 at the third edge after every one of its 40 releases.
   * - Q3
     - The test register was clocked while it held a one, so a frame shifted on any edge, not only
       in a running conversion, and a frame loaded anywhere but eoc would be built from lines at
       rest.
     - serious
     - tst_en is sampled and a frame loaded at eoc alone, and the register shifts only on the edges
       that leave cycles 0 to 12.
     - The logic bench checks tst_out in every cycle, with tst_en toggled mid-frame both ways, and
       the replay with tst_en high matches at gate level; the recovery bench counts a one on
       tst_out outside a frame as a wrong conversion (same run). With power-down built, the logic
       bench's modes bench keeps tst_en high across power-downs and checks that each frame loaded at
       the eoc that parked the logic shifts out in the first conversion after the wake-up and
       reassembles to its code, code 512 among them.
   * - Q4
     - A 4 uW row lay below what the kept registers cost in the report's accounting: the
       synchroniser, smp, hold and eoc clocked every cycle and at least six idle gates add about
       1.2 uW to the 2.6 uW floor before any combinational logic.
     - serious
     - The registers as in X4, and the row at 5 uW with the floor of the kept registers and gates
       printed beside the figure.
     - ``flow``: ``logic_power_uw`` 4.81 uW and ``logic_power_floor_uw`` 2.60 uW (same run).
   * - Q2
     - pd sampled high at the edge that enters cycle 0, with eoc high: a root gate that closes at
       once blocks the next rising edge but passes the falling one, where smp rises; eoc stays high
       through the power-down and the wake-up edge takes the counter from 0 to 1.
     - serious
     - With pd sampled high at eoc the counter goes to its after-reset state, so smp never rises,
       and the root gate's enable falls only once the pd register is set and eoc is low, one edge
       later; the wake-up edge enters cycle 0 as the first edge after reset does.
     - The modes bench of the logic bench raises pd a nanosecond before an eoc edge and parks the
       logic at 80 or more eoc edges, checking eoc, smp0 and smp1 at every edge against its
       reference; the planted fault ``root_gate_before_eoc`` closes the gate on the pd edge and
       is caught by ``logic_bench`` (the sign-off run named in the README).
   * - Q5
     - A reset pulse during power-down: with the root gate's enable free of reset, either pd alone
       cuts a conversion, or a pd register kept out of reset leaves the clock stopped through the
       pulse and the synchroniser takes the first two edges after the wake-up.
     - minor
     - The synchroniser's output clears the pd register, which opens the root gate, so the
       synchroniser releases and the logic parks again on its first edge with pd high.
     - The modes bench pulses rst_n while parked and checks that no conversion starts until pd
       falls; the reset test counts no unknown output through it (the sign-off run named in the README).
   * - P4
     - With ch sampled at eoc alone the conversion after a wake-up used the channel latched before
       the power-down, and after reset the first cycle 0 sampled nothing, so a reset during
       power-down ran one conversion.
     - serious
     - pd and ch are sampled on every edge that enters cycle 0, the first edge after reset and the
       wake-up edge included; tst_en at eoc alone.
     - The modes bench changes ch during power-downs and during a reset and checks each first
       conversion against the input of the channel asked for (80 wake-ups); the recovery bench
       changes ch while parked in each of its 24 power-downs (the sign-off run named in the README).
   * - P5
     - With the clock running, the clock input cell and the root gate's clock pin take some 40 nW
       each, over a 20 nW row that would count vddd.
     - serious
     - ``pd_power`` holds the analog blocks (vdda, vref). The flow prints the logic's power-down
       figure with the root gate and the clock input cell, and the datasheet states both.
     - ``powerdown`` and ``flow`` (the sign-off run named in the README).
   * - P6
     - Two more bootstraps, four rows at three corners and another configuration would add 15 to
       20 minutes to CI.
     - minor
     - The new rows run on short decks, ``pd_power`` and ``wake_error`` in one.
     - The CI time in the README (the sign-off run named in the README).
   * - P3
     - A plain off switch couples the idle channel onto the floating top plate through its
       drain-source capacitance: a full-scale 99.56 kHz sine moves about 0.78 V a side between hold
       and E0, 0.59 LSB at tt and 0.65 LSB at fast. A T with its middle node at vss would leave the
       top device at a Vgs of 0 and some 10 nA of leakage.
     - serious
     - Each channel's top-plate switch is a T on the boosted gate, with its middle node held at
       vref in hold by a PMOS on the same gate; the row ``crosstalk`` at 0.2 LSB, measured below one
       code.
     - ``crosstalk`` at every corner: the top-plate difference at E0 with the decisions forced
       alike, channel 1 with the sine against channel 1 at the common mode, worst of three
       phases (the sign-off run named in the README). The kit's model has no drain-source capacitance in an off device, so each T
       device carries an estimated 2 fF; with 1.2 fF across the plain switch the same deck gives
       0.54 LSB at tt (design notes, "No coupling through an off switch").
   * - P8
     - Channel 1 was never held to the specification's rows.
     - minor
     - ``channel_switch`` compares both channels, alternated every conversion, with channel 0's
       steady code at the same inputs; channel 1 joins the offset seeds of ``make mismatch``.
     - ``channel_switch`` at every corner (the sign-off run named in the README), and ``offset_channel1`` in ``make mismatch``,
       which was not run for this change.
   * - P9
     - 20 us of power-down moves the top plates only a few mV; after a long one they sit near 0 V,
       and the first track edge starts from there.
     - minor
     - The wake-up deck starts from top and b6a plates at 0 V and reads the bootstrap's device
       voltages on the first track edge.
     - ``powerdown`` at every corner, which prints ``wake_max_device_v`` beside the same figure of
       a later conversion (the sign-off run named in the README). With the T, the plates rise from 0 V by 5 mV at tt and 85 mV at
       fast over 24 us (design notes, "Plates after a long power-down").
   * - P10
     - Power-down stretches in the logic bench's stimulus would lower the measured activity.
     - minor
     - The logic's power row takes its activity from continuous conversions alone.
     - ``flow``: ``logic_power_uw`` from the trace of continuous conversions with tst_en low; the
       power-down trace gives only ``logic_powerdown_uw`` (the sign-off run named in the README).
