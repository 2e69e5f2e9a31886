* minimum inverter: 0.3 ns into the largest switch gate (about 20 fF) at ss_cold, against 31 ns
.subckt cdac_inv A Y VDD VSS
XMN Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMP Y A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
.ends cdac_inv

.subckt cdac_drv VDD VSS
+ SIN6 SP16 SP26 SN16 SN26
+ SIN5 SP15 SP25 SN15 SN25
+ SIN4 SP14 SP24 SN14 SN24
+ SIN3 SP13 SP23 SN13 SN23
+ SIN2 SP12 SP22 SN12 SN22
+ SIN1 SP11 SP21 SN11 SN21
+ SIN0 SP10 SP20 SH0 SH1 SH2 SH3 RST_TOP
+ IN6 INB6 P1B6 P2B6 N16 N26
+ IN5 INB5 P1B5 P2B5 N15 N25
+ IN4 INB4 P1B4 P2B4 N14 N24
+ IN3 INB3 P1B3 P2B3 N13 N23
+ IN2 INB2 P1B2 P2B2 N12 N22
+ IN1 INB1 P1B1 P2B1 N11 N21
+ IN0 INB0 P1B0 P2B0 H0B H1B H2B H3B RST RSTB

* transmission gates: the pmos gate one inverter ahead of the nmos gate, so both halves
* switch within one inverter delay of each other
XRST1 RST_TOP RSTB VDD VSS cdac_inv
XRST2 RSTB RST VDD VSS cdac_inv
XIN6A SIN6 INB6 VDD VSS cdac_inv
XIN6B INB6 IN6 VDD VSS cdac_inv
XIN5A SIN5 INB5 VDD VSS cdac_inv
XIN5B INB5 IN5 VDD VSS cdac_inv
XIN4A SIN4 INB4 VDD VSS cdac_inv
XIN4B INB4 IN4 VDD VSS cdac_inv
XIN3A SIN3 INB3 VDD VSS cdac_inv
XIN3B INB3 IN3 VDD VSS cdac_inv
XIN2A SIN2 INB2 VDD VSS cdac_inv
XIN2B INB2 IN2 VDD VSS cdac_inv
XIN1A SIN1 INB1 VDD VSS cdac_inv
XIN1B INB1 IN1 VDD VSS cdac_inv
XIN0A SIN0 INB0 VDD VSS cdac_inv
XIN0B INB0 IN0 VDD VSS cdac_inv

* pmos reference switches: one inverter, gate low when selected
XP16 SP16 P1B6 VDD VSS cdac_inv
XP26 SP26 P2B6 VDD VSS cdac_inv
XP15 SP15 P1B5 VDD VSS cdac_inv
XP25 SP25 P2B5 VDD VSS cdac_inv
XP14 SP14 P1B4 VDD VSS cdac_inv
XP24 SP24 P2B4 VDD VSS cdac_inv
XP13 SP13 P1B3 VDD VSS cdac_inv
XP23 SP23 P2B3 VDD VSS cdac_inv
XP12 SP12 P1B2 VDD VSS cdac_inv
XP22 SP22 P2B2 VDD VSS cdac_inv
XP11 SP11 P1B1 VDD VSS cdac_inv
XP21 SP21 P2B1 VDD VSS cdac_inv
XP10 SP10 P1B0 VDD VSS cdac_inv
XP20 SP20 P2B0 VDD VSS cdac_inv
XH0 SH0 H0B VDD VSS cdac_inv
XH1 SH1 H1B VDD VSS cdac_inv
XH2 SH2 H2B VDD VSS cdac_inv
XH3 SH3 H3B VDD VSS cdac_inv

* nmos reference switches: two inverters, gate high when selected
XN16A SN16 N16X VDD VSS cdac_inv
XN16B N16X N16 VDD VSS cdac_inv
XN26A SN26 N26X VDD VSS cdac_inv
XN26B N26X N26 VDD VSS cdac_inv
XN15A SN15 N15X VDD VSS cdac_inv
XN15B N15X N15 VDD VSS cdac_inv
XN25A SN25 N25X VDD VSS cdac_inv
XN25B N25X N25 VDD VSS cdac_inv
XN14A SN14 N14X VDD VSS cdac_inv
XN14B N14X N14 VDD VSS cdac_inv
XN24A SN24 N24X VDD VSS cdac_inv
XN24B N24X N24 VDD VSS cdac_inv
XN13A SN13 N13X VDD VSS cdac_inv
XN13B N13X N13 VDD VSS cdac_inv
XN23A SN23 N23X VDD VSS cdac_inv
XN23B N23X N23 VDD VSS cdac_inv
XN12A SN12 N12X VDD VSS cdac_inv
XN12B N12X N12 VDD VSS cdac_inv
XN22A SN22 N22X VDD VSS cdac_inv
XN22B N22X N22 VDD VSS cdac_inv
XN11A SN11 N11X VDD VSS cdac_inv
XN11B N11X N11 VDD VSS cdac_inv
XN21A SN21 N21X VDD VSS cdac_inv
XN21B N21X N21 VDD VSS cdac_inv

* gate lines from the drivers to the core's bottom edge, about 60 um of metal2 (estimate)
XCWIN6 IN6 VSS cparasitic c=6f
XCWINB6 INB6 VSS cparasitic c=6f
XCWP1B6 P1B6 VSS cparasitic c=6f
XCWP2B6 P2B6 VSS cparasitic c=6f
XCWN16 N16 VSS cparasitic c=6f
XCWN26 N26 VSS cparasitic c=6f
XCWIN5 IN5 VSS cparasitic c=6f
XCWINB5 INB5 VSS cparasitic c=6f
XCWP1B5 P1B5 VSS cparasitic c=6f
XCWP2B5 P2B5 VSS cparasitic c=6f
XCWN15 N15 VSS cparasitic c=6f
XCWN25 N25 VSS cparasitic c=6f
XCWIN4 IN4 VSS cparasitic c=6f
XCWINB4 INB4 VSS cparasitic c=6f
XCWP1B4 P1B4 VSS cparasitic c=6f
XCWP2B4 P2B4 VSS cparasitic c=6f
XCWN14 N14 VSS cparasitic c=6f
XCWN24 N24 VSS cparasitic c=6f
XCWIN3 IN3 VSS cparasitic c=6f
XCWINB3 INB3 VSS cparasitic c=6f
XCWP1B3 P1B3 VSS cparasitic c=6f
XCWP2B3 P2B3 VSS cparasitic c=6f
XCWN13 N13 VSS cparasitic c=6f
XCWN23 N23 VSS cparasitic c=6f
XCWIN2 IN2 VSS cparasitic c=6f
XCWINB2 INB2 VSS cparasitic c=6f
XCWP1B2 P1B2 VSS cparasitic c=6f
XCWP2B2 P2B2 VSS cparasitic c=6f
XCWN12 N12 VSS cparasitic c=6f
XCWN22 N22 VSS cparasitic c=6f
XCWIN1 IN1 VSS cparasitic c=6f
XCWINB1 INB1 VSS cparasitic c=6f
XCWP1B1 P1B1 VSS cparasitic c=6f
XCWP2B1 P2B1 VSS cparasitic c=6f
XCWN11 N11 VSS cparasitic c=6f
XCWN21 N21 VSS cparasitic c=6f
XCWIN0 IN0 VSS cparasitic c=6f
XCWINB0 INB0 VSS cparasitic c=6f
XCWP1B0 P1B0 VSS cparasitic c=6f
XCWP2B0 P2B0 VSS cparasitic c=6f
XCWH0B H0B VSS cparasitic c=6f
XCWH1B H1B VSS cparasitic c=6f
XCWH2B H2B VSS cparasitic c=6f
XCWH3B H3B VSS cparasitic c=6f
XCWRST RST VSS cparasitic c=6f
XCWRSTB RSTB VSS cparasitic c=6f
.ends cdac_drv
