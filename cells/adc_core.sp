* nicmonsar analog core

.subckt adc_core vinp vinn vin1p vin1n vref vdda vss smp0 smp1 hold cmpclk
+ dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ outp outn

* top-plate sampling switches, one pair a channel on the same plates, so that the switches are the
* channel multiplexer; the logic raises smp0 or smp1, never both
* Each top-plate switch is a T with its middle node at vref in hold, so that the idle channel's
* input does not couple onto the floating top plates. The b6a bottom plates follow the input
* too, through the switches' plain bottom device. Returned to vref for the hold, their 128 fF
* take back the input charge that the top-plate parasitic adds, so the full scale stays above
* 1.6 Vpp at every corner for a parasitic up to 128 fF.
xswitchp vinp topp b6ap smp0 vref vdda vss bootstrap
xswitchn vinn topn b6an smp0 vref vdda vss bootstrap
xswitch1p vin1p topp b6ap smp1 vref vdda vss bootstrap
xswitch1n vin1n topn b6an smp1 vref vdda vss bootstrap

* p side
xdacp topp b8ap b8bp b7ap b7bp b6ap b6bp b5ap b5bp b4ap b4bp b3ap b3bp b2ap b2bp b1ap b1bp b0p bdp vss cdac
xdriverp dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ b8ap b8bp b7ap b7bp b6ap b6bp b5ap b5bp b4ap b4bp b3ap b3bp b2ap b2bp b1ap b1bp b0p bdp
+ hold vref vdda vss cdac_driver

* n side
xdacn topn b8an b8bn b7an b7bn b6an b6bn b5an b5bn b4an b4bn b3an b3bn b2an b2bn b1an b1bn b0n bdn vss cdac
xdrivern dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ b8an b8bn b7an b7bn b6an b6bn b5an b5bn b4an b4bn b3an b3bn b2an b2bn b1an b1bn b0n bdn
+ hold vref vdda vss cdac_driver

xcomparator topp topn cmpclk outp outn vdda vss comparator

* estimated top-level wires between blocks; the blocks' own wiring is in their extracted netlists
xwiretopp topp vss cparasitic c=10f $ array's top plate on TopMetal2 over the vss ring to the switch and comparator, about 40 um
xwiretopn topn vss cparasitic c=10f $ array's top plate on TopMetal2 over the vss ring to the switch and comparator, about 40 um
xwireinp b6ap vss cparasitic c=4f $ b6a line from the array's edge to the switch
xwireinn b6an vss cparasitic c=4f $ b6a line from the array's edge to the switch
.ends adc_core
