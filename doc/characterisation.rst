Characterisation
================

Two sweeps that run outside CI, once, and are recorded here with their failures: the crossings of
the specification's supply, temperature and process ranges (``make crossings``), and the mismatch
sweep at tt (``make mismatch``). Both simulate the comparator, the array and the drivers from
their extracted layouts (capacitance only; the cell file of every run that holds them begins
"comparator, extracted by Magic", "cdac, extracted by Magic" and "cdac_driver, extracted by
Magic") and the bootstraps and kit cells from their schematics. ``signoff sim`` labels every row
of these runs "on the schematic", since its label names the other cells' netlists. No run here is
a sign-off.

Crossings
---------

Run ``make crossings`` on 2026-12-24 on the cells and benches of commit 962ec5f, with the
ratio row's reason that commit 4a9caf4 then added to ``characterisation/crossings.toml``
(``signoff sim -j 6``, 19 minutes on 8 cores). It runs each block's shortest bench
(``settling``, ``decision``, ``noise``, ``droop``, ``bootstrap``, and the array's and drivers' own
``cdac_ratio`` and ``driver_tau``) and ``dc_transfer`` once at each crossing, with the rows and
limits of the sign-off configurations. The sign-off corners themselves are tt (tt, 1.20 V, 27 C),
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

Results, one figure a row and crossing (``build/crossings/run/spec/values.csv``, and the ``b8_tau_ns``
of ``driver_tau`` and ``corrections_made`` of ``dc_transfer`` from their logs):

.. list-table::
   :header-rows: 1
   :widths: 15 9 8 9 9 9 9 11 9 9 9

   * - crossing
     - endpoint error (LSB)
     - codes left (LSB)
     - settling error (LSB)
     - decision at 1 mV (ns)
     - noise (mV rms)
     - droop (LSB)
     - largest device voltage (V)
     - ratio error (LSB)
     - b8 driver tau (ns)
     - corrections in dc_transfer
   * - limit
     - ≤ 1.5
     - ≥ 1
     - ≤ 0.7
     - ≤ 25
     - ≤ 0.5
     - ≤ 1
     - ≤ 1.32
     - ≤ 0.25
     -
     -
   * - ss_cold
     - 0.80
     - 17
     - 0.148
     - 2.83
     - 0.189
     - 0.068
     - 1.141
     - 0.040
     - 23.3
     - 1
   * - ss_hot
     - 0.80
     - 18
     - 0.137
     - 3.27
     - 0.264
     - 0.064
     - 1.102
     - 0.037
     - 23.1
     - 0
   * - ff_hot_low
     - 0.80
     - 18
     - 0.025
     - 2.09
     - 0.272
     - 0.004
     - 1.098
     - 0.040
     - 18.8
     - 2
   * - ff_cold_high
     - 0.75
     - 16
     - 0.018
     - 1.26
     - 0.196
     - 0.015
     - **1.333**, missed
     - 0.044
     - 18.0
     - 0
   * - ss_passives_bcs
     - 0.90
     - 16
     - 0.019
     - 2.82
     - 0.189
     - 0.000
     - 1.146
     - 0.044
     - 18.7
     - 0
   * - ff_passives_wcs
     - 0.80
     - 18
     - 0.130
     - 1.60
     - 0.268
     - 0.047
     - **1.330**, missed
     - 0.037
     - 22.1
     - 0
   * - sf_cold_low
     - 0.70
     - 18
     - 0.145
     - 2.22
     - 0.192
     - 0.065
     - 1.111
     - 0.040
     - 22.4
     - 0
   * - fs_cold_low
     - 0.65
     - 17
     - 0.146
     - 2.22
     - 0.193
     - 0.054
     - 1.111
     - 0.040
     - 22.8
     - 0
   * - sf_hot_high
     - 0.70
     - 17
     - 0.027
     - 1.94
     - 0.266
     - 0.009
     - **1.335**, missed
     - 0.040
     - 18.9
     - 0
   * - fs_hot_high
     - 0.70
     - 17
     - 0.026
     - 1.87
     - 0.268
     - 0.008
     - **1.337**, missed
     - 0.040
     - 19.3
     - 0

Every block works at every crossing, and every row is met except ``bootstrap_voltage``, which
misses at the four crossings with a 1.32 V supply (1.330 V to 1.337 V, worst at fs_hot_high), as it
misses at the fast sign-off corner (1.337 V). The cause is the same at all of them: the edges of
smp couple onto nodes that sit at the 1.32 V supply, and at the start of tracking the gate-charge
and drive devices see up to 1.337 V. The row stands in ``signoff/pending`` with its three
attempts. At the crossings with a 1.08 V supply the largest device voltage is 1.10 V to 1.15 V.

The drawn array's ratio error stays between 0.037 and 0.044 LSB at every crossing, since only the
cap_cmim corner moves it. The b8 driver's time constant is 18.0 ns to 23.3 ns at the crossings,
against 29.5 ns at the slow sign-off corner, whose wcs resistors at -40 C set it. So the largest
settling error at a crossing is 0.148 LSB (ss_cold, typical passives), and the slow corner alone,
at 0.598 LSB, sizes the MSB drivers. The correction is at work there (``correction`` bench) and at
three crossings in ``dc_transfer`` (one conversion at ss_cold, two at ff_hot_low), each time with
an endpoint error within the row.

The decision time at 1 mV is longest at ss_hot, 3.27 ns, and not at the slow sign-off corner
(2.83 ns). Its cause was not run down. It stays far inside the 25 ns row, which the specification
sets at slow. In the same way the droop is largest at ss_cold, 0.068 LSB, against 0.0008 LSB at
the fast corner where the specification sets its row, and stays inside 1 LSB at every crossing.
The largest endpoint error is 0.90 LSB (ss_passives_bcs), and the fewest codes left at full scale
are 16 (ff_cold_high and ss_passives_bcs).

The logic's own crossings
~~~~~~~~~~~~~~~~~~~~~~~~~

The logic that recovers from any state and releases reset through a synchroniser (commit 1cd2262)
moves the first conversion two clock edges later, so ``dc_transfer`` alone was run again at the ten
crossings on that commit (``signoff sim -j 5 characterisation/crossings.toml dc_transfer``,
2026-12-25, about 28 minutes on 5 of 8 cores). Every crossing meets both rows:

.. list-table:: dc_transfer at the crossings with the present logic
   :header-rows: 1
   :widths: 22 26 26 26

   * - crossing
     - endpoint error (LSB)
     - codes left at full scale
     - corrected conversions
   * - ss_cold
     - 0.8
     - 17
     - 0
   * - ss_hot
     - 0.8
     - 18
     - 0
   * - ff_hot_low
     - 0.8
     - 18
     - 2
   * - ff_cold_high
     - 0.75
     - 16
     - 0
   * - ss_passives_bcs
     - 0.9
     - 16
     - 0
   * - ff_passives_wcs
     - 0.8
     - 18
     - 0
   * - sf_cold_low
     - 0.7
     - 18
     - 0
   * - fs_cold_low
     - 0.65
     - 17
     - 0
   * - sf_hot_high
     - 0.7
     - 17
     - 0
   * - fs_hot_high
     - 0.7
     - 17
     - 1

The raw binary endpoint error equals the corrected one at every crossing, and no conversion
subtracts or breaks its test stream. The logic itself has no crossings to run: the kit's Liberty
has no slow and cold or fast and hot corner at the specification's supplies, so the flow times it
at slow (1.08 V, 125 C) and fast (1.32 V, -40 C) alone, and its bench and recovery bench have no
process corner.

The two modes' crossings
~~~~~~~~~~~~~~~~~~~~~~~~

The second channel's T-switch and power-down (the working tree that became commit 26faf65) change
the bootstrap and add the ``crosstalk`` and ``powerdown`` decks, so the bootstrap's own bench, the
droop bench and the two new decks were run at the ten crossings (``signoff sim -j 3
characterisation/crossings.toml bootstrap droop crosstalk powerdown``, 2026-12-25, about
20 minutes on 3 of 8 cores). ``pd_power``'s limit is set at tt; at the crossings its figure is
recorded against it.

.. list-table:: the bootstrap, droop and the two modes at the crossings
   :header-rows: 1
   :widths: 16 12 14 13 10 13 14

   * - crossing
     - droop (LSB)
     - largest device voltage (V)
     - crosstalk (LSB)
     - wake_error (LSB)
     - pd_power (nW)
     - device voltage on the first track edge (V)
   * - ss_cold
     - 0.069
     - 1.135
     - 0.011
     - 0
     - 0.18
     - 1.097
   * - ss_hot
     - 0.065
     - 1.117
     - 0.00013
     - 0
     - 2.0
     - 1.094
   * - ff_hot_low
     - 0.030
     - 1.095
     - 0.00020
     - 0
     - 72
     - 1.093
   * - ff_cold_high
     - 0.014
     - 1.333, **unmet**
     - 0.000066
     - 0
     - 9.2
     - 1.333
   * - ss_passives_bcs
     - 0.00042
     - 1.141
     - 0.0036
     - 0
     - 0.18
     - 1.102
   * - ff_passives_wcs
     - 0.017
     - 1.331, **unmet**
     - 0.0013
     - 0
     - 110
     - 1.332
   * - sf_cold_low
     - 0.065
     - 1.108
     - 0.0053
     - 1
     - 0.61
     - 1.093
   * - fs_cold_low
     - 0.059
     - 1.111
     - 0.00020
     - 0
     - 1.1
     - 1.093
   * - sf_hot_high
     - 0.0049
     - 1.334, **unmet**
     - 0.0036
     - 0
     - 24
     - 1.334
   * - fs_hot_high
     - 0.0083
     - 1.336, **unmet**
     - 0.00013
     - 0
     - 33
     - 1.336

Every crossing meets ``droop``, ``crosstalk`` and ``wake_error``. ``bootstrap_voltage`` misses at
the four crossings with a 1.32 V supply, as before the T-switch (worst 1.336 V at fs_hot_high), and
the first track edge after a power-down never sets the largest device voltage. ``wake_error`` is
1 LSB at sf_cold_low, at its limit: the first code after the wake-up is 945 and the steady one 946,
with the held top-plate difference of the two conversions 0.039 LSB apart, so the +0.7 V input sits
near a code transition there. The power-down power is leakage and grows with temperature and a
fast process: it passes 20 nW at the four crossings at 85 C (24 nW to 110 nW), as at the fast
sign-off corner.

Mismatch
--------

Run ``make mismatch`` on 2026-12-24 at tt on the cells and benches of commit 4a9caf4: ``offset``
over 100 mismatch seeds and ``dc_transfer`` over 10 (``signoff sim --samples``, ngspice seeds 1 to
100 and 1 to 10, the kit's mismatch models, which reach the extracted array's units as well), 33
minutes on 8 cores. The summary is printed by ``characterisation/mismatch.py`` from the runs' post
logs; for ``dc_transfer`` it stopped, since one seed left no post log (below), and the nine other
seeds' figures are read from their post logs.

``offset`` converts two inputs a quarter LSB either side of zero and reads the mid-code
transition from them, so each seed's offset is known to half an LSB. Over the 100 seeds:

- mean +0.02 LSB, sigma 1.98 LSB (3.1 mV), worst +5.50 LSB (seed 12);
- the ``offset`` row's limit of 8 LSB is 4.0 sigma away.

.. list-table:: offsets of the 100 seeds, counted in half-LSB bins
   :header-rows: 1

   * - LSB
     - -4.0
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
     - 5.5
   * - seeds
     - 5
     - 2
     - 5
     - 3
     - 7
     - 13
     - 16
     - 8
     - 8
     - 11
     - 5
     - 2
     - 4
     - 3
     - 3
     - 4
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
     - failed
     - failed
     -
     -
   * - 2
     - 0.60
     - 0.60
     - 0
     - 16
   * - 3
     - 0.70
     - 1.00
     - 1
     - 17
   * - 4
     - 0.80
     - 0.80
     - 0
     - 17
   * - 5
     - 1.00
     - 1.00
     - 0
     - 17
   * - 6
     - 0.80
     - 0.80
     - 0
     - 14
   * - 7
     - 0.40
     - 0.40
     - 0
     - 16
   * - 8
     - 0.65
     - 0.65
     - 1
     - 16
   * - 9
     - 0.60
     - 0.60
     - 0
     - 17
   * - 10
     - 0.60
     - 0.60
     - 0
     - 15

Seed 1 stopped with "timestep too small" at 60.19 us, in the E0 decision of the conversion of
+0.08 V (the twelfth of the 21 inputs); ngspice wrote no codes after the eleventh conversion, so the
seed gave no figure. The same deck of seed 1 (the run folder's own ``run.sp``, with its mismatch
draw) was run again by hand with ngspice at ``reltol=1e-4`` instead of ``1e-3``, outside
``signoff``: it converted all 21 inputs, with a corrected and binary endpoint error of 0.60 LSB,
17 codes left at full scale, no correction made and no stream mismatch (``measure.dc_transfer`` on
its records). The stop is therefore the solver's at the sign-off tolerance, during the E0
decision; its overdrive there was not read. It is kept here as a failed seed, and the sign-off
benches keep ``reltol=1e-3``.

Among the nine seeds that ran, the worst endpoint error is 1.00 LSB (seed 5) against the row's
1.5 LSB, and the fewest codes left at full scale are 14 (seed 6) against the row's 1. Every seed
reassembled its test stream without a mismatch and no conversion subtracted. At seed 3 the one
correction took the endpoint error from the binary code's 1.00 LSB to 0.70 LSB; at seed 8 the
correction left it unchanged.
