* ============================================================================
* tomet_load.spice    switchable sub-VDD pre-charge loads and feed
* ============================================================================
.subckt tomet_load A B VPC PCH SUBVDD VDD VSS

* ---- diode loads ----
* Each load is a narrow replica of one pull-down side at the same length,
* so the node settles one threshold plus a small overdrive above ground.
XMLA   A    A      LSA  VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  ; 1/40 of a side, sets the start overdrive
XMLB   B    B      LSB  VSS sg13_lv_nmos w=0.5u l=0.18u ng=1  ; mirror of XMLA
XMSA   LSA  PCH    LEA  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; clocked, off with the pre-charge
XMSB   LSB  PCH    LEB  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; mirror of XMSA
XMEA   LEA  SUBVDD VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; removes the loads for the baseline
XMEB   LEB  SUBVDD VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; mirror of XMEA

* ---- VPC feed ----
* First-cut bias: the reference current follows VDD, so the start overdrive
* does too. A threshold-referenced cell replaces it when corners are closed.
XRREF  VBP  VSS    VSS  rhigh w=0.5u l=25u b=0                 ; about 60 kOhm, 8 uA reference
XMREF  VBP  VBP    VDD  VDD sg13_lv_pmos w=1u   l=1u   ng=1  ; reference diode
XMSRC  VPC  VBP    VDD  VDD sg13_lv_pmos w=4u   l=1u   ng=4  ; four times the reference into VPC
XMVDD  VPC  SUBVDD VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2  ; ties VPC to VDD for the baseline

* ---- wire estimate ----
CWBP   VBP  VSS  2f
CWSA   LSA  VSS  1f
CWSB   LSB  VSS  1f
.ends tomet_load
