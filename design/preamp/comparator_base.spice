* preamplifier
.subckt comparator_preamp VDD VSS INP INN IBIAS PP PM
* bias diode, l 1 like the tail
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 40 uA for reset recovery
XMB1 TAIL IBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u
* input pair, 40 um2 each: 0.87 mV pair offset
XM1 PM INP TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XM2 PP INN TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
* 22.7 kohm, the largest drop that keeps latch headroom at ss_cold
XR1 VDD PM VSS rppd w=0.5u l=44u
XR2 VDD PP VSS rppd w=0.5u l=44u
* about 80 uV of preamp noise at tt; the caps to VSS hold the common mode against kickback
XC1 PP PM cap_cmim w=5u l=5u
XC2 PP VSS cap_cmim w=6u l=6u
XC3 PM VSS cap_cmim w=6u l=6u
* wire load estimates
XW1 PP VSS cparasitic c=2f
XW2 PM VSS cparasitic c=2f
XW3 TAIL VSS cparasitic c=1f
.ends comparator_preamp

* strongarm input pair, also used by the noise bench
.subckt comparator_sapair VSS GP GM CLK X1 X2
* tail switch, half the pair's width
XMT TL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* l 0.3 for the lowest vth at ss_cold; 0.6 mV input offset at ff_hot
XM1 X1 GP TL VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 X2 GM TL VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XW1 TL VSS cparasitic c=1f
.ends comparator_sapair

* strongarm latch
.subckt comparator_latch VDD VSS GP GM CLK SP SN
XPAIR VSS GP GM CLK X1 X2 comparator_sapair
* regeneration, small load on the outputs
XMN3 SN SP X1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 SP SN X2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 SN SP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6 SP SN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge, well inside the 31 ns reset
XMR1 X1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 X2 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 SN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 SP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wire load estimates
XW1 X1 VSS cparasitic c=1f
XW2 X2 VSS cparasitic c=1f
XW3 SN VSS cparasitic c=1.5f
XW4 SP VSS cparasitic c=1.5f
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
* wire load estimates
XW1 OUT VSS cparasitic c=1f
XW2 QB VSS cparasitic c=1f
XW3 S VSS cparasitic c=0.5f
XW4 R VSS cparasitic c=0.5f
.ends comparator
