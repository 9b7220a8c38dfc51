import os
import sys

# One thread a worker: corners and benches run side by side, and a threaded
# BLAS would fight them for the cores.
for name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

from .cli import main  # noqa: E402

sys.exit(main())
