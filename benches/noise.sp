* TOMET noise bench: differential node noise at the decision
* ============================================================================
* noise.sp    decision noise estimate from .noise
* ============================================================================
* The latch is held in evaluate with CLK high, so the operating point is the
* released latch's balanced, metastable point with footer and header on.
* There the differential mode has a negative conductance, and the noise
* integrated on A - B is the kT/C-like estimate of the decision noise. It
* leaves out the noise added while the common mode falls from the pre-charge
* level, because ngspice has no periodic noise analysis. The pre-charge
* figure is the noise frozen onto the nodes at release, kept for comparison.
* The bench's 1 fF injection capacitors stay on A and B, about 1.3 % of a
* node, so the estimate is low by under 1 %. The metastable point is a DC
* state of the released latch, which holds no memory of earlier cycles.
.param vcm=0.6
.csparam supply={vdd}

* ---- clock held high, evaluate ----
VCLK   clkin  0      {vdd}

* ---- injection sources, AC on A only ----
VINA   ina    0      {vcm} ac 1
VINB   inb    0      {vcm}

.include cells/tomet_tile.spice
.include benches/tile_bench.inc

.control
let level = supply
set high = "$&level"

* ---- metastable point, code 0 ----
op
let split_mv = (v(a) - v(b))*1e3
let cm_meta = (v(a) + v(b))/2
set split_value = "$&split_mv"
set cm_value = "$&cm_meta"
noise v(a,b) vina dec 20 1k 200g
let noise_mv = onoise_total*1e3
set meta = "$&noise_mv"

* ---- pre-charge point, codes 0, +63 and -63 ----
alter vclk dc = 0
noise v(a,b) vina dec 20 1k 200g
let noise_pre0 = onoise_total*1e3
set pre0 = "$&noise_pre0"
alter vt0 dc = $high
alter vt1 dc = $high
alter vt2 dc = $high
alter vt3 dc = $high
alter vt4 dc = $high
alter vt5 dc = $high
noise v(a,b) vina dec 20 1k 200g
let noise_pre_up = onoise_total*1e3
set up = "$&noise_pre_up"
alter vt6 dc = $high
noise v(a,b) vina dec 20 1k 200g
let noise_pre_down = onoise_total*1e3
set down = "$&noise_pre_down"

let noise_precharge_mv = min(min($pre0, $up), $down)
echo "meta_split_mv = $split_value"
echo "meta_cm_v = $cm_value"
echo "noise_mv = $meta"
echo "noise_precharge_code0_mv = $pre0"
echo "noise_precharge_mv = $&noise_precharge_mv"
.endc
.end
