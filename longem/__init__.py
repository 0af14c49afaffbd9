import os

# OpenBLAS starts a thread for every core as numpy is imported, which costs more
# CPU than a bench run's own work and buys no time in the spline fits, so the
# tool keeps to one thread unless the caller asks for more.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
