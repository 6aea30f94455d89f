PYTHON ?= python3
VENV := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup chain test pytest signoff coldstart clean

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# whole chain at typical: preset rail, RF on, power-good, regulation
chain: setup
	signoff sim signoff/rhorail.toml chain --corner tt | tee build/chain.txt
	@grep -E '^ *(vout_final|t_pgood_us) *=' build/chain.txt

test: pytest signoff

pytest: setup
	$(VENV)/bin/python -m pytest -q tests

# every configuration whole; SIGNOFF OPEN (all misses pending) exits 0
signoff: setup
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

coldstart: setup
	signoff sim signoff/rhorail.toml coldstart --corner tt | tee build/coldstart.log
	$(VENV)/bin/python python/rhorail/coldstart.py build/coldstart.log > runs/coldstart.txt
	cat runs/coldstart.txt

clean:
	rm -rf build
