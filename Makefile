PYTHON ?= python3
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice
NGSPICE := SPICE_USERINIT_DIR=$(KIT_SPICE) PDK=ihp-sg13g2 ngspice -b
CONFIG := signoff/rapello.toml
TYPICAL_BENCHES := tran sp noise supply power detector bias startup

.PHONY: all sizing typical test check signoff supply-sweep clean

# a sweep whose log shows an error must not leave a table behind for the next make
.DELETE_ON_ERROR:

all: sizing

build/sizing/nmos.dat build/sizing/pmos.dat &: sizing/gmid.sp
	mkdir -p build/sizing
	cd build/sizing && $(NGSPICE) ../../sizing/gmid.sp > gmid.log 2>&1
	@! grep -i "error" build/sizing/gmid.log

build/sizing/estimate.json: sizing/size_lna.py build/sizing/nmos.dat
	$(PYTHON) sizing/size_lna.py build/sizing build/sizing/estimate.json

sizing: build/sizing/estimate.json

typical: sizing
	signoff sim $(CONFIG) $(TYPICAL_BENCHES) --corner tt --samples 0

test:
	$(PYTHON) -m pytest -q tests

signoff: sizing
	signoff run $(CONFIG)

check: test signoff

supply-sweep: sizing
	signoff sim $(CONFIG) bias --corner tt --samples 0

clean:
	rm -rf build
