# vlnggen output name and exit status

The first build of the SAR logic with `ngspice vlnggen` left a hidden file `.so` and a folder `_obj_dir` instead of `lulsar_sar_cosim.so`. The script takes the library name from the first argument that ends in `.v`, and the RTL is `.sv`, so the name came out empty. A deliberately broken source also showed that the script exits 0 when Verilator stops with an error.

The `cosim` target in the Makefile now builds in an empty `build/cosim` and renames `.so` to `lulsar_sar_cosim.so`. The rename fails when no library was written, so a Verilator error stops `make`.
