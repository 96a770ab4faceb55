* TOMET power bench: whole tile at 100 Mb/s
* ============================================================================
* power.sp    whole-tile supply power at 100 MHz
* ============================================================================
.param vcm=0.6 amp=0.06
.csparam supply={vdd}

* ---- supplies ----
* The tile has a supply of its own, so that the bench's clock buffer and
* flip-flop are not counted.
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
VCLK   clkin  0      PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)
XCLKB  clk    clkin  vddb 0 sg13g2_buf_4

* ---- injection, alternating sign, about +-5 mV ----
VINA   ina    0      PULSE({vcm-amp/2} {vcm+amp/2} 15.3n 40p 40p 9.96n 20n)
VINB   inb    0      PULSE({vcm+amp/2} {vcm-amp/2} 15.3n 40p 40p 9.96n 20n)
XRA    ina    ina2   0 rppd w=1u l=3.8u b=0
XRB    inb    inb2   0 rppd w=1u l=3.8u b=0
XCA    ina2   a      cap_cmim w=3u l=3u
XCB    inb2   b      cap_cmim w=3u l=3u

* ---- tile and its load ----
.include cells/tomet_tile.spice
XTILE  clk subvdd t0 t1 t2 t3 t4 t5 t6 bit a b vdd 0 tomet_tile
XFLOP  q qn clk bit vddb vddb 0 sg13g2_dfrbp_1

.option method=gear reltol=1e-4
.save i(vdd) v(bit)

.control
tran 20p 85n 0 50p
meas tran supply_charge integ i(vdd) from=25n to=85n
let power_uw = -supply_charge*supply/60e-9*1e6
echo "power_uw = $&power_uw"
.endc
.end
