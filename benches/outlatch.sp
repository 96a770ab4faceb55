* tomet_outlatch testbench
* ============================================================================
* outlatch.sp    output latch timing, decisions and power
* ============================================================================

.option method=gear reltol=1e-4

* ---- supplies ----
* The block has its own source so that power_uw is the block alone.
VDD      vdd     0  {vdd}
VLATCH   vlatch  0  {vdd}

* ---- clock and evaluate ----
VCLK     clk_source  0  PWL(0 0  2n 0  2.05n {vdd}  7n {vdd}  7.05n 0  10n 0  r=0)
XEVA     eva  clk_source  vdd 0  sg13g2_buf_4
XCLK     clk  clk_source  vdd 0  sg13g2_buf_4

* ---- core stand-ins ----
* Evaluate rises at 2 ns and every 10 ns after. Cycle 0 (B wins) sets a known
* bit, cycles 1 and 2 resolve rail to rail (A, then B). Cycles 3 to 6 hold
* 20 mV for the whole evaluate phase at 0.6 V (A high), 0.15 V (B high),
* VDD (A high) and 0.6 V (B high), so each decision rests on the sense stage.
VA       a_source  0  PWL(
+ 0      0.6       2.2n   0.6       2.8n   0          7n     0          7.5n   0.6
+ 12.2n  0.6       12.8n  {vdd}     17n    {vdd}      17.5n  0.6
+ 22.2n  0.6       22.8n  0         27n    0          27.5n  0.6
+ 32.2n  0.6       32.5n  0.61      37n    0.61       37.5n  0.6
+ 42.2n  0.6       42.5n  0.14      47n    0.14       47.5n  {vdd}
+ 52.2n  {vdd}     52.5n  {vdd}     57n    {vdd}      57.5n  0.6
+ 62.2n  0.6       62.5n  0.59      67n    0.59       67.5n  0.6 )
VB       b_source  0  PWL(
+ 0      0.6       2.2n   0.6       2.8n   {vdd}      7n     {vdd}      7.5n   0.6
+ 12.2n  0.6       12.8n  0         17n    0          17.5n  0.6
+ 22.2n  0.6       22.8n  {vdd}     27n    {vdd}      27.5n  0.6
+ 32.2n  0.6       32.5n  0.59      37n    0.59       37.5n  0.6
+ 42.2n  0.6       42.5n  0.16      47n    0.16       47.5n  {vdd}
+ 52.2n  {vdd}     52.5n  {vdd-0.02} 57n   {vdd-0.02} 57.5n  0.6
+ 62.2n  0.6       62.5n  0.61      67n    0.61       67.5n  0.6 )
XRA      a_source  a  0  rppd  w=1u  l=7.5u
XRB      b_source  b  0  rppd  w=1u  l=7.5u
CA       a  0  90f
CB       b  0  90f

* ---- block ----
* Zero-volt sources read the charge drawn by the sense inputs.
VSENSEA  a  a_pin  0
VSENSEB  b  b_pin  0
XDUT     a_pin b_pin eva bit vlatch 0  tomet_outlatch

* ---- load ----
XFLOP    flop_q flop_qn clk bit vdd vdd 0  sg13g2_dfrbp_1
CWIRE    bit  0  5f

.control
save v(vdd) v(eva) v(bit) v(a) v(b) v(xdut.sae) v(xdut.resetb) vlatch#branch vsensea#branch vsenseb#branch
tran 5p 72n

meas tran vsupply find v(vdd) at=1n
let half = vsupply/2

* ---- sense enable ----
meas tran t_sae trig v(eva) val=$&half rise=1 td=11n targ v(xdut.sae) val=$&half rise=1 td=11n
let t_eva_sae_ns = t_sae*1e9

* ---- decision time ----
* BIT is cleared to 0 after each EVA edge and only setb can raise it, so an
* A win is read where BIT rises and a B win where resetb falls and commits
* the latch, one gate ahead of where BIT would fall.
meas tran t_bit_a  trig v(eva) val=$&half rise=1 td=11n targ v(bit) val=$&half rise=1 td=11n
meas tran t_bit_b  trig v(eva) val=$&half rise=1 td=21n targ v(xdut.resetb) val=$&half fall=1 td=21n
meas tran t_slow_1 trig v(eva) val=$&half rise=1 td=31n targ v(bit) val=$&half rise=1 td=31n
meas tran t_slow_2 trig v(eva) val=$&half rise=1 td=41n targ v(xdut.resetb) val=$&half fall=1 td=41n
meas tran t_slow_3 trig v(eva) val=$&half rise=1 td=51n targ v(bit) val=$&half rise=1 td=51n
meas tran t_slow_4 trig v(eva) val=$&half rise=1 td=61n targ v(xdut.resetb) val=$&half fall=1 td=61n
let t_eva_bit_ns = max(t_bit_a, t_bit_b)*1e9
let t_eva_bit_slow_ns = max(max(t_slow_1, t_slow_2), max(t_slow_3, t_slow_4))*1e9

* ---- held bits ----
* Each bit is read at the end of the pre-charge phase that follows it.
meas tran v_a_win  find v(bit) at=21.9n
meas tran v_b_win  find v(bit) at=31.9n
meas tran v_slow_1 find v(bit) at=41.9n
meas tran v_slow_2 find v(bit) at=51.9n
meas tran v_slow_3 find v(bit) at=61.9n
meas tran v_slow_4 find v(bit) at=71.9n
let bit_a_win     = v_a_win/vsupply
let bit_b_win     = v_b_win/vsupply
let bit_slow      = v_slow_1/vsupply
let bit_slow_low  = v_slow_2/vsupply
let bit_slow_high = v_slow_3/vsupply
let bit_slow_b    = v_slow_4/vsupply

* ---- hold through pre-charge ----
meas tran v_high_min min v(bit) from=17n to=21.9n
meas tran v_low_max  max v(bit) from=27n to=31.9n
let glitch_mv = max(vsupply - v_high_min, v_low_max)*1e3

* ---- input load ----
* Charge into each input over its rising cycle, divided by the swing.
meas tran q_a       integ vsensea#branch from=12n to=16.9n
meas tran v_a_start find v(a) at=12n
meas tran v_a_end   find v(a) at=16.9n
meas tran q_b       integ vsenseb#branch from=22n to=26.9n
meas tran v_b_start find v(b) at=22n
meas tran v_b_end   find v(b) at=26.9n
let cin_a_ff = q_a/(v_a_end - v_a_start)*1e15
let cin_b_ff = q_b/(v_b_end - v_b_start)*1e15

* ---- power ----
* Averaged over cycles 1 and 2, in which BIT toggles every cycle.
meas tran i_latch avg vlatch#branch from=12n to=32n
let power_uw = -i_latch*vsupply*1e6

* ---- figures ----
echo "t_eva_sae_ns = $&t_eva_sae_ns"
echo "t_eva_bit_ns = $&t_eva_bit_ns"
echo "t_eva_bit_slow_ns = $&t_eva_bit_slow_ns"
echo "bit_a_win = $&bit_a_win"
echo "bit_b_win = $&bit_b_win"
echo "bit_slow = $&bit_slow"
echo "bit_slow_low = $&bit_slow_low"
echo "bit_slow_high = $&bit_slow_high"
echo "bit_slow_b = $&bit_slow_b"
echo "glitch_mv = $&glitch_mv"
echo "cin_a_ff = $&cin_a_ff"
echo "cin_b_ff = $&cin_b_ff"
echo "power_uw = $&power_uw"
.endc

.end
