lundet core_s11: input match of the RF core alone, lumped inductor, 50 ohm port
.include cells/rfcore.spice

VDD vdd 0 {vdd}
XL rfin b inductor
XCORE rfin b vb itail sd sr vdd 0 rfcore

* BIAS FROM THE BENCH
ITAIL vdd itail 10u
VB vb 0 0.76
RSD sd 0 1g
RSR sr 0 1g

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
.endc
.end
