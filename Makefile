# ============================================================================
# Makefile    TOMET entropy tile build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/tomet.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all decks layout png plots test pytest signoff tile fit crossings clean

all: decks

# ---- generated decks ----
# signoff reads the drawn core from build/gds, so the decks need it too.
decks: build/decks/tile.sp layout

build/decks/tile.sp: benches/make_tile.py benches/tile.sp.in
	mkdir -p build/decks
	$(PYTHON) benches/make_tile.py $@

# ---- drawn core ----
KLAYOUT      ?= klayout
PDK_ROOT     ?= /opt/pdk
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/gds/tomet_core.gds

build/gds/tomet_core.gds: layout/tomet_core.py
	@echo "layout: drawing the core on the PDK's PCells"
	$(KLAYOUT) -zz -r layout/tomet_core.py -rd out=$@

png: layout/tomet_core.py
	$(KLAYOUT) -zz -r layout/tomet_core.py -rd out=build/gds/tomet_core.gds -rd png=doc/tomet_core.png

# ---- tests ----
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: decks
	@echo "pending: every figure, cell and fault not met or built yet (signoff/pending)"
	@cat signoff/pending
	signoff run $(CONFIG)
	@echo "fit: drift split and median entropy of the offset bench's 40 seeds (median is not a signoff statistic)"
	$(PYTHON) -m tomet.fit build/signoff/tomet/spec/offset
	signoff run signoff/tomet_core.toml

# ---- residual fit of the last offset run ----
fit:
	$(PYTHON) -m tomet.fit build/signoff/tomet/spec/offset

# ---- datasheet plots of the last sign-off run ----
plots:
	$(PYTHON) -m tomet.plots build/signoff/tomet/spec --out doc

# ---- crossings of the specified ranges, outside CI ----
CROSSINGS := sf,fs,ss_hot_low,ff_hot_low,ss_cold_high,ff_cold_high,ss_passives_fast,ff_passives_slow
crossings: decks
	signoff sim benches/crossings.toml clkgen resolve startup outlatch trim_dac \
		--corner $(CROSSINGS) --out build/crossings

# ---- tile at typical ----
# The benches simulate the drawn core, so it is built first.
tile: decks
	@echo "tile: 128 decisions at +-2.5 mV, typical corner (a few minutes)"
	signoff sim $(CONFIG) tile --corner tt
	@echo "tile: decision time for a 1 mV input, typical corner"
	signoff sim $(CONFIG) resolve --corner tt
	@echo "tile: supply power at 100 MHz, typical corner"
	signoff sim $(CONFIG) power --corner tt

clean:
	rm -rf build
