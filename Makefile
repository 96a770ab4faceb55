# ============================================================================
# Makefile    TOMET entropy tile build, tests and sign-off
# ============================================================================

PYTHON  ?= python3
CONFIG  := signoff/tomet.toml
CORNERS := tt ss_cold ff_hot

.PHONY: all decks test pytest signoff tile clean

all: decks

# ---- generated decks ----
decks: build/decks/tile.sp

build/decks/tile.sp: benches/make_tile.py benches/tile.sp.in
	mkdir -p build/decks
	$(PYTHON) benches/make_tile.py $@

# ---- tests ----
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: decks
	signoff run $(CONFIG)

# ---- tile at typical ----
tile:
	signoff sim $(CONFIG) tile --corner tt
	signoff sim $(CONFIG) resolve --corner tt
	signoff sim $(CONFIG) power --corner tt

clean:
	rm -rf build
