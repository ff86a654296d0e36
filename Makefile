CONFIG := signoff/rhiba.toml
CORNER ?= typ
TYPICAL_BENCHES := cycle loop settle wake supply
DRAWN := rhiba_amp rhiba_bias rhiba_trim
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: typ corners trim test test-tcl signoff layout pex model datasheet clean

typ:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typ || exit 1; \
	done

corners:
	signoff run $(CONFIG) --only spec -v

trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --at temp=27 --at vdd=1.2

test: test-tcl layout
	@status=0; $(MAKE) --no-print-directory signoff || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

test-tcl:
	tclsh tests/all.tcl

signoff:
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

layout: $(DRAWN:%=build/gds/%.gds)

# magic exits 0 even when a script stops on an error, so the file itself is checked
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds && rm -f $@
	$(MAGIC) $< > build/$*.magic.log 2>&1 || (cat build/$*.magic.log; exit 1)
	@test -s $@ || (cat build/$*.magic.log; echo "make layout: $@ was not written" >&2; exit 1)

build/gds/rhiba_trim.gds: layout/rhiba_trim.tcl layout/rhiba_trim_extblock.py
	@mkdir -p build/gds && rm -f $@
	$(MAGIC) $< > build/rhiba_trim.magic.log 2>&1 || (cat build/rhiba_trim.magic.log; exit 1)
	@test -s $@ || (cat build/rhiba_trim.magic.log; echo "make layout: $@ was not written" >&2; exit 1)
	$(PYTHON_EXE) layout/rhiba_trim_extblock.py $@

pex: layout
	@for cell in $(DRAWN); do \
		signoff extract signoff/$$cell.toml $$cell > build/$$cell.extract.log 2>&1 || { cat build/$$cell.extract.log; exit 1; }; \
		awk -v cell=$$cell '/^Cw/ { total += $$4; count++ } END { if (!count) exit 1; printf "%s: %.1f fF of wiring capacitance in %d capacitors\n", cell, total*1e15, count }' \
			build/extracted/$$cell.spice || { echo "make pex: no wiring capacitance in build/extracted/$$cell.spice" >&2; exit 1; }; \
	done

model:
	@echo "make model: the real-number model and its parameter fit are not built yet" >&2
	@exit 1

datasheet:
	@echo "make datasheet: the datasheet generator is not built yet" >&2
	@exit 1

clean:
	rm -rf build spec
