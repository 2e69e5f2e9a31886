* cdac: the huisarcal capacitor array with its bottom-plate multiplexers, switch drivers and the
* top-plate reset switch (the input and reset transmission gates are in sample_switches.spice).
*
* Array: C6..C1 of 14, 7, 4, 3, 2, 1 units and the termination C0 of 1 unit, 32 units of cap_cmim
* 5 x 5 um (38.3 fF each, 1.23 pF in all, kT/C 58 uV). Every unit is its own instance so that each
* draws its own mismatch (the kit: 1 %/sqrt(25) = 0.2 % a unit). Top plates (PLUS, Metal3 side) on TOP.
* Bottom plate of Ci: VIN (TG), VREFP1 and VREFP2 (PMOS), VREFN1 and VREFN2 (NMOS).
* Bottom plate of C0: VIN (TG), VREFP1, VREFP2, VH0..VH3 (PMOS; VH levels lie 2 to 17 mV below VREFP1).
* Selects are active high, one-hot per capacitor, from the controller; each passes a driver here.
* Sizes: design/size_cdac.py.
.include circuits/sample_switches.spice

* One capacitor's bottom-plate multiplexer, for a capacitor of k units. Reference switches are
* 0.5 um per unit (C6: 7 um, about 0.5 kohm at ss_cold: 0.1 LSB of a coarse step in 2.9 ns, < 25 ns).
* PMOS switches take one inverter (gate low when selected); NMOS switches take two.
.subckt cdac_slice BOT VIN VP1 VP2 VN1 VN2 SIN SP1 SP2 SN1 SN2 VDD VSS k=1
XIN VIN BOT SIN VDD VSS sw_tg wn={0.4u*k} wp={0.8u*k}
XDP1 SP1 GP1 VDD VSS cdac_inv
XMP1 BOT GP1 VP1 VDD sg13_lv_pmos w={0.5u*k} l=0.13u ng=1 as={0.5u*k*0.34u} ad={0.5u*k*0.34u} ps={2*(0.5u*k+0.34u)} pd={2*(0.5u*k+0.34u)}
XDP2 SP2 GP2 VDD VSS cdac_inv
XMP2 BOT GP2 VP2 VDD sg13_lv_pmos w={0.5u*k} l=0.13u ng=1 as={0.5u*k*0.34u} ad={0.5u*k*0.34u} ps={2*(0.5u*k+0.34u)} pd={2*(0.5u*k+0.34u)}
XDN1A SN1 GN1B VDD VSS cdac_inv
XDN1B GN1B GN1 VDD VSS cdac_inv
XMN1 BOT GN1 VN1 VSS sg13_lv_nmos w={0.5u*k} l=0.13u ng=1 as={0.5u*k*0.34u} ad={0.5u*k*0.34u} ps={2*(0.5u*k+0.34u)} pd={2*(0.5u*k+0.34u)}
XDN2A SN2 GN2B VDD VSS cdac_inv
XDN2B GN2B GN2 VDD VSS cdac_inv
XMN2 BOT GN2 VN2 VSS sg13_lv_nmos w={0.5u*k} l=0.13u ng=1 as={0.5u*k*0.34u} ad={0.5u*k*0.34u} ps={2*(0.5u*k+0.34u)} pd={2*(0.5u*k+0.34u)}
* bottom-plate wiring and the MIM bottom plate to substrate: 1 fF a unit + 2 fF (estimate)
XCPB BOT VSS cparasitic c={1f*k+2f}
.ends cdac_slice

* C0's multiplexer: 1 unit; the VH switches pass 0.93 to 0.95 V, so PMOS like VREFP1's.
.subckt cdac_slice0 BOT VIN VP1 VP2 VH0 VH1 VH2 VH3 SIN SP1 SP2 SH0 SH1 SH2 SH3 VDD VSS
XIN VIN BOT SIN VDD VSS sw_tg wn=0.4u wp=0.8u
XDP1 SP1 GP1 VDD VSS cdac_inv
XMP1 BOT GP1 VP1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDP2 SP2 GP2 VDD VSS cdac_inv
XMP2 BOT GP2 VP2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDH0 SH0 GH0 VDD VSS cdac_inv
XMH0 BOT GH0 VH0 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDH1 SH1 GH1 VDD VSS cdac_inv
XMH1 BOT GH1 VH1 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDH2 SH2 GH2 VDD VSS cdac_inv
XMH2 BOT GH2 VH2 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XDH3 SH3 GH3 VDD VSS cdac_inv
XMH3 BOT GH3 VH3 VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCPB BOT VSS cparasitic c=3f
.ends cdac_slice0

.subckt cdac VDD VSS VIN VREFP1 VREFN1 VREFP2 VREFN2 VCM VH0 VH1 VH2 VH3 TOP
+ SIN6 SP16 SP26 SN16 SN26 SIN5 SP15 SP25 SN15 SN25 SIN4 SP14 SP24 SN14 SN24
+ SIN3 SP13 SP23 SN13 SN23 SIN2 SP12 SP22 SN12 SN22 SIN1 SP11 SP21 SN11 SN21
+ SIN0 SP10 SP20 SH0 SH1 SH2 SH3 RST_TOP
* bottom-plate multiplexers, one a capacitor, sized by weight
XS6 B6 VIN VREFP1 VREFP2 VREFN1 VREFN2 SIN6 SP16 SP26 SN16 SN26 VDD VSS cdac_slice k=14
XS5 B5 VIN VREFP1 VREFP2 VREFN1 VREFN2 SIN5 SP15 SP25 SN15 SN25 VDD VSS cdac_slice k=7
XS4 B4 VIN VREFP1 VREFP2 VREFN1 VREFN2 SIN4 SP14 SP24 SN14 SN24 VDD VSS cdac_slice k=4
XS3 B3 VIN VREFP1 VREFP2 VREFN1 VREFN2 SIN3 SP13 SP23 SN13 SN23 VDD VSS cdac_slice k=3
XS2 B2 VIN VREFP1 VREFP2 VREFN1 VREFN2 SIN2 SP12 SP22 SN12 SN22 VDD VSS cdac_slice k=2
XS1 B1 VIN VREFP1 VREFP2 VREFN1 VREFN2 SIN1 SP11 SP21 SN11 SN21 VDD VSS cdac_slice k=1
XS0 B0 VIN VREFP1 VREFP2 VH0 VH1 VH2 VH3 SIN0 SP10 SP20 SH0 SH1 SH2 SH3 VDD VSS cdac_slice0
* top-plate reset to VCM: its opening is the sampling instant (bottom-plate sampling)
XRST VCM TOP RST_TOP VDD VSS sw_tg wn=2u wp=4u
* top-plate wiring to the comparator (estimate)
XCPT TOP VSS cparasitic c=20f
* the 32 units: C6 = 14 units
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
* C5 = 7 units
XC5_1 TOP B5 cap_cmim w=5u l=5u
XC5_2 TOP B5 cap_cmim w=5u l=5u
XC5_3 TOP B5 cap_cmim w=5u l=5u
XC5_4 TOP B5 cap_cmim w=5u l=5u
XC5_5 TOP B5 cap_cmim w=5u l=5u
XC5_6 TOP B5 cap_cmim w=5u l=5u
XC5_7 TOP B5 cap_cmim w=5u l=5u
* C4 = 4 units
XC4_1 TOP B4 cap_cmim w=5u l=5u
XC4_2 TOP B4 cap_cmim w=5u l=5u
XC4_3 TOP B4 cap_cmim w=5u l=5u
XC4_4 TOP B4 cap_cmim w=5u l=5u
* C3 = 3 units
XC3_1 TOP B3 cap_cmim w=5u l=5u
XC3_2 TOP B3 cap_cmim w=5u l=5u
XC3_3 TOP B3 cap_cmim w=5u l=5u
* C2 = 2 units
XC2_1 TOP B2 cap_cmim w=5u l=5u
XC2_2 TOP B2 cap_cmim w=5u l=5u
* C1 = 1 unit, C0 = 1 unit (termination)
XC1_1 TOP B1 cap_cmim w=5u l=5u
XC0_1 TOP B0 cap_cmim w=5u l=5u
.ends cdac
