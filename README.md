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
| bootstrap | `cells/bootstrap.sp` | NMOS top-plate switch with a cap_cmim boost capacitor and a series NMOS (gate at vdd) in the gate pull-down; a second small switch on the same gate puts the b6a bottom plates on the input while tracking |
| cdac | `cells/cdac.sp` | 512 cap_cmim units of 4 fF a side, weights 256 to 2 split in halves a and b, a 1-unit b0 and a 1-unit dummy; typed out by `cells/cdac.py` |
| cdac_driver | `cells/cdac_driver.sp` | one inverter on vref a bottom plate; the b6a driver is a tristate that is released while tracking |
| comparator | `cells/comparator.sp` | NMOS-input dynamic integrating preamplifier, cross-coupled latch, SR latch that holds the decision through reset |
| adc_core | `cells/adc_core.sp` | the analog top that the benches include, with estimated wire loads on the top plates |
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

Every figure below comes from the schematic (no block is drawn yet) and from one run of
`signoff run signoff/nicmonsar.toml` on 2026-12-23, with the bootstrap bench at its present
`reltol=1e-5`. The benches are in `benches/`.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| dc_linearity, corrected endpoint error over 21 DC inputs | ≤ 1.5 LSB | 0.75 | 1.00 | 0.75 |
| raw binary endpoint error (printed beside it) | | 0.75 | 1.00 | 0.75 |
| full_scale, codes left at ±0.8 V (own row) | ≥ 1 LSB | 19 | 19 | 20 |
| function_tt, largest deviation of a -1 dBFS sine from its fit | ≤ 2 LSB | 0.53 | | |
| offset, worst of 10 mismatch seeds | ≤ 8 LSB | 2.5 | | |
| power (vdda 1.71 pJ and vref 1.10 pJ a conversion) | ≤ 6 µW | 0.56 | | |
| droop over one conversion | ≤ 1 LSB | | | 0.012 |
| decision_time at 1 mV | ≤ 25 ns | | 1.85 | |
| comparator_noise, .noise estimate (stretch) | ≤ 0.5 mV rms | 0.26 | 0.21 | 0.30 |
| bootstrap_voltage, largest device voltage (own row) | ≤ 1.32 V | | | 1.381, unmet |

ngspice devices are silent in transient, so the noise figure is an estimate from `.noise` over
the comparator's integration phase. The decision time and noise rows are meant for the extracted
comparator, which is not drawn yet. The model rows (SNDR, SFDR and the model's agreement), the
logic bench, the flow and the planted faults are not built yet. `signoff/pending` lists every row
and part that is not met or not built, with its reason, and the run ends SIGNOFF OPEN.

## Use

The project needs `signoff`, the sign-off command installed on this machine, which judges every
bench against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Verilator, Icarus
Verilog, GNU make, a C++ compiler and Python 3.11 with the packages of `requirements.txt`.

| command | what it does |
|---|---|
| `make sine` | converts a -1 dBFS sine at typical with the logic in the loop and prints its 32 codes and their fit error |
| `make test` | builds the co-simulation library and the CDAC netlist from source, runs the Python, Icarus and co-simulation tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |

`.ci/run` installs what the project uses and runs `make test`. On 2026-12-23 the sign-off run
took 16 minutes on 8 cores (58 CPU minutes), most of it in the 32 conversions of `sine`, and the
whole of `.ci/run` on a clean clone took 15 minutes.

## Files

| folder | content |
|---|---|
| `cells/` | the analog blocks, one subcircuit a file |
| `rtl/` | the logic, its d_cosim wrapper and the clock-gate cell's simulation model |
| `benches/` | ngspice decks, one a row, and the harness that they share |
| `measure/` | endpoint fit, sine fit and spectrum code that the benches' post steps run |
| `tests/` | tests of the measurement code, the logic testbench and the co-simulation case |
| `signoff/` | the sign-off configuration, the copy of the locked limits and the pending list |
| `doc/` | the design review table and the design notes |
