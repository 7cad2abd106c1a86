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

Logic and flow
--------------

These notes come from runs of ``flow/run_flow.py`` on 2026-12-24, on the routed logic.

Clock tree over the fanout limit
   Symptom: in an early run the clock root drove 16 leaf buffers, twice the Liberty fanout limit of 8. Cause: with a
   buffer distance of 100 um the tree had no level between its root and the leaves of this
   160 um block. Fix: ``CTS_BUF_DISTANCE = 50``.

Activity from the register-transfer level
   Symptom: ``read_vcd`` of the logic bench's dump matched 58 of 1535 pins of the routed design.
   Cause: the dump holds the RTL's registers and ports, not the netlist's internal nets. Fix:
   none. OpenSTA propagates the activity from the matched pins, and the power figure is an
   estimate on that basis.
