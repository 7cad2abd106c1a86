Design notes
============

Each failure met while the circuit was built, with its cause and the fix. Every figure comes
from a run of the bench that the note names, at tt unless a corner is named, on the schematic
unless the note says that the comparator was extracted from its layout. A symptom's figures are
those of the cut that failed, and a fix's figures those of the present cells.

Comparator
----------

Latch current during integration
   Symptom: 160 fJ a decision in ``decision`` at tt. Cause: the first latch had a clocked PMOS
   tail and NMOS reset devices driven by the integration nodes, so it drew current for the whole
   integration.
   Fix: the latch is fed through PMOS devices whose gates are the integration nodes, so it draws
   nothing until its own side has fallen by a PMOS threshold.

Kick from the tail
   Symptom: 8 mV of kick on the 2 pF input loads of ``decision``. Cause: a strong tail
   (2u/0.13u) fell from 0.65 V to 0 V in triode and coupled through the pair's gate capacitance. Fix: a weak tail (0.5u/1u),
   which gives 4.4 mV of common-mode kick in ``decision`` at tt (137.7 fJ a decision).

Metastable SR latch at the operating point
   Symptom: both outputs at 0.61 V and 26 uA at time zero in the decision bench. Fix: the bench
   sets ``.nodeset`` on ``outp`` and ``outn``.

Coarse time steps flipped a 1 mV decision
   Symptom: a wrong decision in ``decision`` at fast. Cause: with ``reltol=1e-3`` and a 1 ns largest step the
   simulator took 0.2 ns steps through the regeneration. Fix: the decision bench states a 50 ps
   largest step (0.1 ns still passed). The whole-converter benches keep 1 ns, so their last
   decisions at under 1 mV of overdrive are only as good as that step.

``.noise`` gave no data
   Cause: the ``save`` list of the transient. Fix: ``save all`` and the sparse solver before the
   noise analysis, since KLU breaks ``.noise``.

Bootstrap
---------

These notes come from the block bench ``bootstrap`` in the first cut; the comments beside the
devices in the bootstrap netlist say the same.

Floating bottom plate at the start of tracking
   Cause: the boost capacitor's bottom plate was released as smp rose, before the gate had
   charged, and floated. Fix: its reset is nand(smp, mid), so the plate stays at vss after smp
   rises until the pull-down's middle node shows a charged gate.

A second stable hold state
   Symptom: the gate stayed near 0.7 V in hold with gate_charge on. Cause: top_charge was
   stronger than the gate pull-down. Fix: top_charge 0.5u/0.5u against a 0.7u pull-down, which
   wins at every gate level.

Short of the boost capacitor through the top-plate PMOS
   Cause: drive_off could conduct while drive fell. Fix: drive_hold, a PMOS gated by smp in
   series, opens as smp rises.

Crowbar current in a long-channel inverter
   Cause: a long-channel inverter in the release path switched slowly and conducted between the
   rails. Fix: a NAND of minimum length devices.

Floating node in the NAND stack
   Symptom: the stack node sat 0.17 V below vss in hold. Fix: the keeper release_keep, gated by
   smp_n.

Stress on the series pull-down
   Cause: the gate could fall from its boosted level before the bottom plate was reset. Fix: the
   bottom plate is reset first (bottom_reset 3u), and the pull-down (0.7u) is slower, so the gate
   is below vdd before the series NMOS has to take it.

An extra NMOS on smp
   Cause: a second smp-gated device in the gate pull-down was not needed. Fix: removed; the series
   NMOS with its gate at vdd protects the pull-down.

No operating point at slow in the block bench
   Fix: the bootstrap bench sets ``.ic`` on the boosted nodes.

Overshoot of the rail-driven nodes at fast
   Symptom: ``max_device_v`` is 1.347 V at fast against the project's 1.32 V row. Cause: smp
   from the kit buffer rises in about 0.15 ns and couples through the gate-drain capacitance of
   drive_hold and drive_start onto drive, which sits at the 1.32 V supply in hold. drive reaches
   1.381 V as tracking starts, then falls to -0.02 V. The bench now runs at ``reltol=1e-5``,
   since at 1e-3 the peak was under-resolved (1.347 V). Not fixed: a node that sits at the
   supply overshoots it at any edge that couples onto it, so the row stands in the pending list.

Stress on the series pull-down at the hold edge
   Symptom: ``max_device_v`` of 1.49 V at slow and 1.43 V at tt, across pull_cascode at the hold
   edge, while the row ran at fast alone and read 1.38 V there. Cause: at the hold edge the
   bottom reset and the gate pull-down raced; at cold and low supply the pull-down won, so the
   boosted gate came down across the series device before the boost capacitor's bottom plate had
   been reset. Fix: the pull-down (pull_cascode and pull) ends on the bottom plate and is opened
   by discharge = nor(smp_in, connect), where connect is the complement of the bottom reset, so it
   can only conduct once the plate is at vss; smp is slowed inside the cell through an rhigh
   0.5u/10u and 10 fF, which softens the edge that couples onto the supply-held nodes. The row now
   runs at every corner: 1.214 V at tt, 1.150 V at slow (sense) and 1.337 V at fast
   (``bootstrap``, schematic, 2026-12-24).

Overshoot at the start of tracking, third attempt
   Symptom: 1.337 V at fast against the project's 1.32 V row, across drive_start and gate_charge
   10.7 ns after smp rises. Cause: the same edge coupling as in the note above, smaller with the
   slowed smp. Not fixed in three attempts (1.347 V in the first cut at ``reltol=1e-3``, 1.381 V
   at ``reltol=1e-5``, 1.337 V with the sequence above); the row stands in the pending list.
   Other figures of the same runs: leakage 0.0023 nA at tt and 0.065 nA at fast, pedestal spread
   0.44 mV at tt and 1.23 mV at fast, 0.128 pJ a cycle at tt and 0.276 pJ at fast.

Channel 1 and the T-switch
--------------------------

These notes come from ``signoff sim`` runs of ``bootstrap``, ``droop``, ``crosstalk``,
``channel_switch`` and ``powerdown`` on 2026-12-25, with the comparator, the array and the drivers
extracted, and from hand runs of the bootstrap alone and of the model's sampler deck, which the
project does not keep.

No coupling through an off switch
   Symptom: ``crosstalk`` gave 7e-5 LSB even through the plain switch, where the plan worked out
   0.59 LSB. Cause: the kit's MOS model has no drain-source capacitance in an off device (1.7e-25 F
   for a 4u/0.16u device, against 2.26 fF from gate to drain). Fix: each device of the T carries an
   estimated 2 fF from drain to source, the plan's 1.2 fF for 4 um scaled to 6.5 um, until the cell
   is drawn. With 1.2 fF across the plain switch the same deck gives 0.54 LSB at tt.

Boost level fell with the T
   Symptom: with two 8u/0.16u devices the gate sat 0.745 V above vin at tt, against 0.875 V with
   the single switch. Cause: four times the gate area on the 151 fF boost capacitor. Fix: two
   6.5u devices at minimum length and a 200 fF boost capacitor, 0.858 V at tt.

Device voltage at the hold edge
   Symptom: with 8u/0.16u devices and 248 fF, the largest device voltage reached 1.298 V at tt and
   1.392 V at fast, on gate_charge at the hold edge. Cause: the bottom-plate reset pulls drive down
   within 0.15 ns, while the heavier gate lags its 20 fF follow capacitor. Fix: the lighter
   sizing above, which gives 1.214, 1.131 and 1.337 V at tt, slow and fast, no worse than the
   single switch.

A longer T bent the sampler
   Symptom: with 0.16 um devices the sampler's third-order term was 8.2e-4 against 2.3e-4 with
   0.13 um (model's sampler deck at reltol 1e-4, tt). Fix: minimum length.

Droop at fast rose
   Symptom: ``droop`` at fast went from 0.0012 LSB to 0.037 LSB. Cause: the former figure was a
   cancellation. The single switch leaked the plate towards the deck's -full-scale input and so
   offset a drift of about 0.04 LSB from the rest of the plate; with its input at the common mode
   in hold it gives 0.043 LSB. No change, against a row of 1 LSB.

The sampler table and the solver's tolerance
   Symptom: the model's sampler deck, at the sign-off tolerance of reltol 1e-3, puts the single
   switch's third-order term at -1.9e-3 at tt, against -3.2e-4 at 1e-4 and -2.0e-4 at 1e-5, and
   its worst distance from a straight line at 0.245 mV against 0.053 and 0.036 mV. Cause: most of
   the bend that the model takes from the deck is the solver's. Not changed here: the sampler deck
   and the model's SNDR, SFDR and agreement rows move together with it, and the model's sampler
   belongs to the work that draws the bootstrap. Finding X6 names the sampler's bend as the larger source of
   the SFDR miss, which this note puts in doubt.

Plates after a long power-down
   Symptom: started at 0 V, the top plates rose to about 5 mV at tt and 85 mV at fast over 24 us
   of power-down. Cause: with the middle node at vref and the top plate near 0 V, the T's top
   device sits at a Vgs of 0 and leaks from the middle node. The ``powerdown`` deck holds the
   plates at 0 V with bench switches until shortly before each wake-up, so the first track edge
   starts from 0 V, the largest step for the switches. The state after a power-down of hours was
   not simulated.

Power-down power at fast
   Symptom: ``pd_power`` is 3.2 nW at tt and 110 nW at fast. Cause: leakage. With the supplies split
   in a copy of the deck, the four bootstraps take 61.5 nA from vdda and 6.1 nA from vref, the
   comparator 13.6 nA, the drivers 1.1 nA from vdda and 5.5 nA from vref. Which devices inside the
   bootstrap leak was not run down. The row's limit is set at tt alone.

Run time of the power-down deck
   Symptom: 7.2 minutes at tt. Cause: the largest step of 1 ns through about 30 us of power-down,
   and three conversions after each wake-up. Fix: a largest step of 10 ns and two conversions after
   each wake-up, 2.9 minutes; at tt 1 ns and 10 ns gave the same codes, power and device voltages,
   and held errors 0.004 LSB apart.

CDAC drivers
------------

The correction never worked
   Symptom: ``dc_transfer`` printed ``corrections_made`` 0, 0 and 1 at tt, slow and fast, and the
   binary endpoint error equalled the corrected one. Cause: the b8 drivers (1u/0.13u PMOS, about
   3 ns on 0.4 pF) settled some 60 time constants in the 178 ns before the next decision, so no
   step was ever left short. Fix: an rhigh resistor in the branch that switches, 14 um for b8 and
   33 um for b7, sized so that the step is left 0.5 to 0.7 LSB short at slow. The ``settling``
   bench prints 0.632 LSB at slow (b8; b7 0.585, least of b8 and b7 0.584), 0.048 at tt and
   0.0014 at fast (``signoff run``, 2026-12-24, extracted comparator as the load).

A series resistor in both directions
   Symptom: the settling error did not grow with the resistor and changed sign between sizes.
   Cause: with one resistor between each inverter and its plate, the plates that hold still sat
   behind it too; the switching step dragged them along through the top plate and they returned
   later, cancelling part of the switching plate's error. Fix: each b8 and b7 half only ever moves
   one way in a conversion (an a half only falls, a b half only rises), so rhigh sits in that
   branch alone and the other rail holds the plate stiffly.

Code-dependent kick
   Symptom: with the rhigh drivers, ``dc_transfer`` missed its 1.5 LSB row: 2.05 LSB at tt, 2.8 at
   slow and 1.5 at fast, with codes 16 and 1007 at -0.8 V and +0.8 V. The transfer rose too fast
   within each quarter of the range and fell back at codes 256, 512 and 768. Cause: the
   comparator's clock edge kicks both top plates by about 10 mV of common mode, and a plate whose
   driver cannot follow within about 2 ns drops out of its side's capacitance for that instant.
   The hold devices were unequal: 12.6 kohm for a 0.3u PMOS on vref against 2.9 kohm for the 0.15u
   NMOS on vss at tt (18.4 k against 2.9 k at ss, -40 C). Once a bit has switched, one side holds
   more plates on the PMOS and the other more on the NMOS, so the kick became differential in
   proportion to the code: -3.4 and +3.2 mV at the latch with the first stiff b8 and b7 drivers,
   -8.5 and +7.8 mV with b8 and b7 held through rhigh (probe runs at tt with the extracted
   comparator). Fix: every PMOS that holds a plate at vref is 1.3u, about 3 kohm like the NMOS,
   and b8 and b7 hold through their stiff rail; the differential kick fell below 0.5 mV with
   about -11 mV common mode, and codes read 20, 216, 807 and 1003 at -0.8, -0.48, +0.48 and
   +0.8 V (``dc_transfer`` at tt, extracted comparator). The b6a tristate's sizes made no
   difference in two variants tried.

The notes below on the drawn array come from ``signoff sim`` runs of ``driver_tau`` and
``settling`` on 2026-12-24, with the comparator, the array and the drivers extracted from their
layouts, and from the clean-clone CI run of 377796b where they name it.

MSB lines loaded 35 % to 50 % more by the drawn array
   Symptom: with the drawn array extracted, ``driver_tau`` at slow gave the b8 steps 43.8 ns
   (fall) and 48.1 ns (rise), 4.3 and 6.3 LSB left at the decision, and the b7 steps 58 ns and
   63 ns. Cause: the b8a line carries 738 fF, of which 548 fF goes to the top plate; the rest
   goes to the other lines through Metal5 sidewalls and the tracks under other groups' plates
   (``cdac_ratio`` at tt). Fix: shorter rhigh, 9.2 um (b8a fall) and 8.0 um (b8b rise) for
   29.5 ns at slow in ``driver_tau``, and the b7 lengths set in the converter (below).

The rise is slower than the fall
   Symptom: ``driver_tau`` at slow on the schematic array left the b8b rise 0.74 LSB short and
   the b8a fall 0.56 LSB, with the same 14 um of rhigh, while ``settling`` printed 0.63 LSB. Cause:
   the rise runs through a 1u pmos with 0.8 V of gate drive, whose resistance adds to rhigh; the
   differential settling figure averages the p side's fall and the n side's rise. Fix: each
   branch has its own length, and the single-ended errors were read from both top plates of
   ``settling`` as well as the differential one.

b7 left shorter in a conversion than alone
   Symptom: with the b7 lengths that leave 0.6 LSB in ``driver_tau`` (18.35 um and 16.5 um),
   ``settling`` at slow left b7 only 0.09 LSB short. Cause: in a conversion the b8 plate that fell
   (or rose) a cycle before is held only through its own rhigh. The b7 step kicks it through the
   line-to-line capacitance and the top plate, and its recovery takes back about 0.5 LSB before
   the decision; ``driver_tau`` returns b8 to its stiff rail first. Fix: b7 is set in
   ``settling`` on the whole extracted core: 21.5 um (fall) and 19.5 um (rise) leave 0.56 to
   0.63 LSB single-ended and 0.60 LSB differential at slow.

Reference energy over the plan's allowance
   Symptom: ``power`` at tt drew 1.99 pJ a conversion from vref with the array and drivers
   extracted (sign-off run inside ``.ci/run`` on a clean clone of 377796b), against 1.12 pJ on
   their schematics (sign-off run of e9dd8e6) and the plan's allowance of 1.5 pJ (0.3 uW at
   200 kS/s). Cause: each drawn line carries more than its units' capacitance to the top plate,
   35 % more on b8a and twice as much on b5a (``cdac_ratio`` at tt), mostly to the other lines,
   and each switching line charges that capacitance from vref as well. Fix: none.
   The power row holds at 0.89 uW of 6 uW, and ``power`` prints the vref energy on its own line.

A schematic fault on a drawn cell
   Cause: the converter simulates the drivers from their GDS, so a planted fault that only edits
   the driver netlist would leave the extracted resistor as it was. A three times longer b8a or
   b7a resistor cannot be drawn, since its drop would cross the other resistors' tracks, and the
   script stops. Fix: the faults redraw the drivers (``make -B layout-cdac_driver``, whose script
   reads the resistor sizes from the netlist), and they lengthen the rise resistors, which draw.

Comparator layout
-----------------

These notes come from ``make layout``, the kit's DRC deck and LVS in ``signoff run
signoff/comparator.toml``, and the extracted comparator in ``decision``.

Off-grid shapes
   Symptom: DRC errors on shapes whose edges fell off the kit's grid. Cause: coordinates computed
   as fractions were used unrounded. Fix: the script snaps every computed coordinate to the 5 nm
   grid.

NBL.b between well ties
   Symptom: NBL.b (nBuLay space or notch, 1.5 um) flagged between separate short N+ ties. Cause:
   the gaps between the short ties were narrower than the rule's space. Fix: one long ntap along
   the PMOS well.

Via size and overlap
   Symptom: V1.a and V1.b errors on the first vias. Cause: the first vias were not of the rule's
   size, and their metal pads were smaller than the enclosure that the rules ask. Fix: vias of the
   rule's size with the metal pads that the rules ask around them.

Decision failed with the first routing
   Symptom: the extracted comparator decided wrongly at 1 mV in ``decision``. Cause: the first
   routing gave the two sides unequal wiring, a systematic offset larger than the input. Fix:
   the input pair's halves in a cross-quad common centroid with dummies, and each net routed as
   the mirror image of its partner; the residual systematic offset is 0.1 to 0.25 mV in probe
   runs. The cell is 17.07 um by 23.78 um with about 74 fF of wiring in the extracted netlist.

A planted layout fault that LVS did not see
   Symptom: the first planted fault of the layout script, the p side latch nmos with its gate on
   its own drain, passed LVS in ``signoff run signoff/comparator.toml``. Cause: the slip made the
   router refuse (two stubs meet), and the script stopped with ``SystemExit``, which
   ``klayout -r`` ends silently with status 0; the copy that the fault check builds in still held
   the good GDS, and LVS read that. Fix: the script stops through its own ``fail``, which prints
   the reason and exits with status 1, the Makefile deletes the GDS before it draws, and the
   planted fault is a slip that still draws, the latch pair at 0.13 um for 0.2 um; LVS fails on
   it.

CDAC array layout
-----------------

These notes come from ``make layout-cdac``, the kit's DRC deck, LVS and the ratio row in
``signoff run signoff/cdac.toml``.

A short drop under the lowest bus
   Symptom: one M4.d error on the bd line. Cause: its Metal4 drop was only 0.7 um long under the
   lowest bottom-plate bus. Fix: the buses were raised.

Dummy plates cut into frames
   Symptom: M5.a width errors, and LVS saw 30 device kinds. Cause: an unbracketed region
   expression (``a + b - c``) kept only a thin frame of the dummy ring's Metal5, so each dummy was
   a net of its own. Fix: brackets.

Figures made after the analysis
   Symptom: the first ratio bench printed no ``top_total``. Cause: vectors made with ``let`` after
   an ``ac`` analysis belong to that analysis's plot, not to the constants. Fix: every figure is
   made before the first analysis, starts at -1 and is checked, and each plot is destroyed after
   it is read.

b8 low by 0.12 to 0.17 LSB
   Symptom: the b8 groups read 0.12 to 0.17 LSB below their ratio, even with the units beside the
   ring shared by weight. Cause: every bottom-plate track picks up capacitance to the top plate
   through the gaps between the Metal5 plates; a unit beside the ring loses only 0.040 fF for
   each side that faces it. Fix: the tracks run on Metal3 and the places that face the ring are
   shared so that every group's tracks balance. The worst group is now 0.040 LSB at tt, 0.037 at
   slow and 0.044 at fast.

No room for the drops
   Cause: with the pin drops on Metal4 a column had no room for its tracks. Fix: the drops are on
   Metal2 and cross the tracks freely.

A deck without a supply
   Symptom: ``signoff run`` refused the ratio row ("deck never uses {vdd}"), and with it the planted
   fault read as uncatchable. Cause: an .ac bench on passive devices has no supply. Fix: the row
   states the reason.

Drivers layout
--------------

These notes come from ``make layout-cdac_driver``, the kit's DRC deck and LVS in ``signoff run
signoff/cdac_driver.toml``.

An implant notch
   Symptom: pSD.b in the b6a column. Cause: the two pmos PCells' implants left a 0.03 um notch.
   Fix: one pSD box over the pair.

Small via pads
   Symptom: M1.d and M2.d (least area). Cause: square pads of 0.29 um are under 0.09 and 0.144 um2.
   Fix: Metal1 pads of 0.35 um by 0.29 um and Metal2 pads of 0.29 um by 0.5 um in the via stacks.

Two layout builds at once
   Symptom: in the first clean-clone CI run of the drawn drivers, the planted fault
   ``slow_msb_rise`` failed to build: klayout stopped with "No such file or directory:
   '/tmp/via_stack_code_pre.py'", while the fault ``slow_b7_rise`` redrew the drivers in its own
   copy at the same time. Cause: the kit's pcell library writes its preprocessed modules under
   fixed names in the temporary folder and deletes them after loading, so two klayout runs
   remove each other's files. Fix: the Makefile gives every klayout run a temporary folder of its
   own (``TMPDIR``); two copies redrawing the drivers and a third the comparator at once all built.

Layout rule script
------------------

A cell that outlived its layout
   Symptom: a crash in the rule script's tests. Cause: a klayout Cell object was used after the
   Layout that owned it had been freed. Fix: ``load`` returns the Layout with its top cell, so
   the caller holds both.

Logic and co-simulation
-----------------------

A 51-bit output vector was misread
   Symptom: smp read 1 during reset, and dac_p 81922 where 87380 was driven. Cause: ngspice's
   Verilator shim tests output bits with a 32-bit shift. Fix: the wrapper has two output vectors
   (21 and 30 bits), which d_cosim joins in declaration order.

The library took the wrong name
   Cause: vlnggen names the library after the first ``.v`` file that it is given. Fix: the
   Makefile passes ``rtl/sar_cosim.v`` first and checks that the library was made.

Unknown comparator clock in reset
   Cause: the kit's clock-gate latch has no reset. Fix: ``cmp_clk`` is the gated clock ANDed with
   ``rst_n``.

Comparisons in ngspice's control language
   Symptom: "0.5: No such file or directory". Cause: ``<`` and ``>`` are redirections there.
   Fix: ``lt`` and ``gt``.

Whole converter
---------------

No operating point
   Symptom: "Transient op failed, timestep too small" with NaN on vref and the top plates. Cause:
   the top plates and the b6a plates float at DC, since every switch and the tristate drivers are
   off in reset. Fix: the whole-converter benches start the transient from zero (``uic``). The
   logic holds reset over the first clock edge, and the first conversion starts only after the
   top plates have tracked for a half cycle.

One code of range left at typical
   Symptom: ``dc_transfer`` at tt read 1 and 1022 at -0.8 V and +0.8 V, with the b5a units
   (64 fF a side) sampling the input. Cause: the top-plate parasitic is estimated at about 58 fF
   a side (25 fF of wiring, 12 fF of comparator input, the switch), which left only 0.3 % of gain
   in hand at tt, and less at fast, where the bcs capacitor corner makes the array smaller. Fix: the b6a units
   (128 fF a side) sample the input, which puts the full scale about 4 % above 1.6 Vpp, with 19
   codes left at each end at every corner (``dc_transfer`` at tt, slow and fast in
   ``signoff run``).

Slow transients
   Symptom: about 80 s of CPU a conversion in ``dc_transfer`` at tt at ``reltol=1e-4``. Cause: the matrix load of some 250
   PSP devices at every iteration, with about 6,000 time points a conversion at a 1 ns largest
   step. Fix: ``reltol=1e-3``, and the two sides' b6a plates share the top-plate switches'
   boosted gates instead of two more bootstraps. ``dc_transfer`` now takes about 27 s a conversion
   at tt (``signoff run``, 8 cores shared). In an earlier run of ``dc_transfer`` at tt the kit
   inverters on the 36 DAC lines took about a third of the time, but they stand for the logic's
   output stage and stay.

A mismatch seed stopped the solver
   Symptom: in ``make mismatch`` on the drawn core, ``dc_transfer`` at seed 1 stopped with
   "timestep too small" at 60.19 us, in the E0 decision of the conversion of +0.08 V. Cause: the
   solver at ``reltol=1e-3``; the same deck at ``reltol=1e-4`` converted all 21 inputs with a
   0.60 LSB endpoint error. Fix: none in the benches, which keep ``reltol=1e-3`` for their run
   time; the seed stands as failed in the characterisation record.

Real-number model and its parameters
------------------------------------

These notes come from the ``model`` and ``agreement`` benches and their block runs
(``signoff sim``, one corner at a time, 2026-12-24), on the extracted comparator and the other
blocks' schematics; the model's figures are the model's.

Verilator stopped with an internal fault
   Symptom: Verilator 5.046 ended with "internal fault" on the first cut of
   ``model/adc_model.sv``, in lint as well. Cause: not found. Removing parts of the file narrowed
   it to one function that summed both sides' top-plate charge in a loop with an ``if`` on the
   side. Fix: one function a side (``top_p``, ``top_n``).

Small steps look slow
   Symptom: the block run gives the b5 to b0 steps time constants of 15 ns to 35 ns, as long as
   the MSB steps. Cause: between the decision and the settled point both top plates drift by
   about 4 uV at tt and 1 uV to 2 uV at fast whatever the step, which dominates the small
   steps' errors (the same at ``reltol=1e-5``, so not numerical). Fix: none needed. Each time
   constant is the one that leaves the measured error at the next decision, at most about
   0.003 LSB for these steps, and the model uses it as it is.

Loop variables lost in the offset search
   Symptom: the offset bisection converged to the end of its bracket. Cause: ``destroy all``
   between transients removes every vector made after a transient, the search state with them.
   Fix: the state is made before the first transient.

A fault that crashed instead of being caught
   Symptom: with the b7a fall resistor ten times too long the block run at tt stopped ("the b6 step of
   the ones conversion is 1.174 of its weight"), and a crash is no catch. Twice too long left the
   model's SNDR at 55.7 dB at slow, inside the row (``signoff sim`` of ``model`` at slow on a
   patched copy). Cause: ten times leaves the b7 step unsettled through
   the b6 step, which the run refuses as a wrong drive; twice leaves the b7 error near 8 LSB, but
   the effective time constant of the differential step only grows from 33 ns to 56 ns because
   the rising half is unchanged. Fix: the planted fault is three times too long (99 um), which
   the block run at slow measures at 71 ns and the model turns into 47.9 dB (the same in the
   fault's rerun inside the sign-off run of e9dd8e6).

A cubic that missed the sampler at fast
   Symptom: the first model took the sampler as a cubic fitted to its static transfer, which
   missed the fast corner's block run by up to 0.38 mV (0.24 LSB), against 0.05 mV at tt and
   slow. Cause: at fast the held error bends sharply between 0.64 V and 0.8 V differential
   (+0.79 mV to -1.11 mV), which no cubic follows. Fix: the model interpolates the 11 measured
   errors linearly. The SNDR at fast moved from 56.4 dB to 57.3 dB and the SFDR from 59.2 dB to
   61.3 dB (``signoff sim`` of ``model`` at fast, then the same parameters with the table).

Rounded measures
   Symptom: the difference of two measured levels of about 0.6 V resolved only some microvolts,
   the size of the small steps' errors. Cause: ``meas`` rounds its results to about six digits.
   Fix: the decks measure each error as a deviation from the settled value, or from the input,
   inside ngspice, and print that.

The sampler read at the wrong instant
   Symptom: at fast the model gave 61.3 dB SFDR and 57.3 dB SNDR, and its sampler table bent by
   2.77 mV at the ends of the range where the converter's held difference bent by 0.95 mV. Cause:
   the sampler deck read the top plates 20 ns after smp fell, with hold still low and the b6a
   plates floating. Their tristate's pmos had its gate (enb) at vref, so above 0.8 V it was not
   off, and the plate drifted. The model then applied the b6a return to vref a second time. Fix:
   enb comes from vdd, the deck raises hold where the logic does and reads the held difference
   where the first decision starts, and the model starts the b6a plates at vref and applies no
   return of its own. On the schematic array the model gave 71.6 dB SFDR and 59.3 dB SNDR at fast
   (``signoff sim`` of ``model``).

The input read on the pins
   Symptom: at fast the corrected deck stopped with "the inputs are not on the grid". Cause: it
   read the input across vinp and vinn at the sampling edge, where the switch's kick still flows
   through the 1 kOhm source, 0.14 mV off. Fix: the input is read at the source.

SFDR fell with the drawn array
   Symptom: the model's SFDR at tt fell from 72.3 dB on the schematic array to 66.6 dB with the
   array extracted. Cause: two third-harmonic sources, of which the sampler's bend near the ends
   of the range is the larger. An earlier version of this note gave them as equal. With the block
   parameters of the CI run of 8d625ef changed one at a time (``make sfdr-sources``), a straight
   sampler gives 76.1 dB at tt and 73.0 dB at fast, ideal group ratios 70.9 dB and 72.0 dB, and
   both 77.2 dB and 75.9 dB. A bit's weight adds its a and b halves, so the bits are within
   0.067 LSB of their weights at tt and 0.074 LSB at fast where a group is within 0.04 LSB, and
   their errors fall in a smooth pattern over the weights (an INL of 0.15 and 0.16 LSB alone).
   Fix: none. SFDR is a stretch row and stays unmet at tt and fast.

Logic and flow
--------------

These notes come from runs of ``flow/run_flow.py`` on 2026-12-24, on the routed logic.

Clock tree over the fanout limit
   Symptom: in an early run the clock root drove 16 leaf buffers, twice the Liberty fanout limit of 8. Cause: with a
   buffer distance of 100 um the tree had no level between its root and the leaves of this
   160 um block. Fix: ``CTS_BUF_DISTANCE = 50``.

Activity from the register-transfer level
   Symptom: ``read_vcd`` of the logic bench's dump matched 58 of 1535 pins of the routed design.
   Cause: the dump holds the RTL's registers and ports, not the netlist's internal nets. Fix: the
   logic bench writes a trace of continuous conversions with tst_en low (every input change, and
   every output 1 ns before each clock edge), which Icarus replays into the routed netlist with
   the kit's cell models and tt delays. The replay must match the trace at every sample, and
   OpenSTA annotates 1193 of 1193 pins from its dump.

Every register clocked every cycle
   Symptom: 23.2 uW at tt for 78 flops and a 21-buffer tree, 33 times the analog part. Cause:
   most registers change once or twice a conversion. Fix: each dac weight is a slice of four
   flops behind its own ``sg13g2_lgcp_1``, clocked at its decision and at eoc; b0, the dummy pair
   and D0 share one; code is clocked at eoc and the test register only while it holds a frame.
   D9 to D1 are read from the dac registers and E1 from the dummy pair and D0, so 67 flops and
   12 clock gates remain.

Reset values in Verilator
   Symptom: the logic bench failed with "outputs not at their reset values". Cause: a reset held
   low from time zero gives Verilator no edge, and the gated registers saw no clock during reset.
   Fix: the clock gates were held open while reset was low. That fix was itself a fault (below,
   "Slices out of phase after a disturbance") and is gone.

A split vector driven from several clocks
   Symptom: Verilator's MULTIDRIVEN warning on the dac lines. Cause: slices on different gated
   clocks drive bits of one vector. Fix: ``/*verilator split_var*/`` on those vectors.

SDF in Icarus
   Symptom: Icarus reported "Cannot find weight[8]" and refused COND and INTERCONNECT entries.
   Cause: it splits instance names at dots and cannot parse OpenSTA's COND or INTERCONNECT
   entries. Fix: the clock gates are an instance array and the registers sit outside the
   generate block, and the SDF is cut to the cells' IOPATH delays.

Replay start
   Symptom: smp unknown at 356 ns in the replay. Cause: the replay bench's declared initial
   values gave the netlist no reset edge. Fix: the inputs go from unknown to 0 at time zero.

Clock tree power
   Symptom: with the gated logic the stock clock tree still took 4.9 uW of 9.77 uW. Cause: buf_8
   leaves, dummy loads and delay buffers that matched the root registers' latency to the gated
   ones. Fix: ``CTS_ARGS`` with buf_1 and buf_2 only, no dummy loads and no insertion-delay
   buffers: 7.30 uW (6.06 uW with each clock pin's tables counted once), 2.48 uW of it in the
   clock tree, with hold slack 0.106 ns at fast.

Supply ports counted as pins
   Symptom: 1223 of 1225 pins annotated. Cause: the count held the VDD and VSS ports. Fix:
   supply ports are left out of the count.

Logic recovery and power
------------------------

These notes come from the logic bench, the recovery bench and runs of ``flow/run_flow.py`` on
2026-12-24 and 2026-12-25, on the routed logic at tt unless a note says otherwise.

Slices out of phase after a disturbance
   Symptom: in the review of the drawn array and the gated logic (finding X1), forcing both a
   halves of one weight low once left that slice out of phase in every later conversion (RTL), and
   on the routed netlist a release of rst_n 0.32 ns to 1.00 ns before a rising edge locked up to 8
   slices. Cause: a slice told its decision edge from its eoc edge by
   its own a halves, and the gates held open by reset passed the release edge while their flops
   had already left reset. Fix: a slice takes cmp at its own decision only and returns to rest on
   every other edge where it is clocked, and rst_n is released through a two-flop synchroniser, so
   every other flop leaves reset on a clock edge. The recovery bench finds no wrong conversion
   after 40 release instants and one upset of each of the 53 flops.

The synchroniser seen from Verilator
   Symptom: the Icarus replay of the logic bench's trace differed from it at 356 ns and 534 ns,
   with the n dummy's line low during reset. Cause: Verilator has no unknown value, so the
   synchroniser starts at 0 and the reset edge at time zero does not reach the registers behind
   it; they take their reset values at the clock edges of the reset instead, by the second rising
   edge. Starting every variable at ones (``+verilator+rand+reset+1``) broke the bench's own
   variables, and ``--x-initial-edge`` fired the bench's edge triggers at time zero. Fix: the
   register groups with a rest state are clocked while reset holds the counter at its after-reset
   code, and the trace's output samples start at the second rising edge.

A comment read as a pragma
   Symptom: Verilator stopped with BADVLTPRAGMA on a comment of the logic bench. Cause: a comment
   whose first word is the tool's name is read as a directive. Fix: the comment was reworded.

A forced pin that reached other cells
   Symptom: forcing one flop's D pin in Icarus would also have changed the cells that share its
   net. Cause: Icarus forces the whole net when one port on it is forced. Fix: the recovery bench writes a copy
   of the netlist in which each flop's D and CLK pins hang on a zero-delay wire of their own, and
   forces that wire alone.

Icarus and the bench's checks
   Symptom: a bottom-plate check reported every plate unknown, and a conversion's list of faults
   came out wrong. Cause: Icarus 13 reports ``$isunknown`` of a vector wider than 64 bits as unknown,
   and mishandles a conditional operator on strings. Fix: an XOR reduction compared with x, and a
   small function that joins the list.

A planted fault that stopped the flow
   Symptom: the slice fault, written as the old return from the a halves alone, failed the logic
   bench behind the trace, so the flow stopped before its recovery bench. Cause: the slices'
   gates now pass the edges of the after-reset codes, where the faulty slice, at rest, took cmp
   and ran out of phase from the first conversion on. Fix: the patch also restores the old gate
   enable, which passed decisions and eoc alone, so normal conversions are unchanged and only the
   recovery bench sees the fault (48 wrong conversions).

The correction bench stopped at fast
   Symptom: with the first conversion two edges later, ``correction`` at fast stopped with
   "timestep too small" at 30.90 us, 2 ns into the E0 decision of its sixth conversion, in the
   CI run of 6424661; ``maxord=2`` and ``itl4=50`` stopped at the same instant. Cause: the deck's
   inputs sit a quarter LSB apart across code transitions, so the comparator decides near balance,
   and the solver at the sign-off tolerance could not follow that regeneration. Fix: the deck runs
   at reltol 1e-4 (``.options`` in the deck), which met every correction row at tt and fast in 16
   and 17 minutes a corner (``signoff sim``, two runs at once), against 12 to 13 minutes at 1e-3
   in the CI run beside seven other runs. Its rows now come first
   among the project's rows, so that it starts with the first long benches.

Logic power, first attempt
   Symptom: 6.06 uW with the recovery changes, the 16 redundant flops dropped and hold, eoc, smp
   and the synchroniser gated (6.89 uW before). Cause: a five-buffer tree on clk (0.89 uW) and the
   gates (1.3 uW) remained. Change: CTS kept off every gated net of 8 flops or fewer, no port
   buffers, and cmp and rst_n without hold cells.

Logic power, second attempt
   Symptom: 4.99 uW, at the row's limit. Cause: the counter's flops (0.8 uW) and the gates' idle
   cost remained. Change: a Gray-coded counter, the slices in pairs on 4 gates, E1 and E0 kept off
   the adder outside eoc, and the root's sinks split into groups of 8 behind one ``sg13g2_buf_1``
   each (2 buffers where CTS built 5).

Logic power, third attempt
   Symptom: 4.77 uW to 4.81 uW over the runs of this attempt, which differed in how the counter
   is decoded; the RTL as it stands gives 4.81 uW, with a floor of 2.60 uW.
   Cause: ABC fans the counter's lowest bit and cmp out to about 25 loads each, which takes fanout
   buffers (0.34 uW), and the gates' idle and enable cost is about 0.94 uW. Change: the counter's
   upper two bits behind a gate, and the synchroniser's and the code's gates clocked from the hold
   and eoc gate. Fix: 4.81 uW meets the
   row at 5 uW; the aim of 4 uW is not reached.

Power-down and the second channel in the logic
----------------------------------------------

These notes come from the logic bench and runs of ``flow/run_flow.py`` on 2026-12-25, on the
routed logic at tt.

Power over the row with the root gate
   Symptom: 5.07 uW with the root gate, the pd and channel registers and smp1 added (4.81 uW
   before). Cause: the root gate on clk (0.14 uW), its entry gate and two registers (0.05 uW) and
   smp1 (0.02 uW), with the root's sinks still behind two buffers. Change: the four pair gates
   hang on one gate open over the binary decisions and past eoc, so the root gate has 8 sinks.
   Result: 5.02 uW, because the flow's ``repair_clock_inverters`` cloned the clock inverter in
   front of the sample and comparator gates, which made 9 sinks and kept the two buffers.

A clock tree under the inverter
   Symptom: 5.20 uW once the clone was left out. Cause: the inverter's net, now with two sinks,
   was a clock net that CTS had not been kept off, and it got a tree of three buffers (0.27 uW).
   Fix: the clock hook keeps CTS off the inverter's net too, and the root gate drives its 8 sinks
   itself: 4.98 uW, under the row of 5 uW by 0.02 uW. The delay cells that hold repair puts on the
   counter's two lower bits (0.06 uW) come from the gates' skew against the root gate's own sinks.

A conversion reported on the next conversion's channel
   Symptom: with the smp overlap fault applied, the modes bench reported a conversion of channel 0
   at channel 1's input. Cause: the bench's checks at eoc read the channel of the conversion that
   starts at that edge, set a moment earlier by its own reference. Fix: the channel is kept at the
   sampling instant with the input, and the checks at eoc read that copy.

Recovery instants in the past
   Symptom: the recovery bench stopped with "asked to wait" on its fifteenth power-down. Cause: the
   instants before a rising edge spread over a whole period, but the bench waited for them from a
   quarter period after an edge, so the later ones had passed. Fix: each pd and ch instant is
   taken before the rising edge after next, inside the next cycle.

A wake-up counted from the wrong edge
   Symptom: every pd fall between 278 ps and 350 ps before the edge after next was reported as
   waking at the second edge. Cause: the bench reads each edge a quarter period after it, so an
   edge just before pd fell was counted as the first edge after the wake-up. Fix: that edge's read
   is let pass before the count starts. Falls within 1 ns of an edge still wake at the edge after
   it, since pd reaches the root gate's latch through a delay cell that hold repair puts on the
   input, and such a fall is inside pd's input delay of a fifth of the period anyway.
