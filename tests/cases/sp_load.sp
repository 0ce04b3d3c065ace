two-port S-parameter record of a resistor load on one port
* RLOAD, LOAD_PORT and SPARE_PORT are filled in by the test before the run
VLOAD load 0 dc 0 ac 1 portnum LOAD_PORT z0 50
RLOAD load 0 RLOAD_VALUE
VSPARE spare 0 dc 0 ac 1 portnum SPARE_PORT z0 50
RSPARE spare 0 50
.control
sp lin 10 1e9 10e9
echo "LOAD_PORT load" > ports.txt
echo "SPARE_PORT spare" >> ports.txt
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
