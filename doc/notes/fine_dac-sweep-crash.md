# Fine DAC: the code sweep crashed ngspice

The first run of the `fine_dac` deck on the cascoded DAC stopped part way through its DC sweep at tt and at ff_cold, and near code 240 at ss_hot, with glibc's "free(): invalid next size" or "double free or corruption" and no result lines. The deck then ran one `op` for each of the 256 codes, each from a cold start, and every one of them needed dynamic gmin stepping on the new circuit. Running the same deck with KLU in place of the sparse solver crashed too, and so did a version that destroyed each operating-point plot once its figures were read.

The deck now decodes the eight driver levels from one voltage source (`vcode`) with B sources and sweeps that source with `dc vcode 0 255 1`, so each code starts from the solution of the one before. The sweep needs no gmin stepping and takes a few seconds. It runs with `reltol` at 1e-6, because at the default 1e-3 a current of 300 µA may land a third of an LSB from its exact value. The transients go back to 1e-3.
