CELLS := hg_dly2_1 hg_dice_1
LIBS := build/lib/hullguard_typ_1p20V_25C.lib build/lib/hullguard_slow_1p08V_125C.lib
JOBS ?= $(shell nproc)
PYTHON_BASE ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
STAMP := $(VENV)/.installed
CONFIG := signoff/hullguard.toml
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: all test cells cell views template signoff report report-generator report-char report-strikes report-sizing guarantee clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: cells views signoff

$(STAMP): pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e .
	touch $@

test: $(STAMP)
	$(PYTHON) -m pytest -q

# rule table: regenerated from the kit and compared with the committed one
template: $(STAMP)
	@mkdir -p build/tech
	$(PYTHON) tech/read_kit.py --out build/tech/sg13g2_template.toml
	cmp build/tech/sg13g2_template.toml tech/sg13g2_template.toml

# one core each, so the cells place and route side by side
cells: template
	$(MAKE) -j$(JOBS) $(foreach cell,$(CELLS),build/gds/$(cell).gds)

cell: $(STAMP)
	@test -n "$(CELL)" || { echo "make cell CELL=NAME"; exit 1; }
	$(MAKE) build/gds/$(CELL).gds build/extracted/$(CELL).spice

build/gds/%.gds: cells/$$*/$$*.spice cells/$$*/$$*.toml tech/sg13g2_template.toml $(wildcard hullguard/layout/*.py) $(STAMP)
	$(PYTHON) -m hullguard.layout $* --build build --lef build/lef

build/extracted/%.spice: build/gds/%.gds
	signoff extract $(CONFIG) $*

views: $(foreach cell,$(CELLS),build/extracted/$(cell).spice build/verilog/$(cell).v) $(LIBS)

# both corners in one run, so the ngspice runs of every cell share the cores
$(LIBS) &: $(foreach cell,$(CELLS),build/extracted/$(cell).spice cells/$(cell)/$(cell).toml) $(wildcard hullguard/char/*.py) $(STAMP)
	$(PYTHON) -m hullguard.char $(CELLS) --corner typ --corner slow --jobs $(JOBS)

build/verilog/%.v: cells/$$*/$$*.v.in build/lib/hullguard_typ_1p20V_25C.lib tools/verilog.py $(STAMP)
	@mkdir -p build/verilog
	$(PYTHON) tools/verilog.py $* --liberty build/lib/hullguard_typ_1p20V_25C.lib --behaviour $< --out $@

# the kit latch whose storage node gives the strike bench its reference charge
KIT_LATCH := build/extracted/sg13g2_dlhq_1.spice

$(KIT_LATCH):
	signoff extract $(CONFIG) sg13g2_dlhq_1

signoff: $(KIT_LATCH)
	signoff run $(CONFIG)

# generator figures of the cells and of the DICE probes, not part of all
PROBES := dice22 dice_gate3

build/probe/place/%.json: tests/fixtures/$$*/$$*.spice tests/fixtures/$$*/$$*.toml tech/sg13g2_template.toml $(wildcard hullguard/layout/*.py) $(STAMP)
	rm -f $@
	$(PYTHON) -m hullguard.layout $* --cells tests/fixtures --build build/probe || test -f $@

# the reports themselves do not make a run dirty, so make report can write all of them on one commit
RUN = make $@ on $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!report' || echo -dirty), $$(date -u +%F), $$(nproc) cores
KIT_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell

report: report-generator report-char report-strikes

# a probe that does not route still writes its record, so the report shows how far it got
report-generator: cells
	$(MAKE) $(foreach probe,$(PROBES),build/probe/place/$(probe).json)
	$(PYTHON) tools/generator_report.py build/place/hg_dly2_1.json build/place/hg_dice_1.json \
		$(foreach probe,$(PROBES),build/probe/place/$(probe).json) --run "$(RUN)" > report/generator.md

# the kit's cells beside ours at the middle grid point, and the characteriser's cost
report-char: $(LIBS)
	$(PYTHON) tools/char_report.py --run "$(RUN)" --record build/char \
		--lib typ=build/lib/hullguard_typ_1p20V_25C.lib --lib slow=build/lib/hullguard_slow_1p08V_125C.lib \
		--kit typ=$(KIT_LIB)_typ_1p20V_25C.lib --kit slow=$(KIT_LIB)_slow_1p08V_125C.lib \
		hg_dice_1=sg13g2_dlhq_1 hg_dly2_1=sg13g2_dlygate4sd3_1 > report/characterisation.md

# the strike benches through signoff at every corner, on the extracted hg_dice_1, the schematic of hg_lihl_1,
# which the generator does not route yet, and the extracted kit latch, with the paper's voltage injection at
# typ and the guarantee rows that the records allow
STRIKE_CORNERS := typ slow sf fs
STRIKE_RECORDS = $(foreach cell,$(1),$(foreach corner,$(STRIKE_CORNERS),\
	$(cell):$(corner)=build/signoff/hullguard.sim.strike_$(cell)/spec/strike_$(cell)/$(corner)/strike.json))
INJECTION := build/injection/record.json

report-strikes: views $(KIT_LATCH)
	signoff sim $(CONFIG) strike_hg_dice_1
	signoff sim $(CONFIG) strike_hg_lihl_1 --schematic
	$(PYTHON) tools/injection.py --kit $(KIT_LATCH) hg_dice_1=build/extracted/hg_dice_1.spice \
		hg_lihl_1=cells/hg_lihl_1/hg_lihl_1.spice --out $(INJECTION) --jobs $(JOBS)
	$(PYTHON) tools/injection.py --report $(INJECTION) > build/injection/section.md
	$(PYTHON) tools/guarantee.py --run "$(RUN)" --out signoff/hullguard.guarantee.toml --dry-run \
		$(foreach corner,$(STRIKE_CORNERS),--corner $(corner)) $(call STRIKE_RECORDS,hg_dice_1) > build/injection/guarantee.md
	$(PYTHON) tools/strike_report.py --run "$(RUN)" --schematic hg_lihl_1 $(call STRIKE_RECORDS,hg_dice_1 hg_lihl_1) \
		--section build/injection/section.md --section build/injection/guarantee.md > report/strikes.md

# writes signoff/hullguard.guarantee.toml from the records of make report-strikes; a row is raised, never lowered,
# and hg_lihl_1 joins once it is sized with the wiring of its layout
guarantee:
	$(PYTHON) tools/guarantee.py --run "$(RUN)" --out signoff/hullguard.guarantee.toml \
		$(foreach corner,$(STRIKE_CORNERS),--corner $(corner)) $(call STRIKE_RECORDS,hg_dice_1) > /dev/null

# the sizing sweep on the schematic with the wiring of the drawn cell, not part of make report for its length;
# hg_lihl_1 joins once it is drawn and extracted
report-sizing: build/extracted/hg_dice_1.spice $(KIT_LATCH) $(STAMP)
	$(PYTHON) tools/sizing.py hg_dice_1 --jobs $(JOBS) --run "$(RUN)" > report/sizing.md

clean:
	rm -rf build
