.subckt trim_ladder VDD VSS VREFP1 VREFN1
+ TAPPB0 TAPPB1 TAPPB2 TAPPB3 TAPPB4 TAPPB5 TAPPB6 TAPPB7 TAPPB8 TAPPB9 TAPPB10 TAPPB11 TAPPB12 TAPPB13 TAPPB14 TAPPB15 TAPPB16 TAPPB17 TAPPB18 TAPPB19 TAPPB20 TAPPB21 TAPPB22 TAPPB23 TAPPB24 TAPPB25 TAPPB26 TAPPB27 TAPPB28 TAPPB29 TAPPB30 TAPPB31
+ TAPN0 TAPN1 TAPN2 TAPN3 TAPN4 TAPN5 TAPN6 TAPN7 TAPN8 TAPN9 TAPN10 TAPN11 TAPN12 TAPN13 TAPN14 TAPN15 TAPN16 TAPN17 TAPN18 TAPN19 TAPN20 TAPN21 TAPN22 TAPN23 TAPN24 TAPN25 TAPN26 TAPN27 TAPN28 TAPN29 TAPN30 TAPN31
+ VTP VTN VH0 VH1 VH2 VH3

* string 1 head, 1 um lumped parts of 16, 32, 32 and 32 units
XRP_H0 VREFP1 VH0 VSS rppd w=1u l=12.93u
XRP_H1 VH0 VH1 VSS rppd w=1u l=26.12u
XRP_H2 VH1 VH2 VSS rppd w=1u l=26.12u
XRP_H3 VH2 VH3 VSS rppd w=1u l=26.12u
* one unit below vh3: the followers sit 0.1 to 0.4 mV above their inputs
XRP_U0 VH3 P0 VSS rppd w=4u l=3u

* string 1 window, units of 4 x 3 um: 212 ohm, 0.25 LSB
XRP_U1 P0 P1 VSS rppd w=4u l=3u
XRP_U2 P1 P2 VSS rppd w=4u l=3u
XRP_U3 P2 P3 VSS rppd w=4u l=3u
XRP_U4 P3 P4 VSS rppd w=4u l=3u
XRP_U5 P4 P5 VSS rppd w=4u l=3u
XRP_U6 P5 P6 VSS rppd w=4u l=3u
XRP_U7 P6 P7 VSS rppd w=4u l=3u
XRP_U8 P7 P8 VSS rppd w=4u l=3u
XRP_U9 P8 P9 VSS rppd w=4u l=3u
XRP_U10 P9 P10 VSS rppd w=4u l=3u
XRP_U11 P10 P11 VSS rppd w=4u l=3u
XRP_U12 P11 P12 VSS rppd w=4u l=3u
XRP_U13 P12 P13 VSS rppd w=4u l=3u
XRP_U14 P13 P14 VSS rppd w=4u l=3u
XRP_U15 P14 P15 VSS rppd w=4u l=3u
XRP_U16 P15 P16 VSS rppd w=4u l=3u
XRP_U17 P16 P17 VSS rppd w=4u l=3u
XRP_U18 P17 P18 VSS rppd w=4u l=3u
XRP_U19 P18 P19 VSS rppd w=4u l=3u
XRP_U20 P19 P20 VSS rppd w=4u l=3u
XRP_U21 P20 P21 VSS rppd w=4u l=3u
XRP_U22 P21 P22 VSS rppd w=4u l=3u
XRP_U23 P22 P23 VSS rppd w=4u l=3u
XRP_U24 P23 P24 VSS rppd w=4u l=3u
XRP_U25 P24 P25 VSS rppd w=4u l=3u
XRP_U26 P25 P26 VSS rppd w=4u l=3u
XRP_U27 P26 P27 VSS rppd w=4u l=3u
XRP_U28 P27 P28 VSS rppd w=4u l=3u
XRP_U29 P28 P29 VSS rppd w=4u l=3u
XRP_U30 P29 P30 VSS rppd w=4u l=3u
XRP_U31 P30 P31 VSS rppd w=4u l=3u

* string 1 tail, 3952 units in four parts
XRP_L1 P31 PL1 VSS rppd w=1u l=814.96u
XRP_L2 PL1 PL2 VSS rppd w=1u l=814.96u
XRP_L3 PL2 PL3 VSS rppd w=1u l=814.96u
XRP_L4 PL3 VREFN1 VSS rppd w=1u l=814.96u

* string 2, 113 units to tap 0, then 2245.3 to VSS
XRN_T0 VREFN1 N0 VSS rppd w=1u l=92.94u
XRN_U1 N0 N1 VSS rppd w=4u l=3u
XRN_U2 N1 N2 VSS rppd w=4u l=3u
XRN_U3 N2 N3 VSS rppd w=4u l=3u
XRN_U4 N3 N4 VSS rppd w=4u l=3u
XRN_U5 N4 N5 VSS rppd w=4u l=3u
XRN_U6 N5 N6 VSS rppd w=4u l=3u
XRN_U7 N6 N7 VSS rppd w=4u l=3u
XRN_U8 N7 N8 VSS rppd w=4u l=3u
XRN_U9 N8 N9 VSS rppd w=4u l=3u
XRN_U10 N9 N10 VSS rppd w=4u l=3u
XRN_U11 N10 N11 VSS rppd w=4u l=3u
XRN_U12 N11 N12 VSS rppd w=4u l=3u
XRN_U13 N12 N13 VSS rppd w=4u l=3u
XRN_U14 N13 N14 VSS rppd w=4u l=3u
XRN_U15 N14 N15 VSS rppd w=4u l=3u
XRN_U16 N15 N16 VSS rppd w=4u l=3u
XRN_U17 N16 N17 VSS rppd w=4u l=3u
XRN_U18 N17 N18 VSS rppd w=4u l=3u
XRN_U19 N18 N19 VSS rppd w=4u l=3u
XRN_U20 N19 N20 VSS rppd w=4u l=3u
XRN_U21 N20 N21 VSS rppd w=4u l=3u
XRN_U22 N21 N22 VSS rppd w=4u l=3u
XRN_U23 N22 N23 VSS rppd w=4u l=3u
XRN_U24 N23 N24 VSS rppd w=4u l=3u
XRN_U25 N24 N25 VSS rppd w=4u l=3u
XRN_U26 N25 N26 VSS rppd w=4u l=3u
XRN_U27 N26 N27 VSS rppd w=4u l=3u
XRN_U28 N27 N28 VSS rppd w=4u l=3u
XRN_U29 N28 N29 VSS rppd w=4u l=3u
XRN_U30 N29 N30 VSS rppd w=4u l=3u
XRN_U31 N30 N31 VSS rppd w=4u l=3u
XRN_L1 N31 NL1 VSS rppd w=1u l=925.98u
XRN_L2 NL1 VSS VSS rppd w=1u l=925.98u

* wire load estimates
XCPP VTP VSS cparasitic c=10f
XCPN VTN VSS cparasitic c=10f

* tap switches, 2 kohm on against a 25 kohm tap
XMP0 P0 TAPPB0 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 P1 TAPPB1 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 P2 TAPPB2 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP3 P3 TAPPB3 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4 P4 TAPPB4 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP5 P5 TAPPB5 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP6 P6 TAPPB6 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP7 P7 TAPPB7 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP8 P8 TAPPB8 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP9 P9 TAPPB9 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP10 P10 TAPPB10 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP11 P11 TAPPB11 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP12 P12 TAPPB12 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP13 P13 TAPPB13 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP14 P14 TAPPB14 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP15 P15 TAPPB15 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP16 P16 TAPPB16 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP17 P17 TAPPB17 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP18 P18 TAPPB18 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP19 P19 TAPPB19 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP20 P20 TAPPB20 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP21 P21 TAPPB21 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP22 P22 TAPPB22 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP23 P23 TAPPB23 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP24 P24 TAPPB24 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP25 P25 TAPPB25 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP26 P26 TAPPB26 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP27 P27 TAPPB27 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP28 P28 TAPPB28 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP29 P29 TAPPB29 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP30 P30 TAPPB30 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP31 P31 TAPPB31 VTP VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN0 N0 TAPN0 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN1 N1 TAPN1 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 N2 TAPN2 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3 N3 TAPN3 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4 N4 TAPN4 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN5 N5 TAPN5 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN6 N6 TAPN6 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN7 N7 TAPN7 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN8 N8 TAPN8 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN9 N9 TAPN9 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN10 N10 TAPN10 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN11 N11 TAPN11 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN12 N12 TAPN12 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN13 N13 TAPN13 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN14 N14 TAPN14 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN15 N15 TAPN15 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN16 N16 TAPN16 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN17 N17 TAPN17 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN18 N18 TAPN18 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN19 N19 TAPN19 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN20 N20 TAPN20 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN21 N21 TAPN21 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN22 N22 TAPN22 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN23 N23 TAPN23 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN24 N24 TAPN24 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN25 N25 TAPN25 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN26 N26 TAPN26 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN27 N27 TAPN27 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN28 N28 TAPN28 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN29 N29 TAPN29 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN30 N30 TAPN30 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN31 N31 TAPN31 VTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends trim_ladder
