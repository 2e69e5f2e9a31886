* ota_refn: unity-gain follower for the fine reference VREFN2 (IN about 0.331 V from the trim ladder).
* Two-stage Miller OTA: folded-cascode first stage with a PMOS input pair, PMOS common-source second
* stage, Miller capacitor with an rppd nulling resistor, decoupling capacitor on OUT, filter capacitor
* on IN. Sizes and their reasons: design/size_ota_refn.py (gm/ID tables); compensation values from the
* kick and phase-margin sweeps that script records.
*
* Second stage PMOS, not NMOS as first planned: the kit's NMOS gives gm/gds of only 25..30 at the
* 0.33 V output, and an NMOS stage would pin N1 at VGS(M6), 0.25..0.3 V at ff_hot, squeezing the NMOS
* fold sinks into weak inversion (their gm, and their 3.9 mV.um offset, then rival the input pair's).
* With a PMOS M6, N1 sits at VDD - VSG(M6) and the sinks run in strong inversion with 0.25..0.5 V.
* Currents at tt with IBIAS = 2.5 uA (bias cell): tail 20 uA, sinks 12.4 uA each (2.4 uA folds),
* second stage 45 uA; 75 uA from VDD in all (90 uW at 1.2 V, the 2.5 uA of IBIAS included).
* Offset: 0.36 mV sigma from 60 mismatch samples at tt, ideal 2.5 uA bias (per-device shares from
* gate-voltage sensitivities: input pair 0.16, sinks 0.15, mirror 0.10 mV each device). Systematic:
* +0.13..+0.36 mV (gain error included; ota_stability).
*
* 18 MOS, 3 rppd, 3 cap_cmim (about 10 MOS were planned: the fold, its cascode biasing and the
* cascoded mirror are what the gain and offset took).
* ota_refn_amp brings the inverting input out (INN) for benches/ota_stability.sp; ota_refn ties it to
* OUT. Bulk of every NMOS on VSS, of the input pair on its common source, of the other PMOS on VDD.
.subckt ota_refn_amp VDD VSS IBIAS INP INN OUT
* --- bias: one NMOS unit (W 2 / L 12 um, strong inversion) per 2.5 uA
* IBIAS enters at NB (the NMOS cascode gate); RB (2.5 uA x 62 kohm) sets the sinks' VDS about 0.16 V
XRB IBIAS NG VSS rppd w=0.5u l=120u
* MBC/MB: low-voltage cascode replica, so MB sees the same VDS as the sinks M3/M4 and M7
XMBC NG IBIAS Y VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB Y NG VSS VSS sg13_lv_nmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNBC/MNB: 1 unit, 2.5 uA into the PMOS diode MPB, at the same VDS as MB
XMNBC PG IBIAS YN VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB YN NG VSS VSS sg13_lv_nmos w=2u l=12u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MPB: PMOS diode for the tail, gm/ID about 14
XMPB PG PG VDD VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* --- input stage
* M5: tail, 8 x MPB = 20 uA (10 uA a side)
XM5 TAIL PG VDD VDD sg13_lv_pmos w=64u l=2u ng=8 as=13.36p ad=13.36p ps=75.34u pd=75.34u
* M1/M2: input pair, 200 um^2 each (0.16 mV offset a device), W/L 50 for weak inversion (gm/ID 21);
* bulk on TAIL: no body effect, so the tail keeps 0.3 V at ss_cold
XM1 F1 INN TAIL TAIL sg13_lv_pmos w=100u l=2u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u
XM2 F2 INP TAIL TAIL sg13_lv_pmos w=100u l=2u ng=10 as=20.5p ad=20.5p ps=114.1u pd=114.1u
* M3/M4: fold sinks, 5 units = 12.5 uA, gm/ID 6..7 (strong inversion: 0.41 of the pair's gm), 120 um^2
XM3 F1 NG VSS VSS sg13_lv_nmos w=10u l=12u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XM4 F2 NG VSS VSS sg13_lv_nmos w=10u l=12u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
* M3C/M4C: NMOS cascodes at MBC's density
XM3C NA IBIAS F1 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4C N1 IBIAS F2 VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* --- PMOS wide-swing cascode mirror on top: RN (2.4 uA x 62 kohm) holds M9/M10 at VSD about 0.17 V
XRN NA PM VSS rppd w=0.5u l=120u
XM9C PM NA S9 VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM10C N1 NA S10 VDD sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* M9/M10: gm/ID about 13, 12 um^2: gm 0.15 of the pair's
XM9 S9 PM VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM10 S10 PM VDD VDD sg13_lv_pmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* --- second stage
* M6: PMOS common source, 45 uA, gm/ID 21 at tt; VSD 0.75..1 V gives gm/gds above 100; VSG 0.33 V at
* ff_hot still holds the top mirror's two devices
XM6 OUT N1 VDD VDD sg13_lv_pmos w=90u l=0.3u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
* M7: sink, 18 units = 45 uA, at VDS 0.33 V like MB's
XM7 OUT NG VSS VSS sg13_lv_nmos w=36u l=12u ng=18 as=7.14p ad=7.14p ps=45.14u pd=45.14u
* --- compensation and decoupling
* RZ 8.8 kohm in series with CC 1.7 pF: loop unity gain 16..19 MHz (ota_stability), zero placed by the
* kick sweep (RZ 26/34 um: 76/21 uV at tt, 136/66 uV at ss_cold)
XRZ N1 NZ VSS rppd w=1u l=34u
XCC NZ OUT cap_cmim w=34u l=34u
* CD 0.86 pF on OUT, as in ota_refp (18 um: 6 uV tt, 46 uV ss_cold; 24 um holds the first step to 4.6 mV)
XCD OUT VSS cap_cmim w=24u l=24u
* CIN 2.4 pF on IN: holds the non-inverting gate against the kick coupled through the input pair
XCIN INP VSS cap_cmim w=40u l=40u
* --- estimated wire loads
XCP1 F1 VSS cparasitic c=5f
XCP2 F2 VSS cparasitic c=5f
XCP3 N1 VSS cparasitic c=5f
XCP4 NA VSS cparasitic c=3f
XCP5 TAIL VSS cparasitic c=5f
XCP6 OUT VSS cparasitic c=10f
XCP7 INP VSS cparasitic c=5f
.ends ota_refn_amp

* The cell: the follower, OUT tied to the inverting input.
.subckt ota_refn VDD VSS IBIAS IN OUT
X1 VDD VSS IBIAS IN OUT OUT ota_refn_amp
.ends ota_refn
