huisarcal comparator decision time
VDD vdd 0 {vdd}
IB vdd ibias 10u
RIB vdd ibias 1meg
VCM vcms 0 0.65
RCM vcms inn 50
CCM inn 0 100p
* steps on rising clock edges
VIN vins 0 pwl(0n 0.4 62.5n 0.4 63.5n 1.25 125n 1.25 126n 0.649 187.5n 0.649
+ 188.5n 0.651 250n 0.651 251n 0.651 312.5n 0.651 313.5n 0.4 375n 0.4
+ 376n 0.651 437.5n 0.651 438.5n 0.649 500n 0.649 501n 0.649 562.5n 0.649)
RIN vins inp 1k
XCTOP inp 0 cparasitic c=1.2p
* strobe on falling clock edges
VST stbs 0 pulse(0 {vdd} 31.25n 80p 80p 31.17n 62.5n)
RST stbs strobe 100
XCST strobe 0 cparasitic c=5f
XDUT vdd 0 inp inn strobe ibias out comparator
XCL out 0 cparasitic c=5f

.control
save v(vdd) v(strobe) v(out) i(vdd) v(inp) v(xdut.pp) v(xdut.pm)
tran 10p 564.5n 0 20p
let vh = v(vdd)[0]/2
let dpp = v(xdut.pp)-v(xdut.pm)
let wrong = 0
let glitch_mv = 0

* cycle 0, warm-up
meas tran o0a find v(out) at=63.5n
if o0a > vh
  let wrong = wrong + 1
end
meas tran o0b find v(out) at=93.5n
if o0b > vh
  let wrong = wrong + 1
end

* cycle 1, +0.6 V
meas tran o1a find v(out) at=126n
if o1a < vh
  let wrong = wrong + 1
end
meas tran o1b find v(out) at=156n
if o1b < vh
  let wrong = wrong + 1
end
meas tran d1 trig v(strobe) val=$&vh td=82.5n rise=1 targ v(out) val=$&vh td=93.5n rise=1
let decision_large_ns = d1*1e9
print decision_large_ns

* cycle 2, recovery to -1 mV
meas tran o2a find v(out) at=188.5n
if o2a > vh
  let wrong = wrong + 1
end
meas tran o2b find v(out) at=218.5n
if o2b > vh
  let wrong = wrong + 1
end
meas tran d2 trig v(strobe) val=$&vh td=145n rise=1 targ v(out) val=$&vh td=156n fall=1
let decision_ns = d2*1e9
print decision_ns
meas tran a2 find dpp at=156.2n

* cycle 3, +1 mV
meas tran o3a find v(out) at=251n
if o3a < vh
  let wrong = wrong + 1
end
meas tran o3b find v(out) at=281n
if o3b < vh
  let wrong = wrong + 1
end
meas tran d3 trig v(strobe) val=$&vh td=207.5n rise=1 targ v(out) val=$&vh td=218.5n rise=1
let decision_ns = d3*1e9
print decision_ns
meas tran a3 find dpp at=218.7n

* cycle 4, +1 mV again
meas tran o4a find v(out) at=313.5n
if o4a < vh
  let wrong = wrong + 1
end
meas tran o4b find v(out) at=343.5n
if o4b < vh
  let wrong = wrong + 1
end
meas tran a4 find dpp at=281.2n
meas tran g4 min v(out) from=281n to=314.5n
let gl = (v(vdd)[0]-g4)*1e3
if gl > glitch_mv
  let glitch_mv = gl
end

* cycle 5, -0.25 V
meas tran o5a find v(out) at=376n
if o5a > vh
  let wrong = wrong + 1
end
meas tran o5b find v(out) at=406n
if o5b > vh
  let wrong = wrong + 1
end
meas tran d5 trig v(strobe) val=$&vh td=332.5n rise=1 targ v(out) val=$&vh td=343.5n fall=1
let decision_large_ns = d5*1e9
print decision_large_ns

* cycle 6, recovery to +1 mV
meas tran o6a find v(out) at=438.5n
if o6a < vh
  let wrong = wrong + 1
end
meas tran o6b find v(out) at=468.5n
if o6b < vh
  let wrong = wrong + 1
end
meas tran d6 trig v(strobe) val=$&vh td=395n rise=1 targ v(out) val=$&vh td=406n rise=1
let decision_ns = d6*1e9
print decision_ns
meas tran a6 find dpp at=406.2n

* cycle 7, -1 mV
meas tran o7a find v(out) at=501n
if o7a > vh
  let wrong = wrong + 1
end
meas tran o7b find v(out) at=531n
if o7b > vh
  let wrong = wrong + 1
end
meas tran d7 trig v(strobe) val=$&vh td=457.5n rise=1 targ v(out) val=$&vh td=468.5n fall=1
let decision_ns = d7*1e9
print decision_ns
meas tran a7 find dpp at=468.7n

* cycle 8, -1 mV again
meas tran o8a find v(out) at=563.5n
if o8a > vh
  let wrong = wrong + 1
end
meas tran a8 find dpp at=531.2n
meas tran g8 max v(out) from=531n to=564.5n
let gl = g8*1e3
if gl > glitch_mv
  let glitch_mv = gl
end

let wrong_decisions = wrong
print wrong_decisions
print glitch_mv

* recovery, against cycles 8, 4
let recovery_uv = (a2-a8)/abs(a8)*1e3
print recovery_uv
let recovery_uv = (a4-a6)/abs(a4)*1e3
print recovery_uv

* kickback in cycle 3
meas tran kmin min v(inp) from=218.8n to=249n
meas tran kmax max v(inp) from=218.8n to=249n
let kickback_mv = max(0.651-kmin, kmax-0.651)*1e3
print kickback_mv

meas tran iavg avg i(vdd) from=62.5n to=562.5n
let power_uw = -iavg*v(vdd)[0]*1e6
print power_uw
.endc
.end
