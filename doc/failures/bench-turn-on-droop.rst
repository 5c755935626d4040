.. ---------------------------------------------------------------------------
.. bench-turn-on-droop.rst   locked phase drifting after turn-on
.. ---------------------------------------------------------------------------

Locked phase drifting after the input turns on
==============================================

Symptom
-------

With the lock window 5 to 9 ns after the input arrived, the band search at
typical found no code that locked at both 76.0 and 78.0 GHz except the
highest, and the supply-ripple bench failed its own check: the run without
ripple moved by 0.60 degree at 100 MHz against the 0.05 degree allowed. The
output phase of the codes that locked drifted by 4 to 9 degrees over the
window, close to the 10 degree limit.

Cause
-----

The driven pair draws about 3 mA more from VCORE than the idle core. At
turn-on the regulator, whose loop crosses over near 2 MHz, leaves that step
to its 410 pF of decoupling, so VCORE falls by about 85 mV over the next
14 ns before the loop pulls it back over some 50 ns. The oscillator's
free-running frequency follows VCORE, and the locked phase follows the
frequency. The tank phase drifted as much as the output phase, so the
buffer was not the cause.

Fix
---

The lock window first moved to 12 to 16 ns after the input, where VCORE
passed its minimum. The droop itself is now gone: the pair runs from a tail
source, so its DC current is the same at 0, -3 and -6 dBm (pair bench), and
VCORE moves by 0.4 to 5 mV across the lock window, which now opens 5 ns
after the input (read from the raw files of the band search at every
corner; the lock, function and weak benches print it as ``vcore_move_mv``). The supply-ripple bench still runs twice with opposite ripple and
takes half the difference.
