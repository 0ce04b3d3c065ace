.subckt level_amp LEVEL TAP FORCE OTATAIL PBIAS VDD VSS

* TAIL AND PAIR
XMotatail OTATAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XMotasense otadiode LEVEL OTATAIL OTATAIL sg13_lv_pmos w=4u l=1u
XMotaref FORCE TAP OTATAIL OTATAIL sg13_lv_pmos w=4u l=1u
XMotaload otadiode otadiode VSS VSS sg13_lv_nmos w=2u l=2u
XMotaout FORCE otadiode VSS VSS sg13_lv_nmos w=2u l=2u

* COMPENSATION
XCforce FORCE VDD cap_cmim w=18u l=18u                     ; dominant pole of the level loop
.ends level_amp
