* ============================================================================
* tomet_tile.spice    TOMET entropy tile top level
* ============================================================================
.subckt tomet_tile CLK SUBVDD T0 T1 T2 T3 T4 T5 T6 BIT A B VDD VSS
XCLK   CLK  PCH  PCHB EVA  HDRB LDEN VBP VDD VSS                tomet_clkgen
XCORE  A    B    VPC  PCH  PCHB EVA  HDRB VDD VSS               tomet_core
XLOAD  A    B    VPC  LDEN SUBVDD VBP  VDD VSS                  tomet_load
XBIAS  VBP  VDD  VSS                                            tomet_bias
XTRIM  A    B    EVA  VBP  T0 T1 T2 T3 T4 T5 T6 VDD VSS         tomet_trim
XOUT   A    B    EVA  BIT  VDD  VSS                             tomet_outlatch
.ends tomet_tile
