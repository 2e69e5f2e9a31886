* comparator: the huisarcal decision block. NMOS-input preamplifier with rppd loads (gain about 7)
* between the array's top plate and a StrongARM latch, then two inverters and a NOR SR latch, so that
* OUT holds the decision while the latch resets.
*   INP: the array's top plate; INN: VCM. OUT = 1 when INP > INN at the strobe.
*   STROBE high: the latch evaluates; low: it precharges (the SR latch holds OUT). The preamp runs always.
*   IBIAS: 10 uA into the pin from the bias cell's PMOS mirror; an NMOS diode here, mirrored x4 to the tail.
* Sizes and their reasons: design/size_comparator.py (which checks this file against them).
* Junction areas: as = ad = W/ng * (0.34 + (ng-1)/2 * 0.38) um, ps = pd from the same layout rule.
* Wire loads: cparasitic estimates on each internal node (dropped once the block is drawn).
* 27 MOS, 2 rppd, 3 cap_cmim.

* Preamplifier. Tail 40 uA (4 x IBIAS): the recovery from a 0.6 V overdrive fits in the 31 ns reset.
* Input pair 40 um2 each (the kit draws 3.9 mV/sqrt(WL) a device: 0.87 mV for the pair), L 1 um
* for gm/gds at a VDS of 0.25 to 0.5 V, gm/ID about 22. Loads: 22.7 kohm typ, the largest drop (0.50 V at ss_cold) that keeps the latch
* input pair's gate 0.2 V above its threshold. The cap_cmim caps set the noise bandwidth: the
* input-referred noise goes as 1/C (kT/C of the loads plus the pair's channel noise). Those from each
* output to VSS also hold the outputs' common mode when the strobe pulls the latch pair's sources down
* (less kickback through M1 onto the top plate, more latch overdrive); the one across the outputs
* counts twice for the difference.
* PM falls when INP rises: v(PP) - v(PM) = A * (v(INP) - v(INN)).
.subckt comparator_preamp VDD VSS INP INN IBIAS PP PM
* bias diode at 2.5 uA/um, L 1 um like the tail it mirrors
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* tail: 4 fingers of the diode's width, 40 uA
XMB1 TAIL IBIAS VSS VSS sg13_lv_nmos w=16u l=1u ng=4 as=3.64p ad=3.64p ps=21.82u pd=21.82u
* input pair: 40 um x 1 um in 4 fingers each
XM1 PM INP TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XM2 PP INN TAIL VSS sg13_lv_nmos w=40u l=1u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
* loads: rppd 0.5 um x 44 um (85 squares, 22.7 kohm typ), body terminal on VSS
XR1 VDD PM VSS rppd w=0.5u l=44u
XR2 VDD PP VSS rppd w=0.5u l=44u
* 37.5 fF across the outputs and 54 fF from each to VSS: preamp noise about 80 uV at tt
XC1 PP PM cap_cmim w=5u l=5u
XC2 PP VSS cap_cmim w=6u l=6u
XC3 PM VSS cap_cmim w=6u l=6u
* wiring estimates: outputs to the latch, the tail node
XW1 PP VSS cparasitic c=2f
XW2 PM VSS cparasitic c=2f
XW3 TAIL VSS cparasitic c=1f
.ends comparator_preamp

* StrongARM input stage: the clocked tail and the input pair (also the noise bench's evaluation-bias
* copy). L 0.3 um: the lowest threshold of the short lengths at ss_cold; 2.4 um2 each, whose offset
* (3.6 mV for the pair) over the preamp gain is about 0.6 mV at the input at ff_hot.
.subckt comparator_sapair VSS GP GM CLK X1 X2
* tail switch, half the pair's width, in triode while evaluating
XMT TL CLK VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1 X1 GP TL VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XM2 X2 GM TL VSS sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XW1 TL VSS cparasitic c=1f
.ends comparator_sapair

* StrongARM latch: SN falls when GP > GM (INP > INN), SP when GM > GP; both precharge to VDD.
.subckt comparator_latch VDD VSS GP GM CLK SP SN
XPAIR VSS GP GM CLK X1 X2 comparator_sapair
* cross-coupled pairs: regeneration with a small load on the outputs
XMN3 SN SP X1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN4 SP SN X2 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP5 SN SP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP6 SP SN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* precharge: X nodes and outputs to VDD while CLK is low (well within the 31 ns reset)
XMR1 X1 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 X2 CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 SN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 SP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW1 X1 VSS cparasitic c=1f
XW2 X2 VSS cparasitic c=1f
XW3 SN VSS cparasitic c=1.5f
XW4 SP VSS cparasitic c=1.5f
.ends comparator_latch

* Inverter between a latch output and the SR latch: the latch sees one gate whatever the SR state
* (a NAND's input load depends on its other input, which skews the latch). PMOS 0.5, NMOS 1 um puts
* the threshold below VDD/2, so the common-mode dip of both outputs at a small overdrive sets neither.
.subckt comparator_inv VDD VSS A Y
XMP Y A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN Y A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator_inv

* NOR gate of the SR latch: series PMOS 2 um (OUT: 5 fF bridge + wire, about 0.1 ns), NMOS 0.5 um.
.subckt comparator_nor2 VDD VSS A B Y
XMP1 N1 A VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 Y B N1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 Y B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends comparator_nor2

.subckt comparator VDD VSS INP INN STROBE IBIAS OUT
XPRE VDD VSS INP INN IBIAS PP PM comparator_preamp
XLAT VDD VSS PP PM STROBE SP SN comparator_latch
* S rises when SN falls (INP > INN): sets OUT; R rises when SP falls: resets OUT.
XIS VDD VSS SN S comparator_inv
XIR VDD VSS SP R comparator_inv
XNQ VDD VSS R QB OUT comparator_nor2
XNQB VDD VSS S OUT QB comparator_nor2
XW1 OUT VSS cparasitic c=1f
XW2 QB VSS cparasitic c=1f
XW3 S VSS cparasitic c=0.5f
XW4 R VSS cparasitic c=0.5f
.ends comparator
