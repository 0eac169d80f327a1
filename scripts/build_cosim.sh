#!/bin/sh
set -e

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$root/build/cosim"
cd "$root/build/cosim"
rm -rf encoder_cosim_obj_dir encoder_cosim.so encoder_cosim.v

# vlnggen names the library after the first source ending in .v, so the
# wrapper is linked under that name and read as SystemVerilog
ln -s "$root/rtl/encoder_cosim.sv" encoder_cosim.v
ngspice -- vlnggen -sv --top-module encoder_cosim \
    encoder_cosim.v "$root/rtl/encoder.sv"
test -f encoder_cosim.so
