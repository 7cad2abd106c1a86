* nicmonsar model parameters: comparator offset at 0.60 V common mode by bisection

.include @HEADER@
.include @NETLIST@
.include @STDCELL@
.option method=gear reltol=1e-3

.param tclk = {1 / 2.8meg}
.param tedge = 10n
.param cm = 0.6
.param difference = 0
.csparam tclk = {tclk}
.csparam tedge = {tedge}
.csparam half = {vdd / 2}

vcomparator vcomp 0 {vdd}
vlogic vlog 0 {vdd}

vclock clock_source 0 pulse(0 {vdd} {tedge} 1n 1n {tclk / 2 - 1n} {tclk})
rclock clock_source clock_pad 50
xclock clk clock_pad vlog 0 sg13g2_buf_1

vinp source_p 0 {cm + difference / 2}
vinn source_n 0 {cm - difference / 2}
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

* two clock periods a trial; the second decision is read 40 ns after its edge, ten times the
* delay a few nanovolts from the trip point
let tread = tedge + tclk + 40n
let tstop = tread + 1n
let failures = 0

* bracket, then halve until the interval is 0.02 mV wide
let low = -10m
let high = 10m
let trial = low
let trials = 0

* every vector that outlives a trial is made before the first transient, because destroy
* all removes those made in a transient's plot
let decision = 0
let outp_late = -1
let outn_late = -1
while trials < 40
  alterparam difference = $&trial
  reset
  tran 0.05n $&tstop 0 0.05n
  let outp_late = -1
  let outn_late = -1
  meas tran outp_late find v(outp) at=$&tread
  meas tran outn_late find v(outn) at=$&tread
  if outp_late < 0 | outn_late < 0
    echo error: trial $&trials was not measured
    let failures = failures + 1
    break
  end
  if outp_late > half & outn_late < half
    let decision = 1
  else
    if outn_late > half & outp_late < half
      let decision = 0
    else
      echo error: no decision at $&trial V
      let failures = failures + 1
      break
    end
  end
  destroy all

  if trials = 0
    if decision = 1
      echo error: the comparator decides 1 at the low end of the search
      let failures = failures + 1
      break
    end
    let trial = high
  else
    if trials = 1
      if decision = 0
        echo error: the comparator decides 0 at the high end of the search
        let failures = failures + 1
        break
      end
    else
      if decision = 1
        let high = trial
      else
        let low = trial
      end
    end
    if high - low le 0.02m
      break
    end
    let trial = (low + high) / 2
  end
  let trials = trials + 1
end

if failures = 0
  let offset_low = low
  let offset_high = high
  print offset_low offset_high
else
  echo error: no offset was found
end
.endc

.end
