huisarcal bias start-up
VDD vdd 0 {vdd}
VTP tps 0 0.93125
VTN tns 0 0.33125

* case A, enable at 10 ns
VDDA vdda 0 {vdd}
VENA ensa 0 PWL(0 0 10n 0 10.1n {vdd})
RENA ensa ena 1k
XBA vdda 0 ena icmpa iotpa iotna bias
VMCA icmpa lcmpa 0
VMPA iotpa lotpa 0
VMNA iotna lotna 0
XDCA lcmpa lcmpa 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
RTPA tps inpa 25k
RTNA tns inna 25k
XPA vdd 0 lotpa inpa outpa outpa ota_refp
XNA vdd 0 lotna inna outna outna ota_refn
XWPA outpa 0 cparasitic c=50f
XWNA outna 0 cparasitic c=50f

* case B, enable at 2 us
VDDB vddb 0 {vdd}
VENB ensb 0 PWL(0 0 2u 0 2.0001u {vdd})
RENB ensb enb 1k
XBB vddb 0 enb icmpb iotpb iotnb bias
VMCB icmpb lcmpb 0
VMPB iotpb lotpb 0
VMNB iotnb lotnb 0
XDCB lcmpb lcmpb 0 0 sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
RTPB tps inpb 25k
RTNB tns innb 25k
XPB vdd 0 lotpb inpb outpb outpb ota_refp
XNB vdd 0 lotnb innb outnb outnb ota_refn
XWPB outpb 0 cparasitic c=50f
XWNB outnb 0 cparasitic c=50f

.control
save i(vmca) i(vmpa) i(vmna) i(vmcb) i(vmpb) i(vmnb) i(vdda) i(vddb) v(vdd)
* uic starts every node at 0, the core's zero-current state
tran 2n 7u uic

* final values
meas tran m_fca avg i(vmca) from=6.8u to=7u
meas tran m_fpa avg i(vmpa) from=6.8u to=7u
meas tran m_fna avg i(vmna) from=6.8u to=7u
meas tran m_fcb avg i(vmcb) from=6.8u to=7u
meas tran m_fpb avg i(vmpb) from=6.8u to=7u
meas tran m_fnb avg i(vmnb) from=6.8u to=7u
meas tran m_idda avg i(vdda) from=6.8u to=7u
meas tran m_offb avg i(vddb) from=1.8u to=1.95u
meas tran m_vdd avg v(vdd) from=6.8u to=7u

* outside 5 % of final
let m_bada = (abs(i(vmca) - m_fca) gt 0.05*abs(m_fca)) + (abs(i(vmpa) - m_fpa) gt 0.05*abs(m_fpa)) + (abs(i(vmna) - m_fna) gt 0.05*abs(m_fna))
let m_badb = (abs(i(vmcb) - m_fcb) gt 0.05*abs(m_fcb)) + (abs(i(vmpb) - m_fpb) gt 0.05*abs(m_fpb)) + (abs(i(vmnb) - m_fnb) gt 0.05*abs(m_fnb))
let m_oka = m_bada gt 0
let m_okb = m_badb gt 0
meas tran m_lasta when m_oka=0.5 fall=last
meas tran m_lastb when m_okb=0.5 fall=last
let sa = (m_lasta - 10.05n)*1e6
let sb = (m_lastb - 2.00005u)*1e6
let pw = (-m_idda - m_fca - m_fpa - m_fna)*m_vdd*1e6
let offna = -m_offb*1e9
let ic = m_fca*1e6
let ip = m_fpa*1e6
let inn = m_fna*1e6
echo "note: case A final currents IB_CMP $&ic uA, IB_OTAP $&ip uA, IB_OTAN $&inn uA"
echo "start_us = $&sa"
echo "start_us = $&sb"
echo "bias_power_uw = $&pw"
echo "bias_off_na = $&offna"
.endc
.end
