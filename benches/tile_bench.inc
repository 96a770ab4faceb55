* ============================================================================
* tile_bench.inc    shared tile testbench: supplies, pins, injection, load
* ============================================================================

* ---- supplies and static pins ----
* The clock buffer and flip-flop have their own supply, so that the power
* bench counts the tile alone.
VDD    vdd    0      {vdd}
VDDB   vddb   0      {vdd}
VSUB   subvdd 0      {vdd}
VT0    t0     0      0
VT1    t1     0      0
VT2    t2     0      0
VT3    t3     0      0
VT4    t4     0      0
VT5    t5     0      0
VT6    t6     0      0

* ---- clock through a kit buffer ----
XCLKB  clk    clkin  vddb 0 sg13g2_buf_4

* ---- injection network ----
* Kit resistors give the source its impedance. The coupling capacitors load
* each node by about 1.3 %, as a product instance leaves A and B open. The
* kit's smallest MIM capacitor is about twice this, so they are ideal.
XRA    ina    ina2   0 rppd w=1u l=3.8u b=0
XRB    inb    inb2   0 rppd w=1u l=3.8u b=0
CA     ina2   a      1f
CB     inb2   b      1f

* ---- tile and its load ----
XTILE  clk subvdd t0 t1 t2 t3 t4 t5 t6 bit a b vdd 0 tomet_tile
XFLOP  q qn clk bit vddb vddb 0 sg13g2_dfrbp_1
