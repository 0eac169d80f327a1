CONFIG := signoff/niata-fold.toml
SIM := signoff sim $(CONFIG)
COSIM := build/cosim/encoder_cosim.so

.PHONY: all cosim typ conv conv_common_mode thresholds wake pd power startup track_hold comparator clock_gen encoder_cosim one_folder logic mc crossed unit test clean

all: cosim

cosim: $(COSIM)

$(COSIM): rtl/encoder.sv rtl/encoder_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

typ: $(COSIM)
	$(SIM) typ --corner tt --out build/typ
	cat build/typ/spec/typ/tt/command.log

conv wake pd power: $(COSIM)
	$(SIM) $@ --corner tt

encoder_cosim: $(COSIM)

thresholds startup track_hold comparator clock_gen encoder_cosim:
	$(SIM) $@ --corner tt --samples 0

one_folder:
	$(SIM) one_folder --corner ss_hot --schematic

# conversion at the limits of the input common mode, where headroom binds
conv_common_mode: $(COSIM)
	$(SIM) conv --corner ss_cold --at vcm=1.15,1.25 --out build/conv_common_mode/ss_cold
	$(SIM) conv --corner ss_hot --at vcm=1.15,1.25 --out build/conv_common_mode/ss_hot

# block benches at the crossed corners, one run each
CROSSED := ss_lowrc_cold ss_lowrc_hot ff_lowvdd_hot ff_highvdd_cold ff_highrc
crossed:
	for corner in $(CROSSED); do \
		signoff sim bench/crossed.toml thresholds track_hold comparator clock_gen startup --corner $$corner --samples 0 --out build/crossed/$$corner || exit 1; \
	done

mc:
	$(SIM) thresholds --corner ss_cold --samples 30 --at vcm=1.2 --out build/mc
	tclsh scripts/mc_report.tcl build/mc

logic:
	tclsh scripts/logic.tcl reset
	tclsh scripts/logic.tcl encoder

unit:
	tclsh tests/run.tcl

test: cosim unit core_gds
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build

.PHONY: core_gds layout layout_png

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

core_gds:
	mkdir -p build/layout
	rm -f build/layout/core.gds
	cd build/layout && $(MAGIC) ../../layout/core.tcl < /dev/null > magic.log 2>&1
	test -s build/layout/core.gds

layout: core_gds
	signoff run signoff/core.toml

layout_png: core_gds
	$(PYTHON_EXE) layout/core_png.py build/layout/core.gds doc/core_layout.png
