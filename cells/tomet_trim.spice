* ============================================================================
* tomet_trim.spice    signed binary-weighted NMOS trim legs
* ============================================================================
.subckt tomet_trim A B EVA PCH T0 T1 T2 T3 T4 T5 T6 VDD VSS

* ---- side select ----
XMIN   T6B  T6   VSS  VSS sg13_lv_nmos w=0.3u    l=0.13u ng=1   ; static
XMIP   T6B  T6   VDD  VDD sg13_lv_pmos w=0.6u    l=0.13u ng=1   ; static

* ---- evaluate switches ----
* The legs of both sides open together on EVA, so the clock edge and the
* charge they take load A and B alike. Their inner node is emptied on PCH
* to start every cycle from the same charge, whatever the code and
* whatever the last bit.
XMEB   B    EVA  XB   VSS sg13_lv_nmos w=32u     l=0.13u ng=4   ; shared, its drop compresses the top codes
XMEA   A    EVA  XA   VSS sg13_lv_nmos w=32u     l=0.13u ng=4   ; mirror of XMEB
XMRB   XB   PCH  VSS  VSS sg13_lv_nmos w=0.3u    l=0.13u ng=1   ; empties XB in pre-charge
XMRA   XA   PCH  VSS  VSS sg13_lv_nmos w=0.3u    l=0.13u ng=1   ; empties XA in pre-charge

* ---- legs on side B ----
* Each bit is drawn as 2^k unit fingers, so that bits are made of equal units.
* Narrow units are stronger than their W/L, so the unit is set by length.
* The latch-side sources start every release at VSS, so a leg turned on by
* its code does not kick the far node at release. The side switch sits in
* each leg below its weight, so the far side's legs fill only their own
* small inner nodes, in proportion to the code. A latch-side source left high by
* the last decision would discharge through its gate into the losing node
* during pre-charge, so it is emptied on PCH as well.
XMLB0  XB   A    MB0  VSS sg13_lv_nmos w=0.2u    l=0.8u ng=1   ; W/L sets the step, area its mismatch
XMWB0  MB0  T0   NB0  VSS sg13_lv_nmos w=0.44u   l=0.13u ng=1   ; wide, drops little
XMSB0  NB0  T6B  VSS  VSS sg13_lv_nmos w=0.44u   l=0.13u ng=1   ; side select, same size
XMRB0  MB0  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1  ; empties the latch-side source in pre-charge
XMLB1  XB   A    MB1  VSS sg13_lv_nmos w=0.4u    l=0.8u ng=2   ; 2 unit fingers
XMWB1  MB1  T1   NB1  VSS sg13_lv_nmos w=0.88u   l=0.13u ng=2
XMSB1  NB1  T6B  VSS  VSS sg13_lv_nmos w=0.88u   l=0.13u ng=2
XMRB1  MB1  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1
XMLB2  XB   A    MB2  VSS sg13_lv_nmos w=0.8u    l=0.8u ng=4   ; 4 unit fingers
XMWB2  MB2  T2   NB2  VSS sg13_lv_nmos w=1.76u   l=0.13u ng=4
XMSB2  NB2  T6B  VSS  VSS sg13_lv_nmos w=1.76u   l=0.13u ng=4
XMRB2  MB2  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1
XMLB3  XB   A    MB3  VSS sg13_lv_nmos w=1.6u    l=0.8u ng=8   ; 8 unit fingers
XMWB3  MB3  T3   NB3  VSS sg13_lv_nmos w=3.52u   l=0.13u ng=8
XMSB3  NB3  T6B  VSS  VSS sg13_lv_nmos w=3.52u   l=0.13u ng=8
XMRB3  MB3  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1
XMLB4  XB   A    MB4  VSS sg13_lv_nmos w=3.2u    l=0.8u ng=16  ; 16 unit fingers
XMWB4  MB4  T4   NB4  VSS sg13_lv_nmos w=7.04u   l=0.13u ng=16
XMSB4  NB4  T6B  VSS  VSS sg13_lv_nmos w=7.04u   l=0.13u ng=16
XMRB4  MB4  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1
XMLB5  XB   A    MB5  VSS sg13_lv_nmos w=6.4u    l=0.8u ng=32  ; 32 unit fingers
XMWB5  MB5  T5   NB5  VSS sg13_lv_nmos w=14.08u  l=0.13u ng=32
XMSB5  NB5  T6B  VSS  VSS sg13_lv_nmos w=14.08u  l=0.13u ng=32
XMRB5  MB5  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1

* ---- legs on side A ----
XMLA0  XA   B    MA0  VSS sg13_lv_nmos w=0.2u    l=0.8u ng=1   ; W/L sets the step, area its mismatch
XMWA0  MA0  T0   NA0  VSS sg13_lv_nmos w=0.44u   l=0.13u ng=1   ; wide, drops little
XMSA0  NA0  T6   VSS  VSS sg13_lv_nmos w=0.44u   l=0.13u ng=1   ; side select, same size
XMRA0  MA0  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1  ; empties the latch-side source in pre-charge
XMLA1  XA   B    MA1  VSS sg13_lv_nmos w=0.4u    l=0.8u ng=2   ; 2 unit fingers
XMWA1  MA1  T1   NA1  VSS sg13_lv_nmos w=0.88u   l=0.13u ng=2
XMSA1  NA1  T6   VSS  VSS sg13_lv_nmos w=0.88u   l=0.13u ng=2
XMRA1  MA1  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1
XMLA2  XA   B    MA2  VSS sg13_lv_nmos w=0.8u    l=0.8u ng=4   ; 4 unit fingers
XMWA2  MA2  T2   NA2  VSS sg13_lv_nmos w=1.76u   l=0.13u ng=4
XMSA2  NA2  T6   VSS  VSS sg13_lv_nmos w=1.76u   l=0.13u ng=4
XMRA2  MA2  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1
XMLA3  XA   B    MA3  VSS sg13_lv_nmos w=1.6u    l=0.8u ng=8   ; 8 unit fingers
XMWA3  MA3  T3   NA3  VSS sg13_lv_nmos w=3.52u   l=0.13u ng=8
XMSA3  NA3  T6   VSS  VSS sg13_lv_nmos w=3.52u   l=0.13u ng=8
XMRA3  MA3  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1
XMLA4  XA   B    MA4  VSS sg13_lv_nmos w=3.2u    l=0.8u ng=16  ; 16 unit fingers
XMWA4  MA4  T4   NA4  VSS sg13_lv_nmos w=7.04u   l=0.13u ng=16
XMSA4  NA4  T6   VSS  VSS sg13_lv_nmos w=7.04u   l=0.13u ng=16
XMRA4  MA4  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1
XMLA5  XA   B    MA5  VSS sg13_lv_nmos w=6.4u    l=0.8u ng=32  ; 32 unit fingers
XMWA5  MA5  T5   NA5  VSS sg13_lv_nmos w=14.08u  l=0.13u ng=32
XMSA5  NA5  T6   VSS  VSS sg13_lv_nmos w=14.08u  l=0.13u ng=32
XMRA5  MA5  PCH  VSS  VSS sg13_lv_nmos w=0.15u   l=0.13u ng=1

* ---- wire estimate ----
CWXA   XA   VSS  4f
CWXB   XB   VSS  4f
.ends tomet_trim
