Model bench decks that stopped on their measurements
====================================================

Cause
-----
The model bench assembles its block decks and a copy of the regulation
deck itself, and three slips stopped it:

- The pulse deck found the time of the peak with `when ilm=ipk5`, an exact
  match of the maximum, which has no crossing. At ss the measure failed and
  every figure after it was empty.
- The first copy of the regulation deck kept the `.include $ROOT/...`
  lines, so ngspice read the trim logic's include file without expanding
  $ROOT in d_cosim's image path. The co-simulator loaded nothing (4/0 input
  ports), ready never rose, and the transistor efficiency could not be read.
- When hebo_ctrl gained its cold input, the pulse deck still instantiated
  it with the old pins. In the CI run of commit fa51465 the deck stopped
  with "Too few parameters for subcircuit type hebo_ctrl", model_agreement
  had no value, and the planted MP3 well fault was reported as failing
  without the fault too.

Fix
---
The peak's time is read where the winding current passes 80 mA on its way
up. The project's own includes are written out into the assembled deck with
$ROOT expanded (measure/model.py, tested). The pulse deck ties cold low, and
hebo_cold is in the model bench's cell list. The CI runs of 80ea28c and
d4004a7 then gave model_agreement at tt (-0.61 points) and caught the fault.
