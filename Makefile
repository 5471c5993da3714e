VENV := build/venv
PYTHON := $(VENV)/bin/python
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
NGSPICE := SPICE_USERINIT_DIR=$(KIT_SPICE) PDK=ihp-sg13g2 ngspice -b
CONFIG := signoff/rapello.toml
TYPICAL_BENCHES := tran sp noise supply power detector bias startup enable loop model

.PHONY: all venv sizing layout rules typical test check signoff supply-sweep bias-seeds records datasheet clean

# a sweep whose log shows an error must not leave a table behind for the next make
.DELETE_ON_ERROR:

all: sizing layout

# every python step and every post of the sign-off runs in this environment
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/ready

build/sizing/nmos.dat build/sizing/nmos_long.dat build/sizing/pmos.dat build/sizing/pmos_cascode.dat build/sizing/sink.dat &: sizing/gmid.sp
	mkdir -p build/sizing
	cd build/sizing && $(NGSPICE) ../../sizing/gmid.sp > gmid.log 2>&1
	@! grep -i "error" build/sizing/gmid.log

build/sizing/estimate.json: sizing/size_lna.py layout/gate.py build/sizing/nmos.dat $(VENV)/ready
	$(PYTHON) sizing/size_lna.py build/sizing build/sizing/estimate.json

build/sizing/bias.json: sizing/size_bias.py sizing/size_lna.py circuits/lna_bias.sp circuits/rapello.sp build/sizing/nmos.dat build/sizing/pmos.dat build/sizing/pmos_cascode.dat build/sizing/sink.dat $(VENV)/ready
	$(PYTHON) sizing/size_bias.py build/sizing circuits/lna_bias.sp build/sizing/bias.json

sizing: build/sizing/estimate.json build/sizing/bias.json

build/gds/lna_core.gds doc/lna_core.png &: layout/lna_core.py layout/network.py circuits/rapello.sp $(VENV)/ready
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds doc/lna_core.png

layout: build/gds/lna_core.gds

# the substrate-tie distance and the spacing beside wide lines, measured again on the built gds
rules: build/gds/lna_core.gds
	$(PYTHON) layout/rules.py build/gds/lna_core.gds lna_core

typical: sizing layout
	signoff sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt --samples 0

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: sizing layout rules
	signoff run signoff/lna_core.toml
	signoff run $(CONFIG)

check: test signoff

supply-sweep: sizing layout
	signoff sim $(CONFIG) bias --corner tt --samples 0

# the recorded runs of doc/records.rst, each in a run folder of its own under build/records;
# hours of one core in all, so never part of make check; a missed row is a result to record,
# so make goes on past it (the leading -)
RECORDS := build/records
records: sizing layout
	-signoff sim signoff/records.toml compression iip3 --schematic --corner tt --samples 0 -j 1 --out $(RECORDS)/schematic
	-signoff sim signoff/records.toml transfer --corner tt --samples 0 -j 1 --out $(RECORDS)/transfer
	-signoff sim signoff/records.toml settled --corner tt --samples 0 -j 1 --out $(RECORDS)/settled
	-signoff sim $(CONFIG) sp --corner tt --samples 100 -j 1 --out $(RECORDS)/mismatch_sp
	-$(MAKE) bias-seeds
	-signoff sim $(CONFIG) model --corner tt --samples 100 -j 4 --out $(RECORDS)/mismatch_model

# the input stage current over 100 mismatch seeds at tt on the extracted core, a record of doc/records.rst
bias-seeds: sizing layout
	signoff sim $(CONFIG) bias --corner tt --samples 100 -j 4 --out $(RECORDS)/mismatch_bias

# the datasheet's table and plots from the last make check; RUN names that run
datasheet: $(VENV)/ready
	@test -n "$(RUN)" || { echo "give RUN=\"commit, date\" of the sign-off run in build/signoff/rapello"; exit 1; }
	$(PYTHON) -m rapello.datasheet build/signoff/rapello "$(RUN)" doc

clean:
	rm -rf build
