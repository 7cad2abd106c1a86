Design notes
============

Each failure met while the first circuit was built, with its cause and the fix. Every figure
comes from a schematic run of the bench that the note names, at tt unless a corner is named. A
symptom's figures are those of the cut that failed, and a fix's figures those of the present
cells.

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
