.subckt bootstrap vin vout vbottom smp vdd vss

* sampling switch
xswitch vin gate vout vss sg13_lv_nmos w=4u l=0.16u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ ron spread times 2 pF stays below the distortion limit, l above minimum for hold leakage
xbottom_switch vin gate vbottom vss sg13_lv_nmos w=0.5u l=0.16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ an eighth of the switch for the 128 fF of input-sampled bottom plates
xboost top bottom cap_cmim w=10u l=10u $ 151 fF holds the gate about 0.8 vdd above vin against the gate and top parasitics

* bottom plate
xbottom_reset bottom reset vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ pulls the boosted gate below vdd before the cascode has to take it
xbottom_track vin gate bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ takes over the plate at release before it dips below vss

* top plate and gate
* top_charge must lose to the gate pull-down at every gate level. A stronger one latches the hold
* state with the gate near 0.7 V and gate_charge on.
xtop_charge top gate vdd top sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, a 4.6 us hold is ample to recharge
xgate_charge top drive gate top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ slow gate charge limits the current pulled through the held bottom plate

* gate charge control
* drive_hold opens as smp rises, so drive_off cannot short the boost capacitor while drive falls
xdrive_off top gate drive_mid top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, drive is a few fF
xdrive_hold drive_mid smp drive top sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, drive is a few fF
xdrive_start drive smp bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, drive is a few fF
xdrive_follow drive gate bottom vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, drive is a few fF

* gate pull-down
xpull_cascode gate vdd mid vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide so that mid falls no faster than the gate
xpull mid smp_n vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u $ slower than the bottom reset, still beats top_charge

* bottom release, reset = nand(smp, mid)
* the bottom plate stays at vss after smp rises until mid shows a charged gate
xrelease_smp reset smp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ sets the speed of the bottom reset at hold start
xrelease_mid reset mid vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds reset up against smp feedthrough
xrelease_n1 release mid vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the pmos width so that mid at slow still switches it
xrelease_n2 reset smp release vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches release_n1
xrelease_keep release smp_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ without it the stack node floats 0.17 V below vss in hold

* smp inverter
xinvert_p smp_n smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the pull-down gate at hold start
xinvert_n smp_n smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ balanced with xinvert_p

* wire loads
xwire_gate gate vss cparasitic c=1f $ short local net
xwire_top top vss cparasitic c=1f $ short local net
xwire_bottom bottom vss cparasitic c=1f $ short local net

.ends bootstrap
