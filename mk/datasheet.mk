DATASHEET_RUNS := build/datasheet
DATASHEET_CORNERS := tt,ss,ff,ss_hot,ff_hot_low

.PHONY: datasheet

# sim exits 1 on a missed row, which the datasheet shows as it is. any other exit stops
# the target, and the scripts fail on a run that left no figures or waveforms. the folder
# is removed first, so a sim that stops before it starts leaves no old figures behind
datasheet_sim = rm -rf $(DATASHEET_RUNS)/$(1) && \
  { signoff sim $(2) -j $(JOBS) --out $(DATASHEET_RUNS)/$(1) || test $$? -eq 1; }

datasheet: netlists pex model venv layout-png
	$(call datasheet_sim,extracted,$(CONFIG) $(BENCHES) model --corner $(DATASHEET_CORNERS) --samples 0)
	$(call datasheet_sim,schematic,$(CONFIG) $(BENCHES) model --corner $(DATASHEET_CORNERS) --samples 0 --schematic)
	$(call datasheet_sim,crossings,tests/cases/crossings.toml $(BENCHES) model --corner $(CROSSINGS) --samples 0)
	$(call datasheet_sim,mismatch,$(CONFIG) idle swing --corner tt)
	$(VENV_PYTHON) tools/plots.py --runs $(DATASHEET_RUNS) --out doc/figures
	$(VENV_PYTHON) tools/datasheet.py --runs $(DATASHEET_RUNS) doc/datasheet.md
