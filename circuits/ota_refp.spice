* ota_refp: unity-gain follower for the fine reference VREFP2 (IN about 0.931 V from the trim ladder).
* Two-stage Miller OTA: folded-cascode first stage with an NMOS input pair, PMOS common-source second
* stage, Miller capacitor with an rppd nulling resistor, decoupling capacitor on OUT, filter capacitor
* on IN. Sizes and their reasons: design/size_ota_refp.py (gm/ID tables); compensation values from the
* kick and phase-margin sweeps that script records.
*
* Why folded: at ss_cold (VDD 1.08 V) a plain mirror-loaded first stage puts the input-pair drains at
* VDD - VSG(M6), about 0.57 V, while their sources sit near 0.931 - VGS = 0.6 V: no headroom. Folding
* moves the input drains up to VDD - VSD(M3), about 0.9 V. The PMOS fold sources and cascodes then
* share VSG(M6) (0.34 V at ff_hot, the tight corner), so M6 runs at gm/ID 16..22 and the sources
* at about 0.15 V.
* Currents at tt with IBIAS = 2.5 uA (bias cell): tail 20 uA, fold sources 12.3 uA each (2.3 uA folds),
* second stage 49 uA; 78 uA from VDD in all (94 uW at 1.2 V, the 2.5 uA of IBIAS included).
* Offset: 0.44 mV sigma from 80 mismatch samples at tt, ideal 2.5 uA bias (per-device shares from
* gate-voltage sensitivities: input pair 0.2, fold sources 0.12, mirror 0.14 mV each device); the kit
* applies 3.9 mV.um (NMOS) and 2.2 mV.um (PMOS) to each device, so a pair of 120 um^2 alone gives
* 0.5 mV: the pair is 400 um^2. Systematic: +0.12..+0.42 mV (gain error included; ota_stability).
*
* 17 MOS, 3 rppd, 3 cap_cmim (about 10 MOS were planned: the fold, its bias and the cascoded mirror
* are what the headroom and offset took).
* ota_refp_amp brings the inverting input out (INN) so that benches/ota_stability.sp can break the
* loop; ota_refp ties it to OUT. Bulk of every NMOS on VSS, of every PMOS on VDD.
.subckt ota_refp_amp VDD VSS IBIAS INP INN OUT
* --- bias: one unit (W 2 / L 6 um) per 2.5 uA; long L keeps the NMOS mirrors within a few % over VDS
XMB IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MNB: 1 unit, 2.5 uA for the PMOS bias leg
XMNB PB IBIAS VSS VSS sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* MPB: PMOS source replica at the fold sources' current density (2.5 uA in W/L 5); MPBC is the cascode
* replica, so MPB sees the same VSD as M3/M4 (low-voltage cascode bias) and the fold current holds
XMPB X PG VDD VDD sg13_lv_pmos w=15u l=3u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u
XMPBC PG PB X VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* RP: 2.5 uA x 65 kohm sets VSD of the fold sources, about 0.16 V (0.12 ss_cold .. 0.2 ff_hot)
XRP PG PB VSS rppd w=0.5u l=125u
* --- input stage
* M5: tail, 8 units = 20 uA (10 uA a side: gm/ID 23 in the input pair)
XM5 TAIL IBIAS VSS VSS sg13_lv_nmos w=16u l=6u ng=8 as=3.34p ad=3.34p ps=21.34u pd=21.34u
* M1/M2: input pair, 400 um^2 each for 0.21 mV offset a device, W/L 16 for weak inversion
XM1 F1 INN TAIL VSS sg13_lv_nmos w=80u l=5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
XM2 F2 INP TAIL VSS sg13_lv_nmos w=80u l=5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
* M3/M4: fold sources, 4.9 x MPB = 12.3 uA; gm/ID 14 at 0.15 V; 220 um^2 keeps their offset share
* at 0.12 mV although their gm is 0.8 of the input pair's
XM3 F1 PG VDD VDD sg13_lv_pmos w=73.5u l=3u ng=4 as=16.72p ad=16.72p ps=93.7u pd=93.7u
XM4 F2 PG VDD VDD sg13_lv_pmos w=73.5u l=3u ng=4 as=16.72p ad=16.72p ps=93.7u pd=93.7u
* M3C/M4C: PMOS cascodes at MPBC's density (W/L 5), short enough to keep the fold-node pole high
XM3C NA PB F1 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4C N1 PB F2 VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* --- NMOS wide-swing cascode mirror: RN (2.3 uA x 62 kohm) holds M9/M10 at VDS about 0.15 V
XRN NA NG VSS rppd w=0.5u l=120u
XM9C NG NA S9 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM10C N1 NA S10 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* M9/M10: W/L 0.3 at 2.3 uA: gm 0.11 of the input pair's; 7.5 um^2 keeps the mirror pole near twice
* the unity-gain frequency (smaller: more offset, larger: slower kick recovery)
XM9 S9 NG VSS VSS sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM10 S10 NG VSS VSS sg13_lv_nmos w=1.5u l=5u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
* --- second stage
* M6: PMOS common source, 49 uA, gm/ID 20 at tt (22 ss_cold, 16 ff_hot): saturated at VSD 0.15 V
* (ss_cold) and VSG 0.37 V at ff_hot leaves room for the fold stack; L 0.3 keeps the N1 load small
XM6 OUT N1 VDD VDD sg13_lv_pmos w=90u l=0.3u ng=9 as=18.6p ad=18.6p ps=103.7u pd=103.7u
* M7: sink, 18 units = 45 uA nominal
XM7 OUT IBIAS VSS VSS sg13_lv_nmos w=36u l=6u ng=18 as=7.14p ad=7.14p ps=45.14u pd=45.14u
* --- compensation and decoupling
* RZ 8 kohm in series with CC 2.2 pF: loop unity gain 10..15 MHz (ota_stability), the zero placed by the
* kick sweep (RZ 20/27/31/34 um: 223/69/32/117 uV at tt, 294/175/84/2 uV at ss_cold)
XRZ N1 NZ VSS rppd w=1u l=31u
XCC NZ OUT cap_cmim w=38u l=38u
* CD 0.86 pF on OUT: a larger one slows the kick recovery (18/24/32 um: 62/69/132 uV at tt,
* 140/175/268 uV at ss_cold, swept with RZ 27 um); 18 um also settles (13 uV tt, 51 uV ss_cold with
* RZ 31 um) but 24 um holds the first step of the kick to 3.7 mV
XCD OUT VSS cap_cmim w=24u l=24u
* CIN 2.4 pF on IN: holds the non-inverting gate against the kick coupled through the input pair's
* gate-source capacitance (the ladder tap is 25..50 kohm): 28/40/50 um gave 121/69/39 uV at tt
XCIN INP VSS cap_cmim w=40u l=40u
* --- estimated wire loads
XCP1 F1 VSS cparasitic c=5f
XCP2 F2 VSS cparasitic c=5f
XCP3 N1 VSS cparasitic c=5f
XCP4 NA VSS cparasitic c=3f
XCP5 TAIL VSS cparasitic c=5f
XCP6 OUT VSS cparasitic c=10f
XCP7 INP VSS cparasitic c=5f
.ends ota_refp_amp

* The cell: the follower, OUT tied to the inverting input.
.subckt ota_refp VDD VSS IBIAS IN OUT
X1 VDD VSS IBIAS IN OUT OUT ota_refp_amp
.ends ota_refp
