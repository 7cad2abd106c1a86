.subckt comparator inp inn clk outp outn vdd vss

* preamplifier tail
xtail tail clk vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the pair runs near weak inversion and the tail node swings less

* input pair, two halves a side for a common-centroid layout
* 2 x 4u x 0.6u a side gives 4.8 um2, about 2.5 mV of pair offset sigma from the kit's 3.9 mV um a device
xinp1 intp inp tail vss sg13_lv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4.8 um2 a side for 2.5 mV of pair offset sigma
xinp2 intp inp tail vss sg13_lv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4.8 um2 a side for 2.5 mV of pair offset sigma
xinn1 intn inn tail vss sg13_lv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4.8 um2 a side for 2.5 mV of pair offset sigma
xinn2 intn inn tail vss sg13_lv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ 4.8 um2 a side for 2.5 mV of pair offset sigma

* integration node precharge
xprep intp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, 178 ns of reset is plenty
xpren intn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, 178 ns of reset is plenty

* latch clock
xclkbn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, two gate loads
xclkbp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, two gate loads

* latch inputs, off while the integration nodes are high
* the latch draws no current until its own side has integrated past a pmos threshold
xlinp feedp intp vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching, its offset is divided by the preamplifier gain
xlinn feedn intn vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long for matching, its offset is divided by the preamplifier gain

* cross-coupled latch, narrow and slightly long for matching
xlatpp latp latn feedp vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and slightly long for matching
xlatpn latp latn vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and slightly long for matching
xlatnp latn latp feedn vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and slightly long for matching
xlatnn latn latp vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ narrow and slightly long for matching

* latch reset
xlrstp latp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, reset is slow
xlrstn latn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, reset is slow

* set and reset, active low
* small gates to save energy, each output drives one inverter
xsetp setb latp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, drives one nand input
xsetn setb latp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, drives one nand input
xresetp resetb latn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, drives one nand input
xresetn resetb latn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small, drives one nand input

* sr latch of two nand gates, holds the decision through reset
xoutpp1 outp setb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one kit inverter load
xoutpp2 outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one kit inverter load
xoutpn1 outp setb stackp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one kit inverter load
xoutpn2 stackp outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one kit inverter load
xoutnp1 outn resetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one kit inverter load
xoutnp2 outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one kit inverter load
xoutnn1 outn resetb stackn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one kit inverter load
xoutnn2 stackn outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum, one kit inverter load

* estimated wiring
xwtail tail vss cparasitic c=2f $ tail node of a four-device common centroid
xwintp intp vss cparasitic c=3f $ integration node to the latch input
xwintn intn vss cparasitic c=3f $ integration node to the latch input
xwclkb clkb vss cparasitic c=1f $ local clock, two gates
xwlatp latp vss cparasitic c=2f $ latch node to the set gate
xwlatn latn vss cparasitic c=2f $ latch node to the reset gate
xwsetb setb vss cparasitic c=1f $ short local net
xwresetb resetb vss cparasitic c=1f $ short local net
xwoutp outp vss cparasitic c=1f $ to the output pin
xwoutn outn vss cparasitic c=1f $ to the output pin

.ends comparator

