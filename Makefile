# DUMAL build, sign-off and tests

ifeq ($(PDK_ROOT),)
$(error PDK_ROOT must name the folder that holds sky130A)
endif
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS = signoff/dumal.toml signoff/vref.toml
CONFIG ?= signoff/dumal.toml
CHECKPAT_CELLS = \
	mirror_pfet_01v8_w5_l3_r112_ABCCBA \
	pair_nfet_01v8_w10_l3_ABBA_BAAB \
	resarray_res_xhigh_po_0p35_l10_R1x8_R2x8_R3x8_R3t8 \
	mirror_nfet_01v8_w2_l1_r11_ABBA_guard \
	mirror_nfet_01v8_w5_l3_r112_ABCCBA \
	mirror_pfet_01v8_lvt_w2_l0p35_r11_ABBA \
	mirror_nfet_01v8_lvt_w0p42_l0p15_r12_ABBA \
	ref_ptat_mirror \
	ref_loop_mirror \
	ref_cascodes \
	ref_dvgs_pair \
	ref_ncascodes \
	ref_m9 \
	ref_resistors

CLASSIC_JOBS ?= 2

.PHONY: ref drc lvs pex checkpat signoff classic check test clean

ref:
	mkdir -p build/dumal build/ref/sheets
	$(MAGIC) dumal/cells.tcl > build/dumal/cells.out 2>&1 || { cat build/dumal/cells.out; exit 1; }
	grep '^built ' build/dumal/cells.out
	$(MAGIC) ref/cells.tcl > build/dumal/ref_cells.out 2>&1 || { cat build/dumal/ref_cells.out; exit 1; }
	grep '^built ' build/dumal/ref_cells.out
	tclsh ref/schematic.tcl build/ref/sheets
	rm -f build/ref/vref.spice
	cd ref && xschem -n -s -q -x --rcfile xschemrc --tcl "set top_is_subckt 1" -o ../build/ref vref.sch > ../build/ref/xschem.out 2>&1 || { cat ../build/ref/xschem.out; exit 1; }
	grep -q '^\.subckt vref VDD VSS VREF TRIM0 TRIM1 TRIM2$$' build/ref/vref.spice || { cat build/ref/xschem.out; echo "make ref: xschem wrote no vref subcircuit"; exit 1; }
	echo "netlisted build/ref/vref.spice"
	doc/vref/pictures.sh build/ref/pictures

drc lvs pex:
	signoff run $(CONFIG) --only $@

# every cell is proven, and a failure fails the target after the last cell
checkpat:
	status=0; \
	mkdir -p build/checkpat; \
	for cell in $(CHECKPAT_CELLS); do \
		out=build/checkpat/$$cell.out; \
		$(MAGIC) checkpat/checkpat.tcl $$cell > $$out 2>&1; rc=$$?; \
		grep '^checkpat:' $$out | sed "s/^/$$cell /"; \
		[ $$rc -eq 0 ] && [ "$$(grep '^checkpat:' $$out | tail -n 1)" = "checkpat: PASS" ] || status=1; \
	done; \
	exit $$status

# every configuration runs whole, side by side; the pending list is printed either way
signoff:
	mkdir -p build
	status=0; runs=""; \
	for config in $(CONFIGS); do \
		out=build/$$(basename $$config .toml).signoff.out; \
		signoff run $$config > $$out 2>&1 & runs="$$runs $$!:$$out"; \
	done; \
	for run in $$runs; do \
		wait $${run%%:*} || status=1; cat $${run#*:}; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the reference's op, tc and line benches under the kit's classic library, a section a run
classic:
	tclsh classic/classic.tcl -jobs $(CLASSIC_JOBS)

check:
	tclsh tests/run.tcl

test: ref signoff classic checkpat check

clean:
	rm -rf build
