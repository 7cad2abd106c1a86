* cdac bottom-plate drivers, one side
.subckt cdac_driver in17 in16 in15 in14 in13 in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0
+ out17 out16 out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0
+ en vref vdd vss

* Every plate is held at vref and at vss through the same on-resistance, about 3 kohm at tt: a
* 1.3u pmos at 0.8 V of vsg against a 0.15u nmos at 1.2 V of vgs. The comparator's clock edge
* kicks both top plates alike, and a plate that floats at that edge drops out of its side's
* capacitance; with equal hold on both rails the two sides lose the same and the kick stays
* common mode whatever the code. A 0.3u pmos, four times the nmos's resistance, let it reach
* 8 mV differential at the latch (design notes, "Code-dependent kick").

* b8 and b7 halves
* each step is meant to be left 0.5 to 0.7 LSB short at the next decision at slow, so that the
* correction takes it up. In a conversion an a half only falls and a b half only rises, so rhigh
* sits in that branch alone and the plates that hold still stay stiff. rhigh's wcs corner and
* negative tempco put the slowest step at ss, wcs and -40 C. The switches in the slow branch
* are wide enough that rhigh sets the time constant. The lengths are set on the drawn array,
* whose b8 and b7 lines carry 35 % to 50 % more than their units through sidewalls and tracks to
* other lines, and the rise, through a pmos at 0.8 V, needs less rhigh than the fall
xmp17 out17 in17 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn17 fall17 in17 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr17 fall17 out17 vss rhigh w=0.5u l=9.2u $ b8a fall, 29.5 ns into the drawn b8a line at slow
xmp16 rise16 in16 vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn16 out16 in16 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr16 rise16 out16 vss rhigh w=0.5u l=8.0u $ b8b rise, 29.5 ns into the drawn b8b line at slow
xmp15 out15 in15 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn15 fall15 in15 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xr15 fall15 out15 vss rhigh w=0.5u l=21.5u $ b7a fall, 38.8 ns at slow: the fallen b8 plate, held only through its own rhigh, recovers from this step's kick and takes back some 0.45 LSB
xmp14 rise14 in14 vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn14 out14 in14 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xr14 rise14 out14 vss rhigh w=0.5u l=19.5u $ b7b rise, 38.7 ns at slow: the fallen b8 plate, held only through its own rhigh, recovers from this step's kick and takes back some 0.45 LSB

* b6a, the input-sampled units
* tristate while en is low, so that the bootstrap switch can hold this plate at the input
* two of the inverter's devices in series on each rail: the hold stays balanced at twice an
* inverter's resistance, and 128 fF still settles in a few ns
xmp13 out13 enb pmid13 vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmq13 pmid13 in13 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn13 out13 en nmid13 vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmo13 nmid13 in13 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* enable complement on vdd. At vref the pmos stays on for a plate above 0.8 V, and the
* held plate drifts while the top plates are already floating
xmpe enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, two gate loads
xmne enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, two gate loads

* b6b to b1 halves, b0 and the dummy
* the smallest hold-balanced inverter, 128 fF or less settles in a few ns
xmp12 out12 in12 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn12 out12 in12 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp11 out11 in11 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn11 out11 in11 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp10 out10 in10 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn10 out10 in10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp9 out9 in9 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn9 out9 in9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp8 out8 in8 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn8 out8 in8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp7 out7 in7 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn7 out7 in7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp6 out6 in6 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn6 out6 in6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp5 out5 in5 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn5 out5 in5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp4 out4 in4 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn4 out4 in4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp3 out3 in3 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn3 out3 in3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp2 out2 in2 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn2 out2 in2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp1 out1 in1 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn1 out1 in1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmp0 out0 in0 vref vref sg13_lv_pmos w=1.3u l=0.13u as=0.442p ad=0.442p ps=3.28u pd=3.28u
xmn0 out0 in0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends cdac_driver
