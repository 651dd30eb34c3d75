# the interpreter that scripts/setup.sh fills; signoff's bench commands find it first on PATH
export PATH := $(CURDIR)/.venv/bin:$(PATH)
PYTHON := $(CURDIR)/.venv/bin/python3
MAKEFLAGS += -j$(shell nproc)
DEVICES := nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt
TABLE_CORNERS := tt_27 ss_-40 ss_85 ff_85 ff_-40
TABLES := $(foreach c,$(TABLE_CORNERS),$(foreach d,$(DEVICES),build/tables/$(c)/$(d).csv))
DELAYS := $(foreach c,$(TABLE_CORNERS),build/tables/$(c)/delay.csv)

.PHONY: all setup tables response rate test clean
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

all: tables

setup:
	scripts/setup.sh

# the filter at typical: sampled-data response, then the transistor passband and stopband
response: setup all
	$(PYTHON) sizing/ladder.py
	signoff sim signoff/ladder.toml passband --corner tt
	signoff sim signoff/ladder.toml stopband --corner tt

# CPU seconds per simulated millisecond of the whole-filter transient at tt
rate: setup
	scripts/rate.sh

# pytest, then every configuration's sign-off side by side, then what is still open
test: setup all
	$(PYTHON) -m pytest -q tests
	status=0; scripts/signoff_all.sh $(CONFIGS) || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

tables: $(TABLES) $(DELAYS)
$(TABLES) $(DELAYS): | setup

# gate delays for the phase generator
build/tables/%/delay.csv: tables/delay.py
	@mkdir -p $(dir $@)
	$(PYTHON) tables/delay.py $(subst _, ,$*) $@

# build/tables/CORNER_TEMP/DEVICE.csv
build/tables/%.csv: tables/gmid.py tables/gmid.sp.in
	@mkdir -p $(dir $@)
	$(PYTHON) tables/gmid.py $(notdir $*) $(subst _, ,$(patsubst %/,%,$(dir $*))) $@

clean:
	rm -rf build
