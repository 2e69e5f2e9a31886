* amplifier with INN on a pin: the follower's feedback wire (INN to OUT) is at the level above, where the loop-gain bench can break it
.subckt ota_refp VDD VSS IBIAS INP INN OUT
* bias unit, l 6 for matching
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pmos bias leg
XMNB PB IBIAS VSS VSS sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* low-voltage cascode replica of M3/M3C
XMPB X PG VDD VDD sg13_lv_pmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMPBC PG PB X VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* 65 kohm sets the fold sources' vsd, about 0.16 V
XRP PG PB VSS rppd w=0.5u l=9.75u b=11

* folded-cascode input stage
* tail, 20 uA: gm/id 23 in the pair
XM5 TAIL IBIAS VSS VSS sg13_lv_nmos w=16u l=6u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u
* 240 um2 each: 0.25 mV a device, 20 um fingers to share a row with the fold sources; l 3 for less gate
* charge toward IN and a faster loop
XM1 F1 INN TAIL VSS sg13_lv_nmos w=80u l=3u ng=4 as=18.6p ad=18.6p ps=101.86u pd=101.86u
XM2 F2 INP TAIL VSS sg13_lv_nmos w=80u l=3u ng=4 as=18.6p ad=18.6p ps=101.86u pd=101.86u
* fold sources, 12.3 uA; 220 um2 holds their offset share to 0.12 mV
XM3 F1 PG VDD VDD sg13_lv_pmos w=73.5u l=3u ng=4 as=16.72p ad=16.72p ps=93.7u pd=93.7u
XM4 F2 PG VDD VDD sg13_lv_pmos w=73.5u l=3u ng=4 as=16.72p ad=16.72p ps=93.7u pd=93.7u
* short for the fold pole
XM3C NA PB F1 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4C N1 PB F2 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* wide-swing cascode mirror
* 62 kohm holds M9/M10 at vds about 0.15 V
XRN NA NG VSS rppd w=0.5u l=9.335u b=11
XM9C NG NA S9 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM10C N1 NA S10 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* pole at 2x unity gain
XM9 S9 NG VSS VSS sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM10 S10 NG VSS VSS sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* second stage
* 70 uA, l 0.3 keeps the N1 load small and vsg low for the fold
XM6 OUT N1 VDD VDD sg13_lv_pmos w=90u l=0.3u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
* sink, 26 times the bias unit in one device, 65 uA: more second-stage gm against the kick
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=52u l=6u ng=13 as=10.42p ad=10.42p ps=61.21u pd=61.21u

* 9.5 kohm and 2.2 pF: loop unity gain 14 to 22 MHz, phase margin 83 to 98 deg; 8 kohm left a slow tail at 1.08 V 85 C
XRZ N1 NZ VSS rppd w=1u l=17.8u b=1
XCC NZ OUT cap_cmim w=38u l=38u
* 0.86 pF through 1 kohm: the resistor damps the ring of the loop with the load at 1.32 V, 0 C
XRD OUT ND VSS rppd w=1u l=3.75u b=0
XCD ND VSS cap_cmim w=24u l=24u
* 1.9 pF holds IN against the kick through the pair (2.4 pF: 5 % less error, 4 % more area)
XCIN INP VSS cap_cmim w=36u l=36u
.ends ota_refp
