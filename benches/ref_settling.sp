huisarcal fine-reference settling
* sources ramp from 0 because the DC solve of latches, bias and array fails
VDD vdd 0 PWL(0 0 100n {vdd})
VRP1 rp1s 0 PWL(0 0 100n 0.95)
RRP1 rp1s vrefp1 50
CRP1 vrefp1 0 100p
VRN1 rn1s 0 PWL(0 0 100n 0.35)
RRN1 rn1s vrefn1 50
CRN1 vrefn1 0 100p
VVCM vcms 0 PWL(0 0 100n 0.65)
RVCM vcms vcm 50
CVCM vcm 0 100p
VIN vins 0 PWL(0 0 100n 0.65)
RIN vins vin 1k

VEN ens 0 PWL(0 0 0.15u 0 0.1501u {vdd})
REN ens en 1k
XBIAS vdd 0 en ib_cmp ib_otap ib_otan bias
* ladder at tap 16
XLAD vdd 0 vrefp1 vrefn1 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vtp vtn vh0 vh1 vh2 vh3 trim_ladder
XOTAP vdd 0 ib_otap vtp vrefp2 vrefp2 ota_refp
XOTAN vdd 0 ib_otan vtn vrefn2 vrefn2 ota_refn
XCPP vrefp2 0 cparasitic c=20f
XCPN vrefn2 0 cparasitic c=20f

* C6 selects, the largest kicks
VSP16 sp16 0 PWL(0 0 100n {vdd} 4.2u {vdd} 4.2001u 0)
VSP26 sp26 0 PWL(0 0 4.2u 0 4.2001u {vdd} 5.5u {vdd} 5.5001u 0)
VSN16 sn16 0 PWL(0 0 5.5u 0 5.5001u {vdd} 6.5u {vdd} 6.5001u 0)
VSN26 sn26 0 PWL(0 0 6.5u 0 6.5001u {vdd})
VRST rst 0 PWL(0 0 100n {vdd} 4u {vdd} 4.0001u 0)
XDRV vdd 0
+ 0 sp16 sp26 sn16 sn26 0 vdd 0 0 0 0 vdd 0 0 0
+ 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0
+ 0 vdd 0 0 0 0 0 rst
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
XCMP vdd 0 top vcm 0 ib_cmp cmpout comparator
XCPO cmpout 0 cparasitic c=5f

.control
save v(vrefp2) v(vrefn2)
tran 1n 7.6u
* waveform for the datasheet's plot
wrdata ref_settling.txt v(vrefp2) v(vrefn2)
meas tran m_p25 find v(vrefp2) at=4.2251u
meas tran m_pfin avg v(vrefp2) from=5.15u to=5.2u
meas tran m_n25 find v(vrefn2) at=6.5251u
meas tran m_nfin avg v(vrefn2) from=7.45u to=7.5u
let ep = abs(m_p25 - m_pfin) * 1e6
let en = abs(m_n25 - m_nfin) * 1e6
echo "note: VREFP2 settles from the C6 kick to within $&ep uV at 25 ns; VREFN2 to $&en uV"
echo "error_uv = $&ep"
echo "error_uv = $&en"
.endc
.end
