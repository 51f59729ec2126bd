CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# the posts that signoff starts run as python3 -m measure.X, so the venv leads PATH in every recipe
VENV := build/venv
PACKAGES := $(VENV)/installed
PYTHON := $(CURDIR)/$(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
# signoff falls back to the same kit; the layout script has no fallback of its own
export PDK_ROOT ?= /opt/pdk

# every configuration simulates the drawn cells from these
GDS := build/gds/ota_pair.gds build/gds/cfb_array.gds
SETUP := $(PACKAGES) $(GDS)

.PHONY: all sim op test unit signoff pending clean layout plots rules crossings records-mismatch records-sideband results

all: sim

$(PACKAGES): requirements.txt
	rm -rf $(VENV)
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

$(GDS) &: layout/core.py
	PYTHONPYCACHEPREFIX=build/layout/pycache klayout -b -zz -r layout/core.py

sim: $(SETUP)
	signoff sim signoff/laggyrofront.toml tran --corner tt

# operating point of every device at the corners and at the crossings, into the operating point page
OP := signoff sim signoff/laggyrofront.toml op --schematic
OP_RUNS := tt=build/op/corners/spec/op/tt ss_cold=build/op/corners/spec/op/ss_cold \
	ss_hot=build/op/corners/spec/op/ss_hot ff_hot=build/op/corners/spec/op/ff_hot \
	ss_hot@3.6V=build/op/ss_3v6/spec/op/ss_hot_vdd_3.6 ff_hot@3.0V=build/op/ff_3v0/spec/op/ff_hot_vdd_3.0 \
	ff_hot@-40C=build/op/ff_cold/spec/op/ff_hot_temp_-40.0 tt@3.0V=build/op/tt_3v0/spec/op/tt_vdd_3.0

op: $(SETUP)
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

crossings: $(SETUP)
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

records-mismatch: $(SETUP)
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

records-sideband: $(SETUP)
	@status=0; \
	rm -rf build/sideband; mkdir -p build/sideband; \
	echo "$(SIDEBAND_CALL)"; echo "$(SIDEBAND_CALL)" > build/sideband/corners.command; \
	$(SIDEBAND_CALL) > build/sideband/corners.log 2>&1 || status=1; \
	$(PYTHON) -m measure.records sideband doc/sideband.rst "make records-sideband" corners=build/sideband/corners || status=1; \
	exit $$status

# the datasheet's plots from a sign-off run of the whole amplifier and from the noise and electrodes records
NOISE ?= runs/noise
ELECTRODES ?= runs/electrodes
.PHONY: figures
# set for this target alone, because results gives RUN another meaning and default
figures: RUN = build/signoff/laggyrofront
figures: $(PACKAGES)
	$(PYTHON) -m measure.plots --run $(RUN) --noise $(NOISE) --electrodes $(ELECTRODES) --out doc

# records outside CI: each writes its call, its values, its table and its small tables into runs/NAME
# and its printed output into build/records/NAME.log, keeps them when a run fails, and then exits non-zero
RECORDS := noise range overload powerup leakage temperature electrodes
RECORD_CORNERS := tt,ss_cold,ss_hot,ff_hot
NOISE_CALL := signoff sim signoff/records/noise.toml model --corner $(RECORD_CORNERS) -j 2 --out build/records/noise
RANGE_CALL := signoff sim signoff/records/range.toml range --corner $(RECORD_CORNERS) -j 2 --out build/records/range
OVERLOAD_CALL := signoff sim signoff/records/overload.toml overload \
	--corner tt_burst,ss_cold_burst,ss_hot_burst,ff_hot_burst -j 2 --out build/records/overload
POWERUP_CALL := signoff sim signoff/records/powerup.toml powerup powerup_signals --corner $(RECORD_CORNERS) -j 4 --out build/records/powerup
LEAKAGE_CALL := signoff sim signoff/records/leakage.toml leakage --corner $(RECORD_CORNERS) \
	--at leak=1e-13,2e-13,5e-13,1e-12,1.5e-12,2e-12,2.5e-12,3e-12,4e-12,5e-12,1e-11,2e-11 --at polarity=1,-1 \
	-j 2 --out build/records/leakage
TEMPERATURE_CALL := signoff sim signoff/records/temperature.toml gain --corner tt,ss_hot,ff_hot \
	--at temp=-40,-20,0,27,50,80 -j 2 --out build/records/temperature
ELECTRODES_CALL := signoff sim signoff/records/electrodes.toml electrodes --corner tt,ss_cold,ff_hot \
	--at mismatch=0,1,2,5,10 -j 2 --out build/records/electrodes
ELECTRODES_NOTE := The mismatch is SN's static capacitance above SP's 1 pF in percent. prediction_db is \
	C_icm(1+T_icm)/dC0 with cicm_eff_pf of the same run. With equal electrodes (mismatch 0) it is infinite and is not printed.

# $(1) names the record, $(2) is its call and $(3) any more options of its table; the caller's status
# turns 1 on any failure
define record_run
	rm -rf build/records/$(1) runs/$(1); mkdir -p build/records/$(1) runs/$(1); \
	echo "$(2)" > runs/$(1)/command; echo "$(2)"; \
	$(2) > build/records/$(1).log 2>&1 || status=1; \
	cp build/records/$(1)/spec/values.csv runs/$(1)/ || status=1; \
	$(PYTHON) -m measure.record_table runs/$(1) "make records-$(1)" --build build/records/$(1) $(3) || status=1
endef

# $(1) names the record and $(2) its bench; every table that a run wrote, as runs/NAME/RUN_FILE
define record_tables
	for run in build/records/$(1)/spec/$(2)/*/; do \
		ls $$run*.csv > /dev/null || status=1; \
		for file in $$run*.csv; do cp $$file runs/$(1)/$$(basename $$run)_$$(basename $$file) || status=1; done; \
	done
endef

.PHONY: records $(RECORDS:%=records-%)

# make -k -j 3 records runs three at a time and goes on past the ones that fail
records: $(RECORDS:%=records-%)

$(RECORDS:%=records-%): $(SETUP)

# the datasheet's plot reads runs/noise/CORNER.csv
records-noise:
	@status=0; \
	$(call record_run,noise,$(NOISE_CALL)); \
	for run in build/records/noise/spec/model/*/; do \
		cp $$run/model.csv runs/noise/$$(basename $$run).csv || status=1; \
	done; \
	exit $$status

records-range:
	@status=0; \
	$(call record_run,range,$(RANGE_CALL)); \
	$(call record_tables,range,range); \
	exit $$status

records-overload:
	@status=0; \
	$(call record_run,overload,$(OVERLOAD_CALL)); \
	$(call record_tables,overload,overload); \
	exit $$status

records-powerup:
	@status=0; \
	$(call record_run,powerup,$(POWERUP_CALL)); \
	for run in build/records/powerup/spec/powerup/*/; do \
		cp $$run/powerup.csv runs/powerup/$$(basename $$run).csv || status=1; \
	done; \
	exit $$status

records-leakage:
	@status=0; \
	$(call record_run,leakage,$(LEAKAGE_CALL)); \
	$(PYTHON) -m measure.leakage --runs build/records/leakage/spec/leakage --into build/records/leakage/summary \
		> build/records/leakage.summary.log 2>&1 || status=1; \
	cat build/records/leakage.summary.log; \
	cp build/records/leakage/summary/*.csv runs/leakage/ || status=1; \
	exit $$status

records-temperature:
	@status=0; \
	$(call record_run,temperature,$(TEMPERATURE_CALL)); \
	exit $$status

# the datasheet's plot reads runs/electrodes/runs.csv
records-electrodes:
	@status=0; \
	$(call record_run,electrodes,$(ELECTRODES_CALL),--note "$(ELECTRODES_NOTE)"); \
	exit $$status

layout: $(GDS)

plots: $(GDS)
	klayout -b -zz -r layout/plots.py

rules: $(SETUP)
	$(PYTHON) layout/rules.py $(GDS)

unit: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: $(SETUP)
	@status=0; \
	for config in $(CONFIGS); do \
		signoff run $$config || status=1; \
	done; \
	exit $$status

# the results tables of the README and the datasheet from the last signoff run of the whole amplifier;
# RUN names that run
RUN ?= make test
results: $(PACKAGES)
	$(PYTHON) -m measure.results README.md build/signoff/laggyrofront signoff/laggyrofront.toml "$(RUN)"
	$(PYTHON) -m measure.results doc/datasheet.rst build/signoff/laggyrofront signoff/laggyrofront.toml "$(RUN)"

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
