.subckt cs_amp A OUT IBCS VBCS VDD VSS

* AMPLIFIER
* A wider device gains little at 4 GHz but its Miller load at A makes the T-coil miss S11.
XM1 OUT A VSS VSS sg13_lv_nmos w=59.4u l=0.13u ng=36    ; 36 copies of XMB's finger, 1.7 mA
XRL VDD OUT VSS rppd w=6u l=8.326u                      ; 370 ohm, 0.65 V drop leaves OUT at 0.44 V at slow

* BIAS
XMB IBCS IBCS VSS VSS sg13_lv_nmos w=1.65u l=0.13u      ; one finger of XM1, 50 uA
XRB IBCS VBCS VSS rppd w=0.5u l=3.6u                    ; 2 kohm and 1 pF keep RF out of the bias line
XCDEC VBCS VSS cap_cmim w=25.8u l=25.8u

.ends cs_amp
