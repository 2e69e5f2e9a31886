huisarcal comparator_noise: input-referred noise of the comparator, an estimate from .noise
* ngspice has no periodic noise analysis, and its devices are silent in a transient, so the noise of
* this clocked comparator is an ESTIMATE from .noise (small-signal, at fixed operating points):
*   1. Preamp: .noise of the comparator cell with STROBE low (the preamp running, the latch in reset,
*      the state just before a strobe), output v(PP, PM). The output noise integrated from 1 kHz to
*      100 GHz is the preamp's own bandwidth's worth (its pole bounds the integral); divided by the
*      preamp gain at 100 kHz it is pre_uv. Below 1 kHz (1000 conversions) drift counts as offset.
*   2. Latch input pair at its evaluation bias: the cell's own comparator_sapair, clock high, drains
*      held at VDD (precharged, as at the start of evaluation), gates at the preamp output common mode
*      averaged over the integration window of a transient of the cell (the strobe pulls it down).
*      Its drain-current noise integrates on the latch nodes for tint (strobe 50% to the outputs'
*      common mode VDD - 0.3 V, the start of regeneration, from the same transient): a noise
*      bandwidth of 1/(2 tint). The gate-referred noise over 1 kHz .. 1/(2 tint), divided by the
*      preamp gain, is latch_uv.
*   noise_uv = sqrt(pre_uv^2 + latch_uv^2), referred to the input. Later stages act after the
*   decision. rppd_uv is the loads' thermal share (the kit's r3_cmc rppd is noisy in .noise).
* Bench: INP through 1 kohm with the array's 1.2 pF, INN = VCM through 50 ohm with 100 pF, IBIAS
* 10 uA with 1 Mohm from VDD, STROBE 0/VDD with 80 ps edges through 100 ohm and 5 fF, OUT loaded by
* the controller's input bridge (5 fF). The bench's own resistors are noiseless (noisy=0): the
* array's kT/C is budgeted apart (58 uV), and the others model sources, not the cell.
VDD vdd 0 {vdd}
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
* the latch input pair at its evaluation bias; the drain currents read as 1 V/mA by noiseless CCVS
VGB gb 0 0.7
VGA ga gb dc 0 ac 1
VDA vdd da 0
VDB vdd db 0
XPB 0 ga gb vdd da db comparator_sapair
HA ha 0 VDA 1k
HB hb 0 VDB 1k
.control
echo "comparator_noise: noise_uv is an estimate from .noise (ngspice has no periodic noise analysis; devices are silent in a transient)"
op
noise v(xdut.pp,xdut.pm) vin dec 20 1k 100G 1
setplot noise1
let gain_pre = onoise_spectrum[40]/inoise_spectrum[40]
print gain_pre
set g_pre = "$&gain_pre"
setplot noise2
let pre_uv = onoise_total/$g_pre*1e6
let rppd_uv = sqrt(("onoise_total_n.xdut.xpre.xr1.nr1_body thermal noise")^2 + ("onoise_total_n.xdut.xpre.xr2.nr1_body thermal noise")^2)/$g_pre*1e6
print pre_uv
print rppd_uv
set pre = "$&pre_uv"
ac dec 20 1k 10G
let dg = abs(v(xdut.pp)-v(xdut.pm))
let g3 = dg[0]/sqrt(2)
meas ac f3db when dg=$&g3 fall=1
let preamp_bw_mhz = f3db/1e6
print preamp_bw_mhz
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
let blatch = 0.5/tint
alter vgb dc = cm_eval
noise v(ha,hb) vga dec 20 1k $&blatch
let latch_uv = inoise_total/$g_pre*1e6
let noise_uv = sqrt($pre^2 + latch_uv^2)
print latch_uv
print noise_uv
.endc
.end
