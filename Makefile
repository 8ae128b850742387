# 2.44 GHz LNA: sizing, simulation, calibration and sign-off

PYTHON ?= python3
CONFIG := signoff/lna.toml
BENCHES := rf bias detector power whole

.PHONY: all sizing sim calibrate middle-inductor plots test signoff check clean

all: check

sizing:
	$(PYTHON) -m lna.sizing

sim:
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt || status=1; \
	done; \
	$(PYTHON) -m lna.table build/signoff; \
	exit $${status:-0}

calibrate:
	$(PYTHON) -m lna.calibrate

middle-inductor:
	$(PYTHON) -m lna.middle_inductor

plots:
	$(PYTHON) -m lna.plots

test:
	$(PYTHON) -m pytest -v tests

signoff:
	signoff run $(CONFIG)

check: signoff test

clean:
	rm -rf build .pytest_cache
