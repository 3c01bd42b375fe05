CONFIG := signoff/plaitpulse.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
TEMP ?=
CODE ?=
SEEDS ?= 40
PYTHON ?= python3

CORNERS := tt ss_cold ss_hot ff_hot

# a process name picks the corner of that process, by TEMP where there are two
corner = $(strip $(if $(filter $(CORNERS),$(CORNER)),$(CORNER),\
  $(if $(filter ss,$(CORNER)),$(if $(filter -%,$(TEMP)),ss_cold,ss_hot),\
  $(if $(filter ff,$(CORNER)),ff_hot,$(error unknown CORNER '$(CORNER)': use tt, ss, ff or one of $(CORNERS))))))
at = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: all rtl pulse mask wake mismatch test layout model clean

all: rtl

include rtl/seq.mk
rtl: build/rtl/seq.vvp

# the code is set by a deck of its own, because the settings file defines it after the corner's
# parameters and the last definition wins
pulse: rtl
	@mkdir -p build/pulse
	printf '%s\n' 'pulse bench at a chosen code' '.include benches/settings.spice' \
	  '$(if $(CODE),.param code = $(CODE))' '.include benches/pulse_body.spice' '.end' > build/pulse/pulse.spice
	printf '%s\n' 'include = "$(CONFIG)"' '[[bench]]' 'name = "pulse_code"' \
	  'deck = "build/pulse/pulse.spice"' 'post = "python3 -m plaitpulse.post pulse"' \
	  'may_fail = ["tap1_slow", "tap3_slow", "tap1_mid", "tap3_mid"]' > build/pulse/pulse.toml
	signoff sim build/pulse/pulse.toml pulse_code --corner $(corner) $(at)
	cp "$$(find build/signoff/pulse.sim.pulse_code -name pulse.raw | head -n 1)" build/pulse/pulse.raw
	$(PYTHON) scripts/plot_pulse.py build/pulse/pulse.raw -o build/pulse/pulse.png \
	  --waveform build/pulse/waveform.csv --spectrum build/pulse/spectrum.csv

mask: rtl
	for corner in $(CORNERS); do signoff sim $(CONFIG) pulse --corner $$corner || exit 1; done

wake: rtl
	signoff sim $(CONFIG) wake --corner $(corner)

mismatch: rtl
	signoff sim $(CONFIG) gainstep --corner tt --samples $(SEEDS)
	signoff sim $(CONFIG) spacing --corner tt --samples $(SEEDS)

test: rtl
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

layout model:
	@echo "make $@: not built yet, it stands in signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
