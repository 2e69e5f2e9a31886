.subckt bias VDD VSS EN IB_CMP IB_OTAP IB_OTAN
* enable inverter
XMIP ENB EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMIN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* turns the pmos off
XMEN PG EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* beta-multiplier core
* weak inversion at 2.5 uA
XMN1 NG NG VSS VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* k = 4
XMN2 PG NG NR VSS sg13_lv_nmos w=64u l=2u ng=4 as=14.56p ad=14.56p ps=81.82u pd=81.82u
* 22.6 kohm for 2.5 uA, bent into six stripes
XR NR NF VSS rppd w=1u l=13.445u b=5
* footer, off while EN is low: MN2 alone leaks 55 nA to 0.8 uA
XMF NF EN VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* pmos mirror, l 2 so the outputs match over vsd
XMP1 NG PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 PG PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* outputs, 4:1:1 units
XMO1 IB_CMP PG VDD VDD sg13_lv_pmos w=16u l=2u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u
XMO2 IB_OTAP PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMO3 IB_OTAN PG VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* weak pull-up, about 0.3 uA
XMYP Y ENB VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* pulls Y down once running
XMYN Y NG VSS VSS sg13_lv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* holds Y low while disabled
XMYD Y ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* injector, off once Y is low
XMS PG Y NG VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias
