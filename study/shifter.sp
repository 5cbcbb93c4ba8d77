* tap buffer, level shifter and output gate of ring_nmos, driven from a square wave on VR
.param vr=0.73 wn=0.3 wp=0.15 lp=0.5 wl=0.15 wlp=0.3 period=20n

VDD vdd 0 {vdd}
VR vr 0 {vr}
VT tap 0 pulse(0 {vr} 1n 300p 300p {period/2-300p} {period})
XT0N tapb tap 0 0 sg13_lv_nmos w={wl*1e-6} l=0.13u
XT0P tapb tap vr vr sg13_lv_pmos w={wlp*1e-6} l=0.13u
XT1N tapbb tapb 0 0 sg13_lv_nmos w={wl*1e-6} l=0.13u
XT1P tapbb tapb vr vr sg13_lv_pmos w={wlp*1e-6} l=0.13u
XNA lsx tapbb 0 0 sg13_lv_nmos w={wn*1e-6} l=0.13u
XNB ls tapb 0 0 sg13_lv_nmos w={wn*1e-6} l=0.13u
XPA lsx ls vdd vdd sg13_lv_pmos w={wp*1e-6} l={lp*1e-6}
XPB ls lsx vdd vdd sg13_lv_pmos w={wp*1e-6} l={lp*1e-6}
XOGA outb ls x 0 sg13_lv_nmos w={wl*1e-6} l=0.13u
XOGB x vdd 0 0 sg13_lv_nmos w={wl*1e-6} l=0.13u
XOGC outb ls vdd vdd sg13_lv_pmos w={wlp*1e-6} l=0.13u
XOBN out outb 0 0 sg13_lv_nmos w={wl*1e-6} l=0.13u
XOBP out outb vdd vdd sg13_lv_pmos w={wlp*1e-6} l=0.13u
CL out 0 10f

.control
tran 20p 61n
meas tran rise trig v(tap) val=0.3 rise=2 targ v(out) val=0.6 rise=2
meas tran fall trig v(tap) val=0.3 fall=2 targ v(out) val=0.6 fall=2
meas tran supply avg i(vdd) from=21n to=61n
meas tran rail avg i(vr) from=21n to=61n
let rise_ns = rise*1e9
let fall_ns = fall*1e9
let vdd_ua = -supply*1e6
let vr_ua = -rail*1e6
print rise_ns fall_ns vdd_ua vr_ua
.endc
.end
