.subckt fbnet SD SR INP INN OUT VCM VSS

* INPUT RESISTORS
* Every resistor is built of the same 10 kohm rppd unit, so the two gain
* ratios match and the trim step follows Rf.
* Rin is 7.5 kohm, four units in parallel then two in parallel, for G = 15:
* at 12 the fast corner's rise fell short of its row.
XRinp1 SD inp_mid VSS rppd w=1u l=38.65u
XRinp2 SD inp_mid VSS rppd w=1u l=38.65u
XRinp3 SD inp_mid VSS rppd w=1u l=38.65u
XRinp4 SD inp_mid VSS rppd w=1u l=38.65u
XRinp5 inp_mid INP VSS rppd w=1u l=38.65u
XRinp6 inp_mid INP VSS rppd w=1u l=38.65u
XRinn1 SR inn_mid VSS rppd w=1u l=38.65u
XRinn2 SR inn_mid VSS rppd w=1u l=38.65u
XRinn3 SR inn_mid VSS rppd w=1u l=38.65u
XRinn4 SR inn_mid VSS rppd w=1u l=38.65u
XRinn5 inn_mid INN VSS rppd w=1u l=38.65u
XRinn6 inn_mid INN VSS rppd w=1u l=38.65u

* REFERENCE SIDE
* 130 kohm here plus the 20 kohm source resistance of VCM makes Rf.
XRref1 INP ref1 VSS rppd w=1u l=38.65u
XRref2 ref1 ref2 VSS rppd w=1u l=38.65u
XRref3 ref2 ref3 VSS rppd w=1u l=38.65u
XRref4 ref3 ref4 VSS rppd w=1u l=38.65u
XRref5 ref4 ref5 VSS rppd w=1u l=38.65u
XRref6 ref5 ref6 VSS rppd w=1u l=38.65u
XRref7 ref6 ref7 VSS rppd w=1u l=38.65u
XRref8 ref7 ref8 VSS rppd w=1u l=38.65u
XRref9 ref8 ref9 VSS rppd w=1u l=38.65u
XRref10 ref9 ref10 VSS rppd w=1u l=38.65u
XRref11 ref10 ref11 VSS rppd w=1u l=38.65u
XRref12 ref11 ref12 VSS rppd w=1u l=38.65u
XRref13 ref12 VCM VSS rppd w=1u l=38.65u

* FEEDBACK SIDE
XRfb1 INN fb1 VSS rppd w=1u l=38.65u
XRfb2 fb1 fb2 VSS rppd w=1u l=38.65u
XRfb3 fb2 fb3 VSS rppd w=1u l=38.65u
XRfb4 fb3 fb4 VSS rppd w=1u l=38.65u
XRfb5 fb4 fb5 VSS rppd w=1u l=38.65u
XRfb6 fb5 fb6 VSS rppd w=1u l=38.65u
XRfb7 fb6 fb7 VSS rppd w=1u l=38.65u
XRfb8 fb7 fb8 VSS rppd w=1u l=38.65u
XRfb9 fb8 fb9 VSS rppd w=1u l=38.65u
XRfb10 fb9 fb10 VSS rppd w=1u l=38.65u
XRfb11 fb10 fb11 VSS rppd w=1u l=38.65u
XRfb12 fb11 fb12 VSS rppd w=1u l=38.65u
XRfb13 fb12 fb13 VSS rppd w=1u l=38.65u
XRfb14 fb13 fb14 VSS rppd w=1u l=38.65u
XRfb15 fb14 OUT VSS rppd w=1u l=38.65u

* WIRING
XCwinp INP VSS cparasitic c=5f
XCwinn INN VSS cparasitic c=5f
.ends fbnet
