# nicmonsar

nicmonsar is a 10-bit, 200 kS/s, microwatt SAR ADC for the diagnostics monitor of an optical
transceiver. It is built on IHP SG13G2 with the 1.2 V MOS devices and cap_cmim capacitors. It has
two differential input channels, each 1.6 Vpp full scale around 0.6 V, and the reference is
0.8 V. A conversion takes 14 cycles of a 2.8 MHz clock: two to sample, ten binary decisions and
two correction decisions. Between conversions the converter can be powered down, and it wakes up
on the next clock edge.

The converter corrects its own decision errors by addition only, without redundant capacitors
(after Tsai et al., "A 0.003 mm2 10 b 240 MS/s 0.7 mW SAR ADC in 28 nm CMOS With Digital Error
Correction and Correlated-Reversed Switching", IEEE JSSC 2015). When sampling ends, the n-side
dummy capacitor steps the DAC 1 LSB low, so every error left by an unsettled step makes the binary
code B low and never high. The dummy pair is then reused for two more decisions, E1 and E0, and
the code is min(1023, B + E1 + E0). A test pin shifts the raw decisions out during the next
conversion.

## Block diagram and ports

```
 vinp  -[1k]-> bootstrap 0p (smp0) --+
 vin1p -[1k]-> bootstrap 1p (smp1) --+-> topp -+- cdac p <-- cdac_driver p <-- dac_p[17:0]
                     (both also to b6a p)      |
                                               +-> comparator inp --+
                                                                    +-> SR latch --> sar_logic --> code[9:0]
                                               +-> comparator inn --+                    |      eoc, tst_out
 vinn  -[1k]-> bootstrap 0n (smp0) --+-> topn -+- cdac n <-- cdac_driver n <-- dac_n[17:0]
 vin1n -[1k]-> bootstrap 1n (smp1) --+   (both also to b6a n)
 clk 2.8 MHz, rst_n, tst_en, ch, pd ----------------------------------> sar_logic --> smp0, smp1, hold, cmp_clk
```

| port | direction | meaning |
|---|---|---|
| vinp, vinn | in | channel 0, differential, 0.6 V common mode, 0.4 V peak on each side at full scale |
| vin1p, vin1n | in | channel 1, as channel 0 |
| vref | in | 0.8 V reference, the DAC drivers' supply |
| vdda, vss | supply | 1.08 V to 1.32 V analog supply and ground |
| clk | in | 2.8 MHz clock |
| rst_n | in | reset, low active, asserted asynchronously and released through a two-flop synchroniser on clk; cycle 0 of the first conversion is the third rising edge after rst_n rises, and that edge raises no eoc |
| tst_en | in | test shift enable, sampled at eoc |
| ch | in | channel of the next conversion, sampled at every rising edge that enters cycle 0 (eoc, the first edge after reset, the wake-up edge) |
| pd | in | power-down request, sampled with ch; a conversion in progress ends first, and the first rising edge after pd falls starts a whole conversion |
| code[9:0] | out | corrected code, valid with eoc |
| eoc | out | one clock cycle high at the end of each conversion; low in power-down |
| tst_out | out | D9 to D0, E1, E0 of the last conversion, MSB first, in cycles 1 to 12 of the next conversion |

| block | file | content |
|---|---|---|
| bootstrap | `cells/bootstrap.sp` | four of them, one a channel and side, on the same top plates, so that the sampling switches are the channel multiplexer; the top-plate switch is a T of two NMOS on the boosted gate, with its middle node held at vref in hold by a PMOS on the same gate, so that the idle channel's input cannot reach the floating top plate; a cap_cmim boost capacitor; the gate pull-down, a series NMOS with its gate at vdd and a switch, ends on the capacitor's bottom plate, so it conducts only once the plate is reset; smp is slowed to about 1 ns inside the cell; a small plain switch on the same gate puts the b6a bottom plates on the input while tracking |
| cdac | `cells/cdac.sp`, `layout/cdac.py` | 512 cap_cmim units of 4 fF a side, weights 256 to 2 split in halves a and b, a 1-unit b0 and a 1-unit dummy, the netlist typed out by `cells/cdac.py`; drawn by a klayout script (79.04 um x 83.16 um, a 26 x 24 grid at a 3.04 um pitch with a ring of dummy units whose plates and TopMetal1 are at vss, b8 to b5 in common centroid about the centre, b4 to the dummy in the middle, bottom-plate tracks on Metal3 under the plates, `doc/cdac_layout.png`) and simulated from its extracted layout |
| cdac_driver | `cells/cdac_driver.sp`, `layout/cdac_driver.py` | one inverter on vref a bottom plate, with the hold on both rails through about 3 kOhm; the b8 and b7 halves have an rhigh resistor in the branch that switches in a conversion, each length set on the extracted array so that at slow the steps are left 0.5 to 0.7 LSB short for the correction; the b6a driver is a tristate released while tracking, its enable complement on vdd; drawn by a klayout script that reads the resistor sizes from the netlist (75.60 um x 17.03 um, outputs at the array's 4.2 um line pitch, `doc/cdac_driver_layout.png`) and simulated from its extracted layout |
| comparator | `cells/comparator.sp`, `layout/comparator.py` | NMOS-input dynamic integrating preamplifier, cross-coupled latch, SR latch that holds the decision through reset; drawn by a klayout script (17.07 um x 23.78 um, input pair in a cross-quad common centroid with dummies, `doc/comparator_layout.png`) and simulated from its extracted layout |
| adc_core | `cells/adc_core.sp` | the analog top that the benches include; the top-level wires between the blocks are estimated loads (below) |
| sar_logic | `rtl/sar_logic.sv` | sequence, split-capacitor switching, correction, code, eoc, test shift, channel selection and power-down; rst_n released through a two-flop synchroniser; a root clock gate that stops the logic in power-down, and every register group clocked through a kit `sg13g2_lgcp_1` only in the cycles that can change it, and back in its defined state within one conversion from any state (56 flops, 15 clock gates); taken through the kit's stock OpenROAD flow by `flow/run_flow.py` |
| model | `model/adc_model.sv` | real-number model of the analog part, in closed loop with `sar_logic` |

The split-capacitor switching keeps the comparator's common mode at the input's 0.6 V through the
conversion. The top-plate parasitic scales every DAC step by Ctot/(Ctot + Cp). The b6a units
(128 fF a side) sample the input on their bottom plates and return to vref for the hold, which
takes that loss back, so the full scale is about 3 % to 4 % above 1.6 Vpp at every corner
(`dc_transfer` in the sign-off run below, 16 to 18 codes left at each end).

The comparator, the array and the drivers are drawn and simulated from their extracted layouts;
the bootstraps are not drawn yet. The analog top is not drawn either, so `cells/adc_core.sp`
holds the wires between the blocks as estimated loads, and the bootstrap its switch devices'
drain-source capacitance:

| wire | estimate | route it stands for |
|---|---|---|
| each top plate | 10 fF | the array's top plate on TopMetal2 over its vss ring to the switch and the comparator, about 40 um |
| each b6a line | 4 fF | the array's edge to the bootstrap's second switch |
| across each device of a T-switch, in `cells/bootstrap.sp` | 2 fF | drain to source of an off 6.5 um device, which the kit's MOS model leaves out (1.2 fF for 4 um in the plan, scaled) |

The array's lines leave its bottom edge on Metal2 at x = 5.92 um + k 4.2 um, and the drivers'
outputs reach their top edge on Metal3 at x = 2.10 um + k 4.2 um, so the drivers' cell sits under
the array with its left edge 3.82 um right of the array's, and a Via2 joins each pair without a
wire.

## Logic

`rtl/sar_logic.sv` takes each decision at a rising edge of clk from the comparator's SR latch,
drives the bottom-plate lines, adds E1 and E0 to the binary code at eoc, and loads the raw
decisions into the test register. The logic runs on clk behind a root gate, which stops it in
power-down. Each register group sits behind a kit `sg13g2_lgcp_1` of its own that passes only the
edges that can change it:

| registers | flops | clocked |
|---|---|---|
| reset synchroniser | 2 | until it has released, through a gate on the hold and eoc gate's clock |
| cycle counter, lower two bits (Gray code) | 2 | every edge that the root gate passes |
| cycle counter, upper two bits | 2 | on the four edges where they change, and the edges that leave cycles 0, 13, 14 and 15 |
| hold, eoc | 2 | on the edges that leave cycles 13, 0 and 1 |
| pd register, channel | 2 | on the edges that leave cycles 13, 14 and 15, through a gate on the hold and eoc gate's clock |
| smp0, smp1 | 2 | on the falling edges of cycles 0 and 1 |
| a halves of b8 to b1, both sides | 16 | one gate for each pair of weights, at their two decisions and at eoc; the four gates hang on one gate open in cycles 2 to 9 and 13 to 15 |
| b0, dummy pair, D0 | 5 | on the edges that leave cycles 1 and 10 to 13 |
| code | 10 | at eoc, through a gate on the hold and eoc gate's clock |
| test register, tst_out | 13 | at eoc with tst_en high, then while a frame shifts out |

Each b half of the binary weights is the other side's a half inverted, so it needs no register.
The counter steps through 14 codes of a Gray code, one bit at each edge, and the two codes left
over stand for 14 and 15, the after-reset state, from which the next edge goes to cycle 0.

rst_n clears the synchroniser at once, and the synchroniser's output clears every other register,
so reset is asserted asynchronously and released on a clock edge. While reset holds the counter
at 15, the groups with a rest state (the slices, b0 and the dummy pair, hold and eoc) are clocked
and take it at every edge. After a release the synchroniser takes two rising edges, and the third
enters cycle 0 of the first conversion. No register group's gate enable depends on reset.

Every group returns to a defined state within one conversion from any state. A slice takes cmp
only at its own decision, keeps its value at its partner's, and returns to rest on every other
edge where it is clocked, so an eoc puts it back in phase whatever it held. b0 and the dummy pair
return to rest at eoc, code and the test frame reload each conversion, and tst_en is sampled at
eoc alone. The test register shifts only on the edges that leave cycles 0 to 12, so a frame never
shifts outside a running conversion. An upset of the synchroniser's first flop after the release
stays until the next reset and changes nothing, because the second flop holds the release.

The recovery bench (`benches/logic/recovery.py`, run by the flow bench) disturbs the routed
netlist in Icarus with the kit's cell models and the cells' delays at tt. It releases rst_n at 40
instants over one clock period, 10 of them inside 1 ns before a rising edge, raises pd in each
cycle of a conversion at 24 instants and lowers it after the logic has parked (with ch changed
while parked) at 24 instants, 4 of them inside 1 ns before a rising edge, changes ch in each cycle
of a conversion, and makes each flop of the netlist take a wrong value once, by forcing its D pin
to the inverse across one of its own clock edges in a conversion drawn from a fixed seed (the two
synchroniser flops, which see no edge once released, through a forced pulse on their clock pin).
An ideal comparator closes the loop, with the opposite input on channel 1. From the first whole
conversion after each disturbance, three conversions are checked: the code against the right
code of the channel asked for, eoc one cycle high every 14 cycles, 12 comparator clocks, smp0 and
smp1 never high together, the bottom plates at their sampling levels while either is high, the
frame on tst_out, and tst_out low outside a frame. The project's row `logic_recovery` holds the
number of wrong conversions at 0.

### Power-down and the channel

pd and ch are sampled on every rising edge that enters cycle 0: the eoc edge, the first edge after
reset and the wake-up edge. ch selects the channel of the conversion that starts there, and the
logic raises smp0 or smp1 for it, never both. With pd high at that edge the logic parks instead:

| edge | with pd high |
|---|---|
| eoc edge | code and eoc out as usual, a frame loaded if tst_en is high; the counter goes to its after-reset state, so no sampling starts |
| next edge | eoc cleared; the root gate's enable falls, so the clock stops after it |
| while parked | smp0, smp1, hold, cmp_clk, eoc and tst_out low, the comparator in reset, every bottom-plate line at its sampling level, the code at its last value; only the root gate's clock pin switches |
| first rising edge after pd falls | cycle 0 of a whole conversion on the channel that ch asks for then; its code comes at its eoc 14 edges later |

A conversion is never cut: pd raised in a conversion takes effect at its eoc. The root gate's
enable is low only while pd is high, the pd register is set, the counter is in its after-reset
state and eoc is low, so pd low opens it before the next edge, and an upset of the pd register
alone cannot stop a conversion. Reset clears the pd register and so opens the root gate: a reset
during power-down releases the synchroniser, and with pd still high the logic parks again on the
first edge after the release, starting no conversion. A frame loaded at the eoc that parked the
logic shifts out in cycles 1 to 12 of the first conversion after the wake-up, because the test
register shifts only in a running conversion. pd lowered inside its input delay, within 1 ns of an
edge, wakes the logic at that edge or at the next.

The logic bench runs a second bench around the model for the two modes (`modes_bench.sv`), with
its own reference of the expected sequence stepped at every clock edge: ch changed in the middle
of conversions both ways, pd raised mid-conversion, a nanosecond before an eoc edge and a
nanosecond after one, ch changed during a power-down and during a reset, tst_en high across a
power-down with code 512 in the frame, a reset pulse while parked, a pd pulse inside a conversion,
and then pd, ch, tst_en and both channels' inputs changed at 400 instants drawn from a fixed
seed. Every output is checked at both clock edges against the reference, each conversion's code
against the input of the channel asked for, and each frame against its code. Its trace, up to the
end of a stretch of the first power-down, is replayed into the routed netlist by the flow, which
takes the logic's power-down figure from it.

In the flow, CTS builds no tree under a gate that drives 8 flops or fewer (`flow/cts_gated.tcl`).
The clk port drives the root gate alone, and the root gate drives its 8 sinks itself, one of them
the single inverter in front of the sample and comparator gates, which the flow's
`repair_clock_inverters` is kept from copying. The ports carry no buffers, because the outputs
drive the neighbouring analog interface and a buffer on each dac line would switch with it; the
constraints give every input the drive of an `sg13g2_buf_4` and every output 10 fF. cmp has a
minimum input delay of half a period plus 1 ns, because it changes only after the comparator
decides in the low half. Its decision at 0.8 V of overdrive takes 1.03 ns at fast and 1.13 ns at
tt, by the delay and regeneration figures of the extracted comparator in the model's block runs
(the CI run of 8d625ef). rst_n's own path is bounded to half a period and its removal is not
timed; the recovery and removal of the synchroniser's output are. pd and ch are host inputs like
tst_en, and smp0 and smp1 are timed from the falling edge like smp before them.

## Model

`model/adc_model.sv` is a real-number SystemVerilog model of the analog part that runs with the
logic in Verilator. Each of its parameters is a figure of a block simulation at the corner
(`model/parameters.py` and its decks in `model/decks/`, run on the extracted comparator, array and
drivers and the bootstraps' schematic), never a typed-in constant:

| part | equation | parameters from the block runs |
|---|---|---|
| sampler | held difference = vin + e(vin), with e interpolated linearly between 11 inputs from -0.8 V to +0.8 V, plus kT/(Ctot + Cp) of noise on each top plate | static transfer of both bootstraps loaded by their arrays, read where the first decision starts, after the hold has put the b6a plates back at vref, so e holds their return and the b6a gain |
| array | each group's capacitance, in units drawn from a fixed seed at the kit's unit sigma around the group's mean unit; the agreement bench draws none, as the transistors at a corner have none | each group's capacitance into the top plate by .ac on the extracted array; sigma read from the kit's mismatch library for the drawn unit, since the corners load no mismatch models |
| top plates | charge conservation from the sampling instant, v = v(sample) + sum C_i (v_i(t) - v_i(sample)) / (Ctot + Cp) | Cp = vref (C_b8a + C_b8b) / (settled b8 step) - Ctot, from the settling run on the whole extracted core |
| bottom plates | each line settles exponentially from where it was when its driver switched; the b6a plates start at vref, where the hold has put them | one effective time constant a step (b8 to b1, b0 and the dummy), which leaves the simulated error at the next decision |
| comparator | decides on the top plates at mid-integration, less its offset, plus Gaussian noise; the decision time is d1 + r ln(1 mV / overdrive), and a decision that is not ready when the comparator resets leaves the SR latch as it was | offset by bisection, noise from .noise, integration time, delay at 1 mV and regeneration slope over 0.1 mV to 100 mV |

The effective time constants of the small steps (b5 to b0) are set by a drift of a few microvolts
of the held top plates, not by their drivers (design notes, "Small steps look slow").
The sampler's transfer is static, so the distortion of the sampling instant at high input
frequency is not in the model.

## Results

Every figure below comes from the sign-off run of `signoff/nicmonsar.toml` inside `.ci/run` on a
clean clone of commit 26faf65 on 2026-12-25. The comparator, the array and the drivers are
simulated from their extracted layouts (Magic, capacitance only) in every bench that holds them,
and the model takes its block parameters from those netlists; the bootstraps and the kit's
standard cells are simulated from their schematics, with the estimated loads of
`cells/adc_core.sp` and `cells/bootstrap.sp`. `signoff` labels a row "schematic" whenever any cell
of its deck is, so its own values file calls every converter row here schematic. The benches are
in `benches/` and `model/`. Every converter bench but `channel_switch`, `crosstalk` and
`powerdown` converts channel 0 with channel 1 at the common mode and pd low.

| row | limit | tt | slow | fast | netlist |
|---|---|---|---|---|---|
| sndr, -1 dBFS at 99.56 kHz, 4096 points | ≥ 54 dB | 58.9 | 59.8 | 59.1 | model |
| SNDR with the correction turned off, code B + 1 (printed beside it) | | 58.8 | 59.5 | 58.6 | model |
| ENOB, (SNDR - 1.76) / 6.02 | | 9.49 | 9.65 | 9.53 | model |
| sfdr (stretch) | ≥ 70 dB | 67.4, unmet | 77.2 | 73.6 | model |
| model_agreement, largest code difference on the 21 DC inputs | ≤ 1 LSB | 1 | 1 | 1 | model and transistors |
| dc_linearity, corrected endpoint error over 21 DC inputs | ≤ 1.5 LSB | 0.55 | 0.90 | 0.75 | comparator, array and drivers extracted, bootstraps schematic |
| raw binary endpoint error (printed beside it) | | 0.55 | 0.90 | 0.75 | same run |
| full_scale, codes left at ±0.8 V (own row) | ≥ 1 LSB | 15 | 16 | 14 | same run |
| function_tt, largest deviation of a -1 dBFS sine from its fit | ≤ 2 LSB | 0.49 | | | same netlists |
| offset, worst of 10 mismatch seeds | ≤ 8 LSB | 2.5 | | | same netlists |
| power (vdda 2.50 pJ and vref 1.89 pJ a conversion), analog alone | ≤ 6 µW | 0.88 | | | same netlists |
| droop over one conversion, bottom plates at a code-1023 end state from the first evaluation on | ≤ 1 LSB | | | 0.037 | same netlists |
| decision_time at 1 mV | ≤ 25 ns | | 2.83 | | extracted comparator |
| comparator_noise, .noise estimate (stretch) | ≤ 0.5 mV rms | 0.23 | 0.19 | 0.27 | extracted comparator |
| settling_error, b8, b7 and b6 steps at the next decision (own row) | ≤ 0.7 LSB | 0.058 | 0.601 | 0.0017 | whole core, comparator, array and drivers extracted |
| msb_settling_used, least b8 or b7 error at slow (own row) | ≥ 0.5 LSB | | 0.596 | | same run |
| correction_monotonic, step-backs of the corrected code (own row) | 0 | 0 | 0 | 0 | comparator, array and drivers extracted, bootstraps schematic |
| correction_no_missing_code, codes skipped (own row) | 0 | 0 | 0 | 0 | same run |
| correction_active, corrections made (own row, at slow; tt and fast from the bench's log) | ≥ 1 | 0 | 1 | 0 | same run |
| channel_switch, largest difference of either channel's code from channel 0's steady code, channels alternated every conversion at +0.7 V and -0.7 V (own row) | ≤ 1 LSB | 0 | 0 | 0 | same run |
| crosstalk, shift of a channel 0 conversion at +0.4 V by a full-scale 99.56 kHz sine on channel 1, top-plate difference at E0 with the decisions forced alike, worst of three phases (own row) | ≤ 0.2 LSB | 0.0097 | 0.00007 | 0.0029 | whole core, comparator, array and drivers extracted |
| wake_error, first code after a power-down from top and b6a plates at 0 V against the steady code, at +0.7 V and -0.3 V (own row) | ≤ 1 LSB | 0 | 0 | 0 | comparator, array and drivers extracted, bootstraps schematic |
| pd_power, vdda and vref after 20 µs of power-down (own row, at tt; slow and fast from the bench's log) | ≤ 20 nW | 3.2 | 0.18 | 110 | same run |
| bootstrap_voltage, largest device voltage (own row) | ≤ 1.32 V | 1.214 | 1.131 | 1.337, unmet | schematic |

The logic rows run once, without corners, and the flow times its own corners:

| row | limit | figure | run |
|---|---|---|---|
| logic_bench, failed self-checks (477,758 checks: 3,018 continuous conversions, among them two traces of 503 conversions with tst_en low and high, each replayed in Icarus, and the modes bench's 356 conversions, 195 of them on channel 1, 81 power-downs, 80 wake-ups, 3 frames of code 512 across a power-down and a reset while parked, its trace replayed too) | 0 | 0 | Verilator, logic with the model |
| stream_reassembly, framed conversions whose reassembled stream differs from the code (1,484 frames) | 0 | 0 | same run |
| correction_adds_only, conversions whose code is below B | 0 | 0 | same run |
| logic_reset, outputs unknown during and after reset, a reset while parked among them | 0 | 0 | Icarus |
| route_violations, router DRC, antenna and the kit's KLayout DRC (its whole-chip density rules left out) | 0 | 0 | stock OpenROAD flow |
| setup_slack, 5 % derate, worst of slow (8.14 ns) and fast (9.22 ns) | ≥ 0 ns | 8.14 | same flow |
| hold_slack, 5 % derate, worst of slow (0.276 ns) and fast (0.110 ns) | ≥ 0 ns | 0.110 | same flow |
| logic_power, routed logic at tt in continuous conversions (own row) | ≤ 5 µW | 4.98 | same flow, typical Liberty |
| logic_recovery, wrong conversions after 40 reset releases, 24 power-downs, 14 channel changes and 56 flop upsets, 402 conversions checked (own row) | 0 | 0 | recovery bench in the same flow, routed netlist in Icarus at tt |

Power at tt, 1.2 V, 27 C and 200 kS/s:

| part | power | run |
|---|---|---|
| comparator, bootstraps, drivers and reference (the power row, ≤ 6 µW) | 0.88 µW | `power`, transistors |
| logic, routed, in continuous conversions with tst_en low (321 cells, 56 flops, 15 clock gates) | 4.98 µW | `flow`, OpenSTA's report at the typical Liberty |
| the same with each default internal power table counted once | 4.02 µW | same flow |
| arithmetic floor of the registers and gates that the logic keeps, in the report's accounting | 2.80 µW | same flow, from the typical Liberty |
| of the logic, its clock tree | 1.60 µW | same flow |
| of the logic, leakage | 0.06 µW | same flow |
| logic with tst_en high, every conversion's decisions shifted out | 7.79 µW | same flow |
| total, with the report's figure and tst_en low | 5.86 µW | |
| Walden figure of merit, P / (2^ENOB fs) with the model's ENOB at tt | 41 fJ per step (6.1 fJ for the analog part alone) | |

In power-down with the clock running:

| part | power | run |
|---|---|---|
| analog blocks, vdda (2.74 nW) and vref (0.48 nW), the pd_power row | 3.2 nW (0.18 nW at slow, 110 nW at fast) | `powerdown`, transistors |
| logic, leakage | 0.062 µW | `flow`, the replay of a stretch of power-down at tt |
| logic, the root gate and the clk net | 0.045 µW | same flow |
| the clock input cell in front of the logic, a kit buffer driving the root gate's clock pin | 0.051 µW | same flow, from the typical Liberty |
| logic in all, `logic_powerdown_uw` | 0.158 µW | same flow |

A host that stops the clock in power-down saves the root gate's and the clock input's share. At
fast the analog power-down power is leakage, about three quarters of it in the four bootstraps (design
notes, "Power-down power at fast").

The logic took 23.2 µW with every register clocked every cycle (the sign-off run of e9dd8e6) and
7.30 µW with each group gated (the sign-off run of 377796b). With recovery from any state it took
4.81 µW (the sign-off run of 8d625ef), and with the root gate, the pd and channel registers and
smp1 it takes 4.98 µW, 0.02 µW under the project's row of 5 µW. The four pair gates hang on one
gate open over the decisions, so that the root gate drives its 8 sinks itself, and the clock
inverter's net is kept free of a tree (design notes, "Power over the row with the root gate").
The activity comes from traces of the logic bench in continuous conversions with tst_en low and
high, replayed into the routed netlist in Icarus with the kit's cell models and delays at tt;
the power-down figure from a third trace, of the modes bench up to the end of a stretch of its
first power-down. Each replay must match its trace at every sample, and OpenSTA annotates all
1114 pins of the routed design from each. OpenSTA's report adds a pin's default internal power
table on top of its state-dependent ones, on the flops' CLK, D and RESET_B pins, the clock gates'
GATE pins, and the select and inverted inputs of `sg13g2_mux2_1`, `sg13g2_nand2b_1` and
`sg13g2_nor2b_1` in this design. The counted-once figure keeps each default table only for the
states that no conditional table covers, and the flow's log lists the pins. The row holds the
report's figure. The floor counts every kept flop clock pin in its cheapest state at 0.1 ns slews
and pin loads without wires (`floor_power()` in `flow/run_flow.py`). The reference energy,
1.89 pJ a conversion, is over the plan's 1.5 pJ allowance, because the drawn lines charge their
capacitance to the other lines too (design notes, "Reference energy over the plan's allowance").

The drawn blocks' own configurations pass in the same CI run, each with DRC by the kit's deck,
LVS and extraction, and one row on the block alone:

| configuration | row | limit | tt | slow | fast |
|---|---|---|---|---|---|
| `signoff/comparator.toml` | decision_time at 1 mV | ≤ 25 ns | | 2.82 | |
| `signoff/cdac.toml` | ratio_error, largest group error against its nominal ratio | ≤ 0.25 LSB | 0.040 | 0.037 | 0.044 |
| `signoff/cdac_driver.toml` | b8_tau, slower b8 step into the extracted array | 28.6 to 30.2 ns | | 29.5 | |

On the extracted array a unit is 4.28 fF (0.28 fF of it wiring), the b8a line carries 738 fF, of
which 548 fF goes to the top plate, and the top plate carries 28.4 fF to everything but the lines,
24.3 fF of it to the dummy ring at vss (`cdac_ratio` at tt). The project's rule script
(`make layout-rules`, run by `make test` in the same CI run) finds no LU.b or wide-line spacing
error in the three GDS files.

The second channel's switches sit on the same top plates, and each top-plate switch is a T whose
middle node is held at vref in hold, so the idle channel cannot reach the floating plate. The
kit's MOS model has no drain-source capacitance in an off device, so each device of the T carries
an estimated 2 fF. In a `signoff sim` run of the same deck with 1.2 fF across a plain switch it
gives 0.54 LSB at tt, against 0.0097 LSB with the T in this run (design notes, "No coupling
through an off switch"). `crosstalk`
drives the bottom-plate lines from fixed patterns with the comparator held in reset, runs twice
(channel 1 with the sine and at the common mode) and takes the top-plate difference at E0 in three
conversions whose holds centre on 0°, 45° and 90° of the sine, in units of the b8 step over 256.
`channel_switch` converts channel 0 alone at +0.7 V and -0.7 V, then the two channels alternated
with +0.7 V on one and -0.7 V on the other, both ways round: every code equals channel 0's steady
code at its input (946 and 77 at tt). `powerdown` parks the logic from its first edge, takes the
analog power over 4 µs after 20 µs of power-down, wakes it with the top and b6a plates at 0 V,
and compares the first code with the second at the same input, twice: the wake-up never sets the
largest device voltage, which equals that of a later conversion at every corner (1.214, 1.096 and
1.337 V on the wake-up edge against 1.214, 1.119 and 1.337 V), and the held top-plate difference
of the first conversion is within 0.09 LSB of the second.

The correction bench converts 18 DC inputs a quarter LSB apart across the transitions after the b8
and b7 steps and prints the binary code, E1, E0 and the corrected code of each. It runs at reltol
1e-4, a tenth of the other decks' tolerance, because its comparator decides near balance and the
solver stopped at fast at 1e-3 (design notes, "The correction bench stopped at fast"). At every
corner the corrected code never steps back and never skips a code. At slow one conversion is
corrected (five before the T-switch). At tt and fast the settling bench leaves the MSB steps
0.058 and 0.0017 LSB short, so the correction has no work there, and the row that asks for
corrections runs at slow alone.

The model's sampler is read where the first decision starts, after the hold has put the b6a
plates back at vref. With the T-switch the stretch SFDR row is met at fast (73.6 dB, 67.5 dB with
the single switch in the run of 8d625ef) and still missed at tt (67.4 dB, 68.3 dB before), through
the third harmonic. The sampler deck runs at the sign-off tolerance, reltol 1e-3, where most of
the bend that it reports is the solver's: in hand runs of that deck for the single switch at tt,
its third-order term was -1.9e-3 at 1e-3 against -3.2e-4 at 1e-4 (design notes, "The sampler
table and the solver's tolerance"). So
the split of the SFDR miss between the sampler's bend and the drawn array's ratio errors that
`make sfdr-sources` gave on 8d625ef (a straight sampler 76.1 dB, ideal ratios 70.9 dB at tt) rests
on a sampler table that is mostly numerical, and it is not rerun here. A bit's weight adds its a
and b halves, so its error is larger than a group's: against the array's mean unit the bits are
within 0.067 LSB of their weights at tt and 0.074 LSB at fast (`make sfdr-sources` on the run of
8d625ef; the drawn array has not changed since). The correction adds up to 0.3 dB
at slow, where the MSB steps are left short. Every planted fault is caught in the same run:
`slow_msb_rise` by settling_error, `slow_b7_rise` by the model's SNDR, `stream_e0_from_raw` by
stream_reassembly, `slice_rest_from_halves` by logic_recovery, `root_gate_before_eoc` and
`smp_channels_overlap` by logic_bench, `latch_nmos_length` by the comparator's LVS and
`cdac_b8_unit_on_b7` by the array's ratio row. `doc/datasheet.rst` is generated from this run and
the model (`make datasheet`).

ngspice devices are silent in transient, so the noise figure is an estimate from `.noise` over
the comparator's integration phase. The bootstrap's largest device voltage, 1.337 V at fast, is
the edge of smp coupling onto nodes held at the 1.32 V supply; it stands unmet in
`signoff/pending` after three attempts. The crossings of the supply, temperature and process
ranges and the mismatch sweep (`make crossings`, `make mismatch`, 2026-12-24, on the drawn core;
`dc_transfer` again at every crossing with the recovering logic, and the bootstrap, droop and the
two modes' decks with the T-switch, on 2026-12-25) are recorded in `doc/characterisation.rst`:
every block works at every crossing, the bootstrap row misses at the four with a 1.32 V supply
(worst 1.336 V with the T-switch), crosstalk stays within 0.011 LSB, the first code after a
power-down within 1 LSB, and the power-down power passes 20 nW at the four crossings at 85 C
(24 nW to 110 nW). The offset over 100 seeds has a sigma of 1.98 LSB and a worst case of 5.5 LSB
(channel 0, before the T-switch; `make mismatch` now runs channel 1 too, which was not run for
this change), and of the ten `dc_transfer` seeds one stopped the solver at the sign-off tolerance
(it converts at a tighter one) and nine have an endpoint error of 1.00 LSB or less.
`signoff/pending` lists every row that is not met, with its reason, and the run ends SIGNOFF OPEN.

## Use

The project needs `signoff`, the sign-off command installed on this machine, which judges every
bench against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with its Python
module, Verilator, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under
`$FLOW_HOME` (its ihp-sg13g2 platform), GNU make, a C++ compiler and Python 3.11 with the packages
of `requirements.txt`.

| command | what it does |
|---|---|
| `make layout` | draws the comparator, the array and the drivers with klayout into `build/gds/` and their pictures into `doc/` (`make layout-cdac` draws one cell) |
| `make layout-rules` | measures LU.b and the wide-line spacing rules on the three GDS files with the project's own script, `layout/rules.py` |
| `make sine` | converts a -1 dBFS sine at typical with the logic in the loop and prints its 32 codes and their fit error |
| `make test` | builds the co-simulation library, the model, the CDAC netlist and the three layouts from source, runs the Python and co-simulation tests and the layout rule script, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `make model` | builds the model in closed loop with the logic (`build/model/model_bench`), which the `model` and `agreement` benches run |
| `make logic` | runs the logic bench: the logic with the model in Verilator in continuous conversions and in the two modes, the reset test in Icarus, and the traces that the flow replays |
| `make flow` | takes `sar_logic` through the stock OpenROAD flow, replays the logic bench's three traces (tst_en low, tst_en high, a power-down) into the routed netlist, runs the recovery bench on it, and prints violations, slack at slow and fast, the logic's power in conversion and in power-down and the recovery figures |
| `make datasheet` | writes `doc/datasheet.rst` and its plots from a whole sign-off run (`RUN`, `RUN_NAME`) and the model |
| `make crossings` | outside CI: each block's shortest bench and `dc_transfer` at the crossings of the supply, temperature and process ranges (`characterisation/crossings.toml`) |
| `make mismatch` | outside CI: `offset` of each channel over 100 mismatch seeds and `dc_transfer` over 10 at tt, with a summary |
| `make sfdr-sources` | outside CI: the model's SFDR with the sampler's bend and the array's ratio errors taken out one at a time, and each bit's weight error, from the block parameters of a whole sign-off run (`RUN`) |

`.ci/run` installs what the project uses and runs `make test`. On 2026-12-25 the whole of
`.ci/run` on a clean clone of commit 26faf65, with an empty HOME, took 46.5 minutes on 8 cores
(06:30:44 to 07:17:12 UTC), 45 of them in the converter's sign-off run (34.7 for its rows, 10.0
for its six planted faults); the three drawn blocks' own configurations took under a minute
together. For its first 7 minutes the host also ran three simulations of the crossings record.
That is above the 40 minutes aimed at. The run is bound by CPU: by the times of its run folders
the rows' simulations took 4.2 hours one after the other, of which `sine` took 21 minutes,
`correction` 19 minutes at each corner, `agreement` 16 to 17, `dc_transfer` 15, `channel_switch`
8 to 10, `powerdown` 3, `crosstalk` 1.6 and the `flow` bench 3.7. The new rows of the two modes add about 40 CPU minutes, and the two new logic
faults and the longer flow bench add to the faults' time (5 minutes in the CI run of 8d625ef).
The run ended as it should: the comparator, the array and the drivers SIGNOFF PASS, the
converter SIGNOFF OPEN with 27 of its 28 items met (bootstrap_voltage open), and all eight
planted faults caught.

## Files

| folder | content |
|---|---|
| `cells/` | the analog blocks, one subcircuit a file |
| `layout/` | the layout scripts of the comparator, the array and the drivers, and the project's own layout rule script |
| `rtl/` | the logic, its d_cosim wrapper and the clock-gate cell's simulation model |
| `model/` | the real-number model, its closed-loop bench, the block runs that give its parameters, and the `model` and `agreement` benches |
| `flow/` | the OpenROAD flow script of the logic, its design configuration, constraints and clock-tree hook, and the Liberty reader behind the power figures |
| `benches/` | ngspice decks, one a row, and the harness that they share; the logic bench and the recovery bench in `benches/logic/` |
| `measure/` | endpoint fit, sine fit, correction staircase, spectrum, code density and test-stream code that the benches run |
| `characterisation/` | the crossings configuration, the mismatch summary, the SFDR sources and the datasheet generator, run outside CI |
| `tests/` | tests of the measurement code, the parameter fits and the rule script, the logic bench's test conditions, the co-simulation case, the rule script's layout cases (`tests/cases/`) and the planted faults (`tests/faults/`) |
| `signoff/` | the sign-off configurations of the converter and of the three drawn blocks, their limits (the converter's a copy of the locked file) and the pending list |
| `doc/` | the datasheet and its plots (generated, with its template), the design review table, the design notes, the characterisation record and the three layout pictures |
