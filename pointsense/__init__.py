import os

# The scripts handle short records, on which OpenBLAS's pool of threads only spins: one thread
# per script spends about 0.6 s less CPU time on each start and gives the same figures.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
