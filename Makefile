PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim op test unit signoff pending clean layout plots rules

all: sim

sim:
	signoff sim signoff/laggyrofront.toml tran --corner tt

# operating point of every device at the corners and at the crossings, into the operating point page
OP := signoff sim signoff/laggyrofront.toml op --schematic
OP_RUNS := tt=build/op/corners/spec/op/tt ss_cold=build/op/corners/spec/op/ss_cold \
	ss_hot=build/op/corners/spec/op/ss_hot ff_hot=build/op/corners/spec/op/ff_hot \
	ss_hot@3.6V=build/op/ss_3v6/spec/op/ss_hot_vdd_3.6 ff_hot@3.0V=build/op/ff_3v0/spec/op/ff_hot_vdd_3.0 \
	ff_hot@-40C=build/op/ff_cold/spec/op/ff_hot_temp_-40.0 tt@3.0V=build/op/tt_3v0/spec/op/tt_vdd_3.0

op:
	@status=0; \
	rm -rf build/op; \
	$(OP) --corner tt,ss_cold,ss_hot,ff_hot -j 4 --out build/op/corners || status=1; \
	$(OP) --corner ss_hot --at vdd=3.6 --out build/op/ss_3v6 || status=1; \
	$(OP) --corner ff_hot --at vdd=3.0 --out build/op/ff_3v0 || status=1; \
	$(OP) --corner ff_hot --at temp=-40 --out build/op/ff_cold || status=1; \
	$(OP) --corner tt --at vdd=3.0 --out build/op/tt_3v0 || status=1; \
	$(PYTHON) -m measure.op_page doc/operating_point.rst $(OP_RUNS) || status=1; \
	exit $$status

layout:
	PYTHONPYCACHEPREFIX=build/layout/pycache klayout -b -zz -r layout/core.py

plots: layout
	klayout -b -zz -r layout/plots.py

rules: layout
	$(PYTHON) layout/rules.py build/gds/ota_pair.gds build/gds/cfb_array.gds

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: unit rules
	@status=0; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

clean:
	rm -rf build
