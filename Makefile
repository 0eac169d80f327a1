CONFIG := signoff/niata-fold.toml
SIM := signoff sim $(CONFIG)
COSIM := build/cosim/encoder_cosim.so

.PHONY: all cosim typ conv thresholds wake pd power startup mc unit test clean

all: cosim

cosim: $(COSIM)

$(COSIM): rtl/encoder.sv rtl/encoder_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

typ conv wake pd power: $(COSIM)
	$(SIM) $@ --corner tt

thresholds startup:
	$(SIM) $@ --corner tt

mc:
	$(SIM) thresholds --corner ss_cold --samples 30 --out build/mc
	tclsh scripts/mc_report.tcl build/mc

unit:
	tclsh tests/run.tcl

test: cosim unit
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

clean:
	rm -rf build
