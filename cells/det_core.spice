.subckt det_core OUT VB ITAIL SD SR VDD VSS

* GATE COUPLING
XCC OUT G1 cap_cmim w=25.8u l=25.8u      ; 1 pF, 96% of the swing past MD1's 45 fF
XRG G1 VB VSS rppd w=0.5u l=15.47u       ; 8 kohm, Rg Cc = 8 ns, 9.6 ns at slow

* DETECTOR PAIR
* Near weak inversion I''/I' is about three times its value at a Vov of 0.2 V, so the same
* gate swing gives three times the delta. Both devices share one L, so the tail splits evenly
* over process and temperature, and the short L keeps MD1's gate load near 46 fF.
XMD1 VDD G1 SD VSS sg13_lv_nmos w=12u l=0.75u ng=4   ; 9 um2, 14.5 uA
XMD2 VDD VB SD VSS sg13_lv_nmos w=12u l=0.75u ng=4

* REPLICA PAIR
XMR1 VDD VB SR VSS sg13_lv_nmos w=12u l=0.75u ng=4
XMR2 VDD VB SR VSS sg13_lv_nmos w=12u l=0.75u ng=4

* TAILS
* Each tail is four units of the diode, 29 uA. Below 39 uA the pair moves deeper into weak
* inversion and its flicker falls against delta, but it also compresses more at -10 dBm
* (15.8% at slow on the drawn core), which is where we stopped. The long units keep the tails' gm under the
* pair's, so less of their flicker current reaches SD and SR.
XTB ITAIL ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4   ; W/L 4 for headroom, 144 um2 for flicker
XTD1 SD ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTD2 SD ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTD3 SD ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTD4 SD ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR1 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR2 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR3 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR4 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4

* SOURCE HOLD
XCSD SD VSS cap_cmim w=25.8u l=25.8u     ; 1 pF, Cs/(2gm) = 1.5 ns
XCSR SR VSS cap_cmim w=25.8u l=25.8u

.ends det_core
