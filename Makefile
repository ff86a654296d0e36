CONFIG := signoff/rhiba.toml
CORNER ?= typ
TYPICAL_BENCHES := cycle loop settle wake supply

.PHONY: typ corners trim test test-tcl signoff layout pex model datasheet clean

typ:
	@for bench in $(TYPICAL_BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner typ || exit 1; \
	done

corners:
	signoff run $(CONFIG) --only spec -v

trim:
	signoff sim $(CONFIG) trim --corner $(CORNER) --at temp=27 --at vdd=1.2

test: test-tcl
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

layout pex:
	@echo "make $@: the layouts of rhiba_amp, rhiba_bias and rhiba_trim are not drawn yet" >&2
	@exit 1

model:
	@echo "make model: the real-number model and its parameter fit are not built yet" >&2
	@exit 1

datasheet:
	@echo "make datasheet: the datasheet generator is not built yet" >&2
	@exit 1

clean:
	rm -rf build spec
