* nicmonsar model parameters: comparator decision time against overdrive, 0.60 V common mode

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.option method=gear reltol=1e-3

.param tclk = {1 / 2.8meg}
.param tedge = 10n
.param cm = 0.6
.param offset = @OFFSET@
.param tswitch = {tedge - tclk / 4}
.param tstop = {tedge + 9 * tclk + 5n}
.csparam tclk = {tclk}
.csparam tstop = {tstop}
.csparam half = {vdd / 2}

* differential input of each evaluation, about the comparator's own trip point
* the signs alternate, so the sr latch flips at every decision
.param d1 = {offset - 10m}
.param d2 = {offset + 100m}
.param d3 = {offset - 100m}
.param d4 = {offset + 10m}
.param d5 = {offset - 10m}
.param d6 = {offset + 1m}
.param d7 = {offset - 1m}
.param d8 = {offset + 0.1m}
.param d9 = {offset - 0.1m}

vcomparator vcomp 0 {vdd}
vlogic vlog 0 {vdd}

vclock clock_source 0 pulse(0 {vdd} {tedge} 1n 1n {tclk / 2 - 1n} {tclk})
rclock clock_source clock_pad 50
xclock clk clock_pad vlog 0 sg13g2_buf_1

* the input changes in the middle of each reset phase
vinp source_p 0 pwl(0 {cm + d1 / 2}
+ {tswitch + 1 * tclk} {cm + d1 / 2} {tswitch + 1 * tclk + 1n} {cm + d2 / 2}
+ {tswitch + 2 * tclk} {cm + d2 / 2} {tswitch + 2 * tclk + 1n} {cm + d3 / 2}
+ {tswitch + 3 * tclk} {cm + d3 / 2} {tswitch + 3 * tclk + 1n} {cm + d4 / 2}
+ {tswitch + 4 * tclk} {cm + d4 / 2} {tswitch + 4 * tclk + 1n} {cm + d5 / 2}
+ {tswitch + 5 * tclk} {cm + d5 / 2} {tswitch + 5 * tclk + 1n} {cm + d6 / 2}
+ {tswitch + 6 * tclk} {cm + d6 / 2} {tswitch + 6 * tclk + 1n} {cm + d7 / 2}
+ {tswitch + 7 * tclk} {cm + d7 / 2} {tswitch + 7 * tclk + 1n} {cm + d8 / 2}
+ {tswitch + 8 * tclk} {cm + d8 / 2} {tswitch + 8 * tclk + 1n} {cm + d9 / 2})
vinn source_n 0 pwl(0 {cm - d1 / 2}
+ {tswitch + 1 * tclk} {cm - d1 / 2} {tswitch + 1 * tclk + 1n} {cm - d2 / 2}
+ {tswitch + 2 * tclk} {cm - d2 / 2} {tswitch + 2 * tclk + 1n} {cm - d3 / 2}
+ {tswitch + 3 * tclk} {cm - d3 / 2} {tswitch + 3 * tclk + 1n} {cm - d4 / 2}
+ {tswitch + 4 * tclk} {cm - d4 / 2} {tswitch + 4 * tclk + 1n} {cm - d5 / 2}
+ {tswitch + 5 * tclk} {cm - d5 / 2} {tswitch + 5 * tclk + 1n} {cm - d6 / 2}
+ {tswitch + 6 * tclk} {cm - d6 / 2} {tswitch + 6 * tclk + 1n} {cm - d7 / 2}
+ {tswitch + 7 * tclk} {cm - d7 / 2} {tswitch + 7 * tclk + 1n} {cm - d8 / 2}
+ {tswitch + 8 * tclk} {cm - d8 / 2} {tswitch + 8 * tclk + 1n} {cm - d9 / 2})
rinp source_p inp 1k
rinn source_n inn 1k
* top plates, 2 pF each (36.46 um square)
xcinp inp 0 cap_cmim w=36.46u l=36.46u
xcinn inn 0 cap_cmim w=36.46u l=36.46u

xdut inp inn clk outp outn vcomp 0 comparator
.nodeset v(outp)=0 v(outn)={vdd}
xloadp outp_load outp vlog 0 sg13g2_inv_1
xloadn outn_load outn vlog 0 sg13g2_inv_1

.control
set num_threads=1
set numdgt=12
save clk outp outn

* 50 ps steps, as in the decision bench, so that 0.1 mV decisions are not flipped by the step
tran 0.05n $&tstop 0 0.05n

* the first evaluation only sets a known previous state
let failures = 0
let k = 2
foreach name positive_100 negative_100 positive_10 negative_10 positive_1 negative_1 positive_0p1 negative_0p1
  let tclock = -1
  let tdecision = -1
  let winner = -1
  let loser = 2 * half + 1
  meas tran tclock when v(clk)=$&half rise=$&k
  let late = tclock + 0.95 * tclk / 2
  let tnext = tclock + tclk
  if k % 2 = 0
    meas tran tdecision when v(outp)=$&half rise=1 td=$&tclock
    meas tran winner min v(outp) from=$&late to=$&tnext
    meas tran loser max v(outn) from=$&late to=$&tnext
  else
    meas tran tdecision when v(outn)=$&half rise=1 td=$&tclock
    meas tran winner min v(outn) from=$&late to=$&tnext
    meas tran loser max v(outp) from=$&late to=$&tnext
  end

* the decision must hold through the following reset phase too
  if tclock < 0 | tdecision < tclock | tdecision > late | winner < half | loser > half
    echo error: evaluation $&k, $name, did not decide correctly
    let failures = failures + 1
  end
  let delay_{$name} = tdecision - tclock
  print delay_{$name}
  let k = k + 1
end
if failures > 0
  echo error: $&failures evaluations failed
end
.endc

.end
