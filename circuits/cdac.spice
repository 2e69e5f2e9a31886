.subckt cdac VDD VSS VIN VREFP1 VREFN1 VREFP2 VREFN2 VCM VH0 VH1 VH2 VH3 TOP
+ IN6 INB6 P1B6 P2B6 N16 N26
+ IN5 INB5 P1B5 P2B5 N15 N25
+ IN4 INB4 P1B4 P2B4 N14 N24
+ IN3 INB3 P1B3 P2B3 N13 N23
+ IN2 INB2 P1B2 P2B2 N12 N22
+ IN1 INB1 P1B1 P2B1 N11 N21
+ IN0 INB0 P1B0 P2B0 H0B H1B H2B H3B RST RSTB

* top-plate reset to vcm, whose opening is the sampling instant
* 5.4 kohm with the pmos at 0.65 V, ss_cold: tau 6.6 ns on 1.23 pF
XMRN VCM RST TOP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRP VCM RSTB TOP VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.76p ad=1.36p ps=4.76u pd=9.36u

* c6 switches, 14 units
* input gates 0.4 + 0.8 um a unit: 12-bit tracking in 30 ns of the 156 ns track phase at ss_cold
XMIN6 VIN IN6 B6 VSS sg13_lv_nmos w=5.6u l=0.13u ng=4 as=1.064p ad=1.484p ps=7.12u pd=10.52u
XMIP6 VIN INB6 B6 VDD sg13_lv_pmos w=11.2u l=0.13u ng=7 as=2.368p ad=2.368p ps=15.76u pd=15.76u
* reference switches 0.5 um a unit: a coarse step settles to 0.1 LSB in 2.9 ns at ss_cold
XMP16 B6 P1B6 VREFP1 VDD sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XMP26 B6 P2B6 VREFP2 VDD sg13_lv_pmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XMN16 B6 N16 VREFN1 VSS sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XMN26 B6 N26 VREFN2 VSS sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u

* c5 switches, 7 units
XMIN5 VIN IN5 B5 VSS sg13_lv_nmos w=2.8u l=0.13u ng=2 as=0.532p ad=0.952p ps=3.56u pd=6.96u
XMIP5 VIN INB5 B5 VDD sg13_lv_pmos w=5.6u l=0.13u ng=4 as=1.064p ad=1.484p ps=7.12u pd=10.52u
XMP15 B5 P1B5 VREFP1 VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XMP25 B5 P2B5 VREFP2 VDD sg13_lv_pmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XMN15 B5 N15 VREFN1 VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u
XMN25 B5 N25 VREFN2 VSS sg13_lv_nmos w=3.5u l=0.13u ng=2 as=1.19p ad=0.665p ps=8.36u pd=4.26u

* c4 switches, 4 units
XMIN4 VIN IN4 B4 VSS sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMIP4 VIN INB4 B4 VDD sg13_lv_pmos w=3.2u l=0.13u ng=2 as=0.608p ad=1.088p ps=3.96u pd=7.76u
XMP14 B4 P1B4 VREFP1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP24 B4 P2B4 VREFP2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN14 B4 N14 VREFN1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN24 B4 N24 VREFN2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* c3 switches, 3 units
XMIN3 VIN IN3 B3 VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMIP3 VIN INB3 B3 VDD sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.456p ad=0.816p ps=3.16u pd=6.16u
XMP13 B3 P1B3 VREFP1 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMP23 B3 P2B3 VREFP2 VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN13 B3 N13 VREFN1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMN23 B3 N23 VREFN2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* c2 switches, 2 units
XMIN2 VIN IN2 B2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMIP2 VIN INB2 B2 VDD sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u
XMP12 B2 P1B2 VREFP1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP22 B2 P2B2 VREFP2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN12 B2 N12 VREFN1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN22 B2 N22 VREFN2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* c1 switches, 1 unit
XMIN1 VIN IN1 B1 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMIP1 VIN INB1 B1 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP11 B1 P1B1 VREFP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP21 B1 P2B1 VREFP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN11 B1 N11 VREFN1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN21 B1 N21 VREFN2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* c0 switches, the vh levels lie 2 to 17 mV below vrefp1
XMIN0 VIN IN0 B0 VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMIP0 VIN INB0 B0 VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMP10 B0 P1B0 VREFP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP20 B0 P2B0 VREFP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* vh switches pass 0.93 to 0.95 V, so pmos like vrefp1's
XMH0 B0 H0B VH0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH1 B0 H1B VH1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH2 B0 H2B VH2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH3 B0 H3B VH3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* array, one instance a unit so that each draws its own mismatch
* 5 x 5 um, 38.3 fF: 1.23 pF in all, kT/C 58 uV; top plate first
XC6_1 TOP B6 cap_cmim w=5u l=5u
XC6_2 TOP B6 cap_cmim w=5u l=5u
XC6_3 TOP B6 cap_cmim w=5u l=5u
XC6_4 TOP B6 cap_cmim w=5u l=5u
XC6_5 TOP B6 cap_cmim w=5u l=5u
XC6_6 TOP B6 cap_cmim w=5u l=5u
XC6_7 TOP B6 cap_cmim w=5u l=5u
XC6_8 TOP B6 cap_cmim w=5u l=5u
XC6_9 TOP B6 cap_cmim w=5u l=5u
XC6_10 TOP B6 cap_cmim w=5u l=5u
XC6_11 TOP B6 cap_cmim w=5u l=5u
XC6_12 TOP B6 cap_cmim w=5u l=5u
XC6_13 TOP B6 cap_cmim w=5u l=5u
XC6_14 TOP B6 cap_cmim w=5u l=5u
XC5_1 TOP B5 cap_cmim w=5u l=5u
XC5_2 TOP B5 cap_cmim w=5u l=5u
XC5_3 TOP B5 cap_cmim w=5u l=5u
XC5_4 TOP B5 cap_cmim w=5u l=5u
XC5_5 TOP B5 cap_cmim w=5u l=5u
XC5_6 TOP B5 cap_cmim w=5u l=5u
XC5_7 TOP B5 cap_cmim w=5u l=5u
XC4_1 TOP B4 cap_cmim w=5u l=5u
XC4_2 TOP B4 cap_cmim w=5u l=5u
XC4_3 TOP B4 cap_cmim w=5u l=5u
XC4_4 TOP B4 cap_cmim w=5u l=5u
XC3_1 TOP B3 cap_cmim w=5u l=5u
XC3_2 TOP B3 cap_cmim w=5u l=5u
XC3_3 TOP B3 cap_cmim w=5u l=5u
XC2_1 TOP B2 cap_cmim w=5u l=5u
XC2_2 TOP B2 cap_cmim w=5u l=5u
XC1_1 TOP B1 cap_cmim w=5u l=5u
XC0_1 TOP B0 cap_cmim w=5u l=5u
.ends cdac
