# customasymsram

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rw netlists test unit signoff pending clean

all: rw

# checkerboard write and read at the typical corner
rw:
	signoff sim signoff/sram16x16.toml macro_rw --corner tt --at fclk=100e6

# regenerate the typed-out netlists, stimulus and start states
netlists:
	$(PYTHON) cells/gen_netlists.py
	$(PYTHON) cells/gen_rowdec.py > cells/rowdec.spice
	$(PYTHON) cells/gen_ctrl.py > cells/ctrl.spice
	$(PYTHON) benches/gen_stimulus.py

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build spec
