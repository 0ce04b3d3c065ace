.subckt fbnet SD SR INP INN OUT VCM

* INPUT RESISTORS
* Every resistor is built of the same 10 kohm rppd unit, so the two gain
* ratios match and the trim step follows Rf. The port list carries no VSS, so
* the resistor bodies and wire loads go to the global ground node.
* Rin is 7.5 kohm, four units in parallel then two in parallel, for G = 15:
* at 12 the fast corner's rise fell short of its row.
XRinp1 SD inp_mid 0 rppd w=1u l=38.65u
XRinp2 SD inp_mid 0 rppd w=1u l=38.65u
XRinp3 SD inp_mid 0 rppd w=1u l=38.65u
XRinp4 SD inp_mid 0 rppd w=1u l=38.65u
XRinp5 inp_mid INP 0 rppd w=1u l=38.65u
XRinp6 inp_mid INP 0 rppd w=1u l=38.65u
XRinn1 SR inn_mid 0 rppd w=1u l=38.65u
XRinn2 SR inn_mid 0 rppd w=1u l=38.65u
XRinn3 SR inn_mid 0 rppd w=1u l=38.65u
XRinn4 SR inn_mid 0 rppd w=1u l=38.65u
XRinn5 inn_mid INN 0 rppd w=1u l=38.65u
XRinn6 inn_mid INN 0 rppd w=1u l=38.65u

* REFERENCE SIDE
* 130 kohm here plus the 20 kohm source resistance of VCM makes Rf.
XRref1 INP ref1 0 rppd w=1u l=38.65u
XRref2 ref1 ref2 0 rppd w=1u l=38.65u
XRref3 ref2 ref3 0 rppd w=1u l=38.65u
XRref4 ref3 ref4 0 rppd w=1u l=38.65u
XRref5 ref4 ref5 0 rppd w=1u l=38.65u
XRref6 ref5 ref6 0 rppd w=1u l=38.65u
XRref7 ref6 ref7 0 rppd w=1u l=38.65u
XRref8 ref7 ref8 0 rppd w=1u l=38.65u
XRref9 ref8 ref9 0 rppd w=1u l=38.65u
XRref10 ref9 ref10 0 rppd w=1u l=38.65u
XRref11 ref10 ref11 0 rppd w=1u l=38.65u
XRref12 ref11 ref12 0 rppd w=1u l=38.65u
XRref13 ref12 VCM 0 rppd w=1u l=38.65u

* FEEDBACK SIDE
XRfb1 INN fb1 0 rppd w=1u l=38.65u
XRfb2 fb1 fb2 0 rppd w=1u l=38.65u
XRfb3 fb2 fb3 0 rppd w=1u l=38.65u
XRfb4 fb3 fb4 0 rppd w=1u l=38.65u
XRfb5 fb4 fb5 0 rppd w=1u l=38.65u
XRfb6 fb5 fb6 0 rppd w=1u l=38.65u
XRfb7 fb6 fb7 0 rppd w=1u l=38.65u
XRfb8 fb7 fb8 0 rppd w=1u l=38.65u
XRfb9 fb8 fb9 0 rppd w=1u l=38.65u
XRfb10 fb9 fb10 0 rppd w=1u l=38.65u
XRfb11 fb10 fb11 0 rppd w=1u l=38.65u
XRfb12 fb11 fb12 0 rppd w=1u l=38.65u
XRfb13 fb12 fb13 0 rppd w=1u l=38.65u
XRfb14 fb13 fb14 0 rppd w=1u l=38.65u
XRfb15 fb14 OUT 0 rppd w=1u l=38.65u

* WIRING
XCwinp INP 0 cparasitic c=5f
XCwinn INN 0 cparasitic c=5f
.ends fbnet
