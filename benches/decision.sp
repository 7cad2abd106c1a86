* comparator decision time at 1 mV overdrive, 0.60 V common mode, 2 pF on each input

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/comparator.sp

.param tclk = {1 / 2.8meg}
.param tedge = 10n
.param cm = 0.6
.param overdrive = 1m
.param tstop = {tedge + 5 * tclk + 5n}

.param tswitch = {tedge - tclk / 4}
.param side = {overdrive / 2}
.csparam tclk = {tclk}
.csparam tstop = {tstop}
.csparam half = {vdd / 2}
.csparam supply = {vdd}

* supplies, the comparator on its own source for energy
vcomparator vcomp 0 {vdd}
vlogic vlog 0 {vdd}

* clock from 50 ohm through a kit buffer
vclock clock_source 0 pulse(0 {vdd} {tedge} 1n 1n {tclk / 2 - 1n} {tclk})
rclock clock_source clock_pad 50
xclock clk clock_pad vlog 0 sg13g2_buf_1

* the sign changes in the middle of every reset phase (evaluations -, +, -, +, -)
vinp source_p 0 pwl(0 {cm - side}
+ {tswitch + tclk} {cm - side} {tswitch + tclk + 1n} {cm + side}
+ {tswitch + 2 * tclk} {cm + side} {tswitch + 2 * tclk + 1n} {cm - side}
+ {tswitch + 3 * tclk} {cm - side} {tswitch + 3 * tclk + 1n} {cm + side}
+ {tswitch + 4 * tclk} {cm + side} {tswitch + 4 * tclk + 1n} {cm - side})
vinn source_n 0 pwl(0 {cm + side}
+ {tswitch + tclk} {cm + side} {tswitch + tclk + 1n} {cm - side}
+ {tswitch + 2 * tclk} {cm - side} {tswitch + 2 * tclk + 1n} {cm + side}
+ {tswitch + 3 * tclk} {cm + side} {tswitch + 3 * tclk + 1n} {cm - side}
+ {tswitch + 4 * tclk} {cm - side} {tswitch + 4 * tclk + 1n} {cm + side})
rinp source_p inp 1k
rinn source_n inn 1k

* top plates, 2 pF each (36.46 um square)
xcinp inp 0 cap_cmim w=36.46u l=36.46u
xcinn inn 0 cap_cmim w=36.46u l=36.46u

xdut inp inn clk outp outn vcomp 0 comparator
.nodeset v(outp)=0 v(outn)={vdd}

* next stage
xloadp outp_load outp vlog 0 sg13g2_inv_1
xloadn outn_load outn vlog 0 sg13g2_inv_1

.control
set num_threads=1
save clk outp outn inp inn i(vcomparator) i(vinp) i(vinn)

* a largest step of 50 ps, because coarser steps at the project's tolerance flipped 1 mV decisions
tran 0.05n $&tstop 0 0.05n

* the first evaluation only sets a known previous state
let worst = 0
let failures = 0
let energy = 0
let leakage = 0
let kickback = 0
let k = 2
while k <= 5
  let tclock = -1
  let tdecision = -1
  meas tran tclock when v(clk)=$&half rise=$&k
  if tclock < 0
    echo error: no clock edge $&k
    let failures = failures + 1
    let k = k + 1
    continue
  end
  let late = tclock + 0.95 * tclk / 2
  let settled = tclock + 0.5 * tclk / 2

* even evaluations are positive, so outp must rise
  let tnext = tclock + tclk
  let winner = -1
  let loser = 2 * half + 1
  if k % 2 = 0
    meas tran tdecision when v(outp)=$&half rise=1 td=$&tclock
    meas tran winner min v(outp) from=$&late to=$&tnext
    meas tran loser max v(outn) from=$&late to=$&tnext
  else
    meas tran tdecision when v(outn)=$&half rise=1 td=$&tclock
    meas tran winner min v(outn) from=$&late to=$&tnext
    meas tran loser max v(outp) from=$&late to=$&tnext
  end

* the decision must also hold through the following reset phase
  if tdecision < 0 | tdecision > late | winner < half | loser > half
    echo error: evaluation $&k did not decide correctly
    let failures = failures + 1
  else
    let delay = tdecision - tclock
    if delay > worst
      let worst = delay
    end
  end

* energy over whole clock periods from the evaluate edge, mean of four
  let charge = 1
  meas tran charge integ i(vcomparator) from=$&tclock to=$&tnext
  if charge > 0
    echo error: no supply charge in evaluation $&k
    let failures = failures + 1
  end
  let energy = energy - charge * supply / 4

* gate current through the source resistors late in evaluation
  meas tran leakp avg i(vinp) from=$&settled to=$&late
  meas tran leakn avg i(vinn) from=$&settled to=$&late
  if abs(leakp) > leakage
    let leakage = abs(leakp)
  end
  if abs(leakn) > leakage
    let leakage = abs(leakn)
  end

* kickback as the largest excursion of a top plate from its settled value
  let tbefore = tclock - 2n
  meas tran restp find v(inp) at=$&tbefore
  meas tran restn find v(inn) at=$&tbefore
  meas tran highp max v(inp) from=$&tclock to=$&late
  meas tran lowp min v(inp) from=$&tclock to=$&late
  meas tran highn max v(inn) from=$&tclock to=$&late
  meas tran lown min v(inn) from=$&tclock to=$&late
  foreach excursion highp-restp restp-lowp highn-restn restn-lown
    if $excursion > kickback
      let kickback = $excursion
    end
  end
  let k = k + 1
end

if failures = 0
  let decision_ns = worst * 1e9
  let energy_fj = energy * 1e15
  let leakage_na = leakage * 1e9
  let kickback_mv = kickback * 1e3
  echo decision_ns = $&decision_ns
  echo energy_fj = $&energy_fj
  echo leakage_na = $&leakage_na
  echo kickback_mv = $&kickback_mv
else
  echo error: $&failures evaluations failed so no decision time is printed
end
.endc

.end
