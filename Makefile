CONFIG := signoff/needlepump.toml
PYTHON ?= python3

.PHONY: sim test unit signoff

# whole circuit at the typical corner
sim:
	signoff sim $(CONFIG) top --corner typical
	signoff sim $(CONFIG) power --corner typical

unit:
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on FAIL or ERROR; OPEN means every miss is in signoff/pending
signoff:
	@echo "open items in signoff/pending:"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

test: unit signoff
