huisarcal fine-reference settling after the conversion's own fine-phase edge
* conversions start at tn0 (C6 onto VREFN2 at E9) and tp0 (C6 onto VREFP2 at E9), C1 returning on that edge
* from the DC operating point, converter enabled and idle; the first strobe resolves the SR latch
.param tp=62.5n tn0=0.25u tp0=0.95u
VDD vdd 0 {vdd}
VRP1 rp1s 0 0.95
RRP1 rp1s vrefp1 50
CRP1 vrefp1 0 100p
VRN1 rn1s 0 0.35
RRN1 rn1s vrefn1 50
CRN1 vrefn1 0 100p
VVCM vcms 0 0.65
RVCM vcms vcm 50
CVCM vcm 0 100p
* 496 LSB (C6 and C2 kept, C1 rejected) then 1015.6 LSB (every coarse trial rejected), changed while idle
VIN vins 0 PWL(0 0.640625 0.9u 0.640625 0.91u 0.945078)
RIN vins vin 1k

VEN ens 0 {vdd}
REN ens en 1k
XBIAS vdd 0 en ib_cmp ib_otap ib_otan bias
* ladder at TSP = 16 and TSN = 17, the codes nearest the ideal levels at typical
XLAD vdd 0 vrefp1 vrefn1
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vtp vtn vh0 vh1 vh2 vh3 trim_ladder
XOTAP vdd 0 ib_otap vtp vrefp2 vrefp2 ota_refp
XOTAN vdd 0 ib_otan vtn vrefn2 vrefn2 ota_refn
XCPP vrefp2 0 cparasitic c=20f
XCPN vrefn2 0 cparasitic c=20f

* selects, as the controller's bridges make them (50 ps edges)
* idle before each conversion: every bottom plate on VREFP1, top plate on VCM; track in cycles 0 to 2
VRST rst 0 PWL(0 {vdd} {tn0+2.5*tp} {vdd} {tn0+2.5*tp+50p} 0 {tn0+10*tp} 0 {tn0+10*tp+50p} {vdd}
+ {tp0+2.5*tp} {vdd} {tp0+2.5*tp+50p} 0 {tp0+10*tp} 0 {tp0+10*tp+50p} {vdd})
VSIN sin 0 PWL(0 0 {tn0} 0 {tn0+50p} {vdd} {tn0+3*tp} {vdd} {tn0+3*tp+50p} 0
+ {tp0} 0 {tp0+50p} {vdd} {tp0+3*tp} {vdd} {tp0+3*tp+50p} 0)
* C0 on VREFP1 whenever it does not track (10-bit mode)
VSP10 sp10 0 PWL(0 {vdd} {tn0} {vdd} {tn0+50p} 0 {tn0+3*tp} 0 {tn0+3*tp+50p} {vdd}
+ {tp0} {vdd} {tp0+50p} 0 {tp0+3*tp} 0 {tp0+3*tp+50p} {vdd})
* C6: N keeps its coarse trial and tries VREFN2 at E9; P drops it at E4 and tries VREFP2 at E9
VSP16 sp16 0 PWL(0 {vdd} {tn0} {vdd} {tn0+50p} 0 {tn0+10*tp} 0 {tn0+10*tp+50p} {vdd}
+ {tp0} {vdd} {tp0+50p} 0 {tp0+4*tp} 0 {tp0+4*tp+50p} {vdd} {tp0+9*tp} {vdd} {tp0+9*tp+50p} 0
+ {tp0+10*tp} 0 {tp0+10*tp+50p} {vdd})
VSP26 sp26 0 PWL(0 0 {tp0+9*tp} 0 {tp0+9*tp+50p} {vdd} {tp0+10*tp} {vdd} {tp0+10*tp+50p} 0)
VSN16 sn16 0 PWL(0 0 {tn0+3*tp} 0 {tn0+3*tp+50p} {vdd} {tn0+9*tp} {vdd} {tn0+9*tp+50p} 0
+ {tp0+3*tp} 0 {tp0+3*tp+50p} {vdd} {tp0+4*tp} {vdd} {tp0+4*tp+50p} 0)
VSN26 sn26 0 PWL(0 0 {tn0+9*tp} 0 {tn0+9*tp+50p} {vdd} {tn0+10*tp} {vdd} {tn0+10*tp+50p} 0)
* C5, C4, C3: tried at E4, E5, E6 and dropped a cycle later in both conversions
VSN15 sn15 0 PWL(0 0 {tn0+4*tp} 0 {tn0+4*tp+50p} {vdd} {tn0+5*tp} {vdd} {tn0+5*tp+50p} 0
+ {tp0+4*tp} 0 {tp0+4*tp+50p} {vdd} {tp0+5*tp} {vdd} {tp0+5*tp+50p} 0)
VSP15 sp15 0 PWL(0 {vdd} {tn0} {vdd} {tn0+50p} 0 {tn0+3*tp} 0 {tn0+3*tp+50p} {vdd}
+ {tn0+4*tp} {vdd} {tn0+4*tp+50p} 0 {tn0+5*tp} 0 {tn0+5*tp+50p} {vdd}
+ {tp0} {vdd} {tp0+50p} 0 {tp0+3*tp} 0 {tp0+3*tp+50p} {vdd}
+ {tp0+4*tp} {vdd} {tp0+4*tp+50p} 0 {tp0+5*tp} 0 {tp0+5*tp+50p} {vdd})
VSN14 sn14 0 PWL(0 0 {tn0+5*tp} 0 {tn0+5*tp+50p} {vdd} {tn0+6*tp} {vdd} {tn0+6*tp+50p} 0
+ {tp0+5*tp} 0 {tp0+5*tp+50p} {vdd} {tp0+6*tp} {vdd} {tp0+6*tp+50p} 0)
VSP14 sp14 0 PWL(0 {vdd} {tn0} {vdd} {tn0+50p} 0 {tn0+3*tp} 0 {tn0+3*tp+50p} {vdd}
+ {tn0+5*tp} {vdd} {tn0+5*tp+50p} 0 {tn0+6*tp} 0 {tn0+6*tp+50p} {vdd}
+ {tp0} {vdd} {tp0+50p} 0 {tp0+3*tp} 0 {tp0+3*tp+50p} {vdd}
+ {tp0+5*tp} {vdd} {tp0+5*tp+50p} 0 {tp0+6*tp} 0 {tp0+6*tp+50p} {vdd})
VSN13 sn13 0 PWL(0 0 {tn0+6*tp} 0 {tn0+6*tp+50p} {vdd} {tn0+7*tp} {vdd} {tn0+7*tp+50p} 0
+ {tp0+6*tp} 0 {tp0+6*tp+50p} {vdd} {tp0+7*tp} {vdd} {tp0+7*tp+50p} 0)
VSP13 sp13 0 PWL(0 {vdd} {tn0} {vdd} {tn0+50p} 0 {tn0+3*tp} 0 {tn0+3*tp+50p} {vdd}
+ {tn0+6*tp} {vdd} {tn0+6*tp+50p} 0 {tn0+7*tp} 0 {tn0+7*tp+50p} {vdd}
+ {tp0} {vdd} {tp0+50p} 0 {tp0+3*tp} 0 {tp0+3*tp+50p} {vdd}
+ {tp0+6*tp} {vdd} {tp0+6*tp+50p} 0 {tp0+7*tp} 0 {tp0+7*tp+50p} {vdd})
* C2: tried at E7, kept by N until the end, dropped by P at E8
VSN12 sn12 0 PWL(0 0 {tn0+7*tp} 0 {tn0+7*tp+50p} {vdd} {tn0+10*tp} {vdd} {tn0+10*tp+50p} 0
+ {tp0+7*tp} 0 {tp0+7*tp+50p} {vdd} {tp0+8*tp} {vdd} {tp0+8*tp+50p} 0)
VSP12 sp12 0 PWL(0 {vdd} {tn0} {vdd} {tn0+50p} 0 {tn0+3*tp} 0 {tn0+3*tp+50p} {vdd}
+ {tn0+7*tp} {vdd} {tn0+7*tp+50p} 0 {tn0+10*tp} 0 {tn0+10*tp+50p} {vdd}
+ {tp0} {vdd} {tp0+50p} 0 {tp0+3*tp} 0 {tp0+3*tp+50p} {vdd}
+ {tp0+7*tp} {vdd} {tp0+7*tp+50p} 0 {tp0+8*tp} 0 {tp0+8*tp+50p} {vdd})
* C1: tried at E8 and returned to VREFP1 at E9 in both conversions
VSN11 sn11 0 PWL(0 0 {tn0+8*tp} 0 {tn0+8*tp+50p} {vdd} {tn0+9*tp} {vdd} {tn0+9*tp+50p} 0
+ {tp0+8*tp} 0 {tp0+8*tp+50p} {vdd} {tp0+9*tp} {vdd} {tp0+9*tp+50p} 0)
VSP11 sp11 0 PWL(0 {vdd} {tn0} {vdd} {tn0+50p} 0 {tn0+3*tp} 0 {tn0+3*tp+50p} {vdd}
+ {tn0+8*tp} {vdd} {tn0+8*tp+50p} 0 {tn0+9*tp} 0 {tn0+9*tp+50p} {vdd}
+ {tp0} {vdd} {tp0+50p} 0 {tp0+3*tp} 0 {tp0+3*tp+50p} {vdd}
+ {tp0+8*tp} {vdd} {tp0+8*tp+50p} 0 {tp0+9*tp} 0 {tp0+9*tp+50p} {vdd})
* strobe: high while the clock is low in cycles 3 to 9 (100 ps edges)
* (one source a conversion, in series)
VSTBN stb 0 PULSE(0 {vdd} {tn0+3.5*tp} 100p 100p {0.5*tp-100p} {tp} 7)
VSTBP strobe stb PULSE(0 {vdd} {tp0+3.5*tp} 100p 100p {0.5*tp-100p} {tp} 7)

XDRV vdd 0
+ sin sp16 sp26 sn16 sn26 sin sp15 0 sn15 0 sin sp14 0 sn14 0
+ sin sp13 0 sn13 0 sin sp12 0 sn12 0 sin sp11 0 sn11 0
+ sin sp10 0 0 0 0 0 rst
+ in6 inb6 p1b6 p2b6 n16 n26
+ in5 inb5 p1b5 p2b5 n15 n25
+ in4 inb4 p1b4 p2b4 n14 n24
+ in3 inb3 p1b3 p2b3 n13 n23
+ in2 inb2 p1b2 p2b2 n12 n22
+ in1 inb1 p1b1 p2b1 n11 n21
+ in0 inb0 p1b0 p2b0 h0b h1b h2b h3b rstg rstb
+ cdac_drv
XDAC vdd 0 vin vrefp1 vrefn1 vrefp2 vrefn2 vcm vh0 vh1 vh2 vh3 top
+ in6 inb6 p1b6 p2b6 n16 n26
+ in5 inb5 p1b5 p2b5 n15 n25
+ in4 inb4 p1b4 p2b4 n14 n24
+ in3 inb3 p1b3 p2b3 n13 n23
+ in2 inb2 p1b2 p2b2 n12 n22
+ in1 inb1 p1b1 p2b1 n11 n21
+ in0 inb0 p1b0 p2b0 h0b h1b h2b h3b rstg rstb
+ cdac

XCPT top 0 cparasitic c=10f
XCMP vdd 0 top vcm strobe ib_cmp cmpout comparator
XCPO cmpout 0 cparasitic c=5f

.control
save v(vrefp2) v(vrefn2)
* largest step 0.2 ns: the recovery rings with a period of about 15 ns
tran 0.1n 1.55u 0 0.2n
* waveform for the datasheet's plot
wrdata ref_settling.txt v(vrefp2) v(vrefn2)
* error against the level just before E9 (0.8125 and 1.5125 us), from 25 ns after it to the strobe
meas tran m_n0 avg v(vrefn2) from=0.8075u to=0.8123u
meas tran m_nmax max v(vrefn2) from=0.8375u to=0.84375u
meas tran m_nmin min v(vrefn2) from=0.8375u to=0.84375u
meas tran m_p0 avg v(vrefp2) from=1.5075u to=1.5123u
meas tran m_pmax max v(vrefp2) from=1.5375u to=1.54375u
meas tran m_pmin min v(vrefp2) from=1.5375u to=1.54375u
let dn = vector(2)
let dn[0] = abs(m_nmax - m_n0)
let dn[1] = abs(m_nmin - m_n0)
let dp = vector(2)
let dp[0] = abs(m_pmax - m_p0)
let dp[1] = abs(m_pmin - m_p0)
let en = vecmax(dn) * 1e6
let ep = vecmax(dp) * 1e6
echo "note: largest error from 25 ns after E9 until the strobe: VREFP2 $&ep uV, VREFN2 $&en uV"
echo "error_uv = $&ep"
echo "error_uv = $&en"
.endc
.end
