Design review
=============

The findings below come from the design review of the plan, made before any circuit was drawn, and from a later reading of the plan and the specification. Each one changed the plan or the design, or stays open where noted. The last column names the test or run that covers it, and says so where that belongs to a part that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Tuning through the degeneration with a fixed bias gives only (1 + Kmax)/(1 + Kmin), about 1.2:1 inside the K window, against a 3:1 row. Corner spread alone pushes K to 0.7 at ss_hot and 2.6 at ff_cold.
     - high
     - Tuning is a triode divider after the V-I stage, so the control never moves K. A beta-multiplier bias generator with a replica of the degeneration holds K over corners.
     - transconductor_ac measures K at low, mid and high control at every corner on the extracted cell (1.39 to 1.66).
   * - 2
     - The K formula a/(1 - a) ignores the body effect and reads 1.0 where the ratio is 1.5, and gm(int)/gm(ext) could be read two ways.
     - high
     - K follows the reference paper (stack conductance over the pair's gm) and is measured as (1 - a)/a - eta, with eta taken from a common-mode run of the same cell.
     - tests/test_k_measure.py compares the bench's K with the schematic's device parameters at tt.
   * - 3
     - The transconductor rows name their own cell, but only the biquad was to be drawn, so they could never pass after extraction.
     - high
     - The transconductor is its own drawn cell with its ports and the pair's source nodes labelled in its top level.
     - signoff run: drc, lvs and pex pass on the transconductor.
   * - 4
     - A boost fault that patched only the netlist left the cascodes in the layout, and removing only the boost amplifiers left a plain cascode with gain to spare.
     - high
     - The boost_removed patch deletes cascodes, boost amplifiers and level shifters from both template and layout generator and joins the divider outputs to the outputs.
     - Fault boost_removed fails spec:dc_gain. tests/test_faults.py checks the gain left against 2 Gm over the output conductance.
   * - 5
     - A guard-ring fault that patched generated Tcl was undone by the next build.
     - medium
     - The guard_dropped patch removes the one call that emits the ring from the layout generator, and the build reruns the layout.
     - Fault guard_dropped fails the guard check. The fault first showed that the check took the cell's substrate ring for the pair's ring, so the ring must now hold the pair alone.
   * - 6
     - Widening the degeneration just past the K window (1.36 times) raised THD only to 0.22 percent.
     - medium
     - The factor was chosen by simulation. Twice the width gave 1.07 percent THD at ff_cold, too close to the limit, so the patch uses three times (THD 1.41 to 2.13 percent, K 4.5 to 5.0).
     - Faults triode_widened_k and triode_widened_thd fail spec:k_ratio and spec:thd.
   * - 7
     - One triode device cannot reach the MOhm range at a useful overdrive, and a single device gave 2.7 percent THD.
     - high
     - M3 and M4 are stacks of three devices with their gates on vdd.
     - transconductor_thd at every corner (0.56 to 0.77 percent).
   * - 8
     - Regulated cascodes with one-device boosters leave 40 to 80 mV on the cascodes at 3.0 V, and no gated bench swings the outputs.
     - high
     - The pfet booster is level-shifted by an nfet follower, which holds the fold node about 0.3 V below vdd. The output-swing bench belongs to the biquad.
     - biquad_swing and the crossing runs belong to the biquad, which is not built yet, so they are not run.
   * - 9
     - With a floating capacitor the half-circuit current gives f0 = gmi/(4 pi C), half of the plan's formula.
     - high
     - One Gm definition for the whole project, the differential short-circuit current over the differential input.
     - transconductor_ac prints the short-circuit Gm. biquad_ac belongs to the biquad and is not run yet.
   * - 10
     - Setting Gm/GmQ by multiplicity of the V-I stage starves the input pair or costs 36 uA.
     - high
     - Every transconductor has the same V-I stage, sized from the THD row first. GmQ and Gm1 take a share of their divider output.
     - transconductor_thd now. q_8k and idd_ua belong to the biquad and are not run yet.
   * - 11
     - A fixed weak-inversion test of gm/ID fails for the pfet, and linear interpolation misses by 14 percent in weak inversion.
     - medium
     - Each table is held to its own plateau, and interpolation is in ln(ID).
     - The gm/ID tables are a later part and are not built yet.
   * - 12
     - The table build took 13 minutes and 1.1 GB, and CI ran past its budget.
     - medium
     - Coarser VDS grid, tables under 200 MB, benches merged per analysis.
     - .ci/run prints each step's time. The tables are not built yet.
   * - 13
     - The views stage read files that did not exist yet and wrote over its committed copies.
     - medium
     - Extraction and characterisation come before the views, built views go to build/, and [[rebuilt]] compares.
     - The views are a later part and are not built yet.
   * - 14
     - A start-up row that compares the supply current and common mode at 1 ms with their own final values passes on a filter whose bias never started, and the other benches start from an operating point where a dead bias cannot show.
     - high
     - The start-up bench must also hold its final supply current to the running operating point at the same corner and the common mode to vcm, starting from discharged nodes. The bias generator's start-up was redrawn as one device that draws no static current.
     - tests/test_bias_startup.py ramps the supply of the bias generator at the five corners and three crossings and compares its current with the running operating point. The biquad start-up bench is not built yet.
   * - 15
     - The K and THD rows ran on the transconductor with a bench bias, so a real generator giving half the current at one corner would leave K out of its window unseen.
     - high
     - The bias generator is its own drawn cell, and both transconductor benches take their bias from its extracted netlist at the same corner. The triode_widened patch leaves the generator's replica unchanged.
     - signoff run on the extracted netlists of both cells. tests/test_faults.py checks the replica in the patched design.
   * - 16
     - At the top of the tuning range the output branches carry little more than the peak signal current, and a larger branch current puts the biquad over 10 uA at ff_cold.
     - high
     - Not fixed yet. THD at the high control point stays under 0.77 percent at every corner on the extracted cell, so the branches do not cut off. One cell draws 2.03 uA at ff_cold and the generator 1.49 uA, which leaves no room for the CMFB cells.
     - transconductor_thd at high control. The supply current row stays on the pending list until the biquad is built with lower branch currents.
