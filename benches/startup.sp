* TOMET start-up bench: bias current after supply ramps of 1 us and 1 ms
* ============================================================================
* startup.sp    bias cell start-up from a supply ramp
* ============================================================================
.param tramp=1u
.csparam supply={vdd}

* ---- ramped supplies ----
* The bias cell has a supply of its own, so that its current is seen apart
* from the feeds. The DC value serves the operating point only, and both
* transients start from 0 V.
VDDB   vddb   0      DC {vdd} PWL(0 0 {tramp} {vdd})
VDDL   vddl   0      DC {vdd} PWL(0 0 {tramp} {vdd})

* ---- bias and its load ----
* Load and core are held in pre-charge with SUBVDD high, so both feeds run
* into their diode loads and a feed current is half the load's supply current.
XBIAS  vbp    vddb   0      tomet_bias
XLOAD  a      b      vpc    vddl   vddl   vbp    vddl   0      tomet_load
XCORE  a      b      vpc    vddl   0      0      vddl   vddl   0      tomet_core

* The nodeset only steers the operating point toward the running state.
* Whether the cell starts by itself is what the two ramps show.
.nodeset v(vbp)={vdd-0.7} v(xbias.g)=0.25 v(xbias.d1)=0.6

.option method=gear reltol=1e-4
.save i(vddl) i(vddb)

.control
* ---- reference from the operating point ----
* A self-biased cell can also rest at zero current. The reference must be
* the running state, so an operating point with a feed current under 1 uA
* prints no figure and exits non-zero, and the row fails.
op
let feed_op = -i(vddl)/2
set feed_ref = "$&feed_op"
if $feed_ref lt 1e-6
  echo "bias cell off at the operating point, no reference"
  quit 1
end

* ---- fast ramp ----
tran 10n 3.2u 0 10n
meas tran feed_fast find i(vddl) at=3u
let error_fast = abs(-feed_fast/2 - $feed_ref)/$feed_ref*100
set error_fast_value = "$&error_fast"

* ---- slow ramp ----
alterparam tramp = 1e-3
reset
tran 1u 1.004m 0 1u
meas tran feed_slow find i(vddl) at=1.002m
meas tran bias_slow find i(vddb) at=1.002m
let error_slow = abs(-feed_slow/2 - $feed_ref)/$feed_ref*100
let bias_uw = -bias_slow*supply*1e6

* ---- figures ----
let feed_ua = $feed_ref*1e6
let error_fast_pct = $error_fast_value
let error_slow_pct = error_slow
let bias_error_pct = max(error_fast_pct, error_slow_pct)
echo "feed_ua = $&feed_ua"
echo "bias_uw = $&bias_uw"
echo "error_fast_pct = $&error_fast_pct"
echo "error_slow_pct = $&error_slow_pct"
echo "bias_error_pct = $&bias_error_pct"
.endc
.end
