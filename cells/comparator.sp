.subckt comparator inp inn clk outp outn vdd vss

* preamplifier tail
xtail tail clk vss vss sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so the pair runs near weak inversion and the tail node swings less

* input pair, two halves a side for a common-centroid layout
* 2 x 4u x 0.6u a side gives 4.8 um2, about 2.5 mV of pair offset sigma from the kit's 3.9 mV um a device
xinp1 intp inp tail vss sg13_lv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinp2 intp inp tail vss sg13_lv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinn1 intn inn tail vss sg13_lv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xinn2 intn inn tail vss sg13_lv_nmos w=4u l=0.6u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* integration node precharge, small because 178 ns of reset is plenty
xprep intp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpren intn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch clock
xclkbn clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, two gate loads
xclkbp clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, two gate loads

* latch inputs, off while the integration nodes are high
* the latch draws no current until its own side has integrated past a pmos threshold
* long for matching, their offset is divided by the preamplifier gain
xlinp feedp intp vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlinn feedn intn vdd vdd sg13_lv_pmos w=1u l=0.3u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* cross-coupled latch, narrow and slightly long for matching
xlatpp latp latn feedp vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatpn latp latn vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatnp latn latp feedn vdd sg13_lv_pmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatnn latn latp vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch reset, minimum because reset is slow
xlrstp latp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlrstn latn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set and reset, active low
* small gates to save energy, each output drives one nand input
xsetp setb latp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsetn setb latp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xresetp resetb latn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xresetn resetb latn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sr latch of two nand gates, holds the decision through reset
* minimum devices, each output drives one kit inverter
xoutpp1 outp setb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutpp2 outp outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutpn1 outp setb stackp vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutpn2 stackp outn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutnp1 outn resetb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutnp2 outn outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutnn1 outn resetb stackn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoutnn2 stackn outp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends comparator
