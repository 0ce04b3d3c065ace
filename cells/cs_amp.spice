.subckt cs_amp A OUT IBCS VBCS VDD VSS

* AMPLIFIER
* Width and current scaled up together, with RL cut in proportion, keep the DC drop and lift the
* pole at D. The larger Miller load at A takes a larger T-coil bridge, which narrows the tap's
* spread over the corners. XMB's narrower finger has the higher threshold, so XM1 draws about
* 53 times IBCS rather than 48.
XM1 OUT A VSS VSS sg13_lv_nmos w=79.2u l=0.13u ng=24    ; 48 times XMB's width, 2.6 mA; 3.3 um fingers halve the drain strips on D
XRL VDD OUT VSS rppd w=8u l=8.326u                      ; 278 ohm, OUT at 0.48 V at tt and 0.27 V at slow

* BIAS
XMB IBCS IBCS VSS VSS sg13_lv_nmos w=1.65u l=0.13u      ; half a finger of XM1, 50 uA
XRB IBCS VBCS VSS rppd w=0.5u l=3.6u                    ; 2 kohm and 1 pF keep RF out of the bias line
XCDEC VBCS VSS cap_cmim w=25.8u l=25.8u

.ends cs_amp
