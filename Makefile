PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim op test unit signoff pending clean layout plots rules crossings records-mismatch records-sideband results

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

# records outside CI: each call writes its command beside its own output folder for the page
CROSSING_CALL := signoff sim signoff/records/crossings.toml startup op gain dmloop cmloop noise -j 3
CROSSING_RUNS := ss_cold:ss_cold: ff_hot_3.0V:ff_hot:vdd=3.0 ff_hot_-40C:ff_hot:temp=-40 \
	ss_hot_3.6V:ss_hot:vdd=3.6 ss_bcs_cold:ss_bcs_cold: ss_bcs_cold_3.6V:ss_bcs_cold:vdd=3.6 \
	ss_bcs_hot:ss_bcs_hot: ss_bcs_hot_3.6V:ss_bcs_hot:vdd=3.6 ff_wcs_hot:ff_wcs_hot: \
	ff_wcs_hot_3.0V:ff_wcs_hot:vdd=3.0 ff_wcs_cold:ff_wcs_cold: ff_wcs_cold_3.0V:ff_wcs_cold:vdd=3.0
run_names = $(foreach run,$(1),$(firstword $(subst :, ,$(run)))=$(2)/$(firstword $(subst :, ,$(run))))

crossings:
	@status=0; \
	rm -rf build/crossings; mkdir -p build/crossings; \
	for run in $(CROSSING_RUNS); do \
		name=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
		call="$(CROSSING_CALL) --corner $$corner$${at:+ --at $$at} --out build/crossings/$$name"; \
		echo "$$call"; echo "$$call" > build/crossings/$$name.command; \
		$$call > build/crossings/$$name.log 2>&1 || status=1; \
	done; \
	$(PYTHON) -m measure.records crossings doc/crossings.rst "make crossings" \
		$(call run_names,$(CROSSING_RUNS),build/crossings) || status=1; \
	exit $$status

MISMATCH_SUPPLY := signoff sim signoff/laggyrofront.toml cmrr psrr --samples 30 -j 3
MISMATCH_GAIN := signoff sim signoff/records/mismatch.toml gain --samples 30 -j 3
MISMATCH_RUNS := supply_ss_hot:ss_hot supply_ff_hot:ff_hot gain_ss_cold:ss_cold gain_ff_hot:ff_hot

records-mismatch:
	@status=0; \
	rm -rf build/mismatch; mkdir -p build/mismatch; \
	for run in $(MISMATCH_RUNS); do \
		name=$${run%%:*}; corner=$${run#*:}; \
		case $$name in supply_*) bench="$(MISMATCH_SUPPLY)";; *) bench="$(MISMATCH_GAIN)";; esac; \
		call="$$bench --corner $$corner --out build/mismatch/$$name"; \
		echo "$$call"; echo "$$call" > build/mismatch/$$name.command; \
		$$call > build/mismatch/$$name.log 2>&1 || status=1; \
	done; \
	$(PYTHON) -m measure.records mismatch doc/mismatch.rst "make records-mismatch" \
		$(call run_names,$(MISMATCH_RUNS),build/mismatch) || status=1; \
	exit $$status

SIDEBAND_CALL := signoff sim signoff/records/sideband.toml sideband --corner tt,ss_hot,ff_hot -j 3 --out build/sideband/corners

records-sideband:
	@status=0; \
	rm -rf build/sideband; mkdir -p build/sideband; \
	echo "$(SIDEBAND_CALL)"; echo "$(SIDEBAND_CALL)" > build/sideband/corners.command; \
	$(SIDEBAND_CALL) > build/sideband/corners.log 2>&1 || status=1; \
	$(PYTHON) -m measure.records sideband doc/sideband.rst "make records-sideband" corners=build/sideband/corners || status=1; \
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

# the README's results table from the last signoff run of the whole amplifier; RUN names that run
RUN ?= make test
results:
	$(PYTHON) -m measure.results README.md build/signoff/laggyrofront signoff/laggyrofront.toml "$(RUN)"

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
