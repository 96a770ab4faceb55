* TOMET power bench: whole tile at 100 Mb/s
* ============================================================================
* power.sp    whole-tile supply power at 100 MHz
* ============================================================================
.param vcm=0.6 amp=0.06
.csparam supply={vdd}

* ---- clock through a kit buffer ----
VCLK   clkin  0      PULSE(0 {vdd} 5n 50p 50p 4.95n 10n)

* ---- injection, alternating sign, about +-5 mV ----
VINA   ina    0      PULSE({vcm-amp/2} {vcm+amp/2} 15.3n 40p 40p 9.96n 20n)
VINB   inb    0      PULSE({vcm+amp/2} {vcm-amp/2} 15.3n 40p 40p 9.96n 20n)

* The tile's supply VDD is measured alone. The clock buffer and the
* flip-flop hang on the bench supply VDDB.
.include cells/tomet_tile.spice
.include benches/tile_bench.inc

.option method=gear reltol=1e-4
.save i(vdd) v(bit)

.control
tran 20p 85n 0 50p
meas tran supply_charge integ i(vdd) from=25n to=85n
let power_uw = -supply_charge*supply/60e-9*1e6
echo "power_uw = $&power_uw"
.endc
.end
