Characterisation
================

Two sweeps that run outside CI, once, and are recorded here with their failures: the crossings of
the specification's supply, temperature and process ranges (``make crossings``), and the mismatch
sweep at tt (``make mismatch``). Both simulate the comparator from its extracted layout
(capacitance only; the cell file of every run that holds it begins "comparator, extracted by
Magic") and the
bootstrap, CDAC, drivers and kit cells from their schematics. ``signoff sim`` labels every row of
these runs "on the schematic", since its label names the other cells' netlists; the comparator is
extracted in all of them. No run here is a sign-off.

Crossings
---------

Run ``make crossings`` on 2026-12-24 (``signoff sim -j 6`` on ``characterisation/crossings.toml``,
21 minutes on 8 cores). It runs each block's shortest bench (``settling``, ``decision``,
``noise``, ``droop``, ``bootstrap``) and ``dc_transfer`` once at each crossing, with the rows and
limits of the sign-off configuration. The sign-off corners themselves are tt (tt, 1.20 V, 27 C),
slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives); the crossings
are the combinations that those three leave out.

.. list-table:: crossings (vref 0.8 V at all)
   :header-rows: 1
   :widths: 18 8 8 8 14 24

   * - name
     - MOS
     - supply
     - temp
     - passives
     - why
   * - ss_cold
     - ss
     - 1.08 V
     - -40 C
     - typical
     - slow and cold with typical passives
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
     - the slow corner's devices and passives, hot
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
     - fast and hot at low supply
   * - ff_cold_high
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - the fast corner's devices and passives, cold
   * - ss_passives_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - slow transistors against fast passives
   * - ff_passives_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - fast transistors against slow passives
   * - sf_cold_low, fs_cold_low
     - sf, fs
     - 1.08 V
     - -40 C
     - typical
     - skewed MOS, low supply, cold
   * - sf_hot_high, fs_hot_high
     - sf, fs
     - 1.32 V
     - 85 C
     - typical
     - skewed MOS, high supply, hot

Results, one figure a row and crossing (``build/crossings/run/spec/values.csv``):

.. list-table::
   :header-rows: 1
   :widths: 17 10 9 10 10 11 10 12 11

   * - crossing
     - endpoint error (LSB)
     - codes left (LSB)
     - settling error (LSB)
     - decision at 1 mV (ns)
     - noise (mV rms)
     - droop (LSB)
     - largest device voltage (V)
     - corrections in dc_transfer
   * - limit
     - ≤ 1.5
     - ≥ 1
     - ≤ 0.7
     - ≤ 25
     - ≤ 0.5
     - ≤ 1
     - ≤ 1.32
     -
   * - ss_cold
     - 0.55
     - 20
     - 0.122
     - 2.83
     - 0.189
     - 0.042
     - 1.141
     - 0
   * - ss_hot
     - 0.90
     - 20
     - 0.135
     - 3.27
     - 0.264
     - 0.054
     - 1.102
     - 0
   * - ff_hot_low
     - 0.50
     - 21
     - 0.021
     - 2.09
     - 0.272
     - 0.006
     - 1.098
     - 0
   * - ff_cold_high
     - 0.75
     - 19
     - 0.013
     - 1.26
     - 0.196
     - 0.020
     - **1.333**, missed
     - 0
   * - ss_passives_bcs
     - 0.75
     - 19
     - 0.013
     - 2.82
     - 0.189
     - 0.003
     - 1.146
     - 0
   * - ff_passives_wcs
     - 1.20
     - 21
     - 0.132
     - 1.60
     - 0.268
     - 0.036
     - **1.330**, missed
     - 1
   * - sf_cold_low
     - 0.70
     - 20
     - 0.121
     - 2.22
     - 0.192
     - 0.042
     - 1.111
     - 0
   * - fs_cold_low
     - 0.65
     - 20
     - 0.121
     - 2.22
     - 0.193
     - 0.035
     - 1.111
     - 0
   * - sf_hot_high
     - 0.75
     - 20
     - 0.023
     - 1.94
     - 0.266
     - 0.004
     - **1.335**, missed
     - 0
   * - fs_hot_high
     - 0.75
     - 19
     - 0.022
     - 1.87
     - 0.268
     - 0.000
     - **1.337**, missed
     - 0

Every block works at every crossing, and every row is met except ``bootstrap_voltage``, which
misses at the four crossings with a 1.32 V supply (1.330 V to 1.337 V, worst at fs_hot_high), as it
misses at the fast sign-off corner (1.337 V). The cause is the same at all of them: the edges of
smp couple onto nodes that sit at the 1.32 V supply, and at the start of tracking the gate-charge
and drive devices (gate_charge, drive_start and drive_follow at fs_hot_high) see up to 1.337 V.
The row stands in ``signoff/pending`` with its three attempts. At the crossings with a 1.08 V
supply the largest device voltage is 1.10 V to 1.15 V.

The decision time at 1 mV is longest at ss_hot, 3.27 ns, and not at the slow sign-off corner
(2.83 ns). Its cause was not run down. It stays far inside the 25 ns row, which the specification
sets at slow. In the same way the droop is largest at ss_hot, 0.054 LSB, against 0.009 LSB at
the fast corner where the specification sets its row, and stays inside 1 LSB at every crossing.

The largest settling error at a crossing is 0.135 LSB (ss_hot). The slow sign-off corner, with its
wcs resistors at -40 C, leaves 0.632 LSB, so it alone sizes the MSB drivers, and the correction is
at work there (``correction`` bench) and nowhere among the crossings but once.

The largest endpoint error, 1.20 LSB at ff_passives_wcs, comes mostly from one code: at -0.8 V
the converter reads 21, 1.12 LSB above the straight line fitted through the 19 inner inputs, and
that end tilts the endpoint line. Against the fitted line the other 20 codes lie within 0.75 LSB.
The cause of the code at -0.8 V is not run down. The one correction made among the crossings is
there too, at 0.56 V, where it gives 856 and the fitted line puts 855.32. That input sits on a
transition: the crossing's deck cut to two conversions of it alone (run by hand with ngspice, not a
bench of the project) read 855 and then 856, and the top-plate difference at the last decisions
was within 0.03 mV of the comparator's threshold there, about -0.29 mV.

Mismatch
--------

Run ``make mismatch`` on 2026-12-24 at tt: ``offset`` over 100 mismatch seeds and
``dc_transfer`` over 10 (``signoff sim --samples``, ngspice seeds 1 to 100 and 1 to 10, the kit's
mismatch models), 43 minutes on 8 cores. The summary is
printed by ``characterisation/mismatch.py`` from the runs' post logs.

``offset`` converts two inputs a quarter LSB either side of zero and reads the mid-code
transition from them, so each seed's offset is known to half an LSB. Over the 100 seeds:

- mean -0.06 LSB, sigma 1.78 LSB (2.8 mV), worst -4.50 LSB (seeds 30, 43 and 50);
- the ``offset`` row's limit of 8 LSB is 4.5 sigma away.

.. list-table:: offsets of the 100 seeds, counted in half-LSB bins
   :header-rows: 1

   * - LSB
     - -4.5
     - -3.5
     - -3.0
     - -2.5
     - -2.0
     - -1.5
     - -1.0
     - -0.5
     - 0.0
     - 0.5
     - 1.0
     - 1.5
     - 2.0
     - 2.5
     - 3.0
     - 3.5
     - 4.0
   * - seeds
     - 3
     - 1
     - 3
     - 5
     - 6
     - 3
     - 9
     - 14
     - 14
     - 12
     - 7
     - 8
     - 3
     - 7
     - 3
     - 1
     - 1

``dc_transfer`` over 10 seeds, each a whole run of the 21 DC inputs with the logic in the loop:

.. list-table::
   :header-rows: 1

   * - seed
     - corrected endpoint error (LSB)
     - binary endpoint error (LSB)
     - corrections made
     - codes left at full scale
   * - 1
     - 0.60
     - 0.60
     - 0
     - 20
   * - 2
     - 0.60
     - 0.60
     - 0
     - 18
   * - 3
     - 0.60
     - 0.60
     - 0
     - 19
   * - 4
     - 0.60
     - 0.60
     - 0
     - 20
   * - 5
     - 0.75
     - 0.75
     - 0
     - 19
   * - 6
     - 0.60
     - 0.60
     - 1
     - 19
   * - 7
     - 0.60
     - 0.60
     - 0
     - 19
   * - 8
     - 0.60
     - 0.60
     - 0
     - 18
   * - 9
     - 0.80
     - 0.80
     - 1
     - 19
   * - 10
     - 0.75
     - 0.75
     - 0
     - 17

The worst endpoint error is 0.80 LSB (seed 9) against the row's 1.5 LSB, and the fewest codes left
at full scale are 17 (seed 10) against the row's 1. Every seed reassembled its test stream without a
mismatch and no conversion subtracted. The two corrections (seeds 6 and 9) left the corrected
endpoint error equal to the binary one; they were not traced further.
