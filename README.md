# nicmonsar

nicmonsar is a 10-bit, 200 kS/s, microwatt SAR ADC for the diagnostics monitor of an optical
transceiver. It is built on IHP SG13G2 with the 1.2 V MOS devices and cap_cmim capacitors. The
input is differential, 1.6 Vpp full scale around 0.6 V, and the reference is 0.8 V. A conversion
takes 14 cycles of a 2.8 MHz clock: two to sample, ten binary decisions and two correction
decisions.

The converter corrects its own decision errors by addition only, without redundant capacitors
(after Tsai et al., "A 0.003 mm2 10 b 240 MS/s 0.7 mW SAR ADC in 28 nm CMOS With Digital Error
Correction and Correlated-Reversed Switching", IEEE JSSC 2015). When sampling ends, the n-side
dummy capacitor steps the DAC 1 LSB low, so every error left by an unsettled step makes the binary
code B low and never high. The dummy pair is then reused for two more decisions, E1 and E0, and
the code is min(1023, B + E1 + E0). A test pin shifts the raw decisions out during the next
conversion.

## Block diagram

```
 vinp -[1k]-> bootstrap p --> topp -+- cdac p <-- cdac_driver p <-- dac_p[17:0]
                    |               |   (b6a bottom plates on vinp while tracking)
                    +-> b6a p       +-> comparator inp --+
                                                         +-> SR latch --> sar_logic --> code[9:0]
 vinn -[1k]-> bootstrap n --> topn -+-> comparator inn --+                  |         eoc, tst_out
                    +-> b6a n       +- cdac n <-- cdac_driver n <-- dac_n[17:0]
 clk 2.8 MHz, rst_n, tst_en ------------------------------------------> sar_logic --> smp, hold, cmp_clk
```

| block | file | content |
|---|---|---|
| bootstrap | `cells/bootstrap.sp` | NMOS top-plate switch with a cap_cmim boost capacitor; the gate pull-down, a series NMOS with its gate at vdd and a switch, ends on the capacitor's bottom plate, so it conducts only once the plate is reset; smp is slowed to about 1 ns inside the cell; a second small switch on the same gate puts the b6a bottom plates on the input while tracking |
| cdac | `cells/cdac.sp` | 512 cap_cmim units of 4 fF a side, weights 256 to 2 split in halves a and b, a 1-unit b0 and a 1-unit dummy; typed out by `cells/cdac.py` |
| cdac_driver | `cells/cdac_driver.sp` | one inverter on vref a bottom plate, with the hold on both rails through about 3 kOhm; the b8 and b7 halves have an rhigh resistor in the branch that switches in a conversion, so that at slow their steps are left 0.5 to 0.7 LSB short for the correction; the b6a driver is a tristate that is released while tracking |
| comparator | `cells/comparator.sp`, `layout/comparator.py` | NMOS-input dynamic integrating preamplifier, cross-coupled latch, SR latch that holds the decision through reset; drawn by a klayout script (17.07 um x 23.78 um, input pair in a cross-quad common centroid with dummies, `doc/comparator_layout.png`) and simulated from its extracted layout |
| adc_core | `cells/adc_core.sp` | the analog top that the benches include, with estimated wire loads on the top plates until the array is drawn |
| sar_logic | `rtl/sar_logic.sv` | sequence, split-capacitor switching, correction, code, eoc, test shift; comparator clock gated by the kit cell `sg13g2_lgcp_1` |

The split-capacitor switching keeps the comparator's common mode at the input's 0.6 V through the
conversion. The top-plate parasitic scales every DAC step by Ctot/(Ctot + Cp). The b6a units
(128 fF a side) sample the input on their bottom plates and return to vref for the hold, which
takes that loss back, so the full scale is about 4 % above 1.6 Vpp at every corner (`dc_transfer`
in the sign-off run below, schematic).

## Ports

| port | direction | meaning |
|---|---|---|
| vinp, vinn | in | differential input, 0.6 V common mode, 0.4 V peak on each side at full scale |
| vref | in | 0.8 V reference, the DAC drivers' supply |
| vdda, vss | supply | 1.08 V to 1.32 V analog supply and ground |
| clk | in | 2.8 MHz clock |
| rst_n | in | asynchronous reset, low active |
| tst_en | in | test shift enable, sampled at eoc |
| code[9:0] | out | corrected code, valid with eoc |
| eoc | out | one clock cycle high at the end of each conversion |
| tst_out | out | D9 to D0, E1, E0 of the last conversion, MSB first, from cycle 1 |

## Results

Every figure below comes from the sign-off run of `signoff/nicmonsar.toml` inside `.ci/run` on a
clean clone of commit bee2826 on 2026-12-24; later commits change only documents and the text of a
reason. The comparator is simulated
from its extracted layout (Magic, capacitance only) in every bench that holds it; the bootstrap, CDAC, drivers and the kit's
standard cells are simulated from their schematics. `signoff` labels a row "schematic" whenever
any cell of its deck is, so its own values file calls every row here schematic. The benches are in
`benches/`.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| dc_linearity, corrected endpoint error over 21 DC inputs | ≤ 1.5 LSB | 0.60 | 0.85 | 0.90 | comparator extracted, rest schematic |
| raw binary endpoint error (printed beside it) | | 0.60 | 0.85 | 0.90 | same run |
| full_scale, codes left at ±0.8 V (own row) | ≥ 1 LSB | 20 | 20 | 20 | same run |
| function_tt, largest deviation of a -1 dBFS sine from its fit | ≤ 2 LSB | 0.46 | | | comparator extracted, rest schematic |
| offset, worst of 10 mismatch seeds | ≤ 8 LSB | 3.0 | | | comparator extracted, rest schematic |
| power (vdda 2.43 pJ and vref 1.12 pJ a conversion), analog alone | ≤ 6 µW | 0.71 | | | comparator extracted, rest schematic |
| droop over one conversion | ≤ 1 LSB | | | 0.009 | comparator extracted, rest schematic |
| decision_time at 1 mV | ≤ 25 ns | | 2.83 | | extracted comparator |
| comparator_noise, .noise estimate (stretch) | ≤ 0.5 mV rms | 0.23 | 0.19 | 0.27 | extracted comparator |
| settling_error, b8, b7 and b6 steps at the next decision (own row) | ≤ 0.7 LSB | 0.048 | 0.632 | 0.0014 | schematic drivers and CDAC, extracted comparator as load |
| msb_settling_used, least b8 or b7 error at slow (own row) | ≥ 0.5 LSB | | 0.584 | | same run |
| correction_monotonic, step-backs of the corrected code (own row) | 0 | 0 | 0 | 0 | comparator extracted, rest schematic |
| correction_no_missing_code, codes skipped (own row) | 0 | 0 | 0 | 0 | same run |
| correction_active, corrections made (own row, at slow; tt and fast from the bench's log) | ≥ 1 | 0 | 5 | 1 | same run |
| bootstrap_voltage, largest device voltage (own row) | ≤ 1.32 V | 1.214 | 1.150 | 1.337, unmet | schematic |

The comparator's own configuration, `signoff/comparator.toml` in the same CI run, passes DRC with
the kit's deck, LVS and extraction, and meets its one row, the decision time at 1 mV at slow
(2.82 ns), on the extracted netlist alone. The project's rule script (`make layout-rules`, run by
`make test` in the same CI run) finds no LU.b or wide-line spacing error in its GDS, and the
farthest N+ point from a substrate tie is 13.45 um.

The correction bench converts 18 DC inputs a quarter LSB apart across the transitions after the b8
and b7 steps and prints the binary code, E1, E0 and the corrected code of each. At every corner
the corrected code never steps back and never skips a code. At slow five conversions are
corrected. At tt and fast the settling bench leaves the MSB steps 0.048 and 0.0014 LSB short, so
the correction has no work there (0 corrections at tt; 1 at fast, at the input just below the
one where the binary code itself steps up), and the row that asks for corrections runs at slow alone.

ngspice devices are silent in transient, so the noise figure is an estimate from `.noise` over
the comparator's integration phase. The bootstrap's largest device voltage, 1.337 V at fast, is
the edge of smp coupling onto nodes held at the 1.32 V supply; it stands unmet in
`signoff/pending` after three attempts. The crossings of the supply, temperature and process
ranges and the mismatch sweep (`make crossings`, `make mismatch`, 2026-12-24) are recorded in
`doc/characterisation.rst`: every block works at every crossing, the bootstrap row misses at the
four with a 1.32 V supply (worst 1.337 V), and the offset over 100 seeds has a sigma of 1.78 LSB
and a worst case of 4.5 LSB. The model rows (SNDR, SFDR and the model's agreement), the logic
bench and the flow are not built yet. `signoff/pending` lists every row and part that is not met
or not built, with its reason, and the run ends SIGNOFF OPEN.

## Use

The project needs `signoff`, the sign-off command installed on this machine, which judges every
bench against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python
module, Verilator, Icarus Verilog, GNU make, a C++ compiler and Python 3.11 with the packages of
`requirements.txt`.

| command | what it does |
|---|---|
| `make layout` | draws the comparator with klayout into `build/gds/comparator.gds` and its picture into `doc/comparator_layout.png` |
| `make layout-rules` | measures LU.b and the wide-line spacing rules on the comparator's GDS with the project's own script, `layout/rules.py` |
| `make sine` | converts a -1 dBFS sine at typical with the logic in the loop and prints its 32 codes and their fit error |
| `make test` | builds the co-simulation library, the CDAC netlist and the comparator's layout from source, runs the Python, Icarus and co-simulation tests and the layout rule script, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make crossings` | outside CI: each block's shortest bench and `dc_transfer` at the crossings of the supply, temperature and process ranges (`characterisation/crossings.toml`) |
| `make mismatch` | outside CI: `offset` over 100 mismatch seeds and `dc_transfer` over 10 at tt, with a summary |

`.ci/run` installs what the project uses and runs `make test`. On 2026-12-24 the whole of
`.ci/run` on a clean clone of commit bee2826, with an empty HOME, took 21 minutes on 8 cores, 20 of
them in the converter's sign-off run. By the times of its run folders, the 32 conversions of `sine`
took about 18 minutes, beside `dc_transfer` and `correction` at each corner at 10 to 12 minutes
each. It ended as it should: comparator SIGNOFF PASS, converter SIGNOFF
OPEN with 12 of its 22 specification items met, and both planted faults caught.

## Files

| folder | content |
|---|---|
| `cells/` | the analog blocks, one subcircuit a file |
| `layout/` | the comparator's layout script and the project's own layout rule script |
| `rtl/` | the logic, its d_cosim wrapper and the clock-gate cell's simulation model |
| `benches/` | ngspice decks, one a row, and the harness that they share |
| `measure/` | endpoint fit, sine fit, correction staircase and spectrum code that the benches' post steps run |
| `characterisation/` | the crossings configuration and the mismatch summary, run outside CI |
| `tests/` | tests of the measurement code and the rule script, the logic testbench, the co-simulation case, the rule script's layout cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations of the converter and the comparator, the copies of the locked limits and the pending list |
| `doc/` | the design review table, the design notes, the characterisation record and the comparator's layout picture |
