MODEL_OSDI := build/model/rajo.osdi
MODEL_CORNERS := tt,ss,ff,ss_hot,ff_hot_low
THD_FREQS := 100,1000,10000,20000

.PHONY: model agree thd

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/rajo.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# every bench loads the model through the configuration's osdi list
test sim mc wake crossings nodeset: model venv

# sim exits 1 on any missed row, so the tables are judged by rajo.agree, which fails without a corner's run
agree: netlists pex model venv
	-signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/agree
	$(VENV_PYTHON) -m rajo.agree build/agree $(subst $(comma), ,$(MODEL_CORNERS))

# the long sweep, recorded in doc/thd.md with its failures
thd: netlists pex model venv
	-RAJO_THD_FREQS=$(THD_FREQS) RAJO_THD_TRANSISTORS=1 signoff sim $(CONFIG) model --corner $(MODEL_CORNERS) --samples 0 -j $(JOBS) --out build/thd
	$(VENV_PYTHON) -m rajo.agree --thd doc/thd.md build/thd $(subst $(comma), ,$(MODEL_CORNERS))
