ZCD trim testbench read a re-arm edge as the trip
=================================================

In ff sample 4 the search ended on code 1000, which is right for that
sample's 1.0 mV offset, yet the testbench printed a trip of +24.94 mV. The
trimmed ramp started at +25 mV, on the re-arm threshold of that sample, and
the first falling edge that the measure found was one of the chatter edges
there. The real trip near +1 mV was never seen as an edge.

Cause
-----
The ramp started at the output plus 25 mV, straight from sw at vin, so the
comparator was still rising through its re-arm threshold when the ramp
began. The measure took the first falling edge after a fixed time and did
not check the level at the start or the number of edges.

Fix
---
Every falling ramp starts 100 mV above the output after the comparator has
been high for 1 us, and the trimmed ramps fall at 10 mV/us from 20 mV above
the output. The trip points are measured in Python from the whole record,
which fails when the comparator is not at its level for 0.9 us before a
ramp, when a ramp holds other than one edge, or when the edge is outside the
slow part of the ramp. The re-arm threshold is measured on a rising ramp
too, so each sample prints its hysteresis.
