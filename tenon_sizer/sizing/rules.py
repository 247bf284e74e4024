# PAIR
# The first cell's pair (0.42/18 at 0.264 uA, gm/ID 3.6 /V from the tables) kept THD at or under
# 0.77% at five corners after extraction; the pair keeps that overdrive at a lower current
PAIR_GMID = 3.65
PAIR_WIDTH = 0.42
PAIR_HALVES = 2                   # the ABBA row draws two series halves
PAIR_LENGTHS = (20.0, 16.0, 12.0, 8.0)
PAIR_VDS = 2.5                    # drain near the fold level
CURRENT_STEP = 1e-9

# BIAS GENERATOR
# Each generator unit is this many pair units in series, so a branch carries the pair's current
# divided by it at the pair's current density; the tails and bypasses mirror it back up. Three
# saves 1.0 uA at ff_cold against the first generator, whose branches carried the pair's current,
# for a replica of seven 20 um devices
GENERATOR_DIVIDE = 3
# The multiplied device's ratio N. A mirror error eps moves the current by eps / (sqrt(N) - 1) with
# the reference stack in strong inversion: 2.41 eps at N = 2, eps at N = 4. N = 2 left the bias
# current's sigma at 13% in the mismatch budget and the Monte Carlo, nearly all from MP1 and MP2.
# The replica that holds the current at N = 4 is about 1.7 times as long as at N = 2
BETA_RATIO = 4
MIRROR_UNIT = {"w": 3.0, "l": 8.0}
# The generator's pfet mirror (MP1 to MP3) and the nfet master (MN3) are each an array of the mirror
# unit, this many in series of this many in parallel: W/L stays the unit's and the gate area, and
# with it 1/sigma^2 of the threshold, grows by series times units. In ngspice a 2 x 2 pfet array
# carries 5.7% less than one unit at VSG = VSD = 1.15 V (tests/test_sizing.py), and since MP3 and
# MN3 are arrays as well, the bypasses and the tails move together: the bypass over the tail moved
# by 1.2% in a schematic operating point. A single 20 um mirror instead set vbp for about 6% less
# current in the bypasses alone (doc/sizing.md, Resizes tried)
GENERATOR_ARRAY = {"series": 2, "units": 2}
# The masters MP3 and MN3 set vbn and with it the tails against the bypasses. An array MP3, which
# carries what MP1 carries, over a single-unit MN3 puts a unit's tail at the array's current, and
# the bypass over the tail at 1.004 to 1.007 at tt and sf. The single-unit mirror left it at 0.955,
# MP3 and MN3 both arrays at 0.943 and both single units at 0.955 (one schematic operating point of
# the generator with a bypass and a tail copy at each corner; tests/test_sizing.py holds the committed
# design's figure, the others were read once outside the repository). The pair's drains then need no
# current from the divider, which at low control cannot carry it: with MP3 and MN3 as arrays the
# extracted biquad's THD at sf rose to 5.3% and dc_gain fell to 35 dB (signoff run)
# MN3 carried 68% of the range bottom's variance at ff_cold, so the master branch is doubled: MP3
# is MP1's array twice over in parallel and MN3 two parallel units, each unit still at the array's
# current. That halves MN3's threshold variance for one more generator branch, 0.16 uA at ff_cold.
# Four units cut the bottom's sigma further (1.73% against 2.18% in the budget) but took the current
# budget to 7.999 of its 8 uA
MASTER_P_ARRAY = {"series": 2, "units": 4}
MASTER_N_ARRAY = {"series": 1, "units": 2}
REPLICA_MOST = 16                 # devices in the replica chain
START_UP = {"w": 0.42, "l": 20.0}

# OUTPUT STAGE
# The fold carries this share of the pair's current. At the top of the range sf passes up to
# 0.9 of the signal current of a 1 Vpp input; 0.4 left THD at 5.4% there (extracted sf, high
# control), 0.45 with the range's top at 1.2 V gave 0.61%
FOLD_SHARE = 0.45
# Fold sources and sinks longer than their masters for a smaller offset current (the nodes'
# offset grows as 1/alpha). At 20 um their drains loaded the fold node enough to push the
# extracted phase past -91.5 deg at fs; 12 um left -91.22 deg
OUTPUT_LENGTH = 12.0
CASCODE = {"w": 2.0, "l": 4.0}

# BOOST AMPLIFIERS
# The pfet cascodes share one fully differential booster a cell: an nfet pair on the fold nodes,
# folded into pfet cascodes over nfet loads. Single-ended boosters set each fold node by their own
# thresholds, and the divider turned the difference into the nodes' offset (design review, M2).
# The booster's tail carries this share of the pair's current, its loads the second share; each
# pfet source carries half the tail and a load
BOOST_TAIL_SHARE = 0.32
BOOST_LOAD_SHARE = 0.09
BOOST_N_SHARE = 0.08
# A pair of 32 um2 in weak inversion on the fold nodes: its gate capacitance is part of the fold
# node's pole inside the boost loop
BOOST_PAIR = {"w": 8.0, "l": 4.0}
# The tail halves are 2 um or wider, where the tables hold their width: at 1.2 to 1.4 um the
# model read their currents 24% (tt) to 41% (ff_cold) above ngspice
BOOST_TAIL_LENGTH = 16.0
BOOST_LOAD_LENGTHS = (20.0,)
# The pfet cascodes sit in weak inversion, so that the sources that share their gate keep
# 0.3 V or more of VSD
BOOST_CASCODE = {"w": 4.0, "l": 1.0}
# The sources are two series 0.42/20 um devices in strong inversion; with the shares above their
# VSG puts the fold nodes' common mode FOLD_HEADROOM below vdd at tt
BOOST_SOURCE = {"w": 0.42, "l": 20.0, "series": 2}
# An nfet gate on each booster output sets the boost loop's unity gain below the fold node's pole.
# Without it a start-up transient grew at 0.5 to 0.7 MHz (schematic). At 2 x 2 um the loop's phase
# margin was 27 to 50 deg, and at 3.5 x 3.5 um 45 deg at sf with 20 fF of wiring on f1 and g11.
# The clamp's wires between the halves carry about 15 fF more on each output (33 fF in all in the
# extraction), which took the integrator to -91.49 deg at ss_hot with 4.5 um, so the capacitor
# gives that back
BOOST_CAP = {"w": 3.42, "l": 4.0}
# Two diode-connected nfets, antiparallel between the booster's outputs, hold them within about a
# threshold of each other. When an overload starves a fold node the booster would drive one
# output to vdd and the other far down, and its slow return from there kept the biquad
# oscillating at the top of the range. They carry nothing at the signal's differences (0.1 to
# 0.2 V). At 0.42/4 um their gates added 0.12 to 0.18 deg of lag to the integrator at the top of
# the range at -40 C and 3.0 V (extracted), so they are as short as the overload runs allow
BOOST_CLAMP = {"w": 0.42, "l": 1.0}
BOOST_N = {"w": 4.0, "l": 1.0}
# The fold sources are fitted at this VSD. The booster's pair and sources put the fold node 0.32 V
# below vdd at tt, 0.15 to 0.21 V at fs and 0.45 to 0.49 V at sf (ngspice, schematic). With the
# loads at 0.12 of the pair's current it sat 0.37 V below vdd at tt, and the range's bottom at
# ss_hot fell to 311 Hz, where 14 of 30 mismatch samples gave no response
FOLD_HEADROOM = 0.37
LOAD_LENGTHS = (8.0, 12.0, 16.0, 20.0)   # longer only where 0.42 um carries too much

# DIVIDER
# L = 16 um halved the integrator's phase lag of the first cell against 4 um (the boost loop's
# lag scales with the divider conductance); the dump is five times wider so the range reaches
# down to alpha of a few percent
DIVIDER = {"w": 0.42, "l": 16.0}
DUMP_RATIO = 5

# DEGENERATION
STACK_WIDTH = 0.42
STACK_CHOICES = (20.0, 16.0, 12.0, 8.0, 6.0, 4.0)
STACK_MOST = 8                    # devices in one chain; the layout names them A to H

# BUDGET
# Schematic operating point of the biquad at ff_cold against the limit; the rest is for
# extraction and mismatch
BUDGET_SHARE = 0.8
CELLS = ("Gm1", "Gm2", "Gm3", "GmQ")
CMFB_CELLS = ("cmfb_a", "cmfb_b")

# CMFB
# Each tail carries this share of the pair's current and the output stage mirrors both tails, so
# a cell takes four tails' worth. The sense pairs' drains go to diode loads and the output is
# mirrored to the sinks' gates, because at ss_hot the sinks need cmfb below 0.62 V, where a
# drain of the sense pair itself would leave its triode edge
CMFB_TAIL_SHARE = 0.09
CMFB_TAIL_LENGTH = 8.0
# Eight 20 um devices in series keep the sense pairs from steering fully at a 1 Vpp swing: four
# let the common mode of node A fall 56 mV at ff_cold in biquad_ac, eight 21 mV
CMFB_SENSE = {"w": 0.42, "l": 20.0, "series": 8}
# Short loads put the mirror poles well above the loop's unity gain (in weak inversion gm does
# not depend on the size); 20 um loads of an earlier CMFB, with five Miller and fourteen hold units,
# left 38 to 44 deg of margin at node B. The loads and mirrors also set the nodes' common mode under
# mismatch (99% of it in the mismatch budget): 0.42/8 leaves it at -144 to 121 mV (mean -+ 3 sigma
# over 30 samples at tt) against 50 mV. 0.84/16 read -52 to 51 mV with 37.4 us of cm_settling at
# ss_hot, and 0.84/20 -58 to 57 mV with 37.9 us at ss_hot but 45.0 us at the crossing ss, 125 C,
# 3.0 V, low C, past the 40 us row (signoff runs and signoff sim on the crossings)
CMFB_LOAD = {"w": 0.42, "l": 8.0}
# Miller units from each output to cmfb and hold units from cmfb to vss, of the integrating
# capacitor's unit, placed in the biquad beside the arrays. The hold capacitor loads the CMFB
# amplifier's output, which with the Miller capacitors makes the loop's dominant pole; the
# Miller units count in the integrating capacitance. Five and fourteen left 45 to 52 deg at
# node B in biquad_cmfb, seven and six at least 57.5 deg at every node and corner
CMFB_MILLER_UNITS = 7
CMFB_HOLD_UNITS = 6

# CAPACITORS
# Q = 3 sqrt(C1/C2) with the divider split 1 of 3 units. Each capacitor is two antiparallel
# halves, so the unit counts are per half. Node A carries two more cell outputs and one more
# input than node B, so C1 gives up the units that its extra load makes up; the half counts
# are searched for the pair that holds the ratio closest
Q_SPLIT = 3
HALF_UNITS = range(10, 21)        # C2's half counts tried
# The CMFB's Miller and hold capacitors are whole units of the same side, so a smaller unit speeds
# its loop. Seven and six units were set on 3.45 um units (25.9 fF); on a resize with 2.35 um units
# (12.5 fF) the loop kept 33.2 deg at ff_cold and cm_settling took 43.6 us at ss_hot (signoff run),
# so the step takes no unit under this side
UNIT_SIDE_LEAST = 3.0
RATIO_TOLERANCE = 0.005
# The table model reads the biquad's f0 at the bottom of the range up to 13% under biquad_ac on the
# schematic (ff_cold, where the pass devices sit near their threshold) and the top 3 to 6% under it,
# so the capacitor is centred with the bottom read this much higher
BOTTOM_READS_LOW = 1.15
# Wiring of each node in the biquad's extraction (tenon_sizer.measure.wiring on signoff extract of
# the layout with C1:C2 = 2 x 10 : 2 x 13 units of 3.45 um): one side to every other net, as the
# mean of the two sides, and the wiring between the two sides, which adds to the floating capacitor
NODE_WIRING = {"a": 177.9e-15, "b": 128.2e-15}
NODE_COUPLING = {"a": 55.9e-15, "b": 58.3e-15}
# Q of the extracted biquad at the 8 kHz control over the step's own Q with that wiring: 3.009
# against 2.915 at tt (signoff run on commit a0f818b). The cells' extracted parasitics add lag that
# the table model does not see, so the units are chosen for a Q this much lower.
EXTRACTION_Q = 0.032
SIDE_STEP = 0.05

# HEADROOM
SUPPLY_ENDS = ("minimum", "maximum")

# OFFSET
# 3 sigma of the differential DC offset at a node, against the 1 Vpp swing's 0.5 V peak
OFFSET_SIGMAS = 3

# MISMATCH
# Targets of the plan's part "Mismatch and yield", each gated at the corner where it is tightest by the
# mismatch budget (tenon_sizer/sizing/mismatch.py): sigma/mean of the bias current, of f0 at the 8 kHz
# control (a stretch row, printed and not gated) and of Q, and the nodes' offset at the bottom at
# MISMATCH_SIGMAS
MISMATCH_SIGMAS = 3
# The range's bottom at ff_cold and top at ss_hot, the supply at ff_cold, Q at tt and the common modes
# are judged by the sign-off at mean +- 3 sigma of 30 samples. That estimate is itself uncertain by
# about 0.43 sigma, so the budget holds them this many sigma inside their bounds.
MISMATCH_SPREAD_SIGMAS = 3.9
# The q_at_8k row's window about the specification's Q
Q_WINDOW = 0.10
MISMATCH_BIAS_SIGMA = 0.04
MISMATCH_F0_SIGMA = 0.02
MISMATCH_Q_SIGMA = 0.018
MISMATCH_OFFSET = 0.150           # V, the node_offset row
MISMATCH_COMMON_MODE = 0.050      # V from vcm, the CMFB's sense pairs
# The area row of the whole biquad layout (signoff/biquad.limits.toml, stretch), against which the
# gate area that the f0 stretch target would add is judged
MISMATCH_AREA_ROW = 60000.0
# Gate step of each perturbed operating point, about one group's sigma, and the ngspice processes
# that share the points
MISMATCH_STEP = 0.003
MISMATCH_WORKERS = 2
