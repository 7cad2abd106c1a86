bootstrapped sampling switch, full-scale steps and hold leakage

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/bootstrap.sp

* supplies
vcell vdda 0 {vdd}
vlogic vddd 0 {vdd}
vrefsource vref 0 {vref}

* input steps between 0.2 V and 1.0 V, each in a hold
vsource source 0 pwl(0 0.2 1u 0.2 1.001u 1.0 6u 1.0 6.001u 0.2)
rsource source vin 1k

* smp high for one 2.8 MHz period every 5 us
vsmp smp_source 0 pulse(0 {vdd} 10n 1n 1n 356.14n 5u)
rsmp smp_source smp_in 50
xbuffer smp smp_in vddd 0 sg13g2_buf_1

xdut vin vout vbottom smp vref vdda 0 bootstrap

* top-plate load, 512 units of 4 fF as four plates, plus comparator and routing
xload1 vout 0 cap_cmim w=18.42u l=18.42u
xload2 vout 0 cap_cmim w=18.42u l=18.42u
xload3 vout 0 cap_cmim w=18.42u l=18.42u
xload4 vout 0 cap_cmim w=18.42u l=18.42u
xwire_load vout 0 cparasitic c=50f

* input-sampled bottom plates, 32 units
xbottom_load vbottom 0 cap_cmim w=9.19u l=9.19u

* vout has no dc path in hold, and without a start value the operating point fails at slow
.ic v(vout)=0.2

* edge overshoots need a tighter reltol than the configuration's (fast reads 1.334 V at 1e-3
* and 1.337 V at 1e-5), and this bench is short
.option reltol=1e-5

.control
set num_threads=1
tran 0.1n 10.4u 0 1n

* terminal pairs of every device
let switch_input_gs = abs(v(xdut.gate) - v(xdut.middle))
let switch_input_gd = abs(v(xdut.gate) - v(vin))
let switch_input_ds = abs(v(vin) - v(xdut.middle))
let switch_top_gs = abs(v(xdut.gate) - v(vout))
let switch_top_gd = abs(v(xdut.gate) - v(xdut.middle))
let switch_top_ds = abs(v(xdut.middle) - v(vout))
let middle_clamp_gs = abs(v(xdut.gate) - v(vref))
let middle_clamp_gd = abs(v(xdut.gate) - v(xdut.middle))
let middle_clamp_ds = abs(v(xdut.middle) - v(vref))
let bottom_switch_gs = abs(v(xdut.gate) - v(vbottom))
let bottom_switch_gd = abs(v(xdut.gate) - v(vin))
let bottom_switch_ds = abs(v(vin) - v(vbottom))
let bottom_reset_gs = abs(v(xdut.reset))
let bottom_reset_gd = abs(v(xdut.reset) - v(xdut.bottom))
let bottom_reset_ds = abs(v(xdut.bottom))
let bottom_track_gs = abs(v(xdut.connect) - v(xdut.bottom))
let bottom_track_gd = abs(v(xdut.connect) - v(vin))
let bottom_track_ds = abs(v(vin) - v(xdut.bottom))
let bottom_track_p_gs = abs(v(xdut.reset) - v(xdut.bottom))
let bottom_track_p_gd = abs(v(xdut.reset) - v(vin))
let bottom_track_p_ds = abs(v(vin) - v(xdut.bottom))
let connect_p_gs = abs(v(xdut.reset) - v(vdda))
let connect_p_gd = abs(v(xdut.reset) - v(xdut.connect))
let connect_p_ds = abs(v(xdut.connect) - v(vdda))
let connect_n_gs = abs(v(xdut.reset))
let connect_n_gd = abs(v(xdut.reset) - v(xdut.connect))
let connect_n_ds = abs(v(xdut.connect))
let top_charge_gs = abs(v(xdut.gate) - v(vdda))
let top_charge_gd = abs(v(xdut.gate) - v(xdut.top))
let top_charge_ds = abs(v(xdut.top) - v(vdda))
let gate_charge_gs = abs(v(xdut.drive) - v(xdut.gate))
let gate_charge_gd = abs(v(xdut.drive) - v(xdut.top))
let gate_charge_ds = abs(v(xdut.top) - v(xdut.gate))
let drive_off_gs = abs(v(xdut.gate) - v(xdut.drive_mid))
let drive_off_gd = abs(v(xdut.gate) - v(xdut.top))
let drive_off_ds = abs(v(xdut.top) - v(xdut.drive_mid))
let drive_hold_gs = abs(v(xdut.smp_in) - v(xdut.drive))
let drive_hold_gd = abs(v(xdut.smp_in) - v(xdut.drive_mid))
let drive_hold_ds = abs(v(xdut.drive_mid) - v(xdut.drive))
let drive_start_gs = abs(v(xdut.smp_in) - v(xdut.bottom))
let drive_start_gd = abs(v(xdut.smp_in) - v(xdut.drive))
let drive_start_ds = abs(v(xdut.drive) - v(xdut.bottom))
let drive_follow_gs = abs(v(xdut.gate) - v(xdut.bottom))
let drive_follow_gd = abs(v(xdut.gate) - v(xdut.drive))
let drive_follow_ds = abs(v(xdut.drive) - v(xdut.bottom))
let pull_cascode_gs = abs(v(vdda) - v(xdut.mid))
let pull_cascode_gd = abs(v(vdda) - v(xdut.gate))
let pull_cascode_ds = abs(v(xdut.gate) - v(xdut.mid))
let pull_gs = abs(v(xdut.discharge) - v(xdut.bottom))
let pull_gd = abs(v(xdut.discharge) - v(xdut.mid))
let pull_ds = abs(v(xdut.mid) - v(xdut.bottom))
let discharge_p1_gs = abs(v(xdut.smp_in) - v(vdda))
let discharge_p1_gd = abs(v(xdut.smp_in) - v(xdut.discharge_mid))
let discharge_p1_ds = abs(v(xdut.discharge_mid) - v(vdda))
let discharge_p2_gs = abs(v(xdut.connect) - v(xdut.discharge_mid))
let discharge_p2_gd = abs(v(xdut.connect) - v(xdut.discharge))
let discharge_p2_ds = abs(v(xdut.discharge) - v(xdut.discharge_mid))
let discharge_n1_gs = abs(v(xdut.smp_in))
let discharge_n1_gd = abs(v(xdut.smp_in) - v(xdut.discharge))
let discharge_n1_ds = abs(v(xdut.discharge))
let discharge_n2_gs = abs(v(xdut.connect))
let discharge_n2_gd = abs(v(xdut.connect) - v(xdut.discharge))
let discharge_n2_ds = abs(v(xdut.discharge))
let sense_gs = abs(v(vdda) - v(xdut.sense))
let sense_gd = abs(v(vdda) - v(xdut.gate))
let sense_ds = abs(v(xdut.gate) - v(xdut.sense))
let release_smp_gs = abs(v(xdut.smp_in) - v(vdda))
let release_smp_gd = abs(v(xdut.smp_in) - v(xdut.reset))
let release_smp_ds = abs(v(xdut.reset) - v(vdda))
let release_sense_gs = abs(v(xdut.sense) - v(vdda))
let release_sense_gd = abs(v(xdut.sense) - v(xdut.reset))
let release_sense_ds = abs(v(xdut.reset) - v(vdda))
let release_n1_gs = abs(v(xdut.sense))
let release_n1_gd = abs(v(xdut.sense) - v(xdut.release))
let release_n1_ds = abs(v(xdut.release))
let release_n2_gs = abs(v(xdut.smp_in) - v(xdut.release))
let release_n2_gd = abs(v(xdut.smp_in) - v(xdut.reset))
let release_n2_ds = abs(v(xdut.reset) - v(xdut.release))
let release_keep_gs = abs(v(xdut.discharge))
let release_keep_gd = abs(v(xdut.discharge) - v(xdut.release))
let release_keep_ds = abs(v(xdut.release))

* largest device voltage
* a failed meas leaves its 99 V sentinel, which fails the limit
let worst = 0
foreach pair switch_input_gs switch_input_gd switch_input_ds switch_top_gs switch_top_gd switch_top_ds middle_clamp_gs middle_clamp_gd middle_clamp_ds bottom_switch_gs bottom_switch_gd bottom_switch_ds bottom_reset_gs bottom_reset_gd bottom_reset_ds bottom_track_gs bottom_track_gd bottom_track_ds bottom_track_p_gs bottom_track_p_gd bottom_track_p_ds connect_p_gs connect_p_gd connect_p_ds connect_n_gs connect_n_gd connect_n_ds top_charge_gs top_charge_gd top_charge_ds gate_charge_gs gate_charge_gd gate_charge_ds drive_off_gs drive_off_gd drive_off_ds drive_hold_gs drive_hold_gd drive_hold_ds drive_start_gs drive_start_gd drive_start_ds drive_follow_gs drive_follow_gd drive_follow_ds pull_cascode_gs pull_cascode_gd pull_cascode_ds pull_gs pull_gd pull_ds discharge_p1_gs discharge_p1_gd discharge_p1_ds discharge_p2_gs discharge_p2_gd discharge_p2_ds discharge_n1_gs discharge_n1_gd discharge_n1_ds discharge_n2_gs discharge_n2_gd discharge_n2_ds sense_gs sense_gd sense_ds release_smp_gs release_smp_gd release_smp_ds release_sense_gs release_sense_gd release_sense_ds release_n1_gs release_n1_gd release_n1_ds release_n2_gs release_n2_gd release_n2_ds release_keep_gs release_keep_gd release_keep_ds
  let peak_$pair = 99
  meas tran peak_$pair max $pair
  let peak = peak_$pair
  if peak > worst
    let worst = peak
  end
end
echo "max_device_v = $&worst"

* tracking error at the end of the rising and the falling step
let error = abs(v(vout) - v(vin))
meas tran settle_rise find error at=5366.5n
meas tran settle_fall find error at=10366.5n
let track_error_mv = 1e3 * settle_rise
if settle_fall > settle_rise
  let track_error_mv = 1e3 * settle_fall
end
echo "track_error_mv = $&track_error_mv"

* boosted gate against the input late in tracking, at the high and the low input
meas tran gate_high find v(xdut.gate) at=5366.5n
meas tran gate_low find v(xdut.gate) at=10366.5n
let gate_boost_v = gate_high - 1.0
if gate_low - 0.2 < gate_boost_v
  let gate_boost_v = gate_low - 0.2
end
echo "gate_boost_v = $&gate_boost_v"

* T-switch middle node against vref in hold, under either input
meas tran middle_high find v(xdut.middle) at=9.9u
meas tran middle_low find v(xdut.middle) at=4.9u
let middle_offset_mv = 1e3 * abs(middle_high - v(vref)[0])
if abs(middle_low - v(vref)[0]) > abs(middle_high - v(vref)[0])
  let middle_offset_mv = 1e3 * abs(middle_low - v(vref)[0])
end
echo "middle_offset_mv = $&middle_offset_mv"

* hold droop, vout low under a high vin, then vout high under a low vin
let load_cap = @c.xload1.c1[capacitance] + @c.xload2.c1[capacitance] + @c.xload3.c1[capacitance] + @c.xload4.c1[capacitance] + @c.xwire_load.c1[capacitance]
meas tran low_start find v(vout) at=1.5u
meas tran low_end find v(vout) at=4.9u
meas tran high_start find v(vout) at=6.5u
meas tran high_end find v(vout) at=9.9u
let leak_na = 1e9 * load_cap * abs(high_end - high_start) / 3.4u
let leak_reverse_na = 1e9 * load_cap * abs(low_end - low_start) / 3.4u
echo "leak_na = $&leak_na"
echo "leak_reverse_na = $&leak_reverse_na"

* signal-dependent part of the hold step, from the 1.0 V and the 0.2 V hold edges
meas tran high_before find v(vin) at=5366.5n
meas tran high_after find v(vout) at=5.5u
meas tran low_before find v(vin) at=10366.5n
meas tran low_after find v(vout) at=10.395u
let pedestal_spread_mv = 1e3 * abs(high_after - high_before - low_after + low_before)
echo "pedestal_spread_mv = $&pedestal_spread_mv"

* supply energy of one track and hold cycle
meas tran supply_charge integ i(vcell) from=5005n to=10005n
let energy_pj = -1e12 * supply_charge * v(vdda)[0]
echo "energy_pj = $&energy_pj"
.endc

.end
