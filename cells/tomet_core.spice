* ============================================================================
* tomet_core.spice    cross-coupled entropy latch with pre-charge
* ============================================================================
.subckt tomet_core A B VPC PCH PCHB EVA HDRB VDD VSS

* ---- pull-down pair ----
* Two fingers a side, drawn and extracted as separate instances, so that
* the length error of each finger is drawn on its own.
XMNA1  A    B    TAIL VSS sg13_lv_nmos w=6u   l=0.18u ng=1  ; W L 1.08 um2, 3.75 mV threshold sigma a finger, node near 80 fF for the noise
XMNA2  A    B    TAIL VSS sg13_lv_nmos w=6u   l=0.18u ng=1  ; second finger of side A
XMNB1  B    A    TAIL VSS sg13_lv_nmos w=6u   l=0.18u ng=1  ; mirror of XMNA1
XMNB2  B    A    TAIL VSS sg13_lv_nmos w=6u   l=0.18u ng=1  ; mirror of XMNA2

* ---- footer ----
XMFOOT TAIL EVA  VSS  VSS sg13_lv_nmos w=24u  l=0.13u ng=4  ; twice the pair, TAIL within 10 mV of VSS 50 ps after EVA

* ---- pull-up pair on header ----
* The header stays off through pre-charge, the gap and the NMOS phase, so
* the nodes float for injection and the NMOS pair alone gains at least 10
* from the input before the PMOS pair comes on.
XMPA   A    B    HDR  VDD sg13_lv_pmos w=4u   l=0.13u ng=2  ; enabled late, 2.6 ns EVA to BIT at ss_cold with 2u, 2.1 ns with 4u
XMPB   B    A    HDR  VDD sg13_lv_pmos w=4u   l=0.13u ng=2  ; mirror of XMPA
XMHDR  HDR  HDRB VDD  VDD sg13_lv_pmos w=8u   l=0.13u ng=2  ; feeds the winning node, the same overdrive as the pair

* ---- pre-charge and equaliser ----
* VPC is VDD in the baseline. In the sub-VDD setting it floats and these
* switches only join A and B through it. The equaliser is a transmission
* gate, because with its PMOS alone the last bit was still on A - B at the
* end of pre-charge.
XMPCA  A    PCHB VPC  VDD sg13_lv_pmos w=3u   l=0.13u ng=1  ; pre-charges to VDD in the baseline
XMPCB  B    PCHB VPC  VDD sg13_lv_pmos w=3u   l=0.13u ng=1  ; mirror of XMPCA
XMEQ   A    PCHB B    VDD sg13_lv_pmos w=4u   l=0.13u ng=1  ; its charge offsets XMEQN's
XMEQN  A    PCH  B    VSS sg13_lv_nmos w=6u   l=0.13u ng=1  ; with XMEQ the last bit is under 0.02 mV at ss_cold

.ends tomet_core
