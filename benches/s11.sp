lundet s11: input match and tap of the channel, 1 to 10 GHz
.include cells/rfcore.spice
.include cells/bias_ref.spice
.include cells/channel.spice

VDD vdd 0 {vdd}
XCH vdd 0 rfin vout vref c5 c4 c3 c2 c1 c0 strobe decision vdd channel
CLOAD vout 0 2p

* CODE AND STROBE HELD
VC5 c5 0 {vdd}
VC4 c4 0 0
VC3 c3 0 0
VC2 c2 0 0
VC1 c1 0 0
VC0 c0 0 0
VSTROBE strobe 0 0

* PORTS
* port 1 at RFIN; port 2 on a spare 50 ohm node, because .sp needs two ports
VP1 rfin 0 dc 0 ac 1 portnum 1 z0 50
VP2 spare 0 dc 0 ac 0 portnum 2 z0 50
RSPARE spare 0 50

.control
op
sp lin 91 1e9 10e9
echo "1 rfin" > ports.txt
echo "2 spare" >> ports.txt
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2

* tap: the port's EMF is 1 V behind 50 ohm, so the incident wave is 0.5 V
save v(xch.xcore.a)
ac lin 51 1e9 6e9
let tap = 2*mag(v(xch.xcore.a))
meas ac tap_min min tap
meas ac tap_max max tap
let tap_4g_val = tap[30]
echo "tap_min = $&tap_min"
echo "tap_max = $&tap_max"
echo "tap_4ghz = $&tap_4g_val"
.endc
.end
