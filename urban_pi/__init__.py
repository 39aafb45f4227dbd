import os

# Our calculator solves small matrices, where BLAS threads only contend with the ngspice workers and on a busy
# machine made one matrix exponential 400 times slower. BLAS therefore gets one thread unless the caller set it,
# which must happen before numpy is first imported.
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")
