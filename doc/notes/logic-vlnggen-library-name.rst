Test logic: d_cosim library built as ".so"
==========================================

The first build ran ``ngspice vlnggen`` on the ``.sv`` sources directly. The
script names its output after the first argument that ends in ``.v``, and with
none it wrote a library called ``.so`` (a hidden file) and a work folder called
``_obj_dir``. The command still exited with status 0. It also does so when
Verilator fails, so a failed build looks like a passing one.

``tools/build_cosim.sh`` now links the wrapper as ``rivdiv_test_cosim.v`` in a
fresh work folder under ``build/cosim``, which gives
``rivdiv_test_cosim.so``. Verilator still reads the file as SystemVerilog. The
script deletes the old library first and fails unless a new one was written.
