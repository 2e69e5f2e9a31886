huisarcal follower loop gain
VDD vdd 0 {vdd}

* bias cells
XB1 vdd 0 vdd ibc1 ibp1 ibn1 bias
XB2 vdd 0 vdd ibc2 ibp2 ibn2 bias
XDC1 ibc1 ibc1 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XDC2 ibc2 ibc2 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ladder taps
VTP tps 0 0.93125
VTN tns 0 0.33125
RTP1 tps inp1 25k
RTP2 tps inp2 25k
RTN1 tns inn1 25k
RTN2 tns inn2 25k

* closed loop, levels and power
XB3 vdd 0 vdd ibc3 ibp3 ibn3 bias
XDC3 ibc3 ibc3 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
RTP3 tps inp3 25k
RTN3 tns inn3 25k
VDDP vddp 0 {vdd}
VDDN vddn 0 {vdd}
VMP ibp3 ibp3m 0
VMN ibn3 ibn3m 0
XPC vddp 0 ibp3m inp3 vrefp2 vrefp2 ota_refp
XNC vddn 0 ibn3m inn3 vrefn2 vrefn2 ota_refn
XLPC vrefp2 0 cparasitic c=50f
XLNC vrefn2 0 cparasitic c=50f

* ota_refp, minimum load
XP1 vdd 0 ibp1 inp1 fbp1 outp1 ota_refp
* 1 GH closes the loop at DC, 1 F opens it to the AC source above a few uHz
LP1 outp1 fbp1 1G
CP1 fbp1 acp1 1
VACP1 acp1 0 dc 0 ac 1
XLP1 outp1 0 cparasitic c=50f

* ota_refp, full array load
XP2 vdd 0 ibp2 inp2 fbp2 outp2 ota_refp
LP2 outp2 fbp2 1G
CP2 fbp2 acp2 1
VACP2 acp2 0 dc 0 ac 1
XLP2 outp2 0 cparasitic c=50f
XSP2 outp2 0 arrp vdd sg13_lv_pmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCP2 arrp 0 cap_cmim w=28.28u l=28.28u

* ota_refn, minimum load
XN1 vdd 0 ibn1 inn1 fbn1 outn1 ota_refn
LN1 outn1 fbn1 1G
CN1 fbn1 acn1 1
VACN1 acn1 0 dc 0 ac 1
XLN1 outn1 0 cparasitic c=50f

* ota_refn, full array load
XN2 vdd 0 ibn2 inn2 fbn2 outn2 ota_refn
LN2 outn2 fbn2 1G
CN2 fbn2 acn2 1
VACN2 acn2 0 dc 0 ac 1
XLN2 outn2 0 cparasitic c=50f
XSN2 outn2 vdd arrn 0 sg13_lv_nmos w=16u l=0.13u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XCN2 arrn 0 cap_cmim w=28.28u l=28.28u

.control
save v(outp1) v(fbp1) v(outp2) v(fbp2) v(outn1) v(fbn1) v(outn2) v(fbn2) v(vrefp2) v(vrefn2) v(inp3) v(inn3) v(vddp) v(vddn) i(vddp) i(vddn) i(vmp) i(vmn)
op
let m_errp = (v(vrefp2) - v(inp3))*1e3
let m_errn = (v(vrefn2) - v(inn3))*1e3
let m_vp = v(vrefp2)
let m_vn = v(vrefn2)
echo "note: VREFP2 $&m_vp V, $&m_errp mV from its tap; VREFN2 $&m_vn V, $&m_errn mV from its tap"
let refp_power_uw = (i(vmp) - i(vddp))*v(vddp)*1e6
let refn_power_uw = (i(vmn) - i(vddn))*v(vddn)*1e6
echo "refp_power_uw = $&refp_power_uw"
echo "refn_power_uw = $&refn_power_uw"

* loop gain, four cases
ac dec 40 1 1e9
foreach c p1 p2 n1 n2
  let t = -v(out$c)/v(fb$c)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac m_gdc_$c find tdb at=1
  meas ac m_fu_$c when tdb=0 fall=last
  meas ac m_ph_$c find tph at=m_fu_$c
  let pm = m_ph_$c + 180
  let fu_mhz = m_fu_$c/1e6
  let gdc = m_gdc_$c
  echo "note: case $c unity-gain frequency $&fu_mhz MHz"
  echo "phase_margin_deg = $&pm"
  echo "dc_gain_db = $&gdc"
end
.endc
.end
