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
* Each bit is 2^k units, each unit two 0.15 um by 0.3 um devices in series
* with their gates on the far node. At 0.3 um the unit's threshold is below
* the pull-down's, which offsets part of the rise of Id/gm with temperature.
* The weight sits below the units, so the node meets the same junctions at
* release whatever the code.
XMLB0a   XB    A     SB0   VSS  sg13_lv_nmos w=0.15u  l=0.3u   ng=1
XMLB0b   SB0   A     DB0   VSS  sg13_lv_nmos w=0.15u  l=0.3u   ng=1
XMWB0    DB0   ENB0  VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XMLB1a   XB    A     SB1   VSS  sg13_lv_nmos w=0.3u   l=0.3u   ng=2
XMLB1b   SB1   A     DB1   VSS  sg13_lv_nmos w=0.3u   l=0.3u   ng=2
XMWB1    DB1   ENB1  VSS   VSS  sg13_lv_nmos w=0.6u   l=0.13u  ng=2
XMLB2a   XB    A     SB2   VSS  sg13_lv_nmos w=0.6u   l=0.3u   ng=4
XMLB2b   SB2   A     DB2   VSS  sg13_lv_nmos w=0.6u   l=0.3u   ng=4
XMWB2    DB2   ENB2  VSS   VSS  sg13_lv_nmos w=1.2u   l=0.13u  ng=4
XMLB3a   XB    A     SB3   VSS  sg13_lv_nmos w=1.2u   l=0.3u   ng=8
XMLB3b   SB3   A     DB3   VSS  sg13_lv_nmos w=1.2u   l=0.3u   ng=8
XMWB3    DB3   ENB3  VSS   VSS  sg13_lv_nmos w=2.4u   l=0.13u  ng=8
XMLB4a   XB    A     SB4   VSS  sg13_lv_nmos w=2.4u   l=0.3u   ng=16
XMLB4b   SB4   A     DB4   VSS  sg13_lv_nmos w=2.4u   l=0.3u   ng=16
XMWB4    DB4   ENB4  VSS   VSS  sg13_lv_nmos w=4.8u   l=0.13u  ng=16
XMLB5a   XB    A     SB5   VSS  sg13_lv_nmos w=4.8u   l=0.3u   ng=32
XMLB5b   SB5   A     DB5   VSS  sg13_lv_nmos w=4.8u   l=0.3u   ng=32
XMWB5    DB5   ENB5  VSS   VSS  sg13_lv_nmos w=9.6u   l=0.13u  ng=32

* ---- legs on side A ----
XMLA0a   XA    B     SA0   VSS  sg13_lv_nmos w=0.15u  l=0.3u   ng=1
XMLA0b   SA0   B     DA0   VSS  sg13_lv_nmos w=0.15u  l=0.3u   ng=1
XMWA0    DA0   ENA0  VSS   VSS  sg13_lv_nmos w=0.3u   l=0.13u  ng=1
XMLA1a   XA    B     SA1   VSS  sg13_lv_nmos w=0.3u   l=0.3u   ng=2
XMLA1b   SA1   B     DA1   VSS  sg13_lv_nmos w=0.3u   l=0.3u   ng=2
XMWA1    DA1   ENA1  VSS   VSS  sg13_lv_nmos w=0.6u   l=0.13u  ng=2
XMLA2a   XA    B     SA2   VSS  sg13_lv_nmos w=0.6u   l=0.3u   ng=4
XMLA2b   SA2   B     DA2   VSS  sg13_lv_nmos w=0.6u   l=0.3u   ng=4
XMWA2    DA2   ENA2  VSS   VSS  sg13_lv_nmos w=1.2u   l=0.13u  ng=4
XMLA3a   XA    B     SA3   VSS  sg13_lv_nmos w=1.2u   l=0.3u   ng=8
XMLA3b   SA3   B     DA3   VSS  sg13_lv_nmos w=1.2u   l=0.3u   ng=8
XMWA3    DA3   ENA3  VSS   VSS  sg13_lv_nmos w=2.4u   l=0.13u  ng=8
XMLA4a   XA    B     SA4   VSS  sg13_lv_nmos w=2.4u   l=0.3u   ng=16
XMLA4b   SA4   B     DA4   VSS  sg13_lv_nmos w=2.4u   l=0.3u   ng=16
XMWA4    DA4   ENA4  VSS   VSS  sg13_lv_nmos w=4.8u   l=0.13u  ng=16
XMLA5a   XA    B     SA5   VSS  sg13_lv_nmos w=4.8u   l=0.3u   ng=32
XMLA5b   SA5   B     DA5   VSS  sg13_lv_nmos w=4.8u   l=0.3u   ng=32
XMWA5    DA5   ENA5  VSS   VSS  sg13_lv_nmos w=9.6u   l=0.13u  ng=32

* ---- wire estimate ----
CWXA     XA    VSS   4f
CWXB     XB    VSS   4f
.ends tomet_trim
