Trim search rounds one way at ff with the drawn core
====================================================

Cause
-----
With the drawn core extracted and the comparator's second and third
stages sped up (see the note on the extracted delay), the CI run of commit
f5eb5a6 measured the 3.3 V detector's trip after trim at -3.03 mV in one of
its 30 samples (ff sample 9), against +-3 mV. Reading each sample's offset
before trim, code and trip shows two causes:

- The trim step is nearly proportional to temperature: about 5.0 to 5.3 mV
  at ff (85 C), 3.5 to 4.5 mV at tt and 2.1 to 3.1 mV at ss (-40 C), from
  fits of trip against code over the ten samples of each corner. Half a
  step at ff is already 2.6 mV.
- The rounding is not centred. Over the 60 detector samples of one set of
  runs, the trip after trim lay between about -0.6 and -0.9 steps and +0.1
  to +0.4 steps, and every sample that ended on the farther of its two
  codes ended on the negative side. The search samples the comparator one
  clock (1 us) after each trial code, and near its threshold the drawn
  comparator does not finish a rising edge in that time at ff.

At ff the comparator also oscillated with a 0.2 us period during the last
trial of some samples (sample 8 of the ff set). Runs of that sample with
chosen coupling capacitors moved to ground (ngspice by hand) stopped the
oscillation when the couplings between the high-gain node e and the output
nodes f and fb were removed, and gave the nearer code.

Attempts
--------
Each attempt was run as 10 samples at ff (signoff sim zcd_trim, core
extracted):

1. Trim step made 15 % smaller (the DAC reference 1.7 uA in place of
   2 uA): -3.56 mV, 2 of 10 outside. Reverted, as it narrows the trim range
   at ss, where the step is smallest.
2. Comparator pins and top-level tracks reordered, so that the comparator
   output no longer runs beside the DAC reference, the detector inputs lie
   next to vss, and the trunk of e keeps two empty pitches to either side:
   the oscillation in cal was gone, but the 3.3 V trip gave -3.28 mV (2 of
   10 outside) and the 5.0 V trip -3.03 mV (1 of 10), on new mismatch draws
   since the devices were renumbered. Kept.
3. Output stage changed on the extracted netlist by hand (inverter nmos six
   times wider, or the f current source doubled, or both) for the two
   failing samples: the trips came inside +-3 mV (-3.0 to +2.6 mV), but the
   added devices carried new mismatch and moved the offsets before trim by
   up to 9 mV, so the runs do not show the rounding corrected. Not carried
   into the design.

The row stays open at ff. Two ways remain: give the search a second clock
of settling per bit (the trim logic's schedule and every testbench timed
from ready would change with it), or raise the comparator's gain before the
output stage so that a rising edge near the threshold completes in 1 us.

Once the comparator's stage wiring was shortened and its third-stage tail
doubled for the detector delay (commit 5ac20b2, see the note on the
extracted delay), zcd_trim at ff with its 10 fixed-seed samples (signoff
sim by hand, core extracted) put every trip inside +-3 mV: -2.63 to
+2.17 mV for the 5.0 V detector and -2.99 to +2.77 mV for the 3.3 V one.
The layout change renumbered devices, so these are new mismatch draws, and
the rounding toward the negative side is not removed. The worst sample
lies 0.01 mV inside the limit.
