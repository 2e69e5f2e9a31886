huisarcal ladder_window: trim codes nearest the ideal fine references and the margins of both windows
* one DC sweep of VCODE steps the trim code from 0 to 31, and each tap gate follows it
VDD vdd 0 {vdd}
VRP1 rp1s 0 0.95
RRP1 rp1s vrefp1 50
VRN1 rn1s 0 0.35
RRN1 rn1s vrefn1 50
VEN en 0 {vdd}
XBIAS vdd 0 en ib_cmp ib_otap ib_otan bias
* comparator's bias diode (4/1 um)
XDC ib_cmp ib_cmp 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLAD vdd 0 vrefp1 vrefn1
+ tpb0 tpb1 tpb2 tpb3 tpb4 tpb5 tpb6 tpb7 tpb8 tpb9 tpb10 tpb11 tpb12 tpb13 tpb14 tpb15 tpb16 tpb17 tpb18 tpb19 tpb20 tpb21 tpb22 tpb23 tpb24 tpb25 tpb26 tpb27 tpb28 tpb29 tpb30 tpb31
+ tn0 tn1 tn2 tn3 tn4 tn5 tn6 tn7 tn8 tn9 tn10 tn11 tn12 tn13 tn14 tn15 tn16 tn17 tn18 tn19 tn20 tn21 tn22 tn23 tn24 tn25 tn26 tn27 tn28 tn29 tn30 tn31
+ vtp vtn vh0 vh1 vh2 vh3 trim_ladder
XOTAP vdd 0 ib_otap vtp vrefp2 vrefp2 ota_refp
XOTAN vdd 0 ib_otan vtn vrefn2 vrefn2 ota_refn
XCPP vrefp2 0 cparasitic c=20f
XCPN vrefn2 0 cparasitic c=20f

* tap gates
VCODE code 0 0
BTP0 tpb0 0 V = v(vdd)*u(abs(v(code)-0)-0.5)
BTP1 tpb1 0 V = v(vdd)*u(abs(v(code)-1)-0.5)
BTP2 tpb2 0 V = v(vdd)*u(abs(v(code)-2)-0.5)
BTP3 tpb3 0 V = v(vdd)*u(abs(v(code)-3)-0.5)
BTP4 tpb4 0 V = v(vdd)*u(abs(v(code)-4)-0.5)
BTP5 tpb5 0 V = v(vdd)*u(abs(v(code)-5)-0.5)
BTP6 tpb6 0 V = v(vdd)*u(abs(v(code)-6)-0.5)
BTP7 tpb7 0 V = v(vdd)*u(abs(v(code)-7)-0.5)
BTP8 tpb8 0 V = v(vdd)*u(abs(v(code)-8)-0.5)
BTP9 tpb9 0 V = v(vdd)*u(abs(v(code)-9)-0.5)
BTP10 tpb10 0 V = v(vdd)*u(abs(v(code)-10)-0.5)
BTP11 tpb11 0 V = v(vdd)*u(abs(v(code)-11)-0.5)
BTP12 tpb12 0 V = v(vdd)*u(abs(v(code)-12)-0.5)
BTP13 tpb13 0 V = v(vdd)*u(abs(v(code)-13)-0.5)
BTP14 tpb14 0 V = v(vdd)*u(abs(v(code)-14)-0.5)
BTP15 tpb15 0 V = v(vdd)*u(abs(v(code)-15)-0.5)
BTP16 tpb16 0 V = v(vdd)*u(abs(v(code)-16)-0.5)
BTP17 tpb17 0 V = v(vdd)*u(abs(v(code)-17)-0.5)
BTP18 tpb18 0 V = v(vdd)*u(abs(v(code)-18)-0.5)
BTP19 tpb19 0 V = v(vdd)*u(abs(v(code)-19)-0.5)
BTP20 tpb20 0 V = v(vdd)*u(abs(v(code)-20)-0.5)
BTP21 tpb21 0 V = v(vdd)*u(abs(v(code)-21)-0.5)
BTP22 tpb22 0 V = v(vdd)*u(abs(v(code)-22)-0.5)
BTP23 tpb23 0 V = v(vdd)*u(abs(v(code)-23)-0.5)
BTP24 tpb24 0 V = v(vdd)*u(abs(v(code)-24)-0.5)
BTP25 tpb25 0 V = v(vdd)*u(abs(v(code)-25)-0.5)
BTP26 tpb26 0 V = v(vdd)*u(abs(v(code)-26)-0.5)
BTP27 tpb27 0 V = v(vdd)*u(abs(v(code)-27)-0.5)
BTP28 tpb28 0 V = v(vdd)*u(abs(v(code)-28)-0.5)
BTP29 tpb29 0 V = v(vdd)*u(abs(v(code)-29)-0.5)
BTP30 tpb30 0 V = v(vdd)*u(abs(v(code)-30)-0.5)
BTP31 tpb31 0 V = v(vdd)*u(abs(v(code)-31)-0.5)
BTN0 tn0 0 V = v(vdd)*u(0.5-abs(v(code)-0))
BTN1 tn1 0 V = v(vdd)*u(0.5-abs(v(code)-1))
BTN2 tn2 0 V = v(vdd)*u(0.5-abs(v(code)-2))
BTN3 tn3 0 V = v(vdd)*u(0.5-abs(v(code)-3))
BTN4 tn4 0 V = v(vdd)*u(0.5-abs(v(code)-4))
BTN5 tn5 0 V = v(vdd)*u(0.5-abs(v(code)-5))
BTN6 tn6 0 V = v(vdd)*u(0.5-abs(v(code)-6))
BTN7 tn7 0 V = v(vdd)*u(0.5-abs(v(code)-7))
BTN8 tn8 0 V = v(vdd)*u(0.5-abs(v(code)-8))
BTN9 tn9 0 V = v(vdd)*u(0.5-abs(v(code)-9))
BTN10 tn10 0 V = v(vdd)*u(0.5-abs(v(code)-10))
BTN11 tn11 0 V = v(vdd)*u(0.5-abs(v(code)-11))
BTN12 tn12 0 V = v(vdd)*u(0.5-abs(v(code)-12))
BTN13 tn13 0 V = v(vdd)*u(0.5-abs(v(code)-13))
BTN14 tn14 0 V = v(vdd)*u(0.5-abs(v(code)-14))
BTN15 tn15 0 V = v(vdd)*u(0.5-abs(v(code)-15))
BTN16 tn16 0 V = v(vdd)*u(0.5-abs(v(code)-16))
BTN17 tn17 0 V = v(vdd)*u(0.5-abs(v(code)-17))
BTN18 tn18 0 V = v(vdd)*u(0.5-abs(v(code)-18))
BTN19 tn19 0 V = v(vdd)*u(0.5-abs(v(code)-19))
BTN20 tn20 0 V = v(vdd)*u(0.5-abs(v(code)-20))
BTN21 tn21 0 V = v(vdd)*u(0.5-abs(v(code)-21))
BTN22 tn22 0 V = v(vdd)*u(0.5-abs(v(code)-22))
BTN23 tn23 0 V = v(vdd)*u(0.5-abs(v(code)-23))
BTN24 tn24 0 V = v(vdd)*u(0.5-abs(v(code)-24))
BTN25 tn25 0 V = v(vdd)*u(0.5-abs(v(code)-25))
BTN26 tn26 0 V = v(vdd)*u(0.5-abs(v(code)-26))
BTN27 tn27 0 V = v(vdd)*u(0.5-abs(v(code)-27))
BTN28 tn28 0 V = v(vdd)*u(0.5-abs(v(code)-28))
BTN29 tn29 0 V = v(vdd)*u(0.5-abs(v(code)-29))
BTN30 tn30 0 V = v(vdd)*u(0.5-abs(v(code)-30))
BTN31 tn31 0 V = v(vdd)*u(0.5-abs(v(code)-31))

.control
save v(vrefp2) v(vrefn2) v(vtp) v(vtn) v(vdd)
dc vcode 0 31 1
let lsb = 0.6/1024
let vp = v(vrefp2)
let vn = v(vrefn2)
let ep = abs(vp - 0.93125)
let en = abs(vn - 0.33125)
let refp2_code = 0
let refn2_code = 0
let k = 1
while k < 32
  if ep[k] < ep[refp2_code]
    let refp2_code = k
  end
  if en[k] < en[refn2_code]
    let refn2_code = k
  end
  let k = k + 1
end
let refp2_error_lsb = (vp[refp2_code] - 0.93125)/lsb
let refn2_error_lsb = (vn[refn2_code] - 0.33125)/lsb
* window ends: code 0 is the highest tap, code 31 the lowest
let refp2_margin_high_lsb = (vp[0] - 0.93125)/lsb
let refp2_margin_low_lsb = (0.93125 - vp[31])/lsb
let refn2_margin_high_lsb = (vn[0] - 0.33125)/lsb
let refn2_margin_low_lsb = (0.33125 - vn[31])/lsb
let step_p = (vp[0] - vp[31])/31/lsb
let step_n = (vn[0] - vn[31])/31/lsb
let tp = v(vtp)
let tn = v(vtn)
let fp = (vp[refp2_code] - tp[refp2_code])*1e3
let fn = (vn[refn2_code] - tn[refn2_code])*1e3
let lp = (tp[15] - 0.93125)/lsb
let ln = (tn[15] - 0.33125)/lsb
echo "note: tap 15 lies $&lp LSB (VTP) and $&ln LSB (VTN) from the ideal levels"
echo "note: follower output minus input at the chosen code $&fp mV (VREFP2), $&fn mV (VREFN2)"
echo "note: mean trim step $&step_p LSB (VREFP2), $&step_n LSB (VREFN2)"
print refp2_code refp2_error_lsb refp2_margin_high_lsb refp2_margin_low_lsb
print refn2_code refn2_error_lsb refn2_margin_high_lsb refn2_margin_low_lsb
.endc
.end
