.subckt comparator INP INN CLK OUT VDD VSS

* INPUT FILTERS
* Each strobe moves both filter capacitors by up to 0.1 V in common mode. INP gets an
* extra 20 kohm, close to VREF's source resistance (the divider's 20 kohm, about 15 kohm with
* the feedback network beside it), so both sides recover with nearly the same time constant
* and the kick leaves little difference behind. INP must therefore be the low-impedance input.
XRp INP inp_s VSS rppd w=0.5u l=38.9u                  ; 20 kohm
XRp2 inp_s inp_f VSS rppd w=0.5u l=97.2u               ; 50 kohm
XRn INN inn_f VSS rppd w=0.5u l=97.2u
XCp inp_f VSS cap_cmim w=25.8u l=25.8u                 ; 1 pF, 70 ns with the series R
XCn inn_f VSS cap_cmim w=25.8u l=25.8u

* STROBE
XMcn clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XMcp clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u

* PREAMPLIFIER
* A PMOS pair integrates onto xp and xn from VSS. The StrongARM's input pair sees them
* only once they pass its threshold, about 0.4 V, while the PMOS pair is still saturated.
XMt tail clkb VDD VDD sg13_lv_pmos w=1u l=1u                 ; low current density for integrating gain
XM1 xp inp_f tail VDD sg13_lv_pmos w=64u l=1u ng=8      ; 64 um2 each, 0.48 mV alone at fast
XM2 xn inn_f tail VDD sg13_lv_pmos w=64u l=1u ng=8
XMr1 xp clkb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMr2 xn clkb VSS VSS sg13_lv_nmos w=1u l=0.13u

* STRONGARM
XMs stail CLK VSS VSS sg13_lv_nmos w=4u l=0.13u
XM9 ta xn stail VSS sg13_lv_nmos w=12u l=2u ng=2        ; 24 um2 each behind a gain of 6 to 17
XM10 tb xp stail VSS sg13_lv_nmos w=12u l=2u ng=2
XM7 outa outb ta VSS sg13_lv_nmos w=4u l=0.5u
XM8 outb outa tb VSS sg13_lv_nmos w=4u l=0.5u
XM5 outa outb VDD VDD sg13_lv_pmos w=2u l=0.5u
XM6 outb outa VDD VDD sg13_lv_pmos w=2u l=0.5u
XMr3 outa CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMr4 outb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
XMr5 ta CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMr6 tb CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* SR LATCH
* The latch takes the outputs only while CLK is high. In reset the rising output shares
* charge into ta or tb through the latch and can dip the other output, so both set inputs
* are held low by clkb. The outa and outb inputs switch low, near 0.25 V, because both
* outputs dip together to about 0.45 V before they part. The clkb device of each pull-up sits
* at VDD, so the middle node is recharged at every strobe and keeps no trace of the last decision.
XMa1 ia outa VSS VSS sg13_lv_nmos w=2u l=0.13u               ; strong pull-down, weak pull-up
XMa2 ia clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMa3 ia outa ia1 VDD sg13_lv_pmos w=0.3u l=1u
XMa4 ia1 clkb VDD VDD sg13_lv_pmos w=0.3u l=1u
XMb1 ib outb VSS VSS sg13_lv_nmos w=2u l=0.13u
XMb2 ib clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb3 ib outb ib1 VDD sg13_lv_pmos w=0.3u l=1u
XMb4 ib1 clkb VDD VDD sg13_lv_pmos w=0.3u l=1u
XMs1 q1 ib VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs2 q qb q1 VDD sg13_lv_pmos w=1u l=0.13u
XMs3 q ib VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMs4 q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMs5 qb1 ia VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs6 qb q qb1 VDD sg13_lv_pmos w=1u l=0.13u
XMs7 qb ia VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMs8 qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT
XMon OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMop OUT qb VDD VDD sg13_lv_pmos w=1u l=0.13u

* WIRE LOADS
XCw1 xp VSS cparasitic c=2f
XCw2 xn VSS cparasitic c=2f
XCw3 outa VSS cparasitic c=2f
XCw4 outb VSS cparasitic c=2f
XCw5 tail VSS cparasitic c=2f
XCw7 ta VSS cparasitic c=1f
XCw8 tb VSS cparasitic c=1f
XCw9 stail VSS cparasitic c=1f
XCw6 clkb VSS cparasitic c=3f

.ends
