.subckt det_core OUT VB ITAIL SD SR VDD VSS

* GATE COUPLING
XCC OUT G1 cap_cmim w=25.8u l=25.8u      ; 1 pF, 96% of the swing past MD1's 45 fF
XRG G1 VB VSS rppd w=0.5u l=15.47u       ; 8 kohm, Rg Cc = 8 ns, 9.6 ns at slow

* DETECTOR PAIR
* MD1 carries three quarters of the tail. Against an equal pair this gives about 40% more delta
* for a given gate swing and less compression at -10 dBm, because the driven device's share sets
* both. MD2 differs from MD1 only in its finger count, so the split holds at every corner.
XMD1 VDD G1 SD VSS sg13_lv_nmos w=18u l=0.75u ng=6   ; 13.5 um2, MD1's gate is most of G1's load
XMD2 VDD VB SD VSS sg13_lv_nmos w=6u l=0.75u ng=2

* REPLICA PAIR
* Four times the pair at the same density, on four times the tail. SR then sits where SD does at
* rest, and the replica's flicker, which reaches VOUT one for one with the pair's, falls to a quarter.
XMR1 VDD VB SR VSS sg13_lv_nmos w=72u l=0.75u ng=24
XMR2 VDD VB SR VSS sg13_lv_nmos w=24u l=0.75u ng=8

* TAILS
* The pair's tail is four units of the diode, 27 uA, and the replica's sixteen. Less current
* moves the pair deeper into weak inversion, where its flicker falls against delta but the
* -10 dBm level compresses more. The long units keep the tails' gm under the pair's, so little
* of their flicker reaches SD and SR.
XTB ITAIL ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4   ; W/L 4 for headroom, 144 um2 for flicker
XTD1 SD ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTD2 SD ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTD3 SD ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTD4 SD ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR1 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR2 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR3 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR4 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR5 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR6 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR7 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR8 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR9 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR10 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR11 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR12 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR13 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR14 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR15 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4
XTR16 SR ITAIL VSS VSS sg13_lv_nmos w=24u l=6u ng=4

* SOURCE HOLD
XCSD SD VSS cap_cmim w=25.8u l=25.8u     ; 1 pF, Cs/(2gm) = 1.5 ns
XCSR SR VSS cap_cmim w=25.8u l=25.8u

.ends det_core
