DRAWN := rajo_ota1 rajo_cmfb

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
# magic needs a HOME that exists, and CI may start without one
LAYOUT_HOME := $(or $(HOME),$(CURDIR)/build/home)

.PHONY: layout drc lvs pex layout-png

layout: $(DRAWN:%=build/layout/%.mag) $(DRAWN:%=build/layout/%.gds)

# magic reports a script error and carries on, so its log is searched
# the cmfb script adds EXTBlock to its GDS with the klayout module of the environment
build/layout/%.mag build/layout/%.gds: layout/%.tcl layout/draw.tcl | venv
	@mkdir -p $(@D) $(LAYOUT_HOME)
	rm -f $(@D)/$*.mag $(@D)/$*.gds
	cd $(@D) && HOME=$(LAYOUT_HOME) magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1
	@! grep -E "^(wrong # args|invalid command|can't |Error|expected )" $(@D)/$*.log
	@test -s $(@D)/$*.mag && test -s $(@D)/$*.gds

drc: layout
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only drc -j $(JOBS) || exit 1; done

lvs: layout netlists
	@for cell in $(DRAWN); do signoff run signoff/$$cell.toml --only lvs -j $(JOBS) || exit 1; done

# Magic's extraction (the configuration's own view switched off) plus the n-well junctions
pex: layout netlists venv
	@mkdir -p build/pex
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell -D view= --out build/signoff/$$cell.extract && \
	  $(VENV_PYTHON) tools/wellcap.py build/layout/$$cell.gds build/extracted/$$cell.spice build/pex/$$cell.spice || exit 1; \
	done

# the sign-off and the corner runs simulate the drawn blocks as extracted
test sim mc wake crossings: pex

layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/png.py
	klayout -zz -rd gds=$< -rd png=$@ -rd width=480 -r layout/png.py
