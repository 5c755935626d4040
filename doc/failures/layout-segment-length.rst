.. ---------------------------------------------------------------------------
.. layout-segment-length.rst   bank shunt resistors drawn 1% short
.. ---------------------------------------------------------------------------

Bank shunt resistors drawn 1% short
===================================

Symptom
-------

The first extraction of the drawn core failed LVS on the two gate shunts
alone: R0S and R1S were 194 um long in the schematic and 192 um in the
layout. Every other resistor matched.

Cause
-----

Each long rppd is drawn as straight segments in series, each segment
being the length divided by the segment count. Both numbers in the size
table were integers (194 and 12), so Tcl's ``expr`` divided them as
integers and drew 16 um segments for 16.167 um. RD1 (262.5 um) was not
hit because its length has a decimal point.

Fix
---

``rlen`` in ``layout/ilft_core.tcl`` divides in floating point and rounds
each segment to the 5 nm grid, so the twelve segments sum to 193.98 um and
LVS matches.
