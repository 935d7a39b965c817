.PHONY: measure-test

measure-test: venv
	$(VENV_PYTHON) -m pytest -q -p no:cacheprovider tests/test_measure.py tests/test_fit.py
