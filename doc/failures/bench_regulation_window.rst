Regulation measurement refused or misread good runs
===================================================

Cause
-----
Three runs of the regulation bench gave no figure or a wrong one while the
converter regulated. At tt the output error read 10.5 %, from spikes of
0.35 V lasting 0.2 ns at the board side of each output capacitor, which
its 0.5 nH of inductance gives at every switch edge. At ss with 1 mA loads
the window, which opened at the later output's first burst after ready,
held only one burst start of out3v3 in 150 us, so the measurement refused
the run. At tt with 100 uA loads three charges counted as started with no
output sagged, because the comparator output rises slowly at light load
and the sequencer starts as it passes the gate threshold, before it
reaches half the rail. The wake-up settling read the same spikes as exits
from the 3 % band.

Fix
---
The output error and the wake-up settling are read through a 20 MHz
bandwidth limit, as ripple is on a bench, and the unfiltered error is
printed as vout_peak_error_pct. The bench holds the outputs a little
above their upper thresholds until just before ready, and the window
opens at ready. Each output must still start two bursts in it. A sag
signal above 0.3 of the rail at a charge start counts as sagged. The runs
then gave 0.68 % at tt and 0.62 % at ss, and the three slow-edge starts at
100 uA no longer counted. Starts with the sag signal near 0 V still count
(see the note on the latch flip under trapezoidal integration).
