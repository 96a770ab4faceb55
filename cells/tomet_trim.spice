* ============================================================================
* tomet_trim.spice    signed binary-weighted NMOS trim legs
* ============================================================================
.subckt tomet_trim A B EVA PCH T0 T1 T2 T3 T4 T5 T6 VDD VSS

* ---- side select ----
XMIN     T6B   T6    VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1   ; static
XMIP     T6B   T6    VDD   VDD  sg13_lv_pmos w=0.6u   l=0.13u  ng=1   ; static

* ---- leg enables ----
* A bit reaches the weights of the selected side through a transmission
* gate, and the other side's enable is held low. No node of the select
* sits between two off devices, so every code has a DC operating point.
XMTB0N   ENB0  T6B   T0    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB0P   ENB0  T6    T0    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTB0L   ENB0  T6    VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA0N   ENA0  T6    T0    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA0P   ENA0  T6B   T0    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTA0L   ENA0  T6B   VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB1N   ENB1  T6B   T1    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB1P   ENB1  T6    T1    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTB1L   ENB1  T6    VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA1N   ENA1  T6    T1    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA1P   ENA1  T6B   T1    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTA1L   ENA1  T6B   VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB2N   ENB2  T6B   T2    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB2P   ENB2  T6    T2    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTB2L   ENB2  T6    VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA2N   ENA2  T6    T2    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA2P   ENA2  T6B   T2    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTA2L   ENA2  T6B   VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB3N   ENB3  T6B   T3    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB3P   ENB3  T6    T3    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTB3L   ENB3  T6    VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA3N   ENA3  T6    T3    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA3P   ENA3  T6B   T3    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTA3L   ENA3  T6B   VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB4N   ENB4  T6B   T4    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB4P   ENB4  T6    T4    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTB4L   ENB4  T6    VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA4N   ENA4  T6    T4    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA4P   ENA4  T6B   T4    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTA4L   ENA4  T6B   VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB5N   ENB5  T6B   T5    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTB5P   ENB5  T6    T5    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTB5L   ENB5  T6    VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA5N   ENA5  T6    T5    VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1
XMTA5P   ENA5  T6B   T5    VDD  sg13_lv_pmos w=0.3u   l=0.13u  ng=1
XMTA5L   ENA5  T6B   VSS   VSS  sg13_lv_nmos w=0.15u  l=0.13u  ng=1

* ---- evaluate switches ----
XMEB     B     EVA   XB    VSS  sg13_lv_nmos w=32u    l=0.13u  ng=4   ; shared, its drop compresses the top codes
XMEA     A     EVA   XA    VSS  sg13_lv_nmos w=32u    l=0.13u  ng=4   ; mirror of XMEB
XMRB     XB    PCH   VSS   VSS  sg13_lv_nmos w=0.6u   l=0.13u  ng=1   ; empties XB in pre-charge, whatever the last bit
XMRA     XA    PCH   VSS   VSS  sg13_lv_nmos w=0.6u   l=0.13u  ng=1   ; mirror of XMRB

* ---- legs on side B ----
* A unit is one 0.15 um by 0.27 um device, whose threshold sits below the
* pull-down's by about n UT, so its share of current falls with temperature
* as Id/gm rises. Junctions are given per unit, as if each unit were drawn
* apart, because with shared diffusion a wide bit stepped too far at its carry.
XMLB0    XB    A     DB0   VSS  sg13_lv_nmos w=0.15u  l=0.27u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWB0    DB0   ENB0  VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLB1    XB    A     DB1   VSS  sg13_lv_nmos w=0.3u   l=0.27u  ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XMWB1    DB1   ENB1  VSS   VSS  sg13_lv_nmos w=0.6u   l=0.13u  ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
XMLB2    XB    A     DB2   VSS  sg13_lv_nmos w=0.6u   l=0.27u  ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XMWB2    DB2   ENB2  VSS   VSS  sg13_lv_nmos w=1.2u   l=0.13u  ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
XMLB3    XB    A     DB3   VSS  sg13_lv_nmos w=1.2u   l=0.27u  ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XMWB3    DB3   ENB3  VSS   VSS  sg13_lv_nmos w=2.4u   l=0.13u  ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
XMLB4    XB    A     DB4   VSS  sg13_lv_nmos w=2.4u   l=0.27u  ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XMWB4    DB4   ENB4  VSS   VSS  sg13_lv_nmos w=4.8u   l=0.13u  ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
XMLB5    XB    A     DB5   VSS  sg13_lv_nmos w=4.8u   l=0.27u  ng=32 as=1.632p ad=1.632p ps=31.36u pd=31.36u
XMWB5    DB5   ENB5  VSS   VSS  sg13_lv_nmos w=9.6u   l=0.13u  ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u

* ---- legs on side A ----
XMLA0    XA    B     DA0   VSS  sg13_lv_nmos w=0.15u  l=0.27u  ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMWA0    DA0   ENA0  VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMLA1    XA    B     DA1   VSS  sg13_lv_nmos w=0.3u   l=0.27u  ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
XMWA1    DA1   ENA1  VSS   VSS  sg13_lv_nmos w=0.6u   l=0.13u  ng=2 as=0.204p ad=0.204p ps=2.56u pd=2.56u
XMLA2    XA    B     DA2   VSS  sg13_lv_nmos w=0.6u   l=0.27u  ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
XMWA2    DA2   ENA2  VSS   VSS  sg13_lv_nmos w=1.2u   l=0.13u  ng=4 as=0.408p ad=0.408p ps=5.12u pd=5.12u
XMLA3    XA    B     DA3   VSS  sg13_lv_nmos w=1.2u   l=0.27u  ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
XMWA3    DA3   ENA3  VSS   VSS  sg13_lv_nmos w=2.4u   l=0.13u  ng=8 as=0.816p ad=0.816p ps=10.24u pd=10.24u
XMLA4    XA    B     DA4   VSS  sg13_lv_nmos w=2.4u   l=0.27u  ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
XMWA4    DA4   ENA4  VSS   VSS  sg13_lv_nmos w=4.8u   l=0.13u  ng=16 as=1.632p ad=1.632p ps=20.48u pd=20.48u
XMLA5    XA    B     DA5   VSS  sg13_lv_nmos w=4.8u   l=0.27u  ng=32 as=1.632p ad=1.632p ps=31.36u pd=31.36u
XMWA5    DA5   ENA5  VSS   VSS  sg13_lv_nmos w=9.6u   l=0.13u  ng=32 as=3.264p ad=3.264p ps=40.96u pd=40.96u

* ---- wire estimate ----
CWXA     XA    VSS   4f
CWXB     XB    VSS   4f
.ends tomet_trim
