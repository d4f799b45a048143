# Kolvar LNA: make targets. Every simulation goes through the sign-off's own corner header
# (`signoff sim`), so a bench by hand sees the same models, corner passives and seed as sign-off,
# and the same netlist: the drawn core's and bias's extraction (so the benches need `make layout` first).
#
#   make bench [CORNER=tt VDD=1.8 T=27]   trim, then sp (S-parameters, NF, mu) and iip3 at one point
#   make trim [DIE=tt | DIE=ff_seed3]      trim one simulated die at 27 C, 1.8 V; print its codes
#   make sizing                            the core's sizing sweep (doc/sizing/)
#   make test                              the layout, pytest (it reads the macro's LEF), then the five sign-off runs
#   make layout                            the core, the bias and the macro drawn by Magic (layout/kolvar_core.tcl,
#                                          kolvar_bias.tcl, kolvar_macro.tcl) into build/layout, the macro's LEF
#                                          and its antenna check
#   make extract                           the sign-off's extraction of the drawn core (build/extracted)
#   make extract-shielded                  the project's own shielded extraction of the drawn core (review
#                                          R25: the MIM plane between metal3 and metal4 in a copy of the
#                                          kit's Magic deck) into build/shielded; prints both totals
#   make layout-png                        doc/kolvar_core_layout.png, doc/kolvar_bias_layout.png and
#                                          doc/kolvar_macro_layout.png, the layouts' pictures (committed)
#   make signoff                           the layout, then the five sign-off runs: the core, the bias and
#                                          the macro alone, the specification's rows, then the sp rows on
#                                          the shielded extraction (review R25)
#   make datasheet                         doc/datasheet.md and its plots from the last sign-off run (make
#                                          signoff); runs the inductor-tolerance bench (R19) when missing
#   make model [CORNER=tt]                 fit the Verilog-A model at one corner, compare, print the errors per code

PYTHON  ?= python3
CONFIG  := signoff/kolvar.toml
CORNER  ?= tt
VDD     ?= 1.8
T       ?= 27
DIE     ?= tt
DEPS    := build/.deps

.PHONY: bench trim sizing test pytest signoff layout extract extract-shielded layout-png model datasheet clean

# Python packages install on first use (and again when requirements.txt changes).
$(DEPS): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p $(dir $@) && touch $@

bench: $(DEPS) layout
	signoff sim $(CONFIG) sp iip3 --corner $(CORNER) --at temp=$(T) --at vdd=$(VDD) --samples 0

# DIE is a process corner, optionally with a mismatch sample: tt, ss, ff, tt_seed3, ff_seed3 ...
trim: $(DEPS) layout
	@$(PYTHON) -m kolvar.trim_die $(CONFIG) $(DIE)

sizing: $(DEPS)
	$(PYTHON) -m kolvar.sizing

# The tests read the built layout's LEF (tests/test_lef.py), so the layout comes first.
pytest: $(DEPS) layout
	$(PYTHON) -m pytest -q tests

test: pytest signoff

# The five configurations: the drawn cells, each alone (DRC, LVS, extraction, its own row): the
# core, the bias, and the macro that joins them (with its LEF); then the specification's rows,
# whose benches simulate the sign-off's extraction of the two leaves (core and bias); then the sp
# rows on the project's shielded extraction of the core (review R25), made just before its run.
# The layout is built first: the sign-off builds nothing.
signoff: $(DEPS) layout
	signoff run signoff/kolvar_core.toml
	signoff run signoff/kolvar_bias.toml
	signoff run signoff/kolvar_macro.toml
	signoff run $(CONFIG)
	$(MAKE) --no-print-directory extract-shielded
	signoff run signoff/kolvar_shielded.toml

# The core drawn by its script from the kit's generators; Magic writes every cell into build/layout.
# The macro's script (layout/kolvar_macro.tcl) builds the core and the bias again, places and wires
# them, and writes kolvar_macro.gds and kolvar_macro.lef; then Magic's antenna check on the whole
# macro (layout/antenna.tcl, in build/antenna) fails the target on any violation, or when its
# report or its count is missing.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_SRC := $(wildcard layout/*.tcl)
layout: build/layout/kolvar_core.mag build/layout/kolvar_bias.mag build/layout/kolvar_macro.mag \
        build/antenna/kolvar_macro.antenna
build/layout/kolvar_core.mag: $(LAYOUT_SRC)
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kolvar_core.tcl > magic.log 2>&1 \
	  || { tail -n 30 magic.log >&2; exit 1; }
	@grep -q "^kolvar_core built" build/layout/magic.log || { tail -n 30 build/layout/magic.log >&2; exit 1; }

# The bias (kolvar_bias) by its own script, in the same folder.
build/layout/kolvar_bias.mag: layout/kolvar_bias.tcl layout/common.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kolvar_bias.tcl > magic_bias.log 2>&1 \
	  || { tail -n 30 magic_bias.log >&2; exit 1; }
	@grep -q "^kolvar_bias built" build/layout/magic_bias.log || { tail -n 30 build/layout/magic_bias.log >&2; exit 1; }

build/layout/kolvar_macro.mag: $(LAYOUT_SRC) build/layout/kolvar_core.mag build/layout/kolvar_bias.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/kolvar_macro.tcl > macro.log 2>&1 \
	  || { tail -n 30 macro.log >&2; exit 1; }
	@grep "^kolvar_macro built" build/layout/macro.log || { tail -n 30 build/layout/macro.log >&2; exit 1; }
	@touch $@    # writeall also rewrites the core's cells, maybe after this one

build/antenna/kolvar_macro.antenna: build/layout/kolvar_macro.mag layout/antenna.tcl
	@mkdir -p build/antenna && rm -f $@
	cd build/antenna && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/antenna.tcl > antenna.log 2>&1 \
	  || { tail -n 30 antenna.log >&2; exit 1; }
	@cd build/antenna; \
	  n=$$(sed -n 's/^antenna feedback areas: \([0-9][0-9]*\)$$/\1/p' antenna.log); \
	  if ! grep -q "^Running antenna checks" antenna.log || ! grep -q "^antennacheck finished" antenna.log \
	     || [ -z "$$n" ]; then echo "antenna check: no report or no count in build/antenna/antenna.log" >&2; exit 1; fi; \
	  v=$$(grep -c "Antenna violation detected" antenna.log); \
	  echo "antennacheck kolvar_macro (flat): $$v violations, $$n feedback areas"; \
	  if [ "$$v" -ne 0 ] || [ "$$n" -ne 0 ]; then grep -A3 "Antenna violation detected" antenna.log >&2; exit 1; fi; \
	  echo "$$v violations" > kolvar_macro.antenna

extract: layout
	signoff extract signoff/kolvar_core.toml kolvar_core

# The project's own shielded extraction (kolvar/shielded_extraction.py, review R25), beside the
# sign-off's (which it checks its devices and its control total against): build/shielded.
extract-shielded: extract
	$(PYTHON) -m kolvar.shielded_extraction

layout-png: layout
	$${PYTHON_EXE:-python3} layout/png.py build/layout/kolvar_core.gds doc/kolvar_core_layout.png
	$${PYTHON_EXE:-python3} layout/png.py build/layout/kolvar_bias.gds doc/kolvar_bias_layout.png
	$${PYTHON_EXE:-python3} layout/png.py build/layout/kolvar_macro.gds doc/kolvar_macro_layout.png

# The behavioural model at one corner: the model bench through the sign-off, then its table of
# errors per code (kolvar/model_table.py). About 12 minutes a corner on one thread.
model: $(DEPS) layout
	@$(PYTHON) -m kolvar.model_table $(CONFIG) $(CORNER)

# The datasheet (kolvar/datasheet.py): doc/datasheet.md and its plots (doc/datasheet/, committed),
# Touchstone files (build/datasheet/, never committed), from the last sign-off run in
# build/signoff/kolvar (make signoff; not rerun here: 15+ minutes) with the model bench's outputs,
# and from the inductor-tolerance runs (R19). It fails, saying what is missing and which command
# makes it, when an input is missing or does not parse.
# The inductor-tolerance bench at tt and ss, -40 C, 1.62 V (the point where the dies read their least
# S21), on the extracted core: run when its stamp is missing (about 5 minutes, two runs at a time).
# `signoff sim` empties its folder first, so the stamp leaves with an earlier run.
INDUCTORS_DIR   := build/signoff/kolvar.sim.inductors
INDUCTORS_STAMP := $(INDUCTORS_DIR)/datasheet.stamp
INDUCTORS_SIM   := signoff sim $(CONFIG) inductors --corner tt,ss --at temp=-40 --at vdd=1.62 --samples 0 -j 2

datasheet: $(DEPS) layout $(INDUCTORS_STAMP)
	$(PYTHON) -m kolvar.datasheet

$(INDUCTORS_STAMP): | layout
	$(INDUCTORS_SIM) --out $(INDUCTORS_DIR)
	echo "$(INDUCTORS_SIM) --out $(INDUCTORS_DIR)" > $@

clean:
	rm -rf build
