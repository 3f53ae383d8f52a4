d_cosim image path lowercased
=============================

Cause
-----
ngspice lowercases the whole .model line of the d_cosim instance, strings
included, so an absolute path to the Icarus image that holds a capital
letter names a file that does not exist. Icarus then reports that it cannot
open the image, and the trim logic is absent from the run.

Fix
---
The image is named by a path relative to the run folder, which signoff
keeps six levels below the project root (build/signoff/OUT/spec/BENCH/RUN).
A run at another depth cannot find it and fails, because ready never rises.
