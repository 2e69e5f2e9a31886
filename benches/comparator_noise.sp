huisarcal comparator noise
VDD vdd 0 {vdd}
* bench resistors are noiseless, the array's kT/C is budgeted apart
IB vdd ibias 10u
RIB vdd ibias 1meg noisy=0
VCM vcms 0 0.65
RCM vcms inn 50 noisy=0
CCM inn 0 100p
VIN vins 0 dc 0.651 ac 1
RIN vins inp 1k noisy=0
XCTOP inp 0 cparasitic c=1.2p
VST stbs 0 pulse(0 {vdd} 20n 80p 80p 10n 40n)
RST stbs strobe 100 noisy=0
XCST strobe 0 cparasitic c=5f
XDUT vdd 0 inp inn strobe ibias out comparator
XCL out 0 cparasitic c=5f

* load noise probes at PP and PM, set to 10,000 times the loads' resistance read from VGA below: the
* first copy's supply current is no measure of it, since its sr latch sits balanced at the operating point
RNP xdut.pp vdd 1g
RNM xdut.pm vdd 1g

* latch pair at evaluation bias: a second comparator on its own supply, strobed, with the pair's gates
* driven and SN and SP held at VDD, so that the pair's current leaves through VDA and VDB
VDL vddl 0 {vdd}
XLP vddl 0 0 0 vddl 0 lout comparator
VGB xlp.pm 0 0.7
VGA xlp.pp xlp.pm dc 0 ac 1
VDA vddl xlp.sn 0
VDB vddl xlp.sp 0
HA ha 0 VDA 1k
HB hb 0 VDB 1k

.control
echo "comparator_noise: noise_uv is an estimate from .noise (ngspice has no periodic noise analysis; devices are silent in a transient)"
echo "comparator_noise: the latch share is the .noise of the comparator's own pair in a second strobed copy, its gates at the evaluation common mode and SN and SP held at VDD; the rppd share is scaled from bench probes at PP and PM"

* load resistance, STROBE low
op
let r_load = (v(vddl)-v(xlp.pp))/i(vga)
let r_probe = 1e4*r_load
alter rnp = $&r_probe
alter rnm = $&r_probe

* preamp
noise v(xdut.pp,xdut.pm) vin dec 20 1k 100G 1
setplot noise1
let gain_pre = onoise_spectrum[40]/inoise_spectrum[40]
print gain_pre
set g_pre = "$&gain_pre"
setplot noise2
let rppd_out = sqrt(1e4*(onoise_total_rnp^2 + onoise_total_rnm^2))
let pre_uv = sqrt(onoise_total^2 - (onoise_total_rnp^2 + onoise_total_rnm^2))/$g_pre*1e6
let rppd_uv = rppd_out/$g_pre*1e6
print pre_uv
print rppd_uv
set pre = "$&pre_uv"

ac dec 20 1k 10G
let dg = abs(v(xdut.pp)-v(xdut.pm))
let g3 = dg[0]/sqrt(2)
meas ac f3db when dg=$&g3 fall=1
let preamp_bw_mhz = f3db/1e6
print preamp_bw_mhz

* latch integration window
tran 5p 32n 0 10p
let vh = v(vdd)[0]/2
let vreg = v(vdd)[0]-0.3
let scm = (v(xdut.sn)+v(xdut.sp))/2
let pcm = (v(xdut.pp)+v(xdut.pm))/2
meas tran tstb when v(strobe)=$&vh rise=1
meas tran tint trig v(strobe) val=$&vh rise=1 targ scm val=$&vreg fall=1
let tend = tstb + tint
meas tran cm_eval avg pcm from=$&tstb to=$&tend
let tint_ps = tint*1e12
print tint_ps

* latch pair noise over 1/(2 tint)
let blatch = 0.5/tint
alter vgb dc = cm_eval
noise v(ha,hb) vga dec 20 1k $&blatch
let latch_uv = inoise_total/$g_pre*1e6
let noise_uv = sqrt($pre^2 + latch_uv^2)
print latch_uv
print noise_uv
.endc
.end
