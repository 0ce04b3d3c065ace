.subckt det_core OUT VB ITAIL SD SR VDD VSS

* GATE COUPLING
XCC OUT G1 cap_cmim w=25.8u l=25.8u      ; 1 pF, 96% of the swing past MD1's 45 fF
XRG G1 VB VSS rppd w=0.5u l=15.47u       ; 8 kohm, Rg Cc = 8 ns, 9.6 ns at slow

* DETECTOR PAIR
XMD1 VDD G1 SD VSS sg13_lv_nmos w=4u l=1.5u     ; 6 um2 for offset, Vov 0.2 V at 20 uA
XMD2 VDD VB SD VSS sg13_lv_nmos w=4u l=1.5u

* REPLICA PAIR
XMR1 VDD VB SR VSS sg13_lv_nmos w=4u l=1.5u
XMR2 VDD VB SR VSS sg13_lv_nmos w=4u l=1.5u

* TAILS
* Each tail is four units of the diode, 120 um2 for matching.
XTB ITAIL ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u   ; W/L 21 keeps Vdsat under 0.15 V at 85 C
XTD1 SD ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u
XTD2 SD ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u
XTD3 SD ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u
XTD4 SD ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u
XTR1 SR ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u
XTR2 SR ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u
XTR3 SR ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u
XTR4 SR ITAIL VSS VSS sg13_lv_nmos w=25u l=1.2u

* SOURCE HOLD
XCSD SD VSS cap_cmim w=25.8u l=25.8u     ; 1 pF, Cs/(2gm) = 2.7 ns
XCSR SR VSS cap_cmim w=25.8u l=25.8u

.ends det_core
