tomet_clkgen testbench
* ============================================================================
* clkgen.sp    clock generator phase timing, edges and power
* ============================================================================

.option method=gear reltol=1e-4

* ---- supplies ----
* The block has its own source, so that power_uw counts the block and the
* charging of the load gates and wires, but not the clock driver.
VBLK    vdd_blk    0  {vdd}
VBEN    vdd_bench  0  {vdd}

* ---- clock, 100 MHz, 50 ps edges ----
VSRC    clk_src  0  PWL(
+  0        0      1.975n   0       2.025n   {vdd}  6.975n   {vdd}  7.025n   0
+  11.975n  0      12.025n  {vdd}   16.975n  {vdd}  17.025n  0
+  21.975n  0      22.025n  {vdd}   26.975n  {vdd}  27.025n  0
+  31.975n  0      32.025n  {vdd}   36.975n  {vdd}  37.025n  0 )
XDRV    clk_drv  clk_src  vdd_bench  0  sg13g2_buf_4
VCIN    clk_drv  clk  0

* ---- block ----
XDUT    clk  pch  pchb  eva  hdrb  lden  vbp  vdd_blk  0  tomet_clkgen

* ---- phase loads ----
* The clock generator drives the tile's own blocks, so that the phases see
* their real gate and wire load at every trim code.
VSUB    subvdd     0  {vdd}
XCORE   a  b  vpc  pch  pchb  eva  hdrb  vdd_bench  0  tomet_core
XLOAD   a  b  vpc  lden  subvdd  vbp  vdd_bench  0  tomet_load
XBIAS   vbp  vdd_bench  0  tomet_bias
XTRIM   a  b  eva  vbp  0  0  0  0  0  0  0  vdd_bench  0  tomet_trim
XOUT    a  b  eva  bit  vdd_bench  0  tomet_outlatch

* ---- wire estimate ----
CWPCH   pch   0  5f
CWPCB   pchb  0  5f
CWEVA   eva   0  5f
CWHDR   hdrb  0  5f

.save v(clk) v(pch) v(pchb) v(eva) v(hdrb) v(vdd_blk) i(VBLK) i(VCIN)

.control
* Steps of at most 10 ps: the edges take far smaller steps of their own, and
* the delays moved by under 1.3 ps against a 2 ps limit at a third of the time.
tran 2p 41n 0 10p
let vhalf = 0.5*v(vdd_blk)[0]
let vlow  = 0.1*v(vdd_blk)[0]
let vhigh = 0.9*v(vdd_blk)[0]

* ---- CLK rising at 32 ns ----
* Measure results go to /dev/null, so that only the figures below are printed.
meas tran tm_clk_rise   when v(clk)=vhalf   rise=1  td=31n  > /dev/null
meas tran tm_pch_fall   when v(pch)=vhalf   fall=1  td=31n  > /dev/null
meas tran tm_pchb_rise  when v(pchb)=vhalf  rise=1  td=31n  > /dev/null
meas tran tm_eva_rise   when v(eva)=vhalf   rise=1  td=31n  > /dev/null
meas tran tm_hdrb_fall  when v(hdrb)=vhalf  fall=1  td=31n  > /dev/null

* ---- CLK falling at 37 ns ----
meas tran tm_eva_fall   when v(eva)=vhalf   fall=1  td=36n  > /dev/null
meas tran tm_hdrb_rise  when v(hdrb)=vhalf  rise=1  td=36n  > /dev/null
meas tran tm_pch_rise   when v(pch)=vhalf   rise=1  td=36n  > /dev/null
meas tran tm_pchb_fall  when v(pchb)=vhalf  fall=1  td=36n  > /dev/null

* ---- edges at the loads ----
meas tran tr_eva_lo     when v(eva)=vlow    rise=1  td=31n  > /dev/null
meas tran tr_eva_hi     when v(eva)=vhigh   rise=1  td=31n  > /dev/null
meas tran tf_eva_hi     when v(eva)=vhigh   fall=1  td=36n  > /dev/null
meas tran tf_eva_lo     when v(eva)=vlow    fall=1  td=36n  > /dev/null
meas tran tf_pch_hi     when v(pch)=vhigh   fall=1  td=31n  > /dev/null
meas tran tf_pch_lo     when v(pch)=vlow    fall=1  td=31n  > /dev/null
meas tran tr_pch_lo     when v(pch)=vlow    rise=1  td=36n  > /dev/null
meas tran tr_pch_hi     when v(pch)=vhigh   rise=1  td=36n  > /dev/null
meas tran tr_pchb_lo    when v(pchb)=vlow   rise=1  td=31n  > /dev/null
meas tran tr_pchb_hi    when v(pchb)=vhigh  rise=1  td=31n  > /dev/null
meas tran tf_pchb_hi    when v(pchb)=vhigh  fall=1  td=36n  > /dev/null
meas tran tf_pchb_lo    when v(pchb)=vlow   fall=1  td=36n  > /dev/null
meas tran tf_hdrb_hi    when v(hdrb)=vhigh  fall=1  td=31n  > /dev/null
meas tran tf_hdrb_lo    when v(hdrb)=vlow   fall=1  td=31n  > /dev/null
meas tran tr_hdrb_lo    when v(hdrb)=vlow   rise=1  td=36n  > /dev/null
meas tran tr_hdrb_hi    when v(hdrb)=vhigh  rise=1  td=36n  > /dev/null

* ---- supply and input charge ----
meas tran i_block  avg    i(VBLK)  from=31n    to=41n    > /dev/null
meas tran q_clk    integ  i(VCIN)  from=31.8n  to=32.8n  > /dev/null

* ---- figures ----
let t_clk_eva_ns       = (tm_eva_rise - tm_clk_rise)*1e9
let t_gap_ns           = (tm_eva_rise - tm_pch_fall)*1e9
let t_gap_fall_ns      = (tm_pch_rise - tm_eva_fall)*1e9
let t_gap_fall_pchb_ns = (tm_pchb_fall - tm_eva_fall)*1e9
let t_eva_hdrb_ns      = (tm_hdrb_fall - tm_eva_rise)*1e9
let skew_pch_ps        = abs(tm_pchb_rise - tm_pch_fall)*1e12

* HDRB rising to EVA falling, positive when HDRB is back high first
let t_hdrb_eva_fall_ns = (tm_eva_fall - tm_hdrb_rise)*1e9

* EVA at 10 % rising after PCH at 10 % falling and PCHB at 90 % rising,
* positive when both switches are off before EVA starts
let t_off_last         = tf_pch_lo
if tr_pchb_hi > tf_pch_lo
  let t_off_last       = tr_pchb_hi
end
let t_gap_clean_ns     = (tr_eva_lo - t_off_last)*1e9

let t_rise_eva_ps      = (tr_eva_hi - tr_eva_lo)*1e12
let t_fall_eva_ps      = (tf_eva_lo - tf_eva_hi)*1e12
compose edges values (tf_pch_lo - tf_pch_hi) (tr_pch_hi - tr_pch_lo) (tr_pchb_hi - tr_pchb_lo) (tf_pchb_lo - tf_pchb_hi) (tf_hdrb_lo - tf_hdrb_hi) (tr_hdrb_hi - tr_hdrb_lo)
let t_edge_max_ps      = vecmax(edges)*1e12

let power_uw           = -i_block*v(vdd_blk)[0]*1e6
let cin_ff             = abs(q_clk)/v(vdd_blk)[0]*1e15

echo "t_clk_eva_ns = $&t_clk_eva_ns"
echo "t_gap_ns = $&t_gap_ns"
echo "t_gap_clean_ns = $&t_gap_clean_ns"
echo "t_gap_fall_ns = $&t_gap_fall_ns"
echo "t_gap_fall_pchb_ns = $&t_gap_fall_pchb_ns"
echo "t_eva_hdrb_ns = $&t_eva_hdrb_ns"
echo "t_hdrb_eva_fall_ns = $&t_hdrb_eva_fall_ns"
echo "skew_pch_ps = $&skew_pch_ps"
echo "t_rise_eva_ps = $&t_rise_eva_ps"
echo "t_fall_eva_ps = $&t_fall_eva_ps"
echo "t_edge_max_ps = $&t_edge_max_ps"
echo "power_uw = $&power_uw"
echo "cin_ff = $&cin_ff"
.endc

.end
