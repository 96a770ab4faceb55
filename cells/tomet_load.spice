* ============================================================================
* tomet_load.spice    switchable sub-VDD pre-charge loads and feed
* ============================================================================
.subckt tomet_load A B VPC LDEN SUBVDD VBP VDD VSS

* ---- diode loads on VPC ----
* Loads and feeds set VPC, never A or B. In steady pre-charge no current
* then flows between VPC and either node, so their mismatch moves only the
* common mode. Fed into each node, it left a differential across the
* equaliser, which at 0.5 V, 1.08 V and -40 C is close to threshold.
XMLA   VPC  VPC    LSA  VSS sg13_lv_nmos w=0.7u l=2u    ng=1  ; W/L sets VPC near 0.6 V at tt, so the NMOS phase gains 10 in time
XMLB   VPC  VPC    LSB  VSS sg13_lv_nmos w=0.7u l=2u    ng=1  ; second load, same current density as before
XMSA   LSA  LDEN   LEA  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; clocked
XMSB   LSB  LDEN   LEB  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; mirror of XMSA
XMEA   LEA  SUBVDD VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; removes the loads for the baseline
XMEB   LEB  SUBVDD VSS  VSS sg13_lv_nmos w=2u   l=0.13u ng=1  ; mirror of XMEA

* ---- feed enable ----
* FEEDB is low only while LDEN and SUBVDD are high.
XMNA1  FEEDB  LDEN   FEEDN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNA2  FEEDN  SUBVDD VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA1  FEEDB  LDEN   VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMPA2  FEEDB  SUBVDD VDD   VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* ---- feeds into VPC ----
XMFA   FA     FEEDB  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; switch at VDD, full gate drive
XMFB   FB     FEEDB  VDD  VDD sg13_lv_pmos w=2u   l=0.13u ng=1  ; mirror of XMFA
XMCA   VPC    VBP    FA   VDD sg13_lv_pmos w=2u   l=1u    ng=2  ; mirrors the bias cell's diode
XMCB   VPC    VBP    FB   VDD sg13_lv_pmos w=2u   l=1u    ng=2  ; mirror of XMCA

* ---- node switches ----
* The core's PMOS pre-charge switches are in their dead zone near 0.5 V at
* 1.08 V and -40 C, and alone they left A and B at 0.42 V. These NMOS
* switches carry the common-mode settling. They carry no current once it has
* settled, so their threshold does not reach A - B.
XMJA   A      LDEN   VPC  VSS sg13_lv_nmos w=4u   l=0.13u ng=2  ; 1u left the nodes 30 mV low at ss_cold
XMJB   B      LDEN   VPC  VSS sg13_lv_nmos w=4u   l=0.13u ng=2  ; mirror of XMJA

* ---- node capacitors ----
* The legs' correction and the charge of the nodes' switches both scale
* with the node's capacitance, and the legs are sized for a node of about
* 90 fF. The drift of the trim's switches at ss_cold falls with it.
XCNA   A      VSS    cap_cmim w=3u l=3u  ; 13.5 fF
XCNB   B      VSS    cap_cmim w=3u l=3u  ; mirror of XCNA

* ---- baseline ----
* With SUBVDD low VPC is tied to VDD and the core pre-charges to VDD, with
* loads and feeds removed.
XMVDD  VPC    SUBVDD VDD  VDD sg13_lv_pmos w=4u   l=0.13u ng=2

* ---- wire estimate ----
CWBP   VBP    VSS  2f
CWFE   FEEDB  VSS  2f
CWSA   LSA    VSS  1f
CWSB   LSB    VSS  1f
.ends tomet_load
