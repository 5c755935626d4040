CPU spent on numpy's thread pool
================================

1. Failure
----------

Each call of ``python3 -m measure`` used about 0.8 s of CPU for 0.4 s of
wall time, and the test suite about 18 s of CPU for 5 s of wall time. The
measurements themselves need a small part of that, and the benches run many
calls at once on a shared machine.

2. Cause
--------

The installed numpy is linked with OpenBLAS, which starts a thread per core
when it is loaded and keeps them spinning for a while. The cost is paid on
``import numpy`` whether or not a BLAS routine is used.

3. Fix
------

``measure/__init__.py`` sets ``OPENBLAS_NUM_THREADS=1`` before numpy is
loaded, unless the caller has set it. The phase slices use an element-wise
product and a sum rather than a matrix product, so no BLAS routine runs. A
call of ``spectrum`` on ``tests/cases/measure_tone.raw`` then uses 0.2 s of
CPU, and the whole suite about 4 s.
