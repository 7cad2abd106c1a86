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
| sar_logic | `rtl/sar_logic.sv` | sequence, split-capacitor switching, correction, code, eoc, test shift; comparator clock gated by the kit cell `sg13g2_lgcp_1`; taken through the kit's stock OpenROAD flow by `flow/run_flow.py` |
| model | `model/adc_model.sv` | real-number model of the analog part, in closed loop with `sar_logic` |

The split-capacitor switching keeps the comparator's common mode at the input's 0.6 V through the
conversion. The top-plate parasitic scales every DAC step by Ctot/(Ctot + Cp). The b6a units
(128 fF a side) sample the input on their bottom plates and return to vref for the hold, which
takes that loss back, so the full scale is about 4 % above 1.6 Vpp at every corner (`dc_transfer`
in the sign-off run below, schematic).

## Model

`model/adc_model.sv` is a real-number SystemVerilog model of the analog part that runs with the
logic in Verilator. Each of its parameters is a figure of a block simulation at the corner
(`model/parameters.py` and its decks in `model/decks/`, run on the extracted comparator and the
other blocks' schematics), never a typed-in constant:

| part | equation | parameters from the block runs |
|---|---|---|
| sampler | held input = vin + e(vin), with e interpolated linearly between 11 inputs from -0.8 V to +0.8 V, plus kT/(Ctot + Cp) of noise on each top plate | static transfer of both bootstraps loaded by their arrays |
| array | 512 units a side, each drawn from a fixed seed at the kit's unit sigma | unit capacitance by .ac; sigma read from the kit's mismatch library for the drawn unit, since the corners load no mismatch models |
| top plates | charge conservation from the sampling instant, v = v(sample) + sum C_i (v_i(t) - v_i(sample)) / (Ctot + Cp) | top-plate parasitic Cp from the settled b8 step (the DAC gain) |
| bottom plates | each line settles exponentially from where it was when its driver switched; the b6a plates start from the sampled input | one effective time constant a step (b8 to b1, b0 and the dummy), which leaves the simulated error at the next decision |
| comparator | decides on the top plates at mid-integration, less its offset, plus Gaussian noise; the decision time is d1 + r ln(1 mV / overdrive), and a decision that is not ready when the comparator resets leaves the SR latch as it was | offset by bisection, noise from .noise, integration time, delay at 1 mV and regeneration slope over 0.1 mV to 100 mV |

The effective time constants of the small steps (b5 to b0) are set by a drift of a few microvolts
of the held top plates, not by their drivers, and leave at most about 0.003 LSB at the decision
(4.6 uV at tt in the block runs of the sign-off run of e9dd8e6, schematic drivers and CDAC with
the extracted comparator as load).
The sampler's transfer is static, so the distortion of the sampling instant at high input
frequency is not in the model.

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
clean clone of commit e9dd8e6 on 2026-12-24. The comparator is simulated from its extracted layout
(Magic, capacitance only) in every bench that holds it, and the model takes its comparator
parameters from that netlist; the bootstrap, CDAC, drivers and the kit's standard cells are
simulated from their schematics. `signoff` labels a row "schematic" whenever any cell of its deck
is, so its own values file calls every analog row here schematic. The benches are in `benches/`
and `model/`.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| sndr, -1 dBFS at 99.56 kHz, 4096 points | ≥ 54 dB | 59.1 | 59.9 | 57.3 | model |
| SNDR with the correction turned off, code B + 1 (printed beside it) | | 59.1 | 59.5 | 57.1 | model |
| ENOB, (SNDR - 1.76) / 6.02 | | 9.53 | 9.66 | 9.22 | model |
| sfdr (stretch) | ≥ 70 dB | 68.3, unmet | 75.4 | 61.3, unmet | model |
| model_agreement, largest code difference on the 21 DC inputs | ≤ 1 LSB | 1 | 0 | 1 | model and transistors |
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

The logic rows run once, without corners, and the flow times its own corners:

| row | limit | figure | run |
|---|---|---|---|
| logic_bench, failed self-checks (266,927 checks over 2,012 conversions) | 0 | 0 | Verilator, logic with the model |
| stream_reassembly, framed conversions whose reassembled stream differs from the code (984 frames) | 0 | 0 | same run |
| correction_adds_only, conversions whose code is below B | 0 | 0 | same run |
| logic_reset, outputs unknown during and after reset | 0 | 0 | Icarus |
| route_violations, router DRC, antenna and the kit's KLayout DRC (its whole-chip density rules left out) | 0 | 0 | stock OpenROAD flow |
| setup_slack, 5 % derate, worst of slow (8.96 ns) and fast (9.56 ns) | ≥ 0 ns | 8.96 | same flow |
| hold_slack, 5 % derate, worst of slow (0.280 ns) and fast (0.119 ns) | ≥ 0 ns | 0.119 | same flow |

Power at tt, 1.2 V, 27 C and 200 kS/s:

| part | power | run |
|---|---|---|
| comparator, bootstraps, drivers and reference (the power row, ≤ 6 µW) | 0.71 µW | `power`, transistors |
| logic, routed, with the logic bench's switching activity (464 cells) | 23.2 µW | `flow`, typical Liberty |
| total | 23.9 µW | |
| Walden figure of merit, P / (2^ENOB fs) with the model's ENOB at tt | 162 fJ per step (4.8 fJ for the analog part alone) | |

The logic's 78 registers and its clock tree at 2.8 MHz take almost all of the total. The activity
is read from a VCD of the register-transfer level, which matches the routed design's ports and
registers, and OpenSTA propagates it to the other nets, so the logic's figure is an estimate.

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

The model's SNDR is lowest at fast, where the sampler's static transfer bends near the ends of
the range (its held error turns from +0.79 mV at 0.64 V to -1.11 mV at 0.8 V differential in the
fast block run of the same sign-off run, schematic bootstraps and CDAC), and
the same bend makes the third harmonic that leaves the stretch SFDR row unmet at tt and fast. The
model runs each corner's sine with the correction on, and again reads B + 1 from the same test
stream; the correction adds up to 0.4 dB at slow, where the MSB steps are left short. Every
planted fault is caught in the same run: `slow_msb_fall` by settling_error, `slow_b7_fall` by the
model's SNDR (47.9 dB at slow in the fault's rerun of the model bench), `stream_e0_from_raw` by stream_reassembly, and in the
comparator's configuration `latch_nmos_length` by LVS. `doc/datasheet.rst` is generated from this
run and the model (`make datasheet`).

ngspice devices are silent in transient, so the noise figure is an estimate from `.noise` over
the comparator's integration phase. The bootstrap's largest device voltage, 1.337 V at fast, is
the edge of smp coupling onto nodes held at the 1.32 V supply; it stands unmet in
`signoff/pending` after three attempts. The crossings of the supply, temperature and process
ranges and the mismatch sweep (`make crossings`, `make mismatch`, 2026-12-24) are recorded in
`doc/characterisation.rst`: every block works at every crossing, the bootstrap row misses at the
four with a 1.32 V supply (worst 1.337 V), and the offset over 100 seeds has a sigma of 1.78 LSB
and a worst case of 4.5 LSB. `signoff/pending` lists every row that is not met, with its reason,
and the run ends SIGNOFF OPEN.

## Use

The project needs `signoff`, the sign-off command installed on this machine, which judges every
bench against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python
module, Verilator, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME` (its ihp-sg13g2 platform), GNU make, a C++ compiler and Python 3.11 with the packages
of `requirements.txt`.

| command | what it does |
|---|---|
| `make layout` | draws the comparator with klayout into `build/gds/comparator.gds` and its picture into `doc/comparator_layout.png` |
| `make layout-rules` | measures LU.b and the wide-line spacing rules on the comparator's GDS with the project's own script, `layout/rules.py` |
| `make sine` | converts a -1 dBFS sine at typical with the logic in the loop and prints its 32 codes and their fit error |
| `make test` | builds the co-simulation library, the model, the CDAC netlist and the comparator's layout from source, runs the Python and co-simulation tests and the layout rule script, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make model` | builds the model in closed loop with the logic (`build/model/model_bench`), which the `model` and `agreement` benches run |
| `make logic` | runs the logic bench: the logic with the model in Verilator, the reset test in Icarus, and a VCD of the logic |
| `make flow` | takes `sar_logic` through the stock OpenROAD flow and prints violations, slack at slow and fast, and the logic's power |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from a whole sign-off run (`RUN`, `RUN_NAME`) and the model |
| `make crossings` | outside CI: each block's shortest bench and `dc_transfer` at the crossings of the supply, temperature and process ranges (`characterisation/crossings.toml`) |
| `make mismatch` | outside CI: `offset` over 100 mismatch seeds and `dc_transfer` over 10 at tt, with a summary |

`.ci/run` installs what the project uses and runs `make test`. On 2026-12-24 the whole of
`.ci/run` on a clean clone of commit e9dd8e6, with an empty HOME, took 22 minutes on 8 cores, 21
of them in the converter's sign-off run (18 for its rows, 4 for its planted faults). By the times of its run
folders, the 32 conversions of `sine` took about 13 minutes, `agreement` 11 minutes at each
corner, `dc_transfer` 9, `correction` 7 to 8, the `flow` bench 3 and `model` 2. It ended as it
should: comparator SIGNOFF PASS, converter SIGNOFF OPEN with 21 of its 22 specification items
met (bootstrap_voltage open), and all four planted faults caught.

## Files

| folder | content |
|---|---|
| `cells/` | the analog blocks, one subcircuit a file |
| `layout/` | the comparator's layout script and the project's own layout rule script |
| `rtl/` | the logic, its d_cosim wrapper and the clock-gate cell's simulation model |
| `model/` | the real-number model, its closed-loop bench, the block runs that give its parameters, and the `model` and `agreement` benches |
| `flow/` | the OpenROAD flow script of the logic, its design configuration and constraints |
| `benches/` | ngspice decks, one a row, and the harness that they share; the logic bench in `benches/logic/` |
| `measure/` | endpoint fit, sine fit, correction staircase, spectrum, code density and test-stream code that the benches run |
| `characterisation/` | the crossings configuration, the mismatch summary and the datasheet generator, run outside CI |
| `tests/` | tests of the measurement code, the parameter fits and the rule script, the logic bench's test conditions, the co-simulation case, the rule script's layout cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations of the converter and the comparator, the copies of the locked limits and the pending list |
| `doc/` | the datasheet and its plots (generated, with its template), the design review table, the design notes, the characterisation record and the comparator's layout picture |
