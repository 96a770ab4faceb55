* TOMET core bench: regeneration from a 1 mV input, both signs
* ============================================================================
* core.sp    core split time and sign from a 1 mV input
* ============================================================================
.param amp=0.1 sign=1 vcm=0.6
.csparam supply={vdd}

* ---- supply and static pins ----
VDD    vdd    0      {vdd}
VSUB   subvdd 0      {vdd}
VT0    t0     0      0
VT1    t1     0      0
VT2    t2     0      0
VT3    t3     0      0
VT4    t4     0      0
VT5    t5     0      0
VT6    t6     0      0

* ---- phases through kit buffers ----
* One decision from the pre-charged operating point: PCH falls at 2 ns,
* EVA rises 0.3 ns later and HDRB falls 0.8 ns after EVA, the latest that
* the timing budget allows.
VPCH   pch_in   0    PWL(0 {vdd} 2n {vdd} 2.05n 0)
VPCHB  pchb_in  0    PWL(0 0 2n 0 2.05n {vdd})
VEVA   eva_in   0    PWL(0 0 2.3n 0 2.35n {vdd})
VHDRB  hdrb_in  0    PWL(0 {vdd} 3.1n {vdd} 3.15n 0)
XBPCH  pch    pch_in   vdd 0 sg13g2_buf_4
XBPCHB pchb   pchb_in  vdd 0 sg13g2_buf_4
XBEVA  eva    eva_in   vdd 0 sg13g2_buf_8
XBHDRB hdrb   hdrb_in  vdd 0 sg13g2_buf_4

* ---- injection in the gap ----
VINA   ina    0      PWL(0 {vcm} 2.15n {vcm} 2.19n {vcm+sign*amp/2})
VINB   inb    0      PWL(0 {vcm} 2.15n {vcm} 2.19n {vcm-sign*amp/2})
XRA    ina    ina2   0 rppd w=1u l=3.8u b=0
XRB    inb    inb2   0 rppd w=1u l=3.8u b=0
XCA    ina2   a      cap_cmim w=3u l=3u
XCB    inb2   b      cap_cmim w=3u l=3u

* ---- core and the stages on its nodes ----
* The neighbours of the tile load A and B: sub-VDD pre-charge loads and
* feeds, trim legs at code 0 and the output latch.
.include cells/tomet_load.spice
.include cells/tomet_bias.spice
.include cells/tomet_trim.spice
.include cells/tomet_outlatch.spice
XDUT   a b vpc pch pchb eva hdrb vdd 0                   tomet_core
XLOAD  a b vpc pch subvdd vbp vdd 0                      tomet_load
XBIAS  vbp vdd 0                                         tomet_bias
XTRIM  a b eva vbp t0 t1 t2 t3 t4 t5 t6 vdd 0            tomet_trim
XOUT   a b eva bit vdd 0                                 tomet_outlatch
XBITL  bitb bit vdd 0 sg13g2_inv_1

.option method=gear reltol=1e-4
.save v(a) v(b) v(eva)

.control
let half = supply/2

* ---- coupling ratio, 100 mV source step ----
tran 10p 2.3n 0 20p
let diff = v(a) - v(b)
meas tran d_before find diff at=2.1n > /dev/null
meas tran d_after find diff at=2.28n > /dev/null
let ratio = (d_after - d_before)/0.1
let source_amp = 1e-3/ratio
set ratio_value = "$&ratio"
set amp_value = "$&source_amp"
alterparam amp = $amp_value
reset

* ---- +1 mV ----
tran 10p 5.3n 0 20p
let diff = v(a) - v(b)
let split = abs(diff)
meas tran t_eva when v(eva)=$&half rise=1 > /dev/null
meas tran in_pos find diff at=2.28n > /dev/null
meas tran end_pos find diff at=5.3n > /dev/null
meas tran t_pos when split=0.1 rise=1 from=2.28n > /dev/null
let late_pos = t_pos - t_eva
set late_pos_value = "$&late_pos"
set in_pos_value = "$&in_pos"
set end_pos_value = "$&end_pos"
alterparam sign = -1
reset

* ---- -1 mV ----
tran 10p 5.3n 0 20p
let diff = v(a) - v(b)
let split = abs(diff)
meas tran t_eva when v(eva)=$&half rise=1 > /dev/null
meas tran in_neg find diff at=2.28n > /dev/null
meas tran end_neg find diff at=5.3n > /dev/null
meas tran t_neg when split=0.1 rise=1 from=2.28n > /dev/null
let late_neg = t_neg - t_eva

* ---- figures ----
let t_split_ns = max($late_pos_value, late_neg)*1e9
let right_sign = ($end_pos_value gt 0) * (end_neg lt 0)
let input_pos_mv = $in_pos_value*1e3
let input_neg_mv = in_neg*1e3
let coupling = $ratio_value
echo "t_split_ns = $&t_split_ns"
echo "right_sign = $&right_sign"
echo "input_pos_mv = $&input_pos_mv"
echo "input_neg_mv = $&input_neg_mv"
echo "coupling_ratio = $&coupling"
.endc
.end
