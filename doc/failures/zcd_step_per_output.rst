ZCD trim step differs between the two detectors
===============================================

With a common-gate pair of L=1.5 the 3.3 V detector had a trim step of 6.3 mV
while the 5.0 V detector had 3.7 mV, with the same DAC unit current. At tt the
3.3 V detector then left a trip of -2.75 mV after rounding, too close to the
3 mV limit.

Cause
-----
A common-gate stage takes its input at the source, so the output conductance
of the input device adds to its transconductance. The HV PMOS output
conductance grows strongly with source-drain voltage, which is 3.9 V in the
5.0 V detector and 2.2 V in the 3.3 V one. Moving the input wells from out5v0
to the monitored output removed the body effect but did not change the step.

Fix
---
The input pair and its bias diode use L=2 (W=20 and W=10), which brings the
ratio of the two steps to 1.16, and the DAC unit is set to 0.1 uA (2 uA into
20 reference units), giving average steps of 3.7 mV (5.0 V) and 4.3 mV
(3.3 V) at tt.
