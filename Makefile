RF ?= 2.44G
LO ?= 2.43G
VDD ?= 1.08
SAMPLES ?= 40
CORNERS = tt ss_hot ss_cold ff_cold
BENCHES = conv noise sparam settle offset
JOBS ?= 4

export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: typ corners mc test measure-tests latchup signoff venv clean op-table layout extraction drc lvs pex picture codes datasheet p1db-sweep model-test model

venv: .venv/done

.venv/done: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# A bad RF or LO stops make with one line before anything runs.
ifneq ($(filter typ,$(MAKECMDGOALS)),)
TONES := $(shell /usr/bin/python3 scripts/tones.py '$(RF)' '$(LO)' 2>&1)
ifeq ($(findstring frf=,$(TONES)),)
$(error $(TONES))
endif
endif

typ: venv
	@mkdir -p build
	@printf '%s\n' conv noise sparam | xargs -P 3 -I{} sh -c 'scripts/sim {} tt $(TONES) > build/typ.{}.log 2>&1 || { cat build/typ.{}.log; exit 1; }' \
	  && echo "tt, schematic, RF $(RF), LO $(LO), ib = 10" \
	  && grep -h -E '^(gain_db|power_mw|nf_frequency_ghz|lna_nf_db|cascade_nf_friis_db|s11_max_db) = ' build/typ.conv.log build/typ.noise.log build/typ.sparam.log

corners: venv
	@mkdir -p build
	@for corner in $(CORNERS); do for bench in $(BENCHES); do echo "$$bench $$corner"; done; done \
	  | xargs -P $(JOBS) -n 2 sh -c 'scripts/sim $$0 $$1 > build/corner.$$1.$$0.log 2>&1 || echo "$$0 at $$1 failed: see build/corner.$$1.$$0.log"'
	@for corner in $(CORNERS); do echo "$$corner, schematic:"; \
	  for bench in $(BENCHES); do sed -n 's/^\([a-z_0-9]* = \)/  '"$$bench"'.\1/p' build/corner.$$corner.$$bench.log; done; done

mc: venv
	@mkdir -p build
	@seq 1 $(SAMPLES) | xargs -P $(JOBS) -I{} sh -c 'scripts/sim offset tt {} vdd=$(VDD) > build/mc.{}.log 2>&1 || echo "sample {} failed: see build/mc.{}.log"'
	@echo "tt, $(VDD) V, $(SAMPLES) mismatch samples, schematic:"
	@cat $$(seq -f 'build/mc.%g.log' 1 $(SAMPLES)) | python3 -m measure.spread

measure-tests: venv
	python3 -m pytest -q tests

model-test:
	tests/model/run.sh

# real-number model, fitted and compared at tt
model: venv extraction
	signoff sim signoff/frontend.toml model --corner tt --out build/signoff/model.tt

# drawn core
layout: venv
	python3 layout/core.py

# The sign-off simulates the project's own extraction, Magic's netlist with
# the parallel fingers of each device merged, so that the rf transistors keep
# the kit's per-device gate resistance. A layout that does not match its
# schematic leaves no merged netlist, and the target goes on so that the lvs
# check, which fails on it, is what reports the mismatch.
extraction: venv layout
	@rm -f build/merged/core.spice
	@if signoff extract -D own_core= signoff/core.toml core --to build/magic; then \
	  python3 layout/merge_fingers.py build/magic/core.spice build/merged/core.spice; \
	else echo "extraction: no merged netlist, because the layout does not match its schematic"; fi

latchup: layout
	python3 layout/latchup.py build/layout/core.gds core

drc: layout latchup
	signoff run signoff/core.toml --only drc

lvs: extraction
	signoff run signoff/core.toml --only lvs

pex: extraction
	signoff run signoff/core.toml --only pex
	signoff extract signoff/core.toml core

picture: layout
	python3 layout/picture.py build/layout/core.gds doc/layout.png

signoff: venv extraction
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; done

test: measure-tests model-test latchup signoff

clean:
	rm -rf build

# inputs of the datasheet and the sweeps, made when missing
build/extracted/core.spice:
	$(MAKE) pex

build/layout/core.gds:
	$(MAKE) layout

build/signoff/frontend/spec/table.md:
	$(MAKE) extraction
	signoff run signoff/frontend.toml

build/codes/noise_wide.txt:
	$(MAKE) codes

# lna current codes at tt on the extracted core, and one wide noise run
codes: venv build/extracted/core.spice
	@rm -rf build/codes && mkdir -p build/codes
	@{ for code in 00 01 10 11; do for bench in conv noise; do \
	     echo "$${bench}_$$code $$bench ib1_bit=$${code%?} ib0_bit=$${code#?}"; done; done; \
	   echo "noise_wide noise nf_span=1e9 nf_points=51"; } \
	  | xargs -P $(JOBS) -L 1 sh -c 'name=$$0 bench=$$1; shift; \
	      { echo "# written by make codes: scripts/sim --extracted $$bench tt $$*"; scripts/sim --extracted $$bench tt "$$@"; } \
	      > build/codes/$$name.log 2>&1 || { cat build/codes/$$name.log; exit 1; }'
	@for part in "" _held; do source=build/sim/tt-extracted/noise-nf_span=1e9-nf_points=51/noise$$part.txt; \
	  { echo "# copied by make codes from $$source"; cat "$$source"; } > build/codes/noise_wide$$part.txt || exit 1; done
	@grep -H -E '^(gain_db|power_mw|lna_nf_db|cascade_nf_friis_db) = ' build/codes/*.log

# The area comes from an lvs check of its own, because a later pex-only run
# rewrites build/signoff/core/report.json without it.
datasheet: venv build/layout/core.gds build/signoff/frontend/spec/table.md build/codes/noise_wide.txt
	signoff run signoff/core.toml --only lvs --out build/signoff/core.lvs
	python3 scripts/datasheet.py build/signoff/frontend --core-report build/signoff/core.lvs/report.json

op-table:
	python3 scripts/op_table.py > doc/operating_point.md

# Outside CI, 92 extracted conv runs, every corner from -45 to -15 dBm, of 90
# to 145 s each at tt. The recipe gives no --corners or --levels, so the target
# always runs the whole sweep. JOBS reaches the script only when set on the
# command line or in the environment, so the sweep's own default of 6 holds
# otherwise. A failed run is written into the report and then fails the target.
p1db-sweep: venv build/extracted/core.spice
	@python3 scripts/p1db_sweep.py run; status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	  python3 scripts/p1db_sweep.py report && exit $$status
