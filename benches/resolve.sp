* TOMET resolve bench: 1 mV decisions, EVA and CLK to BIT
* ============================================================================
* resolve.sp    decision time for a 1 mV input
* ============================================================================
.param tgap=0.3n amp=0.1 vcm=0.6
.csparam supply={vdd}

* ---- clock through a kit buffer ----
VCLK   clkin  0      PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)

* ---- injection, -1, +1, -1 mV in cycles 0, 1, 2 ----
VINA   ina    0      PWL(0 {vcm} {5n+tgap} {vcm} {5n+tgap+40p} {vcm-amp/2} 11n {vcm-amp/2} 11.04n {vcm}
+                        {15n+tgap} {vcm} {15n+tgap+40p} {vcm+amp/2} 21n {vcm+amp/2} 21.04n {vcm}
+                        {25n+tgap} {vcm} {25n+tgap+40p} {vcm-amp/2} 31n {vcm-amp/2} 31.04n {vcm})
VINB   inb    0      PWL(0 {vcm} {5n+tgap} {vcm} {5n+tgap+40p} {vcm+amp/2} 11n {vcm+amp/2} 11.04n {vcm}
+                        {15n+tgap} {vcm} {15n+tgap+40p} {vcm-amp/2} 21n {vcm-amp/2} 21.04n {vcm}
+                        {25n+tgap} {vcm} {25n+tgap+40p} {vcm+amp/2} 31n {vcm+amp/2} 31.04n {vcm})
.include cells/tomet_tile.spice
.include benches/tile_bench.inc

.option method=gear reltol=1e-4
.save v(a) v(b) v(bit) v(clk) v(xtile.pch) v(xtile.eva) v(xtile.xout.resetb)
.save v(xtile.xout.sae) v(xtile.xout.q) v(xtile.xout.qb) v(xtile.hdrb) v(xtile.xcore.tail)

.control
let half = supply/2

* ---- gap of the first cycle ----
tran 20p 8n 0 50p
meas tran t_pch when v(xtile.pch)=$&half fall=1 from=5n
meas tran t_eva when v(xtile.eva)=$&half rise=1 from=5n
let gap_mid = (t_pch + t_eva)/2 - 5e-9
let before = t_pch + 10e-12
let after = t_eva - 40e-12
set gap_value = "$&gap_mid"
set before_at = "$&before"
set after_at = "$&after"
alterparam tgap = $gap_value
reset

* ---- coupling ratio, 100 mV source step ----
tran 20p 8n 0 50p
meas tran cm_before find v(a) at=$before_at
meas tran cm_after find v(a) at=$after_at
meas tran cmb_before find v(b) at=$before_at
meas tran cmb_after find v(b) at=$after_at
let ratio = ((cmb_after - cm_after) - (cmb_before - cm_before))/0.1
let drift = ((cm_after + cmb_after) - (cm_before + cmb_before))/2
let source_amp = 1e-3/ratio
set ratio_value = "$&ratio"
set drift_value = "$&drift"
set amp_value = "$&source_amp"
alterparam amp = $amp_value
reset

* ---- three decisions at -1, +1, -1 mV ----
* BIT is cleared to 0 after each EVA edge and only setb can raise it, so a 1
* is read where BIT rises and a 0 where resetb falls and
* commits the latch, one gate ahead of where BIT would fall.
tran 20p 33n 0 50p
meas tran t_eva1 when v(xtile.eva)=$&half rise=1 from=15n
meas tran t_clk1 when v(clk)=$&half rise=1 from=14.5n
meas tran t_up when v(bit)=$&half rise=1 from=15n
meas tran t_eva2 when v(xtile.eva)=$&half rise=1 from=25n
meas tran t_clk2 when v(clk)=$&half rise=1 from=24.5n
meas tran t_down when v(xtile.xout.resetb)=$&half fall=1 from=25n
meas tran vpre find v(a) at=14.9n

* ---- release and NMOS phase ----
* TAIL is read where EVA crosses half the supply and 50 ps later. The gain
* is the change of the split where HDRB falls over the change of the split
* just before EVA rises, between the +1 and -1 mV decisions, so that the
* part's own offset drops out.
meas tran t_hdrb1 when v(xtile.hdrb)=$&half fall=1 from=15n
meas tran t_hdrb2 when v(xtile.hdrb)=$&half fall=1 from=25n
let in_at1 = t_eva1 - 40e-12
let in_at2 = t_eva2 - 40e-12
let late_at1 = t_eva1 + 50e-12
set in1_at = "$&in_at1"
set in2_at = "$&in_at2"
set late1_at = "$&late_at1"
set eva1_at = "$&t_eva1"
set hdrb1_at = "$&t_hdrb1"
set hdrb2_at = "$&t_hdrb2"
let diff = v(a) - v(b)
let cm = (v(a) + v(b))/2
meas tran in_pos find diff at=$in1_at
meas tran in_neg find diff at=$in2_at
meas tran split_pos find diff at=$hdrb1_at
meas tran split_neg find diff at=$hdrb2_at
meas tran cm_hdrb find cm at=$hdrb1_at
meas tran tail_eva find v(xtile.xcore.tail) at=$eva1_at
meas tran tail_late find v(xtile.xcore.tail) at=$late1_at
let nmos_gain = (split_pos - split_neg)/(in_pos - in_neg)
let eva_hdrb_ns = (t_hdrb1 - t_eva1)*1e9

* The datasheet's decision plot reads this file from the run folder.
wrdata decision_wave.txt v(clk) v(xtile.eva) v(a) v(b) v(bit)

* ---- latch state when SAE fires, after a 0 and after a 1 ----
meas tran t_sae1 when v(xtile.xout.sae)=$&half rise=1 from=15n
meas tran t_sae2 when v(xtile.xout.sae)=$&half rise=1 from=25n
set sae1_at = "$&t_sae1"
set sae2_at = "$&t_sae2"
meas tran q_sae1 find v(xtile.xout.q) at=$sae1_at
meas tran q_sae2 find v(xtile.xout.q) at=$sae2_at
meas tran qb_sae1 find v(xtile.xout.qb) at=$sae1_at
meas tran qb_sae2 find v(xtile.xout.qb) at=$sae2_at

* ---- imprint of the last bit at the end of pre-charge ----
* Read where PCH starts to fall, because the charge that its edge injects
* is not left by the last decision.
let pch_start = 0.9*supply
meas tran t_end0 when v(xtile.pch)=$&pch_start fall=1 from=14.5n
meas tran t_end1 when v(xtile.pch)=$&pch_start fall=1 from=24.5n
set end0_at = "$&t_end0"
set end1_at = "$&t_end1"
meas tran a_end0 find v(a) at=$end0_at
meas tran b_end0 find v(b) at=$end0_at
meas tran a_end1 find v(a) at=$end1_at
meas tran b_end1 find v(b) at=$end1_at
let imprint_zero_mv = (a_end0 - b_end0)*1e3
let imprint_one_mv = (a_end1 - b_end1)*1e3
let imprint_mv = max(abs(imprint_zero_mv), abs(imprint_one_mv))
let held_state_mv = max(abs(q_sae1 - q_sae2), abs(qb_sae1 - qb_sae2))*1e3
let t_resolve_ns = max(t_up - t_eva1, t_down - t_eva2)*1e9
let t_clk_bit_ns = max(t_up - t_clk1, t_down - t_clk2)*1e9
let cm_drift_mv = $drift_value*1e3
let coupling = $ratio_value
echo "tail_at_eva_v = $&tail_eva"
echo "tail_after_eva_v = $&tail_late"
echo "nmos_gain = $&nmos_gain"
echo "cm_at_hdrb_v = $&cm_hdrb"
echo "eva_to_hdrb_ns = $&eva_hdrb_ns"
echo "t_resolve_ns = $&t_resolve_ns"
echo "t_clk_bit_ns = $&t_clk_bit_ns"
echo "cm_drift_mv = $&cm_drift_mv"
echo "v_precharge_v = $&vpre"
echo "imprint_zero_mv = $&imprint_zero_mv"
echo "imprint_one_mv = $&imprint_one_mv"
echo "imprint_mv = $&imprint_mv"
echo "held_state_mv = $&held_state_mv"
echo "coupling_ratio = $&coupling"

* ---- VDD baseline, release ----
* The pin is altered without a reset, which would restore it.
alter vsub dc = 0
tran 20p 16n 0 50p
meas tran base_eva when v(xtile.eva)=$&half rise=1 from=15n
let base_late_at = base_eva + 50e-12
set base_eva_at = "$&base_eva"
set base_late = "$&base_late_at"
meas tran base_tail find v(xtile.xcore.tail) at=$base_eva_at
meas tran base_tail_late find v(xtile.xcore.tail) at=$base_late
meas tran base_pre find v(a) at=14.9n
echo "tail_at_eva_vdd_v = $&base_tail"
echo "tail_after_eva_vdd_v = $&base_tail_late"
echo "v_precharge_vdd_v = $&base_pre"
.endc
.end
