* Stand-in for the LNA's schematic netlist, for the bench tests until the block's own netlist exists: an
* inductively degenerated cascode, a common-source buffer with an L-match, and a resistor-fed mirror that biases
* both. Written by hand, tuned roughly to 2.4 GHz at tt.
.subckt lna RFIN RFOUT VDD VSS

* input match
XCin RFIN G1A cap_cmim w=30u l=30u
XLg G1A G1 VSS inductor2 w=12u s=2.1u d=224u nr_r=4
XM1 D1 G1 S1 VSS sg13_lv_nmos w=120u l=0.13u ng=24 rfmode=1
XCex G1 S1 cap_cmim w=18u l=18u
XLs S1 VSS VSS inductor2 w=10u s=2.1u d=120u nr_r=2

* cascode and tuned load
XM2 D2 VDD D1 VSS sg13_lv_nmos w=100u l=0.13u ng=20 rfmode=1
XLd VDD D2 VSS inductor2 w=14u s=2.1u d=209u nr_r=3
XRd VDD D2 VSS rppd w=2u l=4u
XCd D2 VDD cap_cmim w=23u l=23u

* buffer and output match
XCc D2 G3 cap_cmim w=8u l=8u
XM3 D3 G3 VSS VSS sg13_lv_nmos w=30u l=0.13u ng=6 rfmode=1
XLd2 VDD D3 VSS inductor2 w=10u s=2.1u d=160u nr_r=5
XCo D3 RFOUT cap_cmim w=18u l=18u

* bias
XRref VDD NB VSS rppd w=1u l=20u
XMB NB NB VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
XRB1 NB G1A VSS rppd w=0.5u l=40u
XRB3 NB G3 VSS rppd w=0.5u l=40u
XCb NB VSS cap_cmim w=37u l=37u
.ends lna
