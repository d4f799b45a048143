# Kolvar LNA: make targets. Every simulation goes through the sign-off's own corner header
# (`signoff sim`), so a bench by hand sees the same models, corner passives and seed as sign-off.
#
#   make bench [CORNER=tt VDD=1.8 T=27]   trim, then sp (S-parameters, NF, mu) and iip3 at one point
#   make trim [DIE=tt | DIE=ff_seed3]      trim one simulated die at 27 C, 1.8 V; print its codes
#   make sizing                            the core's sizing sweep (docs/sizing/)
#   make test                              pytest, then the whole sign-off run
#   make signoff                           the whole sign-off run alone
#   make layout extract model datasheet    not built yet: each fails and says so (signoff/pending)

PYTHON  ?= python3
CONFIG  := signoff/kolvar.toml
CORNER  ?= tt
VDD     ?= 1.8
T       ?= 27
DIE     ?= tt
DEPS    := build/.deps

.PHONY: bench trim sizing test pytest signoff layout extract model datasheet clean

# Python packages install on first use (and again when requirements.txt changes).
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

bench: $(DEPS)
	signoff sim $(CONFIG) sp iip3 --corner $(CORNER) --at temp=$(T) --at vdd=$(VDD) --samples 0

# DIE is a process corner, optionally with a mismatch sample: tt, ss, ff, tt_seed3, ff_seed3 ...
trim: $(DEPS)
	@$(PYTHON) -m kolvar.trim_die $(CONFIG) $(DIE)

sizing: $(DEPS)
	$(PYTHON) -m kolvar.sizing

pytest: $(DEPS)
	$(PYTHON) -m pytest -q tests

test: pytest signoff

signoff: $(DEPS)
	signoff run $(CONFIG)

layout extract model datasheet:
	@echo "make $@: not built yet; it stands on signoff/pending (see README, Status)" >&2
	@exit 1

clean:
	rm -rf build
