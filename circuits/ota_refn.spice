* amplifier with INN on a pin: the follower's feedback wire (INN to OUT) is at the level above, where the loop-gain bench can break it
.subckt ota_refn VDD VSS IBIAS INP INN OUT
* bias, IBIAS enters at the cascode gate
* 62 kohm sets the sinks' vds, about 0.16 V
XRB IBIAS NG VSS rppd w=0.5u l=9.335u b=11
* cascode replica of the sinks
XMBC NG IBIAS Y VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB Y NG VSS VSS sg13_lv_nmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one 2.5 uA unit into MPB
XMNBC PG IBIAS YN VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB YN NG VSS VSS sg13_lv_nmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* tail mirror diode, gm/id about 14
XMPB PG PG VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* folded-cascode input stage
* tail, 8 units, 20 uA
XM5 TAIL PG VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u
* 100 um2 each, 0.31 mV for the pair; l 1 halves the gate charge through which the kick on OUT (INN)
* pulls IN, whose 25 to 50 kohm tap recovers slowly; bulk on TAIL for headroom
XM1 F1 INN TAIL TAIL sg13_lv_pmos w=100u l=1u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u
XM2 F2 INP TAIL TAIL sg13_lv_pmos w=100u l=1u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u
* fold sinks, 12.5 uA in strong inversion: 0.41 of the pair's gm
XM3 F1 NG VSS VSS sg13_lv_nmos w=10u l=12u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XM4 F2 NG VSS VSS sg13_lv_nmos w=10u l=12u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
* cascodes
XM3C NA IBIAS F1 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4C N1 IBIAS F2 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wide-swing cascode mirror
* sets M9/M10 vsd
* 42 kohm: 62 put xm3c in triode at 1.08 V 85 C
XRN NA PM VSS rppd w=0.5u l=9.365u b=7
XM9C PM NA S9 VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM10C N1 NA S10 VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 12 um2, gm 0.15 of the pair's
XM9 S9 PM VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM10 S10 PM VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* pmos second stage, about 80 uA: its gm sets the output's impedance against the kick
XM6 OUT N1 VDD VDD sg13_lv_pmos w=135u l=0.3u ng=15 as=26.78p ad=26.78p ps=149.95u pd=149.95u
* sink, the w/l of 18 units at l 6: about 80 uA in half their area
XM7 OUT NG VSS VSS sg13_lv_nmos w=36u l=6u ng=12 as=7.25p ad=7.25p ps=43.84u pd=43.84u

* 7.4 kohm and 1.4 pF: loop unity gain 20 to 24 MHz, phase margin 76 to 88 deg; 6 kohm left a slow tail, 9 rang
XRZ N1 NZ VSS rppd w=1u l=8.72u b=2
XCC NZ OUT cap_cmim w=31u l=31u
* 0.4 pF: a larger one lowers the kick's first step but slows its tail
XCD OUT VSS cap_cmim w=16.5u l=16.5u
* 2.4 pF holds IN against the kick through the pair
XCIN INP VSS cap_cmim w=40u l=40u
.ends ota_refn
