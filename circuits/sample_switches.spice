* sample_switches: the sampling switches of the huisarcal array, used inside cdac.
*   cdac_inv   minimum inverter, the switch-gate driver stage
*   sw_tg      transmission gate with its own complement driver (A-B closed while EN is high)
* Sizes: design/size_cdac.py (worst on-resistance at ss_cold, 1.08 V, from build/tables/ron_*.csv).

* Minimum inverter: a 0.3 um NMOS and 0.6 um PMOS drive the largest switch gate (about 20 fF) in
* about 0.3 ns at ss_cold, against 31 ns of settling time in a half cycle.
.subckt cdac_inv A Y VDD VSS wn=0.3u wp=0.6u
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends cdac_inv

* Transmission gate: EN drives the NMOS through two inverters and the PMOS through one, so both
* halves switch within one inverter delay of each other. wn/wp per instance:
*  input switch of a capacitor of weight k: wn = 0.4u*k, wp = 0.8u*k (27 kohm.um at 0.65 V, ss_cold, where
*  the NMOS is nearly off: 12-bit tracking in 30 ns of the 156 ns track phase);
*  top-plate reset to VCM: wn = 2u, wp = 4u (5.4 kohm at 0.65 V ss_cold, 6.6 ns on 1.23 pF).
.subckt sw_tg A B EN VDD VSS wn=0.4u wp=0.8u
XI1 EN ENB VDD VSS cdac_inv
XI2 ENB ENP VDD VSS cdac_inv
XMN A ENP B VSS sg13_lv_nmos w={wn} l=0.13u ng=1 as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP A ENB B VDD sg13_lv_pmos w={wp} l=0.13u ng=1 as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends sw_tg
