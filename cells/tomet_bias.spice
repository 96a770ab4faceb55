* ============================================================================
* tomet_bias.spice    threshold-referenced bias for the pre-charge feeds
* ============================================================================
.subckt tomet_bias VBP VDD VSS

* ---- reference ----
* The loop sets the resistor current to Vgs(XMN1)/R. The fall of Vgs with
* temperature and its shift with process follow those of the rhigh, so the
* feed current holds within about 14 % over the corners.
XMN1   D1   G    VSS  VSS sg13_lv_nmos w=2.7u l=2u    ng=1  ; W/L balances the Vgs drift against the rhigh
XR     G    VSS  VSS  rhigh        w=0.5u l=34u   b=0   ; 9 uA a feed at tt
XMN2   VBP  D1   G    VSS sg13_lv_nmos w=8u   l=0.5u  ng=1  ; wide, so D1 leaves XMP4 in saturation at ss_cold

* ---- mirror ----
XMP3   VBP  VBP  S3   VDD sg13_lv_pmos w=0.5u l=1u    ng=1  ; quarter of a feed, same length
XMS3   S3   VSS  VDD  VDD sg13_lv_pmos w=0.5u l=0.13u ng=1  ; replica of the feed switch, quarter width
XMP4   D1   VBP  VDD  VDD sg13_lv_pmos w=0.5u l=2u    ng=1  ; half the reference current into XMN1

* ---- start-up ----
* With G at ground XMU3 is off, ST rises and XMU1 draws current from the
* diode into G. XMU3 copies XMN1, so once the loop runs it holds ST near
* ground against the weak pull-up and XMU1 is cut off.
XMU1   VBP  ST   G    VSS sg13_lv_nmos w=0.5u l=0.5u  ng=1
XMU2   ST   VSS  VDD  VDD sg13_lv_pmos w=0.15u l=40u  ng=1  ; weak pull-up, 0.07 to 0.27 uA
XMU3   ST   G    VSS  VSS sg13_lv_nmos w=2.7u l=2u    ng=1  ; copy of XMN1

* ---- wire estimate ----
CWD1   D1   VSS  2f
CWG    G    VSS  2f
CWST   ST   VSS  1f
CWS3   S3   VSS  1f
.ends tomet_bias
