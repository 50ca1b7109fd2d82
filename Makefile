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

# drawn blocks
BLOCKS = core bias ifbuf decoupling
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# The kit's PCell library writes and then removes a file of a fixed name in
# the temporary folder when it loads, so each draw gets a folder of its own,
# which lets two copies of the project draw at once.
layout: venv
	@mkdir -p build && scratch=$$(mktemp -d $(CURDIR)/build/pycells.XXXXXX) && \
	for block in $(BLOCKS); do TMPDIR=$$scratch python3 layout/$$block.py || exit 1; done; rm -rf $$scratch

# The sign-off simulates the project's own extraction of each block, Magic's
# netlist with the parallel fingers of each device merged, so that the rf
# transistors keep the kit's per-device gate resistance. A layout that does
# not match its schematic leaves no merged netlist, and the target goes on so
# that the lvs check, which fails on it, is what reports the mismatch. The
# decoupling is taken through frontend.toml, whose cell keeps Magic's
# capacitance alone; its own configuration judges it on rc.
extraction: venv layout
	@mkdir -p build/lef
	@for block in $(BLOCKS); do \
	  config=signoff/$$block.toml; [ $$block = decoupling ] && config=signoff/frontend.toml; \
	  rm -f build/merged/$$block.spice build/lef/$$block.lef; \
	  if signoff extract -D own_$$block= $$config $$block --to build/magic; then \
	    python3 layout/merge_fingers.py build/magic/$$block.spice build/merged/$$block.spice || exit 1; \
	  else echo "extraction: no merged netlist of $$block, because its layout does not match its schematic"; fi; \
	  ( cd build/lef && LEF_GDS=$(CURDIR)/build/layout/$$block.gds LEF_CELL=$$block \
	    LEF_SCHEMATIC=$(CURDIR)/circuits/$$block.sp magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/layout/lef.tcl > $$block.log 2>&1 ); \
	  [ -s build/lef/$$block.lef ] || { echo "extraction: Magic wrote no LEF of $$block, see build/lef/$$block.log"; exit 1; }; \
	done

latchup: layout
	@for block in $(BLOCKS); do python3 layout/latchup.py build/layout/$$block.gds $$block || exit 1; done

drc: layout latchup
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml --only drc || exit 1; done

lvs: extraction
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml --only lvs || exit 1; done

pex: extraction
	signoff run signoff/core.toml --only pex
	signoff extract signoff/core.toml core

picture: layout
	python3 layout/picture.py doc/layout.png $(foreach block,$(BLOCKS),build/layout/$(block).gds)

# Every configuration runs at once, each into its own log, so that the small
# ones overlap the front end's long model bench.
signoff: venv extraction
	@rm -f build/signoff.*.status build/signoff.*.log; \
	configs=$$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); \
	for config in $$configs; do name=$$(basename $$config .toml); \
	  { signoff run $$config > build/signoff.$$name.log 2>&1; echo $$? > build/signoff.$$name.status; } & \
	done; wait; \
	status=0; for config in $$configs; do name=$$(basename $$config .toml); cat build/signoff.$$name.log; \
	  [ "$$(cat build/signoff.$$name.status)" = 0 ] || status=1; done; exit $$status

test: measure-tests model-test latchup signoff

clean:
	rm -rf build

# inputs of the datasheet and the sweeps, made when missing
build/signoff/frontend/spec/table.md:
	$(MAKE) extraction
	signoff run signoff/frontend.toml

build/codes/noise_wide.txt:
	$(MAKE) codes

# lna current codes at tt on the extracted core, and one wide noise run
codes: venv extraction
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

# Each block's area comes from an lvs check of its own, because a later
# pex-only run rewrites build/signoff/core/report.json without it.
datasheet: venv layout build/signoff/frontend/spec/table.md build/codes/noise_wide.txt
	@for block in $(BLOCKS); do signoff run signoff/$$block.toml --only lvs --out build/signoff/$$block.lvs || exit 1; done
	python3 scripts/datasheet.py build/signoff/frontend

op-table:
	python3 scripts/op_table.py > doc/operating_point.md

# Outside CI, 92 extracted conv runs, every corner from -45 to -15 dBm, of 90
# to 145 s each at tt. The recipe gives no --corners or --levels, so the target
# always runs the whole sweep. JOBS reaches the script only when set on the
# command line or in the environment, so the sweep's own default of 6 holds
# otherwise. A failed run is written into the report and then fails the target.
p1db-sweep: venv extraction
	@python3 scripts/p1db_sweep.py run; status=$$?; \
	  if [ $$status -gt 1 ]; then exit $$status; fi; \
	  python3 scripts/p1db_sweep.py report && exit $$status
