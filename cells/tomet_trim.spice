* ============================================================================
* tomet_trim.spice    signed binary-weighted trim current legs
* ============================================================================
.subckt tomet_trim A B EVA VBP T0 T1 T2 T3 T4 T5 T6 VDD VSS

* ---- leg gate reference ----
* The diode takes the flat current of XMREF and the current of XRV, which
* rises with VDD and temperature. Together they follow most of the fall
* of the latch's gain as VDD and temperature rise.
XMREF    VG    VBP   VDD   VDD  sg13_lv_pmos w=0.15u   l=3.7u   ng=1  ; flat eighth of the diode current, from the bias cell
XRV      VDD   VG    VSS   rhigh w=0.5u    l=157u  b=0      ; seven eighths, rises with VDD and temperature
XMDIO    VG    VG    VSS   VSS  sg13_lv_nmos w=0.6u    l=1.5u   ng=4
XMDEC    VSS   VG    VSS   VSS  sg13_lv_nmos w=10u     l=10u    ng=1

* ---- side select ----
XMIN     T6B   T6    VSS   VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1
XMIP     T6B   T6    VDD   VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1

* ---- leg enables ----
XMTB0N   ENB0  T6B   T0    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTB0P   ENB0  T6    T0    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB0L   ENB0  T6    VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB0N   NEB0  ENB0  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB0P   NEB0  ENB0  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB1N   ENB1  T6B   T1    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTB1P   ENB1  T6    T1    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB1L   ENB1  T6    VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB1N   NEB1  ENB1  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB1P   NEB1  ENB1  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB2N   ENB2  T6B   T2    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTB2P   ENB2  T6    T2    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB2L   ENB2  T6    VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB2N   NEB2  ENB2  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB2P   NEB2  ENB2  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB3N   ENB3  T6B   T3    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTB3P   ENB3  T6    T3    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB3L   ENB3  T6    VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB3N   NEB3  ENB3  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB3P   NEB3  ENB3  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB4N   ENB4  T6B   T4    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTB4P   ENB4  T6    T4    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB4L   ENB4  T6    VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB4N   NEB4  ENB4  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB4P   NEB4  ENB4  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB5N   ENB5  T6B   T5    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTB5P   ENB5  T6    T5    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTB5L   ENB5  T6    VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB5N   NEB5  ENB5  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIB5P   NEB5  ENB5  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA0N   ENA0  T6    T0    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTA0P   ENA0  T6B   T0    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA0L   ENA0  T6B   VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA0N   NEA0  ENA0  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA0P   NEA0  ENA0  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA1N   ENA1  T6    T1    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTA1P   ENA1  T6B   T1    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA1L   ENA1  T6B   VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA1N   NEA1  ENA1  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA1P   NEA1  ENA1  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA2N   ENA2  T6    T2    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTA2P   ENA2  T6B   T2    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA2L   ENA2  T6B   VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA2N   NEA2  ENA2  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA2P   NEA2  ENA2  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA3N   ENA3  T6    T3    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTA3P   ENA3  T6B   T3    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA3L   ENA3  T6B   VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA3N   NEA3  ENA3  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA3P   NEA3  ENA3  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA4N   ENA4  T6    T4    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTA4P   ENA4  T6B   T4    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA4L   ENA4  T6B   VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA4N   NEA4  ENA4  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA4P   NEA4  ENA4  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA5N   ENA5  T6    T5    VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMTA5P   ENA5  T6B   T5    VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1
XMTA5L   ENA5  T6B   VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA5N   NEA5  ENA5  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMIA5P   NEA5  ENA5  VDD   VDD  sg13_lv_pmos w=0.3u    l=0.13u  ng=1

* ---- gate lines ----
* Each bit's units are gated from VG or held at VSS, so only their drains
* meet the inner node. The pass devices scale with the bit, so that every
* line recovers from the drain kick at EVA with the same time constant.
XMGB0    VG    ENB0  GB0   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMZB0    GB0   NEB0  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGB1    VG    ENB1  GB1   VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=2
XMZB1    GB1   NEB1  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGB2    VG    ENB2  GB2   VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=4
XMZB2    GB2   NEB2  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGB3    VG    ENB3  GB3   VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=8
XMZB3    GB3   NEB3  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGB4    VG    ENB4  GB4   VSS  sg13_lv_nmos w=2.4u    l=0.13u  ng=16
XMZB4    GB4   NEB4  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGB5    VG    ENB5  GB5   VSS  sg13_lv_nmos w=4.8u    l=0.13u  ng=32
XMZB5    GB5   NEB5  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGA0    VG    ENA0  GA0   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMZA0    GA0   NEA0  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGA1    VG    ENA1  GA1   VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=2
XMZA1    GA1   NEA1  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGA2    VG    ENA2  GA2   VSS  sg13_lv_nmos w=0.6u    l=0.13u  ng=4
XMZA2    GA2   NEA2  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGA3    VG    ENA3  GA3   VSS  sg13_lv_nmos w=1.2u    l=0.13u  ng=8
XMZA3    GA3   NEA3  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGA4    VG    ENA4  GA4   VSS  sg13_lv_nmos w=2.4u    l=0.13u  ng=16
XMZA4    GA4   NEA4  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1
XMGA5    VG    ENA5  GA5   VSS  sg13_lv_nmos w=4.8u    l=0.13u  ng=32
XMZA5    GA5   NEA5  VSS   VSS  sg13_lv_nmos w=0.15u   l=0.13u  ng=1

* ---- evaluate switches ----
* XA and XB are held at VDD until EVA, so an enabled unit is already in
* saturation at release and gives no channel charge to the node. Enabled
* units draw their current through XMRA or XMRB until then, and the drop
* across them adds about a quarter to the correction. With a 2 um NMOS and
* a 0.5 um PMOS the NMOS threshold set how much of the inner node's charge
* reached the node, and the switches drifted by 0.47 mV from the trim point
* to ss_cold. With equal halves of 1 um they drift by 0.26 mV.
XMEB     B     EVA   XB    VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1  ; with a PMOS alone the last codes stepped half as much as the first
XMEA     A     EVA   XA    VSS  sg13_lv_nmos w=1u      l=0.13u  ng=1  ; mirror of XMEB
XMEBP    B     EVB   XB    VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1  ; 2u alone left 0.10 mV of the last bit at ss_cold
XMEAP    A     EVB   XA    VDD  sg13_lv_pmos w=1u      l=0.13u  ng=1  ; mirror of XMEBP
XMEIN    EVB   EVA   VSS   VSS  sg13_lv_nmos w=0.3u    l=0.13u  ng=1
XMEIP    EVB   EVA   VDD   VDD  sg13_lv_pmos w=0.6u    l=0.13u  ng=1
XMRB     XB    EVA   VDD   VDD  sg13_lv_pmos w=2u      l=0.13u  ng=1
XMRA     XA    EVA   VDD   VDD  sg13_lv_pmos w=2u      l=0.13u  ng=1

* ---- legs on side B ----
* A unit is 0.15 um by 1.5 um and mirrors a quarter of the diode XMDIO.
XMLB0    XB    GB0   VSS   VSS  sg13_lv_nmos w=0.15u   l=1.5u   ng=1
XMLB1    XB    GB1   VSS   VSS  sg13_lv_nmos w=0.3u    l=1.5u   ng=2
XMLB2    XB    GB2   VSS   VSS  sg13_lv_nmos w=0.6u    l=1.5u   ng=4
XMLB3    XB    GB3   VSS   VSS  sg13_lv_nmos w=1.2u    l=1.5u   ng=8
XMLB4    XB    GB4   VSS   VSS  sg13_lv_nmos w=2.4u    l=1.5u   ng=16
XMLB5    XB    GB5   VSS   VSS  sg13_lv_nmos w=4.8u    l=1.5u   ng=32

* ---- legs on side A ----
XMLA0    XA    GA0   VSS   VSS  sg13_lv_nmos w=0.15u   l=1.5u   ng=1
XMLA1    XA    GA1   VSS   VSS  sg13_lv_nmos w=0.3u    l=1.5u   ng=2
XMLA2    XA    GA2   VSS   VSS  sg13_lv_nmos w=0.6u    l=1.5u   ng=4
XMLA3    XA    GA3   VSS   VSS  sg13_lv_nmos w=1.2u    l=1.5u   ng=8
XMLA4    XA    GA4   VSS   VSS  sg13_lv_nmos w=2.4u    l=1.5u   ng=16
XMLA5    XA    GA5   VSS   VSS  sg13_lv_nmos w=4.8u    l=1.5u   ng=32

* ---- wire estimate ----
CWXA     XA    VSS   1f
CWXB     XB    VSS   1f
.ends tomet_trim
