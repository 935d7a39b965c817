PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem --rcfile $(XSCHEMRC) -n -s -q -x

CELLS := $(basename $(notdir $(wildcard xschem/rajo_*.sch)))
SIM_NETLISTS := $(CELLS:%=build/xschem/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)

CORNER ?= tt
SEED ?= 7
CORNERS := tt ss ff

# process res cap vdd temp
corner_tt := tt typ typ 1.2 27
corner_ss := ss wcs wcs 1.08 -20
corner_ff := ff bcs bcs 1.32 85

ifeq ($(filter $(CORNER),$(CORNERS)),)
$(error unknown corner '$(CORNER)': use one of $(CORNERS))
endif

corner_words = $(corner_$(CORNER))
PROCESS ?= $(word 1,$(corner_words))
RES ?= $(word 2,$(corner_words))
CAP ?= $(word 3,$(corner_words))
VDD ?= $(word 4,$(corner_words))
TEMP ?= $(word 5,$(corner_words))

.PHONY: all netlists block sim mc wake crossings test clean

CONFIG := signoff/rajo.toml
BENCHES := openloop cmloop step idle noise wake pdcur swing startup
JOBS ?= $(shell nproc)

all: netlists

sim: netlists
	signoff sim $(CONFIG) $(BENCHES) model --corner $(CORNER) --samples 0 -j $(JOBS)

mc: netlists
	signoff sim $(CONFIG) idle swing --corner tt --seed $(SEED) -j $(JOBS)

wake: netlists
	signoff sim $(CONFIG) wake --corner $(CORNER) --samples 0 -j $(JOBS)

# every corner of tests/cases/crossings.toml, outside CI
CROSSINGS := $(shell python3 -c 'import tomllib; print(",".join(c["name"] for c in tomllib.load(open("tests/cases/crossings.toml", "rb"))["corner"]))')
crossings: netlists
	signoff sim tests/cases/crossings.toml $(BENCHES) model --corner $(CROSSINGS) --samples 0 -j $(JOBS)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists
	@status=0; $(MAKE) rules-test || status=1; $(MAKE) measure-test || status=1; $(MAKE) rules || status=1; \
	  for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

netlists: $(SIM_NETLISTS) $(LVS_NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) --tcl 'set undo_type memory; set top_is_subckt 1' $<
	@test -s $@

build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' $<
	@test -s $@

# one block deck by hand: make block BENCH=bias_startup CELLS=rajo_bias CORNER=ss (VDD, TEMP, PROCESS, RES, CAP override)
BLOCK_DIR = build/blocks/$(BENCH)-$(PROCESS)-$(VDD)-$(TEMP)
block: netlists
	@test -n "$(BENCH)" || { echo "give BENCH=name of a deck in benches/blocks"; exit 2; }
	@rm -rf $(BLOCK_DIR) && mkdir -p $(BLOCK_DIR)
	@cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(BLOCK_DIR)/
	@printf '%s\n' '.lib cornerMOSlv.lib mos_$(PROCESS)' '.lib cornerRES.lib res_$(RES)' \
	  '.lib cornerCAP.lib cap_$(CAP)' '.param vdd=$(VDD)' '.temp $(TEMP)' \
	  $(foreach f,$(SIM_NETLISTS),'.include $(CURDIR)/$(f)') > $(BLOCK_DIR)/models.inc
	cd $(BLOCK_DIR) && ngspice -b $(CURDIR)/benches/blocks/$(BENCH).sp > run.log 2>&1; status=$$?; \
	  grep -E '^[a-z_0-9]+ += ' run.log; exit $$status

clean:
	rm -rf build

# layout, rule script and other parts, one file each
include $(sort $(wildcard mk/*.mk))
