.subckt comparator INP INN CLK OUT VDD VSS

* INPUT FILTERS
* Both inputs see the same series R and shunt C, so kickback meets equal impedances
* although VOUT and VCM have very different drive.
XRp INP inp_f VSS rppd w=0.5u l=97.2u                  ; 50 kohm
XRn INN inn_f VSS rppd w=0.5u l=97.2u
XCp inp_f VSS cap_cmim w=25.8u l=25.8u                 ; 1 pF, 50 ns with the series R
XCn inn_f VSS cap_cmim w=25.8u l=25.8u

* STROBE
XMcn clkb CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
XMcp clkb CLK VDD VDD sg13_lv_pmos w=2u l=0.13u

* STRONGARM
XMt tail clkb VDD VDD sg13_lv_pmos w=2u l=0.5u
XM1 xp inp_f tail VDD sg13_lv_pmos w=40u l=1u ng=8
XM2 xn inn_f tail VDD sg13_lv_pmos w=40u l=1u ng=8
XM3 outa outb xp VDD sg13_lv_pmos w=4u l=1u ng=2
XM4 outb outa xn VDD sg13_lv_pmos w=4u l=1u ng=2
XM5 outa outb VSS VSS sg13_lv_nmos w=2u l=1u
XM6 outb outa VSS VSS sg13_lv_nmos w=2u l=1u

* RESET
XMr1 xp clkb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMr2 xn clkb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMr3 outa clkb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMr4 outb clkb VSS VSS sg13_lv_nmos w=1u l=0.13u

* SR LATCH
* Inverters keep the latch state off the StrongARM outputs, so no decision loads the next one.
XMa1 na outa VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMa2 na outa VDD VDD sg13_lv_pmos w=1u l=0.13u
XMb1 nb outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMb2 nb outb VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs1 set nb VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs2 set setb VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs3 set nb s1 VSS sg13_lv_nmos w=1u l=0.13u
XMs4 s1 setb VSS VSS sg13_lv_nmos w=1u l=0.13u
XMs5 setb na VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs6 setb set VDD VDD sg13_lv_pmos w=1u l=0.13u
XMs7 setb na s2 VSS sg13_lv_nmos w=1u l=0.13u
XMs8 s2 set VSS VSS sg13_lv_nmos w=1u l=0.13u

* OUTPUT
XMon OUT setb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMop OUT setb VDD VDD sg13_lv_pmos w=1u l=0.13u

* WIRE LOADS
XCw1 xp VSS cparasitic c=2f
XCw2 xn VSS cparasitic c=2f
XCw3 outa VSS cparasitic c=2f
XCw4 outb VSS cparasitic c=2f
XCw5 tail VSS cparasitic c=2f
XCw6 clkb VSS cparasitic c=3f

.ends
