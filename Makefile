CONFIG := signoff/niata-fold.toml
SIM := signoff sim $(CONFIG)
COSIM := build/cosim/encoder_cosim.so

.PHONY: all cosim typ conv conv_common_mode thresholds wake pd power startup track_hold comparator clock_gen encoder_cosim one_folder sndr agree dynamic datasheet logic flow encoder_cells mc crossed unit test clean

all: cosim

cosim: $(COSIM)

$(COSIM): rtl/encoder.sv rtl/encoder_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

typ: $(COSIM) core_gds
	$(SIM) typ --corner tt --out build/typ
	cat build/typ/spec/typ/tt/command.log

conv wake: $(COSIM) core_gds
	$(SIM) $@ --corner tt

pd power: core_gds encoder_cells
	$(SIM) $@ --corner tt

encoder_cosim: $(COSIM)

thresholds startup track_hold comparator clock_gen encoder_cosim: core_gds
	$(SIM) $@ --corner tt --samples 0

one_folder:
	$(SIM) one_folder --corner ss_hot --schematic

# the model with a coherent tone near 49 MHz, parameters from block benches at tt
sndr: core_gds
	$(SIM) sndr --corner tt --out build/sndr
	cat build/sndr/spec/sndr/tt/command.log

# model and transistors at the model's thresholds
agree: $(COSIM) core_gds
	$(SIM) agree --corner tt --out build/agree

# 256 tone samples through the transistors against the model, recorded in doc/dynamic.rst
dynamic: $(COSIM) core_gds
	signoff sim bench/dynamic.toml dynamic --corner tt --out build/dynamic
	cat build/dynamic/spec/dynamic/tt/command.log

# from the last sign-off run of make test, which runs first in a fresh clone
datasheet: build/signoff/niata-fold/report.json
	tclsh scripts/datasheet.tcl

build/signoff/niata-fold/report.json:
	$(MAKE) test

# conversion at the limits of the input common mode, where headroom binds
conv_common_mode: $(COSIM) core_gds
	$(SIM) conv --corner ss_cold --at vcm=1.15,1.25 --out build/conv_common_mode/ss_cold
	$(SIM) conv --corner ss_hot --at vcm=1.15,1.25 --out build/conv_common_mode/ss_hot

# block benches at the crossed corners, one run each
CROSSED := ss_lowrc_cold ss_lowrc_hot ff_lowvdd_hot ff_highvdd_cold ff_highrc
crossed:
	for corner in $(CROSSED); do \
		signoff sim bench/crossed.toml thresholds track_hold comparator clock_gen startup --corner $$corner --samples 0 --out build/crossed/$$corner || exit 1; \
	done

mc: core_gds
	$(SIM) thresholds --corner ss_cold --samples 30 --at vcm=1.2 --out build/mc
	tclsh scripts/mc_report.tcl build/mc

# the encoder's bench around the model, its reset test, and the stock flow
logic: flow
	tclsh scripts/logic.tcl all
	tclsh scripts/logic.tcl encoder

flow:
	tclsh flow/encoder.tcl
	tclsh flow/encoder_spice.tcl

# the routed encoder's transistor netlist for the power-down and power benches
encoder_cells: build/flow/encoder_cells.spice

build/flow/encoder_cells.spice: rtl/encoder.sv flow/config.mk flow/constraint.sdc flow/encoder.tcl flow/encoder_spice.tcl flow/figures.tcl flow/work.tcl
	tclsh flow/encoder.tcl
	tclsh flow/encoder_spice.tcl

unit:
	tclsh tests/run.tcl

test: cosim unit core_gds encoder_cells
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
