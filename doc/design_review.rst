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
     - transconductor_ac measures K at low, mid and high control at every corner on the extracted cell (1.33 to 1.58 on the cell that the sizing step wrote).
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
     - M3 and M4 are stacks of devices with their gates on vdd, four since the sizing step.
     - transconductor_thd at every corner (0.48 to 0.64 percent on the resized cell).
   * - 8
     - Regulated cascodes with one-device boosters leave 40 to 80 mV on the cascodes at 3.0 V, and no gated bench swings the outputs.
     - high
     - The pfet booster is level-shifted by an nfet follower, which holds the fold node about 0.3 V below vdd. The output-swing bench belongs to the biquad.
     - biquad_swing and the crossing runs belong to the biquad, which is not built yet, so they are not run.
   * - 9
     - With a floating capacitor the half-circuit current gives f0 = gmi/(4 pi C), half of the plan's formula.
     - high
     - One Gm definition for the whole project, the differential short-circuit current over the differential input.
     - transconductor_ac prints the short-circuit Gm, and biquad_ac measures f0 at every corner in every sign-off run. The Verilog-A model uses the same definition, and its f0 at tt and vc = 0.05 V equals Gm/(2 pi sqrt(C1 C2)) from its own table, 8442.17 Hz (tests/test_veriloga.py).
   * - 10
     - Setting Gm/GmQ by multiplicity of the V-I stage starves the input pair or costs 36 uA.
     - high
     - Every transconductor has the same V-I stage, sized from the THD row first. GmQ and Gm1 take a share of their divider output.
     - transconductor_thd at every corner, and biquad_ac (q_8k and idd_ua) on the biquad's schematic at every corner. The biquad's extracted rows wait for its layout.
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
     - make views writes the symbol, the LEF and the compiled model to build/ after the layout and its extraction, and the model reads only the committed characterisation that make characterise writes outside CI. The rebuilt check holds lef/biquad.lef, xschem/biquad.sym and veriloga/biquad.va to the built ones (3 of 3 in the clean-clone CI run on 6ac2a91).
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
     - The sizing step resizes the cell for a budget of 7.70 uA at ff_cold with four cells, the generator and two CMFB cells. The fold carries 0.45 of the pair's current: 0.40 gave 5.4 percent THD at sf at the top of the range, and the range's top is 1.3 V (1.35 V gave 1.7 percent at sf). The step prints the fold's current over the peak signal current at every point (0.85 at sf, -40 C, a point that no bench runs).
     - transconductor_thd at high control (0.70 percent at worst). tests/test_sizing.py holds the budget to 8 uA. biquad_ac measures 7.48 uA at ff_cold on the biquad's schematic; the extracted row waits for the layout.

Sizing
------

The plan's second review round has three findings that belong to the sizing step. Their numbers are the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - plan 16
     - The constant-K current and the pair's overdrive rise with the supply, so the tail's room is least at ff_cold and 3.6 V, and the CMFB's 50 mV error and the 0.25 V peak leave little on the sink.
     - medium
     - The sizing step checks every tail and sink in saturation at the fifteen points and at 3.0 and 3.6 V, with the inputs at vcm - 0.05 V +- 0.25 V and the low side's source solved with the degeneration between the sources. The least margin is the tail at fs, -40 C, 3.6 V (0.114 V against 0.069 V). The pfet sources on the fold node are printed, not gated, because the table model places the fold node 40 to 60 mV too near vdd at fs.
     - The step's headroom check, and tests/test_sizing.py (a case just inside and just past, the worst in both orders, a printed row that does not gate). biquad_swing at five corners after extraction (1.01 to 1.08 Vpp at node A, THD 0.06 to 0.12 percent).
   * - plan 17
     - A plain 3:1 unit ratio is +3.95 percent of Q, on the same side as the phase lag and node A's extra outputs, so the worst sum passes 10 percent.
     - medium
     - The divider split is one of three matched pass units, and C1 and C2 are two antiparallel halves of whole MiM units. Their half counts are set against node A's extracted extra capacitance: the step counts each node's device and CMFB load, the wiring of both nodes from the biquad's extraction and the extraction's measured excess on Q, and takes the smallest array within half the ratio tolerance (2 x 10 : 2 x 13, +0.16 percent at tt). The step prints every term at every point and stops if the ratio is off by more than 0.5 percent.
     - The step's Q budget and its ratio check, tests/test_sizing.py (the unit term against its closed form, the ratio check just inside and past with and without the excess, the unit choice in both orders either side of half the tolerance). biquad_ac measures q_8k on the extracted biquad at five corners (2.852 to 3.026, 2.912 at tt).
   * - plan 18
     - The nodes' DC offset grows as 1/alpha, about 0.32 V at 3 sigma at alpha = 0.1, and clips the 1 Vpp swing.
     - medium
     - Not met. The step prints the offset from the kit's threshold mismatch at the bottom of the range and at the 8 kHz control: 3 sigma is 0.38 V at the bottom at tt and 8.4 V at sf, -40 C (alpha 0.003), and 0.05 to 0.29 V at the 8 kHz control. The fold and sink run at the mirrors' gm/ID, and their 0.1 to 0.3 V of headroom leaves no room for a lower one.
     - tests/test_sizing.py compares the step's figure with the same sum written out from the kit's coefficients. The mismatch bench measures the offset on the extracted biquad, and the node_offset row of the project's own fails (1492 mV at worst over 30 samples against 150 mV), so it stands on the pending list.

Biquad and CMFB
---------------

The biquad's composition, the GmQ and Gm1 variant with a split pass group, and the CMFB cell were given with the specification's requirements to one reviewer, who hunted for failing cases with schematic ngspice runs of the cells as proposed. The proposal had a CMFB whose output was the drain of its vcm sense devices, one to three Miller units, and a loop-gain bench broken at the CMFB cell's pin. Two findings of the plan's second round (15 and 19) belong here too.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The CMFB's output was also the drain of the devices that sense vcm. At ss_hot the sinks need cmfb at 0.62 V while those devices' sources sit near 0.6 V, so they run in triode and the output common mode sat 221 mV low at ss_hot and 265 mV low at ff, 125 C, 3.0 V.
     - high
     - The sense pairs' drains go to diode loads, and the output is the pfet mirror of the outp/outn side against the nfet mirror of the vcm side, so cmfb can go down to a saturation voltage above vss.
     - biquad_ac holds the common mode at 1 Vpp (cm_error_mv, 8 to 20 mV at the five corners on the schematic), and biquad_cmfb steps vcm. The crossings in doc/biquad.md.
   * - R2
     - One or two Miller units per side let the common mode of both nodes oscillate near 700 kHz (one unit at every corner, two at ff_cold), and three left about 6 dB of gain margin at ff_cold.
     - high
     - Seven Miller units per side and six hold units from cmfb to vss, both counted by the sizing step (the Miller units in each node's capacitance), with the sense devices eight 20 um devices in series and 8 um loads. The loop gain's least phase margin is printed and held to 45 deg by a row of the project's own. A gain-margin figure was not added.
     - biquad_cmfb on the extracted biquad (cmfb_phase_margin, least 57.1 deg at ff_cold) and the vcm step (cm_settling, 34.0 us at ss_hot).
   * - R3
     - Breaking the loop at the CMFB cell's pin leaves a positive loop through the CMFB amplifier and the Miller capacitors closed, so the Bode margin there is not a stability figure. It read 156 deg on a biquad that oscillated.
     - high
     - The Miller and hold capacitors are placed in the biquad's capacitor arrays, and the loop-gain bench breaks each loop between the CMFB cell's output and the rest of the net (the capacitors, the sinks' gates and the wiring), with the other node's loop closed. The bench opens a copy of the sign-off netlist of the biquad itself: on the extraction it moves the drains and sources on cmfba and cmfbb (the CMFB output devices) to a net of their own, on the schematic the CMFB cell's output pin. The vcm step runs on the biquad cell. The reviewer's common-mode current kick at each node was not added.
     - biquad_cmfb on the extracted biquad at five corners, tests/test_biquad_netlist.py (on the schematic only the CMFB outputs move) and tests/test_cmfb_loop.py (on a flat extraction drains and sources move, gates and capacitors do not).
   * - R4
     - The design file's capacitor counts could be read as totals or per half, and 27 units cannot form two equal halves. Read per half, 8 kHz fell outside the range at ss_hot and fs.
     - high
     - The design file holds half counts (c1_half_units, c2_half_units), and the sizing step searches them. The declared control was widened to -1.45 to 1.3 V (-1.5 V turns sf's pass device off, 1.35 V gave 1.7 percent THD at sf), and the unit side is centred with the model's bottom-of-range error allowed for.
     - biquad_ac at five corners after extraction (f0_min 7371 Hz at ff_cold, f0_max 10620 Hz at ss_hot), and tests/test_biquad_netlist.py.
   * - R5
     - The bypass M9 carries part of the divider's input current. Tripling the pass group in the variant does not triple M9's share, and at fs, where M9 has 0.12 to 0.14 V across it, Gm of the variant comes out 1.3 to 3.1 percent above a third.
     - medium
     - Open. Giving the plain cells the variant's divider input (three pass units to f1, a dump of three) would make the ratio exact, but it redraws the signed-off cell. Q at fs on the schematic is 2.855 (-1.1 percent).
     - biquad_ac at fs (q_8k, 2.951 after extraction). A short-circuit Gm comparison of the two cells is not in the tests.
   * - R6
     - Under the kit's mismatch the Q-setting ratio has 0.7 to 2.3 percent sigma (30 samples), worst where 8 kHz sits near an end of the range.
     - medium
     - Open. The mismatch bench measures Q's spread on the extracted biquad at the 8 kHz control of tt, which includes the ratio: 3.8 percent sigma over 300 samples, with one sample at Q = 1.73.
     - make mc300 (doc/monte_carlo.md), and the mismatch bench's 30 samples in every sign-off run.
   * - R7
     - The plan's current table was out of date (1.06 uA a cell and 9.6 uA in all).
     - low
     - doc/biquad.md gives the measured supply current at five corners.
     - biquad_ac (idd_ua).
   * - plan 15
     - The floating capacitors carry no common-mode current, so a node's common-mode capacitance is only its parasitics and a CMFB loop can be fast with little margin.
     - high
     - As R2 and R3. The phase margin and the settling after a vcm step are rows of the project's own, and so is start-up from discharged nodes (startup_settled).
     - biquad_cmfb at five corners on the extracted biquad, whose loops include the top-level wiring. startup at five corners, and tests/test_startup.py, where the biquad without its start-up device does not settle.
   * - plan 19
     - With GmQ wired with the wrong sign the AC response read Q = 2.8 while the filter oscillated.
     - high
     - biquad_ac kicks the filter at the 8 kHz control and prints the ratio of the ringing's peaks two cycles apart, held by the decay row to what Q = 2.6 and 3.2 give. The fault damping_inverted swaps GmQ's outputs in a copy of the template and of the layout generator, so the extraction that the fault run simulates carries the swap too.
     - The decay row at five corners. In the sign-off's fault run the AC response reads Q = 2.73 to 2.85, inside the Q row, and the decay 9.4 to 10.7.

Noise
-----

The plan's finding 14 belongs to the noise bench.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - plan 14
     - The degeneration stacks (gates on vdd, no DC current) and the divider (signal current only) are triode devices for which the kit may give negative or non-finite thermal noise. A bench that fails on any negative group fails on the clean design, and one that drops the group loses about 145 nV/sqrt(Hz).
     - high
     - The noise bench reduces each zero-current triode group to two-terminal elements and counts a group with a negative or non-finite kit figure as 4kT G times the transfer of a unit current across each element, from one AC run per element in the same deck. A group replaced so must carry no current (id/gds under 50 mV). A negative or non-finite figure of any other group fails the run. Both figures of the two groups are printed on every run. At the five corners the kit's figure was never negative, and it reads 7 to 10 percent below 4kT G in rms.
     - biquad_noise in every sign-off run. tests/test_noise.py compares 4kT G of a zero-current stack with ngspice's noise of an ideal resistor of the same conductance (within 0.5 percent), and holds the replacement and the failure to cases just either side of zero and of the 50 mV bound.

Biquad layout
-------------

These cases were found while the biquad was drawn, by the sign-off's own checks and by its first extracted runs. No reviewer was given the layout.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - Rows of MiM units whose bottom plates are separate nets must keep each plate 1.34 um from the units of the next row (capm.11). With the kit generator's 1.2 um spacing the next row's plate comes within 1.0 um.
     - medium
     - Units sit 1.6 um apart both ways, so every unit has the same surroundings, and plates overhang their units by 0.2 um. The met3 bus of cmfb stands 1.4 um off the outer units.
     - drc on the biquad, and on each array alone while it was drawn.
   * - L2
     - The router knew an array's buses only by their end points. A route of bpn crossed the top of the cmfba bus beyond the ring, and LVS found cmfba merged with bpn.
     - high
     - Every bus and the vss strap of an array are obstacles of their own net to the router, and a terminal whose jog would come within spacing of another net's shape is refused, so the generator tries the port's next place.
     - lvs on the biquad, and tests/test_layout_router.py (two nets keep their spacing, a crowded terminal fails).
   * - L3
     - A copy of the biquad rebuilt from extracted cells lacks the top-level wiring, which adds 110 to 130 fF of capacitance to each cmfb net and sets the common-mode poles.
     - medium
     - As R3: the loop-gain bench opens the sign-off netlist of the biquad itself.
     - biquad_cmfb after extraction (least margin 55.8 deg at ff_cold).
   * - L4
     - On the extraction f0 at the schematic's 8 kHz control fell by 17 percent and Q rose by 5 percent at tt, and with the pre-layout counts (2 x 14 : 2 x 16) q_8k read 3.144 at ss_hot, 1 percent inside its limit.
     - high
     - The sizing step takes each node's wiring from the biquad's extraction (tenon_sizer.measure.wiring) and the remaining excess of the extracted Q as a measured term, and picks the counts again (finding 17 above). The transconductor bench's capacitor is C2 with its wiring.
     - biquad_point at tt on both netlists (doc/biquad_layout.md), biquad_ac after extraction at five corners, and tests/test_wiring.py.

Mismatch
--------

These cases come from the mismatch bench's first runs on the extracted biquad. No reviewer was given them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - M1
     - The bias generator's current spreads by 15 percent sigma under the kit's mismatch at tt, and every Gm with it, so f0 at a fixed control spreads by 6.6 percent against the 2 percent of the stretch row, and the supply current by the same 15 percent. If it spreads by the same share at ff_cold, the nominal 7.48 uA passes 10 uA at about +2.3 sigma (mismatch is run at tt only).
     - high
     - Fixed in part. The multiplied ratio N went from 2 to 4, which with the reference stack in strong inversion cuts the current's sensitivity to a mirror error from 2.41 to 1, and the mirror MP1 and MP2 and the pfet master MP3 are each 2 x 2 arrays of the 3/8 um unit (four times the gate area at the unit's W/L). The sizing step's budget reads 3.8 percent for the bias current and 1.84 percent for f0, against 12.6 and 4.62 percent before. An array MP3 over a one-unit MN3 keeps the bypasses at 1.004 of the tails; with both masters as arrays the sign-off failed thd and dc_gain at sf (doc/sizing.md, Resizes tried). The master branch is now doubled, MP3 as two of MP1's arrays in parallel over two parallel units of MN3, which keeps 1.004 and takes f0's budget to 1.36 percent.
     - The mismatch bench (f0_sigma, 2.85 percent over 30 samples, 6.41 before), supply_spread at ff_cold (8.80 uA, met), make mc300, and the sizing step's mismatch budget, which replaced the earlier perturbed budget of the generator alone.
   * - M2
     - On the design before the generator's resize (sha256 c9c94f47), one sample of 300 (168) had no response at the fixed control, and its start-up ends with lpp at 3.10 V and lpn at 1.53 V. Traced by rerunning that sample's draw (seed 168) outside CI: the boost amplifiers of node A's three cells (their nfet loads M23 and M24 and their inputs M21 and M22 above all) shift each fold node against its partner, and the divider turns that into 48.9 nA of offset current at node A at vc = 0.0012 V. At DC only Gm3, driven by node B, can cancel it, and Gm3's full scale there is 43.0 nA, so node B integrates to a rail, Gm2's cascode M12 drops to triode and Gm3's pair is fully steered. There is no solution with the nodes centred, so every start-up ends there; it is not a second state that only start-up finds. Sample 267 (f0 5042 Hz, Q 1.73) is the same mechanism short of the limit: 43.6 nA against 44.4 nA, which compresses Gm3's incremental Gm to 0.42 of its nominal. The operating point of the mismatch bench can land on a false solution where no centred one exists (21.9 uA for sample 168, and 46 mV for sample 267 at the bottom of the range, where the true state is railed).
     - high
     - Fixed in part. The pfet cascodes' single-ended boosters were replaced by one fully differential folded-cascode booster a cell, which senses the fold nodes directly ("Differential booster as built", below). Over 60 samples of the schematic at the bottom of the range the fold nodes' difference has a sigma of 2.7 to 2.9 mV, against 14 to 16 mV with the single-ended boosters, and the booster's groups now carry about 6% of the nodes' offset variance. The fold sources and sinks carry the rest (57% and 33% in the sizing step's budget), so node_offset still misses: 782 mV at worst over 30 samples at tt, 16 of them over 150 mV (1019 mV before). Before the booster, node A's offset current had a sigma of about 14 nA at the 8 kHz control and 7 nA at the bottom, against Gm3's full scale of 43 and 14 nA. Four times the area of the fold sources and sinks halves their part only, so 150 mV at the bottom needs a lower offset current per unit of Gm (degenerated or lower gm/ID sources and sinks) or an offset loop.
     - make mc300 runs the start-up bench on every sample at the bench's control and at the bottom of the range and lists each that does not start (doc/monte_carlo.md): on the committed design every one of 300 starts at the bench's control over 1.2 ms, and 299 settle at the bottom over 3 ms while sample 247 gives no figure there from a false operating point (D5, D7). Over 1.2 ms at the bottom, 142 of 300 had ended with a node 90 to 305 mV from its operating point (54 of 300 before the booster). node_offset over 30 samples in every sign-off run. The sizing step's budget prints the offset with each group's share. A screen of all 300 samples of the earlier design (two operating points each, outside CI) put node A's offset over Gm3's full scale in 1 sample at vc = 0.0012 V and 12 at the bottom, and start-up transients of 10 of those at the bottom all ended railed.
   * - M3
     - At ss_hot, 10 of 30 samples (21 of 30 with the enlarged mirror that was tried, whose currents there are 4% lower, and 4 of 30 on the resized design) have no response at the bottom of the range in mismatch_ends: a flat gain near -90 dB and up to 18 uA. A start-up transient of one of them at vc = -1.45 V ends with both nodes about 1.2 V apart and their common modes 0.25 V above vcm. alpha is smallest at the bottom at ss_hot, so Gm3's full scale is smallest there, and the mechanism of M2 rails the nodes.
     - high
     - Open, as M2. With the differential booster 4 of 30 samples still have no response at the bottom at ss_hot. A lower fold node level (0.37 V under vdd at tt) lowered the bottom at ss_hot from 595 to 311 Hz and left 14 of 30 without a response, so the level was kept near 0.32 V (D3 below).
     - mismatch_ends at ss_hot in every sign-off run, where such a sample gives no figure (a peak less than 6 dB above both ends of the sweep is no response), so f0_max_spread stays unmeasured on the pending list. tests/test_ends.py holds the 6 dB bound either side.

Mismatch and yield
------------------

The plan's third review round has four findings that belong to the biquad under mismatch. Their numbers are the plan's. The figures come from `signoff sim` runs of 30 fixed-seed samples on the extracted biquad of the committed design, and of a resize that was tried and not kept where they say so.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - plan 21
     - Only the bottom of the range was held under mismatch. More capacitance for the bottom at ff_cold moves the top at ss_hot toward 8 kHz.
     - medium
     - mismatch_ends runs both ends of the range, and the row f0_max_spread holds mean - 3 sigma of the top at ss_hot to 8 kHz beside f0_min_spread at ff_cold.
     - f0_min_spread and f0_max_spread in every sign-off run. f0_min_spread misses (8131 Hz on the resized design, 8468 Hz before). f0_max_spread is not measured: 4 of 30 samples at ss_hot (10 before) have no response at the bottom of the range, so the bench gives them no figure. Both stand on the pending list.
   * - plan 23
     - The bias generator's spread does nothing for Q, and the cells' own part of f0's spread needs 5 to 9 times the gate area of the groups that set each Gm.
     - high
     - The sizing step's mismatch budget names each group with the area it needs, and Q has its own row, q_spread.
     - The sizing step's mismatch budget (doc/sizing.md). q_spread in every sign-off run, met on the committed design (2.753 to 3.013 over 30 samples at tt; 2.627 to 3.144 before the resize). On the draw of the enlarged mirror's layout that was tried it missed (2.557 to 3.442): Q's spread is mostly second order in the nodes' offset (doc/sizing.md).
   * - plan 25
     - One sample of a second draw ended its start-up with node B's common mode 93 mV above vcm, so settled was 0 although its supply was within 0.03% of its operating point. A latch with both outputs railed in opposite directions keeps its common mode and would pass.
     - high
     - The start-up bench holds the supply current, both common modes and both differential outputs to the same netlist's running operating point, and cm_offset_spread holds each node's common mode within 50 mV of vcm at mean +- 3 sigma.
     - startup at five corners in every sign-off run. tests/test_startup.py has a latch with node B railed to 3.10 and 0.50 V, whose common mode is vcm, and requires settled = 0. cm_offset_spread misses (-144 to 121 mV at tt) and stands on the pending list. CMFB loads and mirrors at 0.84/20 um brought it to -58 to 57 mV but took cm_settling to 45 us at a crossing, and were not kept (doc/sizing.md, "Resizes tried").
   * - plan 26
     - 30 samples at ff_cold put the bottom of the range 2.8 sigma and the supply current 2.7 sigma from their limits, and the sign-off sampled only tt.
     - high
     - f0_min_spread and supply_spread at ff_cold from mismatch_ends. The mismatch budget puts 98% of the supply's spread in the generator's pfet mirror.
     - Both rows in every sign-off run. The generator resized to a multiplied ratio of 4 with its mirror and pfet master as 2 x 2 arrays of the 3/8 um unit met supply_spread (8.80 uA, from 11.30 uA) and left f0_min_spread at 8131 Hz (8468 Hz before), mean + 3 sigma over 30 samples at ff_cold; with the differential booster it read 7993 Hz, 3.03 sigma under 8000 Hz. With the generator's master branch doubled (MN3 two units, which carried 68% of the bottom's variance) it reads 7780 Hz with the mean 4.38 sigma under 8000 Hz, and supply_spread 8.70 uA (signoff run on the committed design). The resizes that failed binding rows are in doc/sizing.md, "Resizes tried".

Differential booster as built
-----------------------------

These cases come from building alternative A: ngspice runs of the schematic outside CI, the sign-off runs of the candidates, and a second reviewer who was given the specification's requirements, the plan and the proposed booster, and hunted for failing cases with 60 mismatch samples, loop breaks and 63 start-up transients of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - Without compensation the boost loop is unstable: a start-up transient of the biquad grew at 0.5 to 0.7 MHz in the differential outputs at tt and did not settle in 1.2 ms. The booster's pair on the fold node adds gate capacitance to the pole inside the loop.
     - high
     - An nfet gate capacitor on each booster output (M34, M35). At 2 x 2 um the loop's phase margin was 27 to 50 deg, at 3.5 x 3.5 um 45 deg at sf and low control with 20 fF of wiring on f1 and g11 (second reviewer), so they are 4.5 x 4.5 um.
     - The row boost_phase_margin of the project's own (at least 45 deg) in every sign-off run: biquad_boost breaks each of the four cells' boosters at its pair's gates in a copy of the extracted biquad and injects in antiphase, at low, mid and high control. On the committed design the least is 48.7 deg at sf (Gm2, low control) and 51.0 deg at ff_cold, with unity gain 0.22 to 2.19 MHz over the five corners (signoff sim of biquad_boost); the schematic with 20 fF of wiring had read 55.6 deg, from a deck outside the project. startup at five corners in every sign-off run.
   * - D2
     - With the tail halves and loads at 1.2 to 1.4 um, the sizing model read their currents 24% (tt) to 41% (ff_cold) above ngspice, because the tables hold 0.42 and 2 um fingers only, put the fold node at vdd at fs and moved the capacitor unit to 2.95 um.
     - medium
     - Fixed in part. Tail halves at L 16 um, so that they are wider than 2 um: the model reads the tail and the pair within 2.2% of ngspice at tt and ff_cold, and the capacitor unit stays at 3.45 um. The loads, 1.73/20 um at 0.09 of the pair's current, are still read 18% (tt) to 39% (ff_cold) high.
     - The sizing step's operating-point comparison (tests/test_sizing.py), whose list of misses (tests/cases/sizing_op_misses.txt) holds the loads and cascodes of the booster.
   * - D3
     - A lower fold node level (0.37 V under vdd at tt, with the loads at 0.12 of the pair's current) moved the range's bottom down at every corner: 6570 Hz at ff_cold, but 311 Hz at ss_hot, where 14 of 30 samples had no response and node_offset read 1853 mV.
     - high
     - Loads at 0.09 of the pair's current, which puts the fold node 0.32 V under vdd at tt, as the single-ended booster did.
     - mismatch_ends and node_offset in every sign-off run: 4 of 30 samples without a response at ss_hot and 782 mV on the booster's design (4 of 30 and 381 mV on the committed design, another draw).
   * - D4
     - With the booster's offset cut, the fold sources and sinks set the nodes' offset: one sigma of M17 and M18 moves the larger node by 114 mV and of M19 and M20 by 91 mV, against 30 mV for the booster's pair (one cell at a time, schematic), and 48 of 60 samples are over 150 mV at the bottom of the range.
     - high
     - Open. A lower offset current per unit of Gm in the fold sources and sinks (degeneration, or a lower gm/ID where the sinks have headroom), or an offset loop; four times their area halves their part only.
     - node_offset over 30 samples in every sign-off run (782 mV on the booster's design, 381 mV on the committed design with 19 of 30 over 150 mV), on the pending list. The sizing step's budget gives the floor that the other groups leave: 199 mV at 3 sigma at node B with the fold sources and sinks taken out (doc/sizing.md).
   * - D5
     - Under mismatch the DC operating point can land on a false solution after gmin stepping fails: one sample of the second reviewer's draw read -3.84 uA of supply and 978 mV of node offset in its operating point, and 3.82 uA and 68 / -228 mV at the end of a 1.2 ms start-up. The start-up bench compares its end state with the operating point, so such a sample can be counted as not starting.
     - medium
     - Open. Take the reference from a nodeset of the nominal solution, or flag samples whose operating point needed the transient fallback. On sample 247 of make mc300 on the committed design a nodeset of the four outputs at vcm, more gmin or source steps, more iterations and a tighter reltol all left the same fallback, in the ngspice compatibility mode (hsa) that the sign-off runs; without hsa the same deck's operating point converged by gmin stepping to 3.89 uA, with nodes A and B at -110 and +550 mV.
     - make mc300 lists such a sample as giving no start-up figure: sample 247 at the bottom of the range, whose operating point fell back to the transient op and stopped at -63 uA of supply with both common modes near vss, while its 3 ms start-up ends steady at 3.50 uA with node A at -254 mV and node B at +55 mV. Its mismatch bench read 861 mV of node offset at the bottom from the same kind of fallback. The sign-off notes when an operating point converged only by ngspice's transient fallback (mismatch_ends in the committed design's run).
   * - D7
     - At the bottom of the range the start-up bench's 1.2 ms is short: on the committed design 142 of the 300 samples of make mc300 end with a node 90 to 305 mV from its operating point while the supply is within 0.04% of it. In sample 3 the differential output of node A still swings between -0.34 and -0.02 V from 0.6 to 1.2 ms and decays, at f0 near 2.5 kHz and Q near 2.9, where a 1 V kick takes about 0.9 ms to fall to 90 mV. Such samples are counted as not starting.
     - medium
     - Fixed. make mc300 runs the start-up at the bottom of the range for 3 ms (plan 28, below). On the design before the generator's master was doubled all 300 samples settled there, every node within 13.8 mV of its operating point over the last quarter of the run and the supply within 0.15%, so none of the 142 was latched. On the committed design 299 settle (within 9.1 mV and 0.12%) and sample 247 gives no figure, because its operating point is false (D5).
     - make mc300 (doc/monte_carlo.md). The sign-off's start-up rows run at the bench's control over 1.2 ms, where every sample starts.
   * - D6
     - The booster's sources M30 and M31 sit at the edge of saturation, -52 to +54 mV of VSD over VDSAT over the corners, because VSD30 = VSG30 - VSG32.
     - low
     - Open. A narrower cascode M32 (for example 1/2 um) would raise VSG32. No row fails today.
     - The sizing step's headroom table prints boost_source (not gated).
   * - D8
     - The booster's differential loop, broken at its pair's gates in the extracted biquad, has 48.7 deg at sf and at least 51.0 deg at the other sign-off corners, but 39.4 deg at the crossing ss, -40 C, 3.0 V, high C (Gm2 and Gm3 at high control, unity gain 1.08 MHz) and 41.1 deg at low control there. Cold slow devices raise the pair's gm/ID and with it the loop's bandwidth against the fold node's pole.
     - medium
     - Open. Gate capacitors of 5.5 x 5.5 um in place of 4.5 x 4.5 um brought the crossing to 48.7 deg, but took integrator_phase at ss_hot to -91.4993 deg against -91.5 deg (signoff sim of biquad_boost and transconductor_ac on a copy with that size, not kept). Capacitance alone trades the margin against the integrator's lag. A zero from a chain of gate-on-vdd triode nfets in series with each capacitor went to one reviewer, whose runs show it failing at fs and at ff, 125 C, 3.0 V (Z1 to Z9 below), so the series element must not depend on g11's level. On the one-column floorplan with its RC netlists the crossing reads 40.4 deg, and sf 49.6 deg (signoff sim of biquad_boost on signoff/crossings.toml, and the sign-off run). With the booster's clamp and the gate capacitors at 3.42/4 um the crossing reads 42.4 deg.
     - biquad_boost at the four crossings (signoff sim on signoff/crossings.toml, outside CI), and boost_phase_margin at the five sign-off corners in every sign-off run. The start-up, swing and CMFB benches at ss_cold settle and hold their rows (doc/biquad.md, Crossings).
   * - D9
     - The transconductor's own benches at the crossings (signoff sim of transconductor_ac and transconductor_thd on signoff/crossings.toml, outside CI): at ss, -40 C, 3.0 V, high C the cell's THD at 1 Vpp is 13.7% at high control and 1.55% at low control (0.77% at mid), and at low control the pass devices are off (Gm 1e-11 S, unity gain at 1.7 Hz), so dc_gain reads 19.7 dB and integrator_phase -84.06 deg there. At the other three crossings every row of the cell holds: THD 0.52 to 0.65%, dc_gain 70.9 to 89.8 dB, integrator_phase -90.41 to -91.496 deg (ss, 125 C, 3.0 V, low C, 0.004 deg inside its limit). These benches had not been run at the crossings before.
     - high
     - Open. At high control the fold current no longer covers the signal current at ss and -40 C, where the sizing step prints fold over peak but no sign-off bench runs; at low control the declared range reaches below the pass devices' threshold, as the biquad's range bottom under 2 Hz at that crossing shows. Either needs the tuning law or the fold's share changed, for all corners at once. Three variants with the control referred to the supply and the fold at 0.6 of the pair's current met the cell's rows at the crossings but each failed a row at the sign-off corners ("Control referred to the supply: variants, not kept", below).
     - The same signoff sim runs at each review; the sign-off corners hold every row of the cell in every sign-off run.

   * - D10
     - At the top of the range an input overload or a release from railed nodes left the biquad oscillating (4.10 Vpp at sf): a starved fold node drove its booster's outputs to opposite rails, and their slow return lagged both integrators.
     - high
     - Antiparallel diode-connected nfets between g11 and g12 ("Booster output clamp", below).
     - overload_recovery in every sign-off run: at most 61 nV at five corners.

Booster output clamp
--------------------

Two diode-connected nfets, antiparallel between the booster's outputs g11 and g12 in every cell (M37, M38), went to one reviewer with the specification's requirements, the plan and the proposal at 0.42/4 um. The reviewer made about 340 schematic ngspice runs outside the project. The design then took the clamp at 0.42/1 um, next to the pair's guard ring, with the boost capacitors at 3.42/4 um (C3).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - At -40 C and 3.0 V and vc = 1.3 V the biquad still oscillates after a release from railed nodes or a burst at f0 with the clamp: 1.23 Vpp at node A at tt (1.55 without), 1.06 at ss and 1.42 at ff, and at tt also at vc = 1.0 V (1.22 Vpp).
     - high
     - Open. The fold node starves there at 1 Vpp already, and a clamp cannot make up the fold's current. The fix belongs with the transconductor's THD at the same crossings.
     - The overload bench at ss_cold, tt_cold and ff_cold_low_v (signoff sim on signoff/crossings.toml, outside CI, doc/biquad.md), and open:crossings:transconductor_thd on the pending list.
   * - C2
     - The clamp turns on too late to act at -40 C and 3.0 V: at 10 nA a 0.42/4 um device needs 1.05 to 1.28 V with its lower node at 1.2 V and 1.21 to 1.43 V at 1.85 V, while the cascode goes from on to off in about 0.3 V. A 0.42/1 um device still oscillates at 1.04 Vpp there.
     - high
     - Open. A native-threshold nfet settled the cold case, but it is not one of the specification's devices and carries 1 nA at 0.13 V at 125 C, in normal operation.
     - As C1.
   * - C3
     - In the reviewer's schematic runs the clamp adds 0.01 to 0.03 deg of integrator lag. In the extraction its wires between the halves added far more: with the clamp at the outer end of its row, g11's wiring rose from 17.9 to 45.8 fF and integrator_phase at ss_hot to -91.66 deg.
     - high
     - The clamp sits next to the pair's guard ring (33 fF on g11), and the boost capacitors shrink from 4.5/4.5 to 3.42/4 um to give the wiring's capacitance back.
     - integrator_phase at five corners in every sign-off run: -91.27 deg at ss_hot, the least (-91.20 before). boost_phase_margin in the same run.
   * - C4
     - Under mismatch at ss_hot (two of five seeds) the release from railed nodes leaves 62 to 77 mVpp 0.5 to 1 ms after the release, against 15 mV at nominal. All settle by 3 ms.
     - low
     - None. The overload row judges from 2 ms after the drive.
     - The reviewer's runs. The overload bench does not run under mismatch in the project.
   * - C5
     - Not caused by the clamp: at the crossing ss, 125 C, 3.0 V, low C the reviewer's schematic integrator reads -91.596 deg at vc = 1.3 V (-91.627 deg with the clamp), outside its limit. The extracted cell read -91.496 deg there before the clamp.
     - medium
     - Open. On the built design (clamp at 0.42/1 um by the pair's ring, boost capacitors at 3.42/4 um) the extracted cell reads -91.62 deg there, on the pending list with dc_gain at ss_cold.
     - transconductor_ac at the crossings (signoff sim on signoff/crossings.toml, outside CI, doc/biquad.md).

Control referred to the supply: variants, not kept
--------------------------------------------------

The divider's pfets have their sources on the fold nodes, which the booster holds about 0.3 V under vdd, while the control's common mode sat at a fixed 0.8 V. A 0.3 V lower supply therefore took 0.3 V off every divider VSG. At -40 C and 3.0 V the dump device turned off at the top of the range, the pass share reached 0.86 (0.49 at 3.3 V) and starved the fold node, and the pass device fell below its threshold at the bottom (D9, C1). At tt and -40 C the cell's Gm at the top of the range moved 1.8:1 between 3.0 and 3.6 V. The fix that was tried refers the control's common mode to the supply and raises the fold's share of the pair's current from 0.45 to 0.6. One reviewer was given the specification's requirements, the plan and the proposal, which put the control at vdd - 2.35 V +- vc/2 over -1.25 to 1.2 V, and made schematic ngspice runs of the transconductor and the biquad outside the project. Three variants were then sized, drawn and run through the sign-off (V7 to V12 come from those runs). None is kept, and the committed design is the clamp's, with the control at 0.8 V.

.. list-table::
   :header-rows: 1
   :widths: 30 14 56

   * - variant
     - unit
     - result (signoff run, or signoff sim where named)
   * - vdd - 2.35 V, -1.25 to 1.2 V
     - 3.1 um
     - THD at most 0.893% at the crossings in the reviewer's schematic runs. Sign-off: overload_recovery 1.91 Vpp at sf, 3 of 30 samples at ff_cold with no figure at the bottom of the range (V8).
   * - vdd - 2.35 V, -1.2 to 1.1 V
     - 3.1 um
     - At the six crossings, with the same cells and 2.35 um units (signoff sim on signoff/crossings.toml), THD 0.50 to 0.85%, dc_gain 77.3 dB or more, integrator_phase -90.62 to -91.48 deg, and overload and the booster's margin (52.4 deg or more) hold at the three crossings at -40 C and 3.0 V. Sign-off at 3.1 um: every binding row holds at five corners (THD 0.75% at sf, integrator_phase -91.16 deg at ss_hot, supply 7.89 uA at ff_cold), and f0_min_spread reads 7607 Hz, f0_max_spread 9174 Hz and supply_spread 9.24 uA, but overload_recovery reads 1.91 Vpp at sf after the release from railed nodes (V7).
   * - 0.665 V + 0.7 (vdd - 3.0 V), -1.3 to 1.1 V
     - 3.2 um
     - overload_recovery settles at sf (34 nV at 3.15 um units, signoff sim of overload), but f0_min_spread reads 8850 Hz against 8000 Hz: the bottom at ff_cold has a mean of 7412 Hz and a sigma of 479 Hz (6.5%) over 30 samples (signoff sim of mismatch_ends), where the sizing step's budget puts it at 2.2%.
   * - vdd - 2.35 V, -1.2 to 0.9 V, dump three times the pass device, fold share 0.72
     - not sized
     - On a scratch copy of the committed extraction with those widths (signoff sim, 12 corners) THD reads at most 0.84% at the range's end gates and every overload drive settles. The sizing step stops: 8.70 uA at ff_cold over its 8.5 uA.

The three variants show the conflict. At 3.0 V the window must keep both divider devices above threshold at -40 C, so the top of the range at ss_hot, which shares that window, reaches a pass share of only 0.35. The range's bottom at ff_cold must then reach about 0.043 for f0_min_spread, where the biquad's offset at the bottom latches some mismatch samples, and the same supply tracking raises sf's top to 0.77, where the biquad keeps oscillating after an overload. A divider with more range per volt at the bottom, or the nodes' offset cut at its cause (D4), would free one end.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - At -40 C and the top of the range the booster still starves under the kit's mismatch (reviewer's seeds, schematic): 9 of 20 samples over 1% at ss, 3.0 V, vc = 1.2 V (17% at worst), 3 of 12 at tt, 3.0 V, 2 of 12 at ss, 3.0 V, vc = 1.0 V and 1 of 12 at ss, 3.3 V. With the same seeds the committed design of the time had 1 of 12 over at tt, vc = 1.3 V.
     - medium
     - Open, with the variants not kept. The specification judges THD at the nominal device, and no row of the project's own holds it under mismatch.
     - None in the project. Listed here.
   * - V2
     - Little THD margin at the top at the nominal device: 0.893% at ss, -40 C, 3.0 V and vc = 1.2 V (1.08% at 1.1 Vpp, and 2.80% at vc = 1.35 V, past the range), and 0.844% at sf.
     - medium
     - In the second variant the top of the range was 1.1 V, and the extracted cell read 0.85% at ss, -40 C, 3.0 V. Not kept.
     - transconductor_thd at the five sign-off corners in every sign-off run, and at the six crossings (signoff sim on signoff/crossings.toml, outside CI).
   * - V3
     - The control's driver must swing almost to vss: at 3.0 V the lowest gate is 25 mV at -1.25 to 1.2 V. A driver that stops 0.2 V above vss leaves f0 at the top of the range at ss_hot at 7324 Hz with 3.45 um units.
     - medium
     - The variants' sizing step stopped a specification whose gates would fall below vss at the lowest supply (15 to 50 mV at 3.0 V in the three). Not kept with them. With the control at 0.8 V the lowest gate is 75 mV. The master PLL that will drive the control is not built.
     - open:cascade:master_pll on the pending list.
   * - V4
     - The later PLL must refer its output to vdd: with gates fixed against vss, f0 at the bottom of the range moves 24% per 100 mV of supply at tt and 20% at ss_hot. With gates that follow vdd it still moves 4.1 to 4.7% per 100 mV, and the cell's Gm at tt, -40 C and a fixed control moves 1.31 to 1.35 times from 3.0 to 3.6 V.
     - medium
     - Open. The master loop will have to hold f0 against the supply.
     - The reviewer's runs. open:cascade:master_pll on the pending list.
   * - V5
     - The wider fold draws more: 7.92 uA at ff_cold against 7.52 uA, and the mean + 3 sigma under mismatch was not run by the reviewer.
     - low
     - The variants raised the sizing step's budget share from 0.8 to 0.85 of the 10 uA limit (8.24 uA in its model). Not kept.
     - supply_current and supply_spread in every sign-off run.
   * - V6
     - Not a point of the specification: at sf, -40 C, 3.0 V the cell reads 7.9% THD at the top and 1.45% at the bottom (Gm 2.1 nS).
     - low
     - None. sf is a sign-off corner at 3.3 V and 27 C only.
     - The reviewer's runs.
   * - V7
     - With the range at -1.25 to 1.2 V the sign-off run's overload bench kept sf oscillating at 1.91 Vpp after the burst at f0 (43 kHz). At 1.15 V it still oscillated (1.90 Vpp). At 1.1 V it settled, and so it did at 1.2 V with the fold 1.25 times wider (ngspice on the sign-off run's extracted deck, outside CI).
     - high
     - With the common mode following vdd whole (vdd - 2.35 V) the sign-off run's release from railed nodes at sf still oscillated at 1.91 Vpp at vc = 1.1 V, on a layout whose only change was the arrays' cmfb bus. The common mode now follows 0.7 of the supply's change, which puts sf's top at a pass share of 0.65 in the sizing model (0.77 before), and the overload bench settled at sf (34 nV, signoff sim of overload), but V12 and f0_min_spread then failed.
     - overload_recovery at five corners in every sign-off run, and at the three crossings at -40 C and 3.0 V (signoff sim on signoff/crossings.toml, outside CI).
   * - V8
     - With the range at -1.25 to 1.2 V three of the 30 mismatch samples at ff_cold gave no figure at the bottom of the range. ngspice's operating point failed there and its transient fallback settled in a state that draws 0.36 uA. Sample 11 starts from a supply ramp (8.2 uA), but node B then sits 0.81 V off balance. Other solver options found a third state at 14.8 uA for another sample. The bottom's pass share at ff_cold is 0.043 in the sizing model against 0.073 on the design with the control at 0.8 V, and the nodes' offset grows as the fold's current over it.
     - high
     - Open. A common mode that follows 0.7 of the supply's change puts the bottom at ff_cold at a pass share of 0.056 in the sizing model, and f0_min_spread then failed (the third variant). Lower offset in the fold sources and sinks, or an offset loop, is the fix at the cause (D4).
     - f0_min_spread and supply_spread in every sign-off run. node_offset on the pending list.
   * - V9
     - The sizing step holds 3:1 at all fifteen points, and fs at 125 C, where the fold node sits nearest vdd, is the narrowest: -1.1 to 1.1 V gave 2.87:1 and -1.15 to 1.1 V 2.96:1.
     - medium
     - The third variant's bottom was -1.3 V (3.03:1 there). Not kept.
     - The sizing step's tuning check. tuning_ratio at five corners in every sign-off run.
   * - V10
     - At -1.2 to 1.1 V the step first took 2.35 um units (2 x 14 : 2 x 19). The CMFB's seven Miller and six hold units shrank with them: cmfb_phase_margin fell to 33.2 deg at ff_cold and cm_settling rose to 43.6 us at ss_hot. The grid's rounding also put each array's left cmfb bus 0.1 um from the plates (met3.2, capm.11).
     - high
     - The step takes no unit under 3.0 um (kept; the committed 3.45 um unit is unchanged). The bus's rounding is a listed miss of the layout generator's tests at three array sizes. The committed arrays are clean in DRC.
     - tests/test_sizing.py (the least side in both orders), tests/test_layout_capacitors.py (the buses' distance from the units at three unit sides and three array widths, three of them listed misses). DRC, cmfb_phase_margin and cm_settling in every sign-off run.
   * - V11
     - The tables put the fold's current at 0.45 of the pair's, where ngspice reads about 0.32 of the bypass current at ss, -40 C, 3.0 V, so the step's fold-over-peak print reads high by about a quarter.
     - medium
     - Open. The variants' operating-point comparison listed eight more groups of the fold and cascodes as misses.
     - The variants' sizing runs.
   * - V12
     - The model reads the bottom of the range at ff_cold 17% under the extracted biquad (6.35 against 7.65 kHz at 3.15 um units, signoff sim of mismatch_ends), where the step allowed 15%, so the extracted bottom sat 4.4% under 8 kHz at the nominal device and mismatch would take it past.
     - high
     - The third variant read the model's bottom 20% higher (unit 3.2 um), and f0_min_spread still failed (8850 Hz). Not kept.
     - f0_min and f0_min_spread in every sign-off run.

Control centre from a replica of the fold node: proposal, not built
--------------------------------------------------------------------

The proposal adds a chain to the bias generator that copies a fold node's level (the booster's source and pair device, diode-connected) and a divider device below it, and brings the result out as a port vcc, about which the controller drives vcp and vcn. X, the divider's overdrive at vc = 0, would then follow the fold node, the threshold and the supply. One reviewer was given the specification's requirements, the plan, the cells' schematic netlists and the proposal, and ran schematic ngspice decks outside the project with the chain at 41 to 85 nA a branch (X = 0.48 to 0.75 V) over vc = -0.676 to 0.589 V and the dump five times the pass device. Nothing of it is in the project, so no finding below is covered by a project run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Tracking is partial. Over five processes, 3.0 and 3.6 V and -40, 27 and 125 C alpha at the top spans 0.33 to 0.58 (0.29 to 1.00 with the control at 0.8 V, 0.34 to 0.99 at vdd - 2.35 V) and at the bottom 0.039 to 0.082. The chain's current follows the constant-K bias, which rises with vdd, so X grows by about 0.12 V from 3.0 to 3.6 V.
     - high
     - A supply-independent current for the divider replica, and a replica of the booster's cascode to set the source's drain.
     - Reviewer's schematic runs only.
   * - R2
     - Under the kit's mismatch (30 seeds) vcc moves 63 to 96 mV sigma (32 to 43 mV with ideal vbn and vbp), so alpha at the range's ends spreads 7 to 14% from part to part, against 3.5 to 5.5% with the control at 0.8 V. With X near 0.5 V each cell's own fold-level offset weighs two to three times more (2.0 to 4.6% cell to cell, against 0.8 to 1.6%).
     - high
     - More area in the replica, a higher gm/ID in its copy of the booster's source, and the copy's current set directly rather than as a difference of three sources.
     - Reviewer's schematic runs only.
   * - R3
     - The biquad's f0 under that mismatch, scaled by the extraction's f0 per unit alpha: mean + 3 sigma at ff_cold's bottom about 9.7 kHz and mean - 3 sigma at ss_hot's top about 7.4 kHz, both past 8 kHz (about 8.0 kHz for both with the control at 0.8 V). Q at ff_cold's bottom spans 2.11 to 3.42, 10 of 30 samples outside 2.597 to 3.175.
     - high
     - As R2, and a wider range, which needs the fold raised and a clamp on the controller.
     - Reviewer's schematic runs only; f0_min_spread, f0_max_spread and q_spread would judge a built version.
   * - R4
     - The supply at ff_cold under mismatch reads a mean of 8.76 uA and mean + 3 sigma of 10.74 uA with the fold sources 11 um wide (9.26 uA today), past the 10 uA row. Nominal: 7.53 uA today, 7.79 uA with the chain, 8.69 uA with the wider fold.
     - high
     - Keep the fold at today's width and clamp the controller at the declared range: with the chain, THD holds at most 0.90% at every listed crossing (1.000% at fs, -40 C, 3.0 V, bottom) with either fold width, and the wider fold only matters for controls past the range.
     - Reviewer's schematic runs only; supply_spread would judge a built version.
   * - R5
     - With the chain, every burst at f0 from 0.6 to 3 Vpp and the release settle at tt, ss and ff at -40 C and 3.0 V, tt at 0 C and 3.0 V, sf at 27 C and 3.3 V and sf at -40 C and 3.0 V. With today's fold, vc at 1.0 or 1.3 V (alpha 0.94 to 1.0 at tt, -40 C, 3.0 V) still oscillates at 0.77 to 0.89 Vpp.
     - medium
     - The controller's clamp of R4.
     - Reviewer's schematic runs only; overload and overload_inrange would judge a built version.
   * - R6
     - vcc is a high-impedance node with 1.4 mV rms of noise from 1 Hz to 100 kHz (about 0.05% rms of f0). It starts within 10 mV after 134 to 464 us of a 100 us supply ramp at eight corners, and one DC operating point found the zero-current state whose transient then started.
     - low
     - A buffer on vcc, and the start-up bench run on the chain.
     - Reviewer's schematic runs only.

The chain as sized cures the nominal THD and overload misses but fails four mismatch rows, so it is not built.

Booster compensation: a proposed zero
-------------------------------------

To lift the booster's margin at ss, -40 C, 3.0 V (D8) without more capacitance, a series resistance was proposed in each compensation branch: a chain of triode nfets (gates on vdd, 0.42/20 um each) between g11 (g12) and the gate capacitor M34 (M35), with the zero placed near the loop's unity gain at sf. One reviewer, given the specification's requirements, the plan and the proposal, reproduced the committed figures (48.7 deg at sf, 39.3 deg at the crossing) and hunted it with ngspice runs of the extracted biquad with the chain inserted as schematic devices, and of the schematic transconductor. The change was not built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - The chain sits where g11 is 1.38 to 2.14 V above vss, so with body effect its overdrive runs from +0.54 V at sf to -0.29 V at fs: one device is 0.90 MOhm at sf and 6.3 GOhm at fs. At fs the capacitor is cut off and the margin falls from 58.8 to 20.6 to 23.4 deg for one to six devices (12.6 deg with no capacitor at all).
     - high
     - Not built. A series element whose resistance does not depend on vdd less g11's level and a body-shifted threshold, or a gate bias that tracks g11.
     - The reviewer's decks, outside the project. boost_phase_margin at five corners in every sign-off run.
   * - Z2
     - The device count that puts the zero at each point's own unity gain is 0.68 at tt, ss_hot and ff_cold, 2.9 at sf, 0.0006 at fs, 1.9 at the ss -40 C crossing and 0.34 at ff, 125 C, 3.0 V: the zero moves against the loop, because the constant-K bias tracks the degeneration stack near 0.2 V and not this chain.
     - high
     - As Z1.
     - As Z1.
   * - Z3
     - At ff, 125 C, 3.0 V, low C the chain is near cut-off (17.9 MOhm a device), and the margin drops from 59.3 to 43.5 deg with one device and to 45.2 to 45.6 deg with two to six.
     - high
     - As Z1.
     - As Z1.
   * - Z4
     - Each 0.42/20 device adds about 23 fF of gate capacitance to vdd and 6 fF of junction, 90 fF for three devices against the capacitor's 56 fF, which slows the booster below the zero. Added to the extracted -91.17 deg at ss_hot, the schematic shifts give about -91.48, -91.76 and -92.0 deg for one to three devices against -91.5.
     - high
     - The series element's own capacitance well below the capacitor's.
     - As Z1. integrator_phase at five corners in every sign-off run.
   * - Z5
     - The same lag moves Q: on the extracted biquad at ss_hot, 3.022 now, 3.101 with one device and 3.278 with three, and 3.060 to 3.338 at ss, 125 C, low C, against 3.1746.
     - high
     - Any variant must show q_at_8k at ss_hot and at the low-C crossing.
     - As Z1. q_at_8k at five corners in every sign-off run.
   * - Z6
     - With two or more devices the margin falls at tt, ff_cold and ss_hot (to 51.1, 48.4 and 55.8 deg) while unity gain rises (0.95 to 1.6 MHz at tt), because above the zero the gain is set by the resistance.
     - medium
     - As Z1.
     - As Z1.
   * - Z7
     - The booster's common-mode loop through bt keeps more than 70 deg but loses margin at fs (93.8 to 71.3 deg) for the reason of Z1. Every run had one unity crossing and no peak above it, and dc_gain moved by at most 0.05 dB.
     - low
     - None needed.
     - As Z1.
   * - Z8
     - Where the chain is off (fs) the capacitor's node floats with a time constant of about 1 ms after power-up (hand calculation, not simulated), and the chain adds about 750 um2 to a layout over its area row.
     - low
     - A start-up run if a chain is kept.
     - Hand calculation and area estimate of the reviewer.
   * - Z9
     - Not caused by the change: the schematic transconductor_ac at ss, -40 C, 3.0 V, high C reads dc_gain 19.7 dB and phase -84.06 deg at low control.
     - medium
     - Traced in the project as D9: the pass devices are off at that crossing's low control, and the cell's THD misses at both ends there.
     - D9.

Offset of the integrating nodes: two proposed fixes
---------------------------------------------------

The nodes' offset at the bottom of the range needs another circuit (M2). Two alternatives were given to one reviewer, with the specification's limits, the plan and the measured figures only: (A) one fully differential gain-boost amplifier per cell in place of the two single-ended boosters, with its own common-mode control, and (B) a slow offset loop per biquad that senses node B and injects at node A. The reviewer used hand calculations and 13 short ngspice decks of the kit's corner models. The reviewer would take A, built as an nfet-input folded-cascode booster that senses the fold nodes directly. A is built that way ("Differential booster as built", below); B is not, and R9 to R14 stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A: a pfet pair cannot sense a fold node 0.30 V below vdd, and an nfet 4/20 pair driving g11 directly has -0.08 to +0.01 V of drain-source margin at sf and -0.02 V at ss_hot with 0.3 uA in M11.
     - high
     - An nfet-input folded-cascode booster, so that g11 and g12 are free of the pair's source.
     - Built so. The sizing step's headroom table holds the booster's tail as a gated row and prints its sources and cascodes (doc/sizing.md). In ngspice operating points of the committed schematic at eight points the fold node sits 0.15 to 0.21 V under vdd at fs and 0.45 to 0.49 V at sf, and a second reviewer's sweep of the design with loads at 0.12 of the pair's current (five processes, three supplies, three temperatures, three controls) put f1 at 2.46 V or higher and left M17 at least 100 mV over its saturation voltage.
   * - R2
     - A sensed through today's followers keeps their spread: M31 alone adds 4.2 mV differential sigma at the fold nodes, so node B's sigma stays at 75 to 117 mV.
     - high
     - Sense the fold nodes directly.
     - Built so, with no followers. Over 60 schematic samples at the bottom of the range (second reviewer, loads at 0.12 of the pair's current) f1 - f2 has a sigma of 2.7 to 2.9 mV, against 14 to 16 mV before.
   * - R3
     - A's residual offset is 2.3 to 2.7 mV with the loads counted, not the pair's 1.3 to 1.9 mV, which puts node B at 160 to 300 mV at 4 sigma before the fold sources and sinks.
     - medium
     - Loads sized so that their input-referred share is under 0.7 mV, and every remaining group in the budget at alpha = 0.05 at the worst corner.
     - The residual is 2.7 to 2.9 mV sigma, as estimated. node_offset over 30 samples at tt (sf and ss_hot are not run): 782 mV at worst on the booster's design (381 mV on the committed design's draw), with the fold sources and sinks carrying about 90% of the variance in the sizing step's budget.
   * - R4
     - integrator_phase has 0.15 deg left at fs; a booster pair at today's M21 current has half its gm per side, and a 4/20 pair has about 55 fF of gate per side against 6 fF for M21.
     - high
     - A booster tail of at least twice today's M21 current, no followers, any folding pole well above today's boost bandwidth.
     - transconductor_ac.phase_deg at five corners: -90.77 deg at fs (-91.35 before) and -91.17 deg at ss_hot, the least (signoff run of the committed design). The pair runs at 40 nA a side in weak inversion, 8/4 um.
   * - R5
     - A adds about 0.53 uA at ff_cold (the reviewer's estimate of today's booster currents), 7.97 uA against the sizing step's 8 uA.
     - medium
     - A common-mode reference shared by the four cells.
     - The sources are the only path from vdd and carry 0.25 of the pair's current a side, against 0.28 for the single-ended booster and its follower. supply_current 7.36 uA at ff_cold and supply_spread 8.37 uA (8.80 before), signoff run.
   * - R6
     - A with a mirror load boosts one cascode only (-6 dB or worse of differential output resistance); a resistive common-mode load needs about 100,000 um2 of res_xhigh_po for four cells.
     - medium
     - Current-source loads with an active common-mode loop.
     - Current-source loads M23 and M24 on vbn; the common-mode loop closes through the sources' and cascodes' gates on the pair's common source. dc_gain 70.9 dB at worst over five corners (61.1 before), signoff run.
   * - R7
     - A's common-mode loop can rest with the fold nodes low and g11 low during the supply ramp, and a booster loop slower than the CMFB leaves a slow tail in the vcm step (cm_settling has 4.6 us left at ss_hot).
     - medium
     - Both paths drive g11 and g12 to vdd with their inputs off; the booster's common-mode loop at least five times faster than the CMFB.
     - A second reviewer's 63 start-up transients without mismatch (five corners and two crossings, 10 us to 1 ms ramps, three controls) all settled, none with the fold nodes or g11 at vdd. The common-mode loop's phase margin is 78 to 89 deg at unity gains of 0.12 to 0.39 MHz, far above the CMFB's (loop break at the pair's gates with 20 fF on f1 and g11, schematic, committed design). cm_settling reads 34.6 us at ss_hot (35.4 before), and make mc300 starts every sample at the bench's control (doc/monte_carlo.md).
   * - R8
     - A takes about 1,500 um2 a cell, 6,000 um2 for four.
     - low
     - Counted in the floorplan.
     - The booster's long sources widened the pfet row, so the plain cell now draws its divider in a second pfet row as the GmQ variant does. The transconductor is 9480 um2 (9065 before) and the biquad 75,148 um2 (72,977 before), signoff run.
   * - R9
     - B leaves node A untouched: at DC vA = -I_B/Gm2 whatever is injected at node A (a behavioural run gave vA = -1.353 V with vB nulled), so node_offset still fails and node A can rail.
     - high
     - A second loop from node A to node B, or A.
     - Open. node_offset at both nodes over 30 samples at tt, sf and ss_hot.
   * - R10
     - B's integrator needs about 140 pS on 20 pF for a 15 Hz corner at the ss_hot bottom, about 6.7 pA a side, where one small off nfet leaks 14 pA at ss and 125 C; its own offset from leakage mismatch is 7 to 21 mV, and two loops take about 20,000 um2 of MiM.
     - high
     - A pair biased at 0.5 nA or more with a 1:100 current divider, only pfets on the capacitor node.
     - Open. An operating point at ss_hot with junction leakage and gmin at 1e-18 S, and 30 samples of the loop's own offset.
   * - R11
     - B raises Q at the bottom of the range as 1/f0 squared: +2.9%, +9.3% and +42% at the ss_hot bottom for loop corners of 5, 15 and 50 Hz, and 0.03% at the 8 kHz control.
     - medium
     - A 5 Hz corner at the ss_hot bottom, or an injection scaled by a copy of the divider.
     - Open. AC and the kick at the bottom control at ss_hot and sf with and without the loop.
   * - R12
     - B settles in 0.17 s at the 8 kHz control and about 1.5 s from a railed capacitor, so the start-up bench fails at 1.2 ms.
     - medium
     - A power-on reset of the capacitor and a fast mode at start-up.
     - Open. The start-up bench with the capacitor forced to each rail on the 300 samples.
   * - R13
     - B's uncascoded injector adds about 0.7 nS across node A (-3.6% of Q at the 8 kHz control, about -35% at the ss_hot bottom), and a 4/20 sensing pair adds about 2.5% to C2.
     - medium
     - A cascoded injector, and both loads counted in the unit counts.
     - Open. q_at_8k at five corners and the Q budget with both terms.
   * - R14
     - B adds about 0.23 uA at ff_cold and takes the lowpass port's DC response away below its corner.
     - low
     - The lowpass port's high-pass corner in the datasheet.
     - Open. The current budget table.

Hold-out runs on the differential booster's design
--------------------------------------------------

The plan's fourth round comes from runs of the extracted biquad on new draws of the kit's mismatch, with benches and seeds kept outside the project. Their numbers are the plan's.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - plan 28
     - make mc300 listed 142 of 300 samples as not starting at the bottom of the range, each with a node 90 to 305 mV from its operating point at the end of the 1.2 ms run. A 6 ms start-up of 12 samples of the same draw put every node within 2 mV of its operating point by 3 ms. They were settling, not latched (D7).
     - medium
     - The start-up bench takes its run length as a parameter (``stop``, 1.2 ms by default) and reads it back, so a transient that ends early fails. make mc300 runs the start-up at the bottom of the range for 3 ms, and its report refuses a bottom run shorter than 3 ms. The sign-off's start-up rows stay at the bench's control and 1.2 ms.
     - make mc300 (doc/monte_carlo.md), in which 299 of the 300 samples of the committed design settle at the bottom over 3 ms and the last gives no figure from a false operating point (D5). tests/test_startup.py: a ringing at 2.5 kHz and Q = 2.9 that enters the band at 2 ms settles in 3 ms and not in 1.2 ms, a latch with node B at 3.10 and 0.50 V reads 0 in the 3 ms window, and a run cut short at 1.2 or 2.9 ms of 3 ms fails. tests/test_montecarlo.py: a bottom run of 2.99 or 1.2 ms fails the report, and so does a run whose samples differ in length.
   * - plan 29
     - f0_min_spread passed on the sign-off's draw at 7992.6 Hz and read 8007.6 Hz on 30 samples of another draw at ff_cold. Mean + 3 sigma from 30 samples is itself uncertain by about 0.43 sigma, so the row passes or fails with the draw.
     - high
     - The sizing step's mismatch budget holds each row that the sign-off judges at 3 sigma (the range's ends, the supply, Q's window and the common modes) 3.9 sigma inside its bound, with Q's window as a target of its own.
     - The step's budget (doc/sizing.md). tests/test_mismatch_budget.py: each target just inside and just past its bound, a bottom of 7000 Hz with 4% sigma that meets 8 kHz at 3 sigma and misses it at 3.9, and two rows' misses in both orders. On the model's means the committed design misses the bottom (8151 Hz, 8356 Hz before the generator's master was doubled) and the top (7588 Hz) at 3.9 sigma; on the extraction's means both meet it (7932 and 8477 Hz). f0_min_spread in every sign-off run: 7780 Hz, the mean 4.38 sigma under 8000 Hz.
   * - plan 30
     - On another draw of 30 samples at ss_hot, 5 have no response at the bottom of the range, so f0_max_spread still has no figure. The 25 that respond put the top at 8537 Hz, mean - 3 sigma.
     - high
     - As M2 and M3: node A's offset current must stay inside Gm3's full scale at the bottom of the range at ss_hot.
     - Open. mismatch_ends at ss_hot in every sign-off run (4 of 30 samples of its draw without a response), and f0_max_spread on the pending list.
   * - plan 31
     - 30 samples of another draw at tt trimmed to 2.7 kHz and driven with 1 Vpp at f0 gave THD at node A of 0.14% to 1.47%, 5 of them over 1%, each with node B 176 to 402 mV off. The nodes' offset breaks the filter's own distortion at the low end of the range.
     - high
     - node_offset must hold 150 mV in every sample, and its fix comes before the floorplan's area work.
     - Open. node_offset over 30 samples at tt in every sign-off run (381 mV on the committed design, on the pending list). A distortion run at the low end under mismatch is not in the project; the plan keeps it outside, at each review.
   * - plan 32
     - 100 samples of another draw at tt: f0 sigma 2.05% (1.88% on the sign-off's 30), Q 2.809 to 2.917, node_offset up to 1240 mV with 63 over 150 mV, common mode -105 to 107 mV at mean -+ 3 sigma.
     - high
     - As plan 29 for f0's spread, and as D4 and plan 25 for the offset and the common mode.
     - The mismatch bench in every sign-off run and make mc300 (300 samples at tt: f0 sigma 2.14% on the committed design, 2.04% on the design before it). node_offset and cm_offset_spread stay on the pending list. The f0_sigma stretch row is met on the sign-off's draw only (1.98%).
