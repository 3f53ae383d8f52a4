Cold-start bench held out5v0 below its sleep level
==================================================

Cause
-----
The cold-start bench precharged out5v0 to 1.2 V at every corner. At ff
(1.98 V) that is vin - 0.78 V, and before the first pulse 18.6 mA flowed
from vin through the inductor and MP5's drain junction, most of it into the
substrate. Each residual current then decayed at 0.03 mA/ns, slower than
after a real sleep, where out5v0 settles about a junction drop below vin.

Fix
---
The bench precharges out5v0 to vin - 0.6 V, as after a long sleep under
load. At ff the current before the first pulse is 0.78 mA.
