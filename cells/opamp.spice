.subckt opamp INP INN OUT IB VDD VSS

* BIAS
XMbias IB IB VDD VDD sg13_lv_pmos w=16u l=1u ng=2          ; takes IOA
XMtail tail IB VDD VDD sg13_lv_pmos w=96u l=1u ng=12        ; 58 uA

* INPUT PAIR
* The wells stay on VDD. The raised threshold lifts the tail node, which
* keeps the pair saturated above the NMOS load at 0.31 V input.
XMinn mirror INN tail VDD sg13_lv_pmos w=48u l=1u ng=8     ; 48 um2, sigma(dVt) 0.45 mV for the pair
XMinp first INP tail VDD sg13_lv_pmos w=48u l=1u ng=8
XMload mirror mirror VSS VSS sg13_lv_nmos w=8u l=4u ng=2      ; long load, gm half the pair's
XMloadout first mirror VSS VSS sg13_lv_nmos w=8u l=4u ng=2

* OUTPUT STAGE
XMdrive OUT first VSS VSS sg13_lv_nmos w=20u l=2u ng=5     ; Vgs of the load at four times its current, 116 uA
XMsource OUT IB VDD VDD sg13_lv_pmos w=192u l=1u ng=24

* MILLER COMPENSATION
XRzero comp OUT VSS rppd w=1u l=45u                  ; 11.6 kohm, zero near 25 MHz
XCmiller first comp cap_cmim w=19u l=19u            ; 0.55 pF

* WIRING
XCwfirst first VSS cparasitic c=5f
XCwtail tail VSS cparasitic c=5f
XCwout OUT VSS cparasitic c=10f
.ends opamp
