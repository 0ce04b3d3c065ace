.subckt tcoil RFIN B A VBCS VSS

* TERMINATION
XR1 RFIN VSS VSS rppd w=5u l=2.043u      ; 120 ohm, python3 -m lundet.tcoil
XR2 B VSS VSS rppd w=5u l=1.250u         ; 78.8 ohm, with the inductor's 6.9 ohm R1 || R2 = 50 ohm

* BRIDGE
XCA RFIN A cap_cmim w=9.43u l=9.43u      ; 134.9 fF from lundet.tcoil, tap 0.485 on the extracted load at A
XCB B A cap_cmim w=9.43u l=9.43u

* TAP BIAS
XR3 A VBCS VSS rppd w=0.5u l=9.567u      ; 5 kohm, its pole with A near 56 MHz keeps the tap flat from 1 GHz

.ends tcoil
