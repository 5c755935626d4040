Negative base in a behavioural power
====================================

1. Failure
----------

The first version of ``tests/cases/measure_tone.sp`` built its output as
Chebyshev polynomials of the input with ``pow(v(insp)/ain,3)``. The written
output ran from -0.12 V to 0.87 V where a symmetric 0.25 V peak tone set was
intended, so the known answers of the spectrum tests did not hold.

2. Cause
--------

In ngspice 45 ``pow(x,y)`` and ``x**y`` both return the magnitude of x raised
to y, and only ``pwr(x,y)`` keeps the sign of x. An operating point of a
behavioural source at ``v(a) = -0.5`` V gives 0.125 for ``pow(v(a),3)`` and
``v(a)**3``, and -0.125 for ``pwr(v(a),3)`` and ``v(a)*v(a)*v(a)``.

3. Fix
------

Integer powers are written as products (``x()*x()*x()``). The regenerated
file follows the polynomial to within 1e-4 V at every point, which the
``test_ascii`` case of ``tests/test_measure.py`` checks.
