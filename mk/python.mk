# =============================================================================
# mk/python.mk
# Python package targets: dependencies, tests and device tables
# =============================================================================

.PHONY: python-deps test tables

python-deps:
	$(PYTHON) -m pip install -e '.[test]'

test:
	$(PYTHON) -m pytest tests/

tables:
	$(PYTHON) -m dowchop.tables --out $(BUILD)/tables
