.subckt level_amp LEVEL TAP FORCE OTATAIL PBIAS VDD VSS

* TAIL AND PAIR
* VB's flicker reaches VOUT wherever SD and SR see unequal source resistances, as the pair and
* its double-size replica do, so the pair and its loads are large for their flicker.
XMotatail OTATAIL PBIAS VDD VDD sg13_lv_pmos w=2u l=2u
XMotasense otadiode LEVEL OTATAIL OTATAIL sg13_lv_pmos w=16u l=4u ng=2
XMotaref FORCE TAP OTATAIL OTATAIL sg13_lv_pmos w=16u l=4u ng=2
XMotaload otadiode otadiode VSS VSS sg13_lv_nmos w=4u l=4u
XMotaout FORCE otadiode VSS VSS sg13_lv_nmos w=4u l=4u

* COMPENSATION
* MD1's 1 pF Cc, reached through Rg, loads VB and costs the loop about 10 deg at its crossover.
* The capacitor keeps the crossover under 1.7 MHz, which leaves 60 deg at slow and 1.32 V.
XCforce FORCE VDD cap_cmim w=25u l=25u                     ; dominant pole of the level loop
.ends level_amp
