.subckt bootstrap vin vout vbottom smp vref vdd vss

* sampling switch
* A T-switch, so that an idle channel cannot reach the floating top plate through the off
* device. In hold the middle node sits at vref, which keeps switch_top at a Vgs of -0.2 V or less.
xswitch_input vin gate middle vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ in series with switch_top, about the ron of the former single 4u/0.16u device
xswitch_top middle gate vout vss sg13_lv_nmos w=6.5u l=0.13u ng=1 as=2.21p ad=2.21p ps=13.68u pd=13.68u $ minimum length, so its channel charge and the sampler's bend stay near the former device's
xmiddle_clamp middle gate vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gated by the switch gate itself, so it turns on only once the pair is off; small, it holds only the middle node's few fF against the off pair's leakage
xbottom_switch vin gate vbottom vss sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, for the 128 fF of input-sampled bottom plates
xboost top bottom cap_cmim w=11.5u l=11.5u $ 200 fF holds the gate about 0.7 vdd above vin against the T-switch gates and the top parasitics
xfollow gate bottom cap_cmim w=3.6u l=3.6u $ 20 fF drags the gate down with the plate at hold start, faster than gate_charge alone

* smp input
* smp is slowed to about 1 ns inside the switch. The kit buffer's 0.06 ns edge overshoots the
* rails and couples onto every node that a device holds at a rail.
xinput smp smp_in vss rhigh w=0.5u l=10u $ about 30 kohm, sets the edge with input_cap and the gates behind it
xinput_cap smp_in vss cap_cmim w=2.6u l=2.6u $ 10 fF, a larger one makes the hold pedestal depend more on vin

* bottom plate
xbottom_reset bottom reset vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ holds the plate at vss against the gate charge current at track start

* plate to input, opened by logic before the reset so that the reset never pulls on vin
* 1u each, the plate settles within 2 mV of vin 40 ns into tracking at slow
xbottom_track vin connect bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbottom_track_p vin reset bottom vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* connect = not reset
* 1u each, holds connect against the kick from the discharge gate
xconnect_p connect reset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xconnect_n connect reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* top plate and gate
* top_charge must lose to the gate pull-down at every gate level. A stronger one latches the hold
* state with the gate near 0.7 V and gate_charge on.
xtop_charge top gate vdd top sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, a 4.6 us hold is ample to recharge
xgate_charge top drive gate top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow gate charge limits the current pulled through the held bottom plate

* gate charge control
* drive_hold opens as smp rises, so drive_off cannot short the boost capacitor while drive falls
* small, drive is a few fF
xdrive_off top gate drive_mid top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrive_hold drive_mid smp_in drive top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrive_start drive smp_in bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdrive_follow drive gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate pull-down
* The pull-down ends on the plate, not on vss. It cannot conduct until the plate has been reset,
* and neither device ever holds more than the gate's height above the plate.
xpull_cascode gate vdd mid vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide, so pull alone sets the discharge rate
xpull mid discharge bottom vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ still beats top_charge in hold

* pull-down start, discharge = nor(smp_in, connect)
* the gate is discharged into the plate only after the plate is off the input
* 0.5u each, discharge drives only pull and release_keep
xdischarge_p1 discharge_mid smp_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdischarge_p2 discharge connect discharge_mid vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdischarge_n1 discharge smp_in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdischarge_n2 discharge connect vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* charged-gate sense
xsense gate vdd sense vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ settles early in tracking, so release_sense is off at slow

* bottom release, reset = nand(smp_in, sense)
* the bottom plate stays at vss after smp rises until sense shows a charged gate
xrelease_smp reset smp_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the speed of the bottom reset at hold start
xrelease_sense reset sense vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds reset up against smp feedthrough
xrelease_n1 release sense vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the pmos width so that sense at slow still switches it
xrelease_n2 reset smp_in release vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches release_n1
xrelease_keep release discharge vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ without it the stack node floats 0.17 V below vss in hold

* wire loads
xwire_gate gate vss cparasitic c=1f $ short local net
xwire_top top vss cparasitic c=1f $ short local net
xwire_bottom bottom vss cparasitic c=1f $ short local net
xwire_middle middle vss cparasitic c=1f $ short local net
* The kit's MOS model has no drain-source capacitance in an off device. Until the cell is drawn,
* each switch device carries the plan's 1.2 fF for a 4u device, scaled to its width.
xwire_input_ds vin middle cparasitic c=2f $ drain to source across switch_input
xwire_top_ds middle vout cparasitic c=2f $ drain to source across switch_top

.ends bootstrap
