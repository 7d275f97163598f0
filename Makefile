# DUMAL build, sign-off and tests

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = signoff/dumal.toml
CONFIG ?= signoff/dumal.toml

.PHONY: ref drc lvs pex signoff check test clean

ref:
	mkdir -p build/dumal
	$(MAGIC) dumal/cells.tcl > build/dumal/cells.out 2>&1 || { cat build/dumal/cells.out; exit 1; }
	grep '^built ' build/dumal/cells.out

drc lvs pex:
	signoff run $(CONFIG) --only $@

# every configuration runs whole; the pending list is printed either way
signoff:
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check:
	tclsh tests/run.tcl

test: ref signoff check

clean:
	rm -rf build
