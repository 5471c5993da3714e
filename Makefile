VENV := build/venv
PYTHON := $(VENV)/bin/python
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
NGSPICE := SPICE_USERINIT_DIR=$(KIT_SPICE) PDK=ihp-sg13g2 ngspice -b
CONFIG := signoff/rapello.toml
TYPICAL_BENCHES := tran sp noise supply power detector bias startup enable loop mode model

.PHONY: all venv sizing layout rules rules-kit typical test check signoff supply-sweep bias-seeds records crossings datasheet clean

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

build/sizing/estimate.json: sizing/size_lna.py layout/gate.py rapello/blocks.py circuits/lna_stage.sp build/sizing/nmos.dat $(VENV)/ready
	$(PYTHON) sizing/size_lna.py build/sizing build/sizing/estimate.json

build/sizing/bias.json: sizing/size_bias.py sizing/size_lna.py rapello/blocks.py circuits/lna_bias.sp circuits/rapello.sp build/sizing/nmos.dat build/sizing/pmos.dat build/sizing/pmos_cascode.dat build/sizing/sink.dat $(VENV)/ready
	$(PYTHON) sizing/size_bias.py build/sizing circuits/lna_bias.sp build/sizing/bias.json

sizing: build/sizing/estimate.json build/sizing/bias.json

build/gds/lna_core.gds doc/lna_core.png &: layout/lna_core.py layout/kit.py layout/network.py layout/gate.py rapello/model.py rapello/blocks.py circuits/rapello.sp $(VENV)/ready
	$(PYTHON) layout/lna_core.py build/gds/lna_core.gds doc/lna_core.png

# the kit's PCell library writes and deletes one fixed file under /tmp when it loads, so two layout
# scripts at once can stop each other; the order-only prerequisites run them one at a time under -j
build/gds/lna_tank.gds doc/lna_tank.png &: layout/lna_tank.py layout/kit.py rapello/blocks.py layout/network.py circuits/lna_tank.sp $(VENV)/ready | build/gds/lna_core.gds
	$(PYTHON) layout/lna_tank.py build/gds/lna_tank.gds doc/lna_tank.png

build/gds/lna_decap.gds doc/lna_decap.png &: layout/lna_decap.py layout/kit.py rapello/blocks.py layout/network.py circuits/lna_decap.sp $(VENV)/ready | build/gds/lna_tank.gds
	$(PYTHON) layout/lna_decap.py build/gds/lna_decap.gds doc/lna_decap.png

layout: build/gds/lna_core.gds build/gds/lna_tank.gds build/gds/lna_decap.gds

# the substrate-tie distance and the spacing beside wide metal, measured again on each built gds;
# the tank and the bank hold no transistor, so they are checked for having no n+ instead
rules: layout
	$(PYTHON) layout/rules.py build/gds/lna_core.gds lna_core
	$(PYTHON) layout/rules.py build/gds/lna_tank.gds lna_tank --passive
	$(PYTHON) layout/rules.py build/gds/lna_decap.gds lna_decap --passive

# every wide-metal case of the rule script's tests through the kit's deck as well, a record of
# doc/records.rst; a few seconds of one core a case
rules-kit: $(VENV)/ready
	$(PYTHON) tests/kit_answers.py $(RECORDS)/kit_answers

typical: sizing layout
	signoff sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt --samples 0

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

signoff: sizing layout rules
	signoff run signoff/lna_core.toml
	signoff run signoff/lna_tank.toml
	signoff run signoff/lna_decap.toml
	signoff run $(CONFIG)

check: test signoff

supply-sweep: sizing layout
	signoff sim $(CONFIG) bias --corner tt --samples 0

# the recorded runs of doc/records.rst, each in a run folder of its own under build/records;
# hours of one core in all, so never part of make check; a missed row is a result to record,
# so make goes on past it (the leading -)
RECORDS := build/records
records: sizing layout
	-signoff sim signoff/records.toml compression iip3 iip3_low --schematic --corner tt --samples 0 -j 1 --out $(RECORDS)/schematic
	-signoff sim signoff/records.toml transfer --corner tt --samples 0 -j 1 --out $(RECORDS)/transfer
	-signoff sim signoff/records.toml settled --corner tt --samples 0 -j 1 --out $(RECORDS)/settled
	-signoff sim $(CONFIG) sp --corner tt --samples 100 -j 1 --out $(RECORDS)/mismatch_sp
	-$(MAKE) bias-seeds
	-signoff sim $(CONFIG) model --corner tt --samples 100 -j 4 --out $(RECORDS)/mismatch_model

# the input stage current over 100 mismatch seeds at tt on the extracted core, a record of doc/records.rst
bias-seeds: sizing layout
	signoff sim $(CONFIG) bias --corner tt --samples 100 -j 4 --out $(RECORDS)/mismatch_bias

# every testbench once at the six crossings of the ranges on the drawn blocks, a record of
# doc/records.rst: the long testbenches each in a run folder of their own, the rest together,
# eight at a time with make -j 8; a crossing's run exits 1 where a row bound to tt prints no
# figure, so make goes on and the table shows what each folder printed. RUN names the commit
CROSSINGS := ss_high_cold ss_low_cold ff_low_hot ff_high_hot ff_low_cold ss_high_hot
CROSSING_GROUPS := tran detector iip3 model others
CROSSING_BENCHES_others := sp noise supply power bias startup enable loop mode
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(foreach group,$(CROSSING_GROUPS),$(RECORDS)/crossings/$(crossing)/$(group).log))

$(RECORDS)/crossings/%.log: sizing layout
	mkdir -p $(dir $@)
	-signoff sim signoff/crossings.toml $(or $(CROSSING_BENCHES_$(notdir $*)),$(notdir $*)) --corner $(patsubst %/,%,$(dir $*)) --samples 0 -j 1 --out $(RECORDS)/crossings/$* > $@ 2>&1

crossings: $(CROSSING_RUNS)
	@test -n "$(RUN)" || { echo "give RUN=\"commit, date\" of the crossing runs"; exit 1; }
	$(PYTHON) -m rapello.crossings "$(RUN)" doc/crossings_table.rst $(CROSSING_RUNS:.log=)

# the datasheet's table and plots from the last make check; RUN names that run
datasheet: $(VENV)/ready
	@test -n "$(RUN)" || { echo "give RUN=\"commit, date\" of the sign-off run in build/signoff/rapello"; exit 1; }
	$(PYTHON) -m rapello.datasheet build/signoff/rapello "$(RUN)" doc

clean:
	rm -rf build
