CONFIG := signoff/niata-fold.toml
SIM := signoff sim $(CONFIG)
COSIM := build/cosim/encoder_cosim.so

.PHONY: all cosim typ conv thresholds wake pd power startup track_hold comparator clock_gen encoder_cosim one_folder logic mc unit test clean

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

mc:
	$(SIM) thresholds --corner ss_cold --samples 30 --out build/mc
	tclsh scripts/mc_report.tcl build/mc

logic:
	tclsh scripts/logic.tcl reset
	tclsh scripts/logic.tcl encoder

unit:
	tclsh tests/run.tcl

test: cosim unit
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
