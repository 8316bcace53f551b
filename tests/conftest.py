import os

# one BLAS thread: on a shared machine a threaded least-squares fit runs tens of times slower
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
