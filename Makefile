CONFIG := signoff/channel.toml
BENCHES := noise trim inl baseline droop return csa_loop shaper_loop peakhold_loop leakage_loop power chain startup gain
CORNERS := tt slow fast
PYTHON ?= python3

.PHONY: test pytest signoff chain trim trim-target noise-breakdown lock $(BENCHES)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lock:
	signoff lock

# The channel at the typical corner, with its events printed
chain:
	signoff sim $(CONFIG) chain --corner tt

# PRODUCTION TRIM
# The search at 27 C and 1.2 V on each process, then the code held at that corner's supply and temperature.
trim:
	for corner in $(CORNERS); do signoff sim $(CONFIG) trim --corner $$corner || exit 1; done

trim-target:
	signoff sim records/records.toml trim_target --corner tt

# ENC by block at tt, 1 nA and code 6, written to doc/noise_breakdown.md
noise-breakdown:
	signoff sim records/records.toml noise_breakdown --corner tt

# ONE BENCH AT ONE CORNER
# make power-tt, make droop-fast, make csa_loop-slow and so on
define bench_corner
$(1)-$(2):
	signoff sim $(CONFIG) $(1) --corner $(2)
.PHONY: $(1)-$(2)
endef
$(foreach bench,$(BENCHES),$(foreach corner,$(CORNERS),$(eval $(call bench_corner,$(bench),$(corner)))))
