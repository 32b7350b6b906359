CONFIG := signoff/channel.toml
CONFIGS := signoff/preamp.toml signoff/channel.toml
BENCHES := noise trim inl baseline dc droop return csa_loop shaper_loop peakhold_loop leakage_loop power chain startup gain
BLOCKS := comparator_dc peakhold_droop peakhold_idle peakhold_inl shaper_noise shaper_pulse
CORNERS := tt slow fast
VENV := build/venv
PYTHON := $(VENV)/bin/python

# Bench commands and posts name build/venv/bin/python, so signoff needs the environment made first.
.PHONY: test pytest signoff layout layout-picture extracted chain trim trim-target nodesets noise-breakdown crossings lock venv $(BENCHES)

test: pytest signoff

venv: $(VENV)/ready

# SYSTEM_PYTHON only makes the environment; Debian's own python3 refuses pip outside one.
SYSTEM_PYTHON ?= python3
$(VENV)/ready: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	touch $@

pytest: venv
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails, so that one run reports every check.
signoff: venv layout
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# LAYOUT
# The drawn preamp. PYTHON_EXE is a Python with the klayout module; the environment's own serves where
# it is not set.
PYTHON_EXE ?= $(PYTHON)
layout: build/layout/preamp.gds

build/layout/preamp.gds: layout/preamp.py | venv
	mkdir -p build/layout
	$(PYTHON_EXE) layout/preamp.py $@

# The pictures of the layout in doc/
layout-picture: build/layout/preamp.gds
	$(PYTHON_EXE) layout/picture.py build/layout/preamp.gds doc $(PDK_ROOT)

# signoff's own extraction, the netlist that the channel's benches simulate
extracted: build/extracted/preamp.spice

build/extracted/preamp.spice: build/layout/preamp.gds cells/preamp.sp
	signoff extract signoff/preamp.toml preamp

lock:
	signoff lock

# The channel at the typical corner, with its events printed
chain: venv layout
	signoff sim $(CONFIG) chain --corner tt

# PRODUCTION TRIM
# The search at 27 C and 1.2 V on each process, then the code held at that corner's supply and temperature.
trim: venv layout
	for corner in $(CORNERS); do signoff sim $(CONFIG) trim --corner $$corner || exit 1; done

# The preamp's nodesets and the settle script that the decks' operating points start from
nodesets: venv layout
	signoff sim records/records.toml nodesets --corner tt

trim-target: venv layout
	signoff sim records/records.toml trim_target --corner tt

# ENC by block at tt, 1 nA and code 6, written to doc/noise_breakdown.md
noise-breakdown: venv layout
	signoff sim records/records.toml noise_breakdown --corner tt

# CROSSINGS
# Each block's shortest benches at the four supply, temperature and passive crossings of records/crossings.toml
CROSSING_BENCHES := power csa_loop dc shaper_loop peakhold_loop shaper_pulse peakhold_droop comparator_dc
crossings: venv layout
	status=0; for bench in $(CROSSING_BENCHES); do signoff sim records/crossings.toml $$bench -j 2 || status=1; done; exit $$status

# BLOCK DECKS
# make block-shaper_pulse and so on, at tt
$(addprefix block-,$(BLOCKS)): block-%: venv layout
	signoff sim records/records.toml $* --corner tt
.PHONY: $(addprefix block-,$(BLOCKS))

# ONE BENCH AT ONE CORNER
# make power-tt, make droop-fast, make csa_loop-slow and so on
define bench_corner
$(1)-$(2): venv layout
	signoff sim $(CONFIG) $(1) --corner $(2)
.PHONY: $(1)-$(2)
endef
$(foreach bench,$(BENCHES),$(foreach corner,$(CORNERS),$(eval $(call bench_corner,$(bench),$(corner)))))
