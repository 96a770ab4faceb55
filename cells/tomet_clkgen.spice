* ============================================================================
* tomet_clkgen.spice    two-phase non-overlapping clock generator
* ============================================================================

.subckt tomet_clkgen CLK PCH PCHB EVA HDRB LDEN VBP VDD VSS

* ---- input buffer ----
XMINN   clkb      CLK       VSS       VSS  sg13_lv_nmos w=2.4u l=0.13u  ng=2  ; falling clkb starts the turn-off, so the NMOS is the strong side, CLK to EVA 0.48 ns at ss with 125 C and 1.08 V
XMINP   clkb      CLK       VDD       VDD  sg13_lv_pmos w=0.9u l=0.13u  ng=2  ; untimed edge, small to hold CLK near 5 fF
XMBUFN  clk_buf   clkb      VSS       VSS  sg13_lv_nmos w=0.5u l=0.13u  ng=1  ; drives the evaluate NAND only
XMBUFP  clk_buf   clkb      VDD       VDD  sg13_lv_pmos w=1u   l=0.13u  ng=2  ; drives the evaluate NAND only

* Always-on transmission gate, a copy of the NAND delay in the PCH path, so
* that PCHB rises with PCH falling and not one stage earlier.
XMTGN   clkb      VDD       clkb_tg   VSS  sg13_lv_nmos w=1.3u l=0.13u  ng=2  ; sets PCH to PCHB skew
XMTGP   clkb      VSS       clkb_tg   VDD  sg13_lv_pmos w=1.3u l=0.13u  ng=2  ; sets PCH to PCHB skew

* ---- pre-charge phase ----
XMLDPA  pchb_lead clkb      VDD       VDD  sg13_lv_pmos w=3.2u l=0.13u  ng=2  ; turn-off edge, on the CLK to EVA path
XMLDPB  pchb_lead evab_fb   VDD       VDD  sg13_lv_pmos w=0.3u l=0.13u  ng=1  ; holds only, rising edge comes from clkb
XMLDNA  pchb_lead clkb      lead_mid  VSS  sg13_lv_nmos w=0.7u l=0.13u  ng=1  ; restore edge, untimed
XMLDNB  lead_mid  evab_fb   VSS       VSS  sg13_lv_nmos w=0.7u l=0.13u  ng=1  ; restore edge, untimed
XMPCHN  PCH       pchb_lead VSS       VSS  sg13_lv_nmos w=4u   l=0.13u  ng=2  ; PCH fall starts the gap, 10u equaliser on PCH
XMPCHP  PCH       pchb_lead VDD       VDD  sg13_lv_pmos w=3u   l=0.13u  ng=2  ; PCH rise into the 10u equaliser

* PCHB is the complement of PCH, except that its rising edge is pulled up
* early from clkb_tg. The short fight with the NMOS lasts until PCH falls.
XMPBPA  PCHB      clkb_tg   VDD       VDD  sg13_lv_pmos w=3.6u l=0.13u  ng=2  ; PCHB rise under 80 ps into three 3u gates
XMPBPB  PCHB      PCH       VDD       VDD  sg13_lv_pmos w=0.5u l=0.13u  ng=1  ; holds PCHB high while CLK is low before restore
XMPBN   PCHB      PCH       VSS       VSS  sg13_lv_nmos w=1.2u l=0.13u  ng=2  ; PCHB fall under 80 ps

* ---- gap delay ----
* Long channel, so that the delay follows mobility and spreads less from
* ss_cold to ff_hot than a chain of short inverters.
XMGAPN  gap_done  PCH       VSS       VSS  sg13_lv_nmos w=0.2u l=0.32u  ng=1  ; sets the gap
XMGAPP  gap_done  PCH       VDD       VDD  sg13_lv_pmos w=0.6u l=0.32u  ng=1  ; sets the gap

* ---- evaluate phase ----
XMEVNA  evab      clk_buf   eva_mid   VSS  sg13_lv_nmos w=3u   l=0.13u  ng=2  ; EVA rise path, drives the 10u driver
XMEVNB  eva_mid   gap_done  VSS       VSS  sg13_lv_nmos w=3u   l=0.13u  ng=2  ; EVA rise path, drives the 10u driver
XMEVDF  eva_mid   PCH       VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u  ng=1  ; holds eva_mid low while both stack devices are off
XMEVPA  evab      clk_buf   VDD       VDD  sg13_lv_pmos w=2u   l=0.13u  ng=2  ; EVA fall path
XMEVPB  evab      gap_done  VDD       VDD  sg13_lv_pmos w=0.5u l=0.13u  ng=1  ; holds only
XMEVAN  EVA       evab      VSS       VSS  sg13_lv_nmos w=3u   l=0.13u  ng=2  ; EVA fall, 160 ps at ss_cold
XMEVAP  EVA       evab      VDD       VDD  sg13_lv_pmos w=10u  l=0.13u  ng=4  ; EVA rise 115 ps at ss_cold into footer, trim and sense delay

* ---- evaluate feedback ----
XMFBN   evab_fb   EVA       VSS       VSS  sg13_lv_nmos w=0.4u l=0.13u  ng=1  ; small load on EVA
XMFBP   evab_fb   EVA       VDD       VDD  sg13_lv_pmos w=0.8u l=0.13u  ng=1  ; small load on EVA

* ---- header enable ----
* hdr_en rises on a ramp set by a copy of the feed current into a gate
* capacitor, so the header comes on once the NMOS pair has gained about
* 12, 0.53 to 0.78 ns after EVA over the corners. The current source sits at
* VDD, so that no node under it swings onto VBP. HDRB still rises from
* clkb, but two gates later than EVA falls.
XMHENA  hdr_en    clkb      VSS       VSS  sg13_lv_nmos w=0.5u l=0.13u  ng=1  ; HDRB rise at the end of evaluate
XMHENB  hdr_en    evab_fb   VSS       VSS  sg13_lv_nmos w=0.15u l=0.13u  ng=1  ; minimum, its gate charge kicks the ramp below ground
XMHEST  hdr_src   VBP       VDD       VDD  sg13_lv_pmos w=5u   l=1u     ng=1  ; ramp current, sets EVA to HDRB
XMHEPA  hdr_mid   clkb      hdr_src   VDD  sg13_lv_pmos w=0.5u l=0.13u  ng=1  ; switch only, small charge onto the ramp
XMHEPB  hdr_en    evab_fb   hdr_mid   VDD  sg13_lv_pmos w=0.5u l=0.13u  ng=1  ; switch only, small charge onto the ramp
XMHEDF  hdr_mid   PCHB      VDD       VDD  sg13_lv_pmos w=0.15u l=0.13u  ng=1  ; holds hdr_mid high while both stack devices are off
XMHCAP  VDD       hdr_en    VDD       VDD  sg13_lv_pmos w=1u   l=0.5u   ng=1  ; ramp capacitor, inverted over the whole ramp
XMHSN1  hdr_s1    hdr_en    VSS       VSS  sg13_lv_nmos w=0.3u l=0.13u  ng=1
XMHSP1  hdr_s1    hdr_en    VDD       VDD  sg13_lv_pmos w=0.6u l=0.13u  ng=1
XMHSN2  hdr_s2    hdr_s1    VSS       VSS  sg13_lv_nmos w=0.5u l=0.13u  ng=1
XMHSP2  hdr_s2    hdr_s1    VDD       VDD  sg13_lv_pmos w=1u   l=0.13u  ng=1
XMHDRN  HDRB      hdr_s2    VSS       VSS  sg13_lv_nmos w=1.5u l=0.13u  ng=2  ; HDRB fall under 80 ps into the 8u header
XMHDRP  HDRB      hdr_s2    VDD       VDD  sg13_lv_pmos w=2.2u l=0.13u  ng=2  ; HDRB rise under 80 ps

* ---- load enable ----
* LDEN is high in pre-charge only. It falls straight from CLK and keeps the
* load block's gates off PCH, which is on the CLK to EVA path. It rises with
* PCHB falling, together with the pre-charge switches.
XMLENA  LDEN      CLK       VSS       VSS  sg13_lv_nmos w=0.8u l=0.13u  ng=1  ; turn-off edge, CLK input 8.4 fF with it
XMLENB  LDEN      PCHB      VSS       VSS  sg13_lv_nmos w=0.3u l=0.13u  ng=1  ; holds only
XMLEPA  len_mid   CLK       VDD       VDD  sg13_lv_pmos w=0.6u l=0.13u  ng=1  ; restore edge, untimed
XMLEPB  LDEN      PCHB      len_mid   VDD  sg13_lv_pmos w=0.6u l=0.13u  ng=1  ; restore edge, untimed

* ---- wire estimate ----
CW1     clkb      VSS  2f
CW2     clkb_tg   VSS  1f
CW3     clk_buf   VSS  1f
CW4     evab      VSS  1f
CW5     evab_fb   VSS  1f
CW6     gap_done  VSS  1f
CW7     pchb_lead VSS  0.5f
CW8     hdr_en    VSS  0.5f
CW9     hdr_s1    VSS  0.5f
CW10    hdr_s2    VSS  0.5f
CW11    LDEN      VSS  2f

.ends tomet_clkgen
