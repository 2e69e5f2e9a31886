* preamplifier
.subckt comparator_preamp VDD VSS INP INN IBIAS PP PM
* bias diode, l 1 like the tail
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 80 uA from the preamp's own mirror, IB_CMP stays 10 uA
XMB1 TAIL IBIAS VSS VSS sg13_lv_nmos w=32u l=1u ng=8 as=6.68p ad=6.68p ps=39.34u pd=39.34u
* input pair, 40 um2 each: 0.87 mV pair offset; l 0.5 for gm/id near weak inversion
XM1 PM INP TAIL VSS sg13_lv_nmos w=80u l=0.5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
XM2 PP INN TAIL VSS sg13_lv_nmos w=80u l=0.5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
* 11.2 kohm, the largest drop that keeps latch headroom at ss_cold; bent once, 21.5 um in all
XR1 VDD PM VSS rppd w=0.5u l=10.385u b=1
XR2 VDD PP VSS rppd w=0.5u l=10.385u b=1
* largest caps for a 2.8 ns tau at ss_cold with XC4/XC5; the caps to VSS hold the common mode against kickback
XC1 PP PM cap_cmim w=4u l=4u
XC2 PP VSS cap_cmim w=10u l=10u
XC3 PM VSS cap_cmim w=10u l=10u
* neutralise 1.35 times the pair's 34 fF gate-drain overlap, which the preamp gain multiplies onto TOP
XC4 INP PP cap_cmim w=5.5u l=5.5u
XC5 INN PM cap_cmim w=5.5u l=5.5u
.ends comparator_preamp

* strongarm input pair
.subckt comparator_sapair VSS GP GM CLK X1 X2
* tail switch, half the pair's width
XMT TL CLK VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=3.18p ad=3.18p ps=19.06u pd=19.06u
* l 0.3 for the lowest vth at ss_cold; w 24 keeps its noise over the preamp gain below the preamp's own
XM1 X1 GP TL VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
XM2 X2 GM TL VSS sg13_lv_nmos w=24u l=0.3u ng=4 as=5.46p ad=5.46p ps=31.82u pd=31.82u
.ends comparator_sapair

* strongarm latch
.subckt comparator_latch VDD VSS GP GM CLK SP SN
XPAIR VSS GP GM CLK X1 X2 comparator_sapair
* regeneration, a quarter of the pair's width
XMN3 SN SP X1 VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMN4 SP SN X2 VSS sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* small load on the outputs
XMP5 SN SP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6 SP SN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge, well inside the 31 ns reset
XMR1 X1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 X2 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 SN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 SP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator_latch

* latch output buffer
.subckt comparator_inv VDD VSS A Y
* threshold below VDD/2 to ignore the latch's common-mode dip
XMP Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator_inv

* sr latch gate
.subckt comparator_nor2 VDD VSS A B Y
* series pmos 2 um drives OUT in about 0.1 ns
XMP1 N1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 Y B N1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends comparator_nor2

.subckt comparator VDD VSS INP INN STROBE IBIAS OUT
XPRE VDD VSS INP INN IBIAS PP PM comparator_preamp
XLAT VDD VSS PP PM STROBE SP SN comparator_latch
* sr latch
XIS VDD VSS SN S comparator_inv
XIR VDD VSS SP R comparator_inv
XNQ VDD VSS R QB OUT comparator_nor2
XNQB VDD VSS S OUT QB comparator_nor2
.ends comparator
