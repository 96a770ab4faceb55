* ============================================================================
* tomet_load.spice    switchable sub-VDD pre-charge loads and feed
* ============================================================================
.subckt tomet_load A B VPC PCH SUBVDD VBP VDD VSS

* ---- diode loads ----
* Each load is a scaled replica of one pull-down side, so the node settles
* one threshold plus a small overdrive above ground.
XMLA   A    A      LSA  VSS sg13_lv_nmos w=1u   l=2u    ng=1  ; 2 um2 holds its mismatch behind the equaliser
XMLB   B    B      LSB  VSS sg13_lv_nmos w=1u   l=2u    ng=1  ; mirror of XMLA
XMSA   LSA  PCH    LEA  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; clocked, off with the pre-charge
XMSB   LSB  PCH    LEB  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; mirror of XMSA
XMEA   LEA  SUBVDD VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; removes the loads for the baseline
XMEB   LEB  SUBVDD VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; mirror of XMEA

* ---- feed enable ----
* FEEDB is low only in pre-charge with SUBVDD high.
XMNA1  FEEDB  PCH    FEEDN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNA2  FEEDN  SUBVDD VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA1  FEEDB  PCH    VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPA2  FEEDB  SUBVDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- feed into each node ----
* A source into each node keeps charging the node that the last decision
* left low. Fed through VPC and a PMOS switch, that node sits in the dead
* zone of the switch at 1.08 V and -40 C and keeps the last bit.
XMFA   FA     FEEDB  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; switch at VDD, full gate drive
XMFB   FB     FEEDB  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; mirror of XMFA
XMCA   A      VBP    FA   VDD sg13_lv_pmos w=2u   l=1u    ng=2  ; mirrors the bias cell's diode
XMCB   B      VBP    FB   VDD sg13_lv_pmos w=2u   l=1u    ng=2  ; mirror of XMCA

* ---- baseline ----
* With SUBVDD low VPC is tied to VDD and the core pre-charges to VDD. With
* SUBVDD high VPC floats, and the core's pre-charge switches only join A
* and B through it.
XMVDD  VPC    SUBVDD VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2

* ---- wire estimate ----
CWBP   VBP    VSS  2f
CWFE   FEEDB  VSS  2f
CWSA   LSA    VSS  1f
CWSB   LSB    VSS  1f
.ends tomet_load
