* cdac bottom-plate drivers, one side
.subckt cdac_driver in17 in16 in15 in14 in13 in12 in11 in10 in9 in8 in7 in6 in5 in4 in3 in2 in1 in0
+ out17 out16 out15 out14 out13 out12 out11 out10 out9 out8 out7 out6 out5 out4 out3 out2 out1 out0
+ en vref vss

* b8 halves, 128 units each
* vsg is only vref at slow, so the pmos is twice the nmos; tau about 3 ns on 0.4 pF effective
xmp17 out17 in17 vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos, vsg is only vref at slow
xmn17 out17 in17 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau about 3 ns on 0.4 pF effective
xmp16 out16 in16 vref vref sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the nmos, vsg is only vref at slow
xmn16 out16 in16 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ tau about 3 ns on 0.4 pF effective

* b7 halves, 64 units each
xmp15 out15 in15 vref vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of b8 for half the load
xmn15 out15 in15 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of b8 for half the load
xmp14 out14 in14 vref vref sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half of b8 for half the load
xmn14 out14 in14 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half of b8 for half the load

* b6a, the input-sampled units
* tristate while en is low, so that the bootstrap switch can hold this plate at the input
* stacked pair at twice the width keeps the drive of its b6b neighbour
xmp13 out13 enb pmid13 vref sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked at twice the width of b6b
xmq13 pmid13 in13 vref vref sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked at twice the width of b6b
xmn13 out13 en nmid13 vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stacked at twice the width of b6b
xmo13 nmid13 in13 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ stacked at twice the width of b6b

* enable complement, on vref so that it shuts the pmos fully
xmpe enb en vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, two gate loads
xmne enb en vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum, two gate loads

* b6b, 32 units
* minimum devices from here down, since the load halves with each weight
xmp12 out12 in12 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn12 out12 in12 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less

* b5 to b1 halves
xmp11 out11 in11 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn11 out11 in11 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp10 out10 in10 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn10 out10 in10 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp9 out9 in9 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn9 out9 in9 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp8 out8 in8 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn8 out8 in8 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp7 out7 in7 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn7 out7 in7 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp6 out6 in6 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn6 out6 in6 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp5 out5 in5 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn5 out5 in5 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp4 out4 in4 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn4 out4 in4 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp3 out3 in3 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn3 out3 in3 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp2 out2 in2 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn2 out2 in2 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less

* b0 and the dummy, one unit each
xmp1 out1 in1 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn1 out1 in1 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
xmp0 out0 in0 vref vref sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum, twice the nmos; 128 fF or less
xmn0 out0 in0 vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ minimum width; 128 fF or less
.ends cdac_driver
