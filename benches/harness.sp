* nicmonsar harness: supplies, clock, logic in the loop and the analog core
* a deck that includes it supplies inp_source and inn_source (channel 0), in1p_source and
* in1n_source (channel 1), the logic inputs channel and powerdown, and the control section;
* idle_channel.inc gives a deck that converts channel 0 alone its channel 1 and logic inputs

.include core.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tclk = {1 / 2.8meg}
.param tconv = {14 * tclk}
* first rising clock edge; reset is released after it, the synchroniser takes the next two
* edges and the third enters cycle 0 of the first conversion
.param tedge = 10.5n
.param tstart = {tedge + 3 * tclk}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefsource vref_source 0 {vref}
rref vref_source vref 10

* input source resistance
rinp inp_source vinp 1k
rinn inn_source vinn 1k
rin1p in1p_source vin1p 1k
rin1n in1n_source vin1n 1k

* clock
vclock clock_source 0 pulse(0 {vdd} 10n 1n 1n {tclk / 2 - 1n} {tclk})
rclock clock_source clock_pad 50
xclock clk clock_pad vddd 0 sg13g2_buf_1

* reset is released halfway through the first clock high phase
vreset reset 0 pwl(0 0 {tedge + tclk / 4} 0 {tedge + tclk / 4 + 1n} {vdd})
vtest test 0 {vdd}

* logic
aindigital [clk reset test channel powerdown cmp] [clk_d reset_d test_d channel_d powerdown_d cmp_d] logic_input
.model logic_input adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=100p fall_delay=100p

alogic [clk_d reset_d test_d channel_d powerdown_d cmp_d]
+ [smp0_d smp1_d hold_d cmpclk_d
+  dp17_d dp16_d dp15_d dp14_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d
+  dn17_d dn16_d dn15_d dn14_d dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d
+  code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d tst_d] logic
.model logic d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=100p

* logic to analog: bridge, then the kit cell that stands for the logic's output stage
aoutcontrol [smp0_d smp1_d hold_d cmpclk_d] [smp0_l smp1_l hold_l cmpclk_l] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
xsmp0 smp0 smp0_l vddd 0 sg13g2_buf_1
xsmp1 smp1 smp1_l vddd 0 sg13g2_buf_1
xhold hold hold_l vddd 0 sg13g2_buf_1
xcmpclk cmpclk cmpclk_l vddd 0 sg13g2_buf_1

* the dac lines use the complementing bridge and a kit inverter, which loads the
* driver like a buffer at half the devices; a conversion is four fifths MOS evaluation
aoutdacp [dp17_d dp16_d dp15_d dp14_d dp13_d dp12_d dp11_d dp10_d dp9_d dp8_d dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d]
+ [dp17_l dp16_l dp15_l dp14_l dp13_l dp12_l dp11_l dp10_l dp9_l dp8_l dp7_l dp6_l dp5_l dp4_l dp3_l dp2_l dp1_l dp0_l] logic_complement
aoutdacn [dn17_d dn16_d dn15_d dn14_d dn13_d dn12_d dn11_d dn10_d dn9_d dn8_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d]
+ [dn17_l dn16_l dn15_l dn14_l dn13_l dn12_l dn11_l dn10_l dn9_l dn8_l dn7_l dn6_l dn5_l dn4_l dn3_l dn2_l dn1_l dn0_l] logic_complement
.model logic_complement dac_bridge out_low={vdd} out_high=0 t_rise=100p t_fall=100p
xdp17 dp17 dp17_l vddd 0 sg13g2_inv_1
xdp16 dp16 dp16_l vddd 0 sg13g2_inv_1
xdp15 dp15 dp15_l vddd 0 sg13g2_inv_1
xdp14 dp14 dp14_l vddd 0 sg13g2_inv_1
xdp13 dp13 dp13_l vddd 0 sg13g2_inv_1
xdp12 dp12 dp12_l vddd 0 sg13g2_inv_1
xdp11 dp11 dp11_l vddd 0 sg13g2_inv_1
xdp10 dp10 dp10_l vddd 0 sg13g2_inv_1
xdp9 dp9 dp9_l vddd 0 sg13g2_inv_1
xdp8 dp8 dp8_l vddd 0 sg13g2_inv_1
xdp7 dp7 dp7_l vddd 0 sg13g2_inv_1
xdp6 dp6 dp6_l vddd 0 sg13g2_inv_1
xdp5 dp5 dp5_l vddd 0 sg13g2_inv_1
xdp4 dp4 dp4_l vddd 0 sg13g2_inv_1
xdp3 dp3 dp3_l vddd 0 sg13g2_inv_1
xdp2 dp2 dp2_l vddd 0 sg13g2_inv_1
xdp1 dp1 dp1_l vddd 0 sg13g2_inv_1
xdp0 dp0 dp0_l vddd 0 sg13g2_inv_1
xdn17 dn17 dn17_l vddd 0 sg13g2_inv_1
xdn16 dn16 dn16_l vddd 0 sg13g2_inv_1
xdn15 dn15 dn15_l vddd 0 sg13g2_inv_1
xdn14 dn14 dn14_l vddd 0 sg13g2_inv_1
xdn13 dn13 dn13_l vddd 0 sg13g2_inv_1
xdn12 dn12 dn12_l vddd 0 sg13g2_inv_1
xdn11 dn11 dn11_l vddd 0 sg13g2_inv_1
xdn10 dn10 dn10_l vddd 0 sg13g2_inv_1
xdn9 dn9 dn9_l vddd 0 sg13g2_inv_1
xdn8 dn8 dn8_l vddd 0 sg13g2_inv_1
xdn7 dn7 dn7_l vddd 0 sg13g2_inv_1
xdn6 dn6 dn6_l vddd 0 sg13g2_inv_1
xdn5 dn5 dn5_l vddd 0 sg13g2_inv_1
xdn4 dn4 dn4_l vddd 0 sg13g2_inv_1
xdn3 dn3 dn3_l vddd 0 sg13g2_inv_1
xdn2 dn2 dn2_l vddd 0 sg13g2_inv_1
xdn1 dn1 dn1_l vddd 0 sg13g2_inv_1
xdn0 dn0 dn0_l vddd 0 sg13g2_inv_1

* analog core
xcore vinp vinn vin1p vin1n vref vdda 0 smp0 smp1 hold cmpclk
+ dp17 dp16 dp15 dp14 dp13 dp12 dp11 dp10 dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn17 dn16 dn15 dn14 dn13 dn12 dn11 dn10 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ outp outn adc_core

* comparator to logic: each latch output sees one kit inverter, as in the logic
xloadp outp_b outp vddd 0 sg13g2_inv_1
xloadn cmp outn vddd 0 sg13g2_inv_1

* code and test stream, for measurement only
aoutcode [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d eoc_d tst_d]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 eoc tst] logic_output
