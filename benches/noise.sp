* TOMET noise bench: differential node noise at release
* ============================================================================
* noise.sp    decision noise estimate from .noise
* ============================================================================
* The estimate is the differential noise on A - B integrated from .noise at
* the pre-charged balance point, which the pre-charge switches freeze onto
* the nodes at release. Noise added during regeneration is not included,
* because ngspice has no periodic noise analysis.
.param vcm=0.6
.csparam supply={vdd}

* ---- supply and static pins, clock held low ----
VDD    vdd    0      {vdd}
VSUB   subvdd 0      {vdd}
VT0    t0     0      0
VT1    t1     0      0
VT2    t2     0      0
VT3    t3     0      0
VT4    t4     0      0
VT5    t5     0      0
VT6    t6     0      0
VCLK   clkin  0      0
XCLKB  clk    clkin  vdd 0 sg13g2_buf_4

* ---- injection network as in the other benches ----
VINA   ina    0      {vcm} ac 1
VINB   inb    0      {vcm}
XRA    ina    ina2   0 rppd w=1u l=3.8u b=0
XRB    inb    inb2   0 rppd w=1u l=3.8u b=0
XCA    ina2   a      cap_cmim w=3u l=3u
XCB    inb2   b      cap_cmim w=3u l=3u

* ---- tile and its load ----
.include cells/tomet_tile.spice
XTILE  clk subvdd t0 t1 t2 t3 t4 t5 t6 bit a b vdd 0 tomet_tile
XFLOP  q qn clk bit vdd vdd 0 sg13g2_dfrbp_1

.control
let level = supply
set high = "$&level"

* ---- code 0 ----
noise v(a,b) vina dec 20 1k 200g
let noise_code0_mv = onoise_total*1e3
set code0 = "$&noise_code0_mv"

* ---- code +63, legs on side B ----
alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
alter vt4 dc = $high
alter vt5 dc = $high
noise v(a,b) vina dec 20 1k 200g
let noise_up_mv = onoise_total*1e3
set up = "$&noise_up_mv"

* ---- code -63, legs on side A ----
alter vt6 dc = $high
noise v(a,b) vina dec 20 1k 200g
let noise_down_mv = onoise_total*1e3
set down = "$&noise_down_mv"

let noise_mv = min(min($code0, $up), $down)
echo "noise_code0_mv = $code0"
echo "noise_up_mv = $up"
echo "noise_down_mv = $down"
echo "noise_mv = $&noise_mv"
.endc
.end
