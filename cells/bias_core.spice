.subckt bias_core ITAIL IOA IDAC VB VCM LEVEL TAP FORCE OTATAIL PBIAS VDD VSS

* BETA MULTIPLIER
* The short device's threshold is about 0.2 V above the long one's, and that
* difference over the rsil resistor sets the current. The current then follows
* mobility over process and temperature, so the detector pair's inversion level
* stays put where a single-threshold beta multiplier would move it as 1/(mu R).
XMmirror pbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMfeed nbias pbias VDD VDD sg13_lv_pmos w=8u l=2u ng=4
XMshort nbias nbias VSS VSS sg13_lv_nmos w=10u l=0.15u ng=2   ; high threshold from halo roll-up
XMlong pbias nbias degen VSS sg13_lv_nmos w=20u l=4u ng=4
XRcore degen VSS VSS rsil w=0.5u l=600u                   ; 8.1 kohm, +3100 ppm/K

* START-UP
* With no bias, nbias is low and the weak pull-up holds kick high, which pulls
* pbias down. Once nbias is up the sense device takes kick to ground.
XMpull kick VSS pull VDD sg13_lv_pmos w=0.15u l=20u
XMpull2 pull VSS VDD VDD sg13_lv_pmos w=0.15u l=20u
XMsense kick nbias VSS VSS sg13_lv_nmos w=1u l=1u
XMkick pbias kick VSS VSS sg13_lv_nmos w=1u l=1u

* SOURCED OUTPUTS
XMtail ITAIL pbias VDD VDD sg13_lv_pmos w=5.5u l=2u ng=3   ; 6.7 uA, 1:4 and 1:16 in det_core

* VCM AND LEVEL DIVIDER
* VCM is VDD/3 with a Thevenin resistance of 60k || 30k = 20 kohm. The level
* tap is at 7/30 of VDD.
XRdiv1 VDD div1 VSS rppd w=1u l=28.92u                     ; 7.5 kohm units
XRdiv2 div1 div2 VSS rppd w=1u l=28.92u
XRdiv3 div2 div3 VSS rppd w=1u l=28.92u
XRdiv4 div3 div4 VSS rppd w=1u l=28.92u
XRdiv5 div4 div5 VSS rppd w=1u l=28.92u
XRdiv6 div5 div6 VSS rppd w=1u l=28.92u
XRdiv7 div6 div7 VSS rppd w=1u l=28.92u
XRdiv8 div7 VCM VSS rppd w=1u l=28.92u
XRdiv9 VCM tap VSS rppd w=1u l=34.76u                      ; 9 kohm
XRdiv10 tap div10 VSS rppd w=1u l=26.97u                   ; 7 kohm units
XRdiv11 div10 div11 VSS rppd w=1u l=26.97u
XRdiv12 div11 VSS VSS rppd w=1u l=26.97u

* VB LEVEL
* The diode at the pair's density sits on a node held at 7/30 of VDD by a small loop,
* so SD = VB - Vgs lands near 0.3 V whatever the mobility does.
XMvbfeed VB pbias VDD VDD sg13_lv_pmos w=4u l=2u ng=2
XMvb VB VB level VSS sg13_lv_nmos w=4u l=0.75u              ; the pair's density, 1.2 uA/um
XRlevel1 level lev1 VSS rppd w=1u l=26.97u                 ; 28 kohm, the DAC reference
XRlevel2 lev1 lev2 VSS rppd w=1u l=26.97u
XRlevel3 lev2 lev3 VSS rppd w=1u l=26.97u
XRlevel4 lev3 VSS VSS rppd w=1u l=26.97u
XMforce level force VDD VDD sg13_lv_pmos w=2u l=4u ng=2

* DAC REFERENCE
* The level resistor carries 7/30 of VDD over 28 kohm of rppd. Half of it is
* rebuilt here from the two currents that feed it, so IDAC tracks Rf.
XMsumforce sum force VDD VDD sg13_lv_pmos w=1u l=4u
XMsumvb sum pbias VDD VDD sg13_lv_pmos w=2u l=2u
XMsum sum sum VSS VSS sg13_lv_nmos w=20u l=8u ng=20
XMdac dacfoot sum VSS VSS sg13_lv_nmos w=8u l=8u ng=8
XMdaccasc IDAC otatail dacfoot VSS sg13_lv_nmos w=1u l=1u

* OP-AMP BIAS
* Both sinks are cascoded from the level amplifier's tail, which holds their
* drains near the diode voltages.
XMopref opref pbias VDD VDD sg13_lv_pmos w=2u l=2u
XMopdiode opref opref VSS VSS sg13_lv_nmos w=2u l=2u
XMopamp opampfoot opref VSS VSS sg13_lv_nmos w=8u l=2u ng=4
XMopampcasc IOA otatail opampfoot VSS sg13_lv_nmos w=4u l=0.5u

* WIRING
XCwpbias pbias VSS cparasitic c=20f
XCwnbias nbias VSS cparasitic c=5f
XCwvb VB VSS cparasitic c=10f
XCwlevel level VSS cparasitic c=5f
XCwtap tap VSS cparasitic c=5f
XCwvcm VCM VSS cparasitic c=10f
.ends bias_core
