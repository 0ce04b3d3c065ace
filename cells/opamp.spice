.subckt opamp INP INN OUT IB VDD VSS

* BIAS
XMbias IB IB VDD VDD sg13_lv_pmos w=16u l=1u ng=2          ; takes IOA
XMtail tail IB VDD VDD sg13_lv_pmos w=96u l=1u ng=12        ; 58 uA

* INPUT PAIR
* The wells stay on VDD. The raised threshold lifts the tail node, which
* keeps the pair saturated above the NMOS load at 0.31 V input.
XMinn mirror INN tail VDD sg13_lv_pmos w=576u l=2u ng=48   ; 1152 um2 for flicker, sigma(dVt) 0.09 mV
XMinp first INP tail VDD sg13_lv_pmos w=576u l=2u ng=48
XMload mirror mirror VSS VSS sg13_lv_nmos w=16u l=8u ng=4     ; long load, 128 um2 for flicker
XMloadout first mirror VSS VSS sg13_lv_nmos w=16u l=8u ng=4

* OUTPUT STAGE
XMdrive OUT first VSS VSS sg13_lv_nmos w=20u l=2u ng=5     ; Vgs of the load at four times its current, 116 uA
XMsource OUT IB VDD VDD sg13_lv_pmos w=192u l=1u ng=24

* MILLER COMPENSATION
XRzero comp OUT VSS rppd w=1u l=60u                  ; 15.5 kohm
XCmiller first comp cap_cmim w=25.8u l=25.8u            ; 1 pF, GBW 97 MHz at tt and 62 MHz at slow_hot

* WIRING
XCwfirst first VSS cparasitic c=5f
XCwtail tail VSS cparasitic c=5f
XCwout OUT VSS cparasitic c=10f
.ends opamp
