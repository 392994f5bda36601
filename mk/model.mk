# ==============================================================================
# model.mk                  link model runs outside CI
# ==============================================================================

.PHONY: model stability model-nominal

# model bench at typical: block decks, training on the RTL, jitter runs
model: all
	signoff sim signoff/ormatch.toml model --corner tt

# loop bound, bang-bang gain and hunting, with d from the RTL
stability: venv
	$(PYTHON) -m model.stability --params tests/cases/model_nominal.json --rtl build/stability

model-nominal: venv
	$(PYTHON) -m model.nominal tests/cases/model_nominal.json
