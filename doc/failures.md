# Design failures

Each failure met while building the converter, with its cause and the fix. Figures are from the
schematic at the corner named.

## Op-amp
- **DC gain 62 dB in the first cut.** The NMOS pair at L = 0.5 um has gm/gds of only 17. The pair went
  to 16/1.5 um (24 um2, what the input-capacitance budget allows) with low-density PMOS loads.
- **Unity-gain phase margin 35 deg with the second stage at L = 1 um.** Its Cgs put the pole at
  1/(Rz C1) near 90 MHz. The second stage became 20 fingers of 8/0.4 um, at a cost of about 2 dB of gain.
- **Settling to 0.35 V took 154 to 430 ns.** The 0.44 V output step kicked the sink bias line through
  the sink's Cgd; the dip in tail current moved the tail node, which pulled charge from the summing
  node. The sink gates now have their own line behind a 100 kohm rppd inside the op-amp. A 20 kohm /
  1 pF filter and a decoupling capacitor in halfbias were tried first and made recovery slower.
- **Output could not reach 0.35 V.** A strongly inverted 2/16 um bottom device raised the self-cascode's
  lowest output to 0.32 to 0.40 V. The unit became a 4/12 um bottom device under a 24/2 um top device,
  which reaches 0.31 V at ff_hot.
- **GBW 31.6 MHz at ss_cold once biased from biasgen.** GBW follows 1/(R Cc) of the constant-gm core,
  lowest at the wcs passive corner. The tail went from 8 to 12 units.
- **Open: DC gain 68.2 to 68.9 dB at mid output against the 70 dB target.** Tried M6 at L = 0.5 um
  (70.9 dB, unity-gain margin 45.6 deg at ff_hot), at L = 0.45 um (69.9 dB, 49.6 deg), and 16 denser
  fingers (70.1 dB, 49.9 deg). The phase margin was kept; the limit is the NMOS gm/gds and the
  input-capacitance budget. The residue error at tt is 0.029% of full scale with this gain.

## Bias
- **One of 20 mismatch samples 3.7% off with 2/4 um mirror units.** The bottom devices became 4/12 um
  (48 um2).
- **Fast-range currents 1% off in the bias bench.** The sink gate line settles with about 1.5 us
  (100 kohm against about 15 pF of gates); the bench reads the fast range 14 us after the pin moves.

## MDAC and switches
- **Transmission gates too slow at ss_cold.** A plain gate near 0.55 V is about 118 kohm um at ss_cold,
  so the signal switches would have needed some 70 um. They are bootstrapped NMOS switches (about
  1 kohm um, flat over the range); the summing-node and reference switches stay transmission gates.
- **Bootstrap bottom plate below ground.** A weak discharge device let the capacitor top charge first and
  pushed the bottom plate to -0.38 V at ff_hot (1.7 V across one gate). A helper from the input to the
  bottom plate was tried and raised the top before the gate was connected, which cost the boost and put
  residues about 65 mV off. The fix is a normal discharge device plus a second device that holds the
  bottom plate for about 0.15 ns at turn-on; the plate now stays at -0.15 V or above.
- **Sum-switch charge injection gave -7.1 mV of residue offset** once kickback no longer masked it.
  Half-size dummies driven the other way bring it to +0.6 to +3 mV.
- **Half B's mux never switched.** With selin tied low, a mux closed in every phase never recharges its
  bootstrap capacitor. The mux is open while pa is high, when nothing reads vs.
- **The Cf-to-vf bootstraps never turned on at ss with bcs passives, 1.08 V, -20 C (DR21).** The
  short residue bench shows it in 3.5 min against the convert bench's 20 (extracted halves,
  `signoff sim mk/crossings.toml residue --corner ss_bcs_cold --samples 0`, commit 6decc53 with the
  gate probes of benches/residue.sp): fb_g of both halves stayed at 0.00 to 0.06 V in every amplify
  phase (least overdrive -1.02 V in A, -1.04 V in B, tools/boost.py), voa and vob went to 1.06 V and
  the residue error read 140.7 % of full scale; at ss_cold the Cf gates rose late, 0.67 V (B) and
  0.69 V (A) over vf. Cause: the bottom plate b is held low at turn-on by XMnb2_* only for the delay
  of two slow inverters (L 0.3 um, about 0.15 ns). XMnp_* pulls p down against the keeper XMpp_*
  from b, so once b is let go it charges through XMnp_* (0.47 to 0.58 V), XMnp_* loses its drive and
  p stops at 0.64 V, above what turns XMpt_* on: the bootstrap settles in its off state. With b held
  at ground XMnp_* (0.5 um) wins against the 0.3 um keeper by a wide margin, so the fix is a longer
  hold rather than a new ratio: both slow inverters of all four bootstraps at L = 1 um (schematic and
  layout/mdac.tcl; the second inverter moves right by what the first grows, and the long gates'
  contact heads get their notch filled). Extracted, no samples, circuit of c993ec2: ss_bcs_cold
  residue 0.079 %, least overdrive 0.753 V (Cf gates 0.80 V), and the staircase converts every
  step right in the fast range (INL 0 LSB, 205.3 uW; `signoff sim mk/crossings.toml convert`);
  ss_cold 0.160 %, 0.803 V.
  signoff/half.toml passes (DRC, LVS, couplings). The same change leaves the bootstraps whose phase
  is held high through the reset (A's Cf-to-vf, B's sampling) on from the operating point, where
  before they sat off for the whole reset (fb_g 0.10 V, smp_g 0.07 V at tt).

## Comparator
- **Kickback flipped decisions.** Once pse falls the plates float with the summing node and vs is light;
  the two input pairs turning on pulled vs down 62 to 130 mV, and a 0.62 V input gave D = -1. Dummies
  alone left an offset that depended on their width (about 19 mV per um) and on the surroundings
  (+-30 mV with the op-amp in place). An equal RC filter on both inputs plus full-size dummies bring the
  offset within 1.4 mV at every corner.
- **A 0.13 um input pair was slower than a 0.2 um one** at a 0.54 V common mode (1.82 against 1.29 ns at
  ss_cold), because the longer device has the lower threshold here.

## Clock generator
- **Early lead equal to the non-overlap.** One RC a side made both 2.0 ns at tt. The delay became a
  common RC plus a lead RC, and the RC drivers were widened so that the delay follows the RC rather
  than the MOS corner.
- **The first fast conversion after FAST rises read 2 LSB high at ff_hot** (ready bench: 10 for a
  code-8 input; tt and ss_cold right). The op-amp's sink gates settle through the 100 kohm filter
  and 15 to 24 pF of gates, about 1.5 us, while its tail follows at once; the nulling device's
  replica (M13) was biased from the unfiltered vbn, so for that time it set Rz for four times the
  current that M6 carried. M13's gates moved to the filtered vbc (schematic and layout), so the
  replica follows M6: 0 wrong codes at ff_hot on the schematic, and on the extracted half (ready
  bench; figures in the README).
- **Crossings.** The loop bench's transient operating point stops at ss with bcs passives in the fast
  range, and the stress bench stops on a 6.25e-21 s step at ff, 1.32 V, -20 C with the 100 us ramp;
  both are listed open. The stress bench had stopped the same way at ss with bcs passives while its
  clock came from a behavioural source that followed the ramped supply; the clock reaches only the
  sequencer's input bridge, and a plain pulse source cured that case.

## Sequencer and co-simulation
- **Verilator did not reset at time 0.** rst_n held low from the start is no edge in a two-state
  simulator, so SELIN stayed low until the first falling clock edge. The library is built with
  --x-initial-edge.
- **"Timestep too small" at a clock edge with 0.2 ns steps.** With XSPICE models present, ngspice merges
  breakpoints only within 10 delmin; a sum of 0.2 ns steps ended 1.2e-19 s short of the edge. The
  sequencer's netlist sets minbreak to 1 fs.
- **vlnggen recognises only .v sources**, and names its output ".so" for a .sv file; the make rule renames it.
- **The flow script's first timing read 0.000 ns of setup and hold slack at every corner.**
  flow/sta.tcl took sta::worst_slack_cmd, which returns seconds (3.96e-8), and printed it in ns
  to four places. It reads sta::worst_slack -max and -min, in the Liberty's ns: 39.58 ns and
  0.37 ns at the slow corner of the same routed design.
- **seq_bench's first run found "VALID with no conversion sampled" once a setting.** The converter
  goes on converting the last level until the next reset, and the bench had listed only the levels
  it applied. It now takes each conversion's VIN when SAMPLE rises (steady from SELIN rising
  through A's sample, moved only after SAMPLE), so every VALID has its level.

## Benches
- **Every deck with a .tran card and a control section ran its transient twice.** ngspice in batch mode
  runs the netlist's analysis again after the control section, and evaluates .meas cards again, where
  a .meas of a par() expression then failed. Every bench now runs its analysis from the control
  section alone.
- **The loop bench timed out at 3 minutes.** Each operating point spent 10 s in gmin stepping that fails
  on the latches before source stepping solved it. The loop deck sets noopiter and changes its sources
  with alter, which keeps the circuit loaded.
- **The loop bench read a phase margin of 8 deg at a 0.85 V output.** Its operating point left the
  bootstrap capacitors without their precharge, so the NMOS switch from Cf to vf was open at 0.85 V
  and the loop measured was another one. A 1 Gohm keeper across each bootstrap capacitor holds its
  precharge at DC; the margin is 77.5 deg at tt.
- **No operating point with one half's comparators deciding at ss_cold.** Gmin and source stepping
  failed in the loop, convert and startup benches, and the clock generator's cross-coupled gates
  added a second trouble spot in the loop bench. The loop bench takes its static clocks straight from
  50 ohm sources; convert and startup set a 10 Gohm shunt on every node (0.1 nA at 1 V). The loop
  bench still finds no operating point at ss_cold and stands open (rshunt made its operating point
  converge, but the DC iteration then railed the output).
- **Loop bench at ss_cold, attempts recorded.** (1) ngspice's transient operating point (optran,
  3 us) with the 1 Gohm DC path: it converged, but the summing node's path needs milliseconds, so the
  state it kept had the output at the rail. (2) A nodeset of half A's comparator latches, gmin
  stepping kept: still no operating point. (3) A 1 MH choke in place of the 1 Gohm path: Newton's
  iterations ended in NaN at the bias core's node nb, and the transient operating point failed with
  "timestep too small". The bias core is the trouble, not the latches. (4) optran for 5 us from zero
  with a 1 Mohm DC path (its zero at 0.5 MHz moves the phase at the 20 MHz unity gain by 0.01 deg) and
  bootstrap keepers that settle in that time: ss_cold converges, phase margin 75.9 to 88.3 deg in the
  fast range. Newton's method tried first, before the transient, left NaN behind that the transient
  could not start from; a nodeset of the bias core's nodes with gmin stepping ran past 10 minutes.
  At ff_hot in the slow range 20 ns steps stalled in the bias core's start-up (node fastb); 5 ns steps
  carry it. With 10 Mohm keepers the Cf-to-vf switch stayed open at 0.85 V in the slow range at tt
  (9.8 deg, the loop of another circuit); 2 Mohm keepers settle, and single runs at every corner
  and range read 75 to 91 deg. But in the sign-off run of a clean clone the same deck left the
  0.6 V level 210 to 250 mV off at ss_cold in both ranges and at tt in the slow range: the state the
  transient leaves after 5 us is not an operating point, and it moved with small changes of the
  netlist (the comparator's filter resistors split into segments). The loop bench went back to
  Newton's method with gmin stepping (1 Gohm path and keepers), which is exact where it converges,
  and ss_cold stood open until the two runs below.
- **Loop bench at ss_cold closed by two runs (DR22).** The loop bench is a command bench,
  tools/loop.py: a transient from uic of the deck with the summing node's path and the keepers at
  1 Mohm writes its last point (wrnodev), and the deck as it stands solves from those values as
  .nodeset lines with a 1 pA/V shunt on every node (rshunt 1e12) by Newton's method. The first
  cut read 85.5 and 84.5 deg at 0.6 and 0.85 V at tt in the fast range, against 77.9 and 77.1 deg
  from the one-run deck: the transient closed every switch at t = 0 with the supply already up,
  and B's sampling bootstrap came up off (gate 0.67 V, its plate 0.68 V), a second state of its
  turn-on that the nodesets carried into the operating point; B's Cs did not load voa, so the loop
  was another circuit's. The supply, clock and keeper sources now carry a pwl that only the
  transient takes (dc values for DC and AC): the supply ramps in 1 us and A samples until 3 us,
  so each bootstrap charges open and closes on an edge. The same levels then read 78.2, 77.6 and
  76.7 deg, 0.4 deg under the one-run deck, whose operating point had latched A's upper decision
  (D = +1, Cs on vrefp) where the settled state starts with both decisions low. With 10 ns clock
  edges, though, A's Cf-to-vf bootstrap stayed off at ss_cold in the slow range (fb_g 0.22 V,
  fb_p 1.07 V: the enabling NMOS lost to the keeper PMOS, the race of DR21) and the loop read
  46.4 to 47.7 deg at a 0.09 MHz crossing. The edges are now 0.2 ns with 2 ns between ck1
  falling and ck2 rising, as the clock generator gives them: 77.0 to 78.8 deg there. The deck now
  prints boost_v, the least gate-over-input of the three bootstrapped switches closed in the
  amplify state, and gives a level no margin (pm_deg = 0) below vdd/2, as it does a missed level.
  Open with these edges: (a) at ss_cold in the fast range (and at the ss_bcs_cold crossing) the
  unity-gain state's operating point, solved from the amplify state's nodesets, fails gmin and
  source stepping, its measure fails and the run with it (with the 10 ns edges it had converged,
  61.5 deg); (b) at ff_hot the 0.85 V level reads boost_v 0.43 V in both ranges, a switch held
  only partly on at DC by its 1 Gohm keeper against the hot leakage (that level read 68.3 deg
  before the guard, the figure of the CI run of ce50c5b); (c) at ss_bcs_cold boost_v is -0.47 V
  at every level, a bootstrap of the amplify state off (DR21).
- **The loop bench's unity-gain state at ss_cold, fast range, and its boost at ff_hot.** (a) A
  second settling transient of the unity-gain state (sample, amplify, sample: taz at half its
  length, no current into the summing node), its last point as the nodesets of a run of the deck's
  unity-gain part alone, still failed gmin and source stepping; ngspice then ran the AC analysis
  from where Newton's method stopped (-78 dB at 10 Hz) and only the measure's failure stopped the
  bench. Cause: in that state B amplifies, and B's summing node had no DC path but the 1 pA/V
  shunt, so B's op-amp sat open-loop at DC. rdcb (rdc from vob to B's summing node, shorted by B's
  reset switch in the amplify state) closes it: 61.4 deg at ss_cold, fast range. tools/loop.py now
  fails the unity-gain run if its log says source stepping failed; applied to every run, the mark
  also stopped the planted fault's runs at tt and ss_cold, fast range (a reversed-current level
  fails source stepping there), before they printed the levels whose vo_err_mv shows the fault. (b) The 1 Gohm keepers let the leakage at
  ff_hot pull a closed switch's boost to 0.43 V; 10 Mohm keepers (corner 0.11 MHz with the
  150 fF bootstrap capacitor, 60 times under the lowest unity gain, 6.8 MHz at ss_cold in the
  slow range) hold 1.26 V of 1.32 V.
- **The planted loop fault gave no figure at ss_cold, fast range.** The faulty amplify run was read
  as printing two of its three levels; its log held all three, but the second level's boost_v line
  read "boost_v = 1.079503489Note: vdd: dc value used ...", its last digits 39 lines further down,
  so the bench counted boost_v twice and exited 1. Cause: tools/loop.py sent ngspice's stdout and
  stderr into one log, and stdout into a file goes out in 4 KiB blocks while stderr goes out at
  once; the cut fell at stdout's byte 73728 (18 blocks), inside a figure. The faulty deck's
  levels fail gmin and source stepping (0.6 and 0.85 V solve by the transient operating point),
  so its log holds other notes than the clean one's and the block edge fell there. Attempts: the
  same deck by hand with stdout and stderr in two files, and in one log under `stdbuf -oL`, read
  all figures whole (signoff runs its own decks under stdbuf -oL for this reason). Fix: tools/loop.py
  runs ngspice under `stdbuf -oL`, and a line that starts as a wanted figure and does not read as
  one fails the bench (before, a split ugf_mhz or gain_db, printed up to three times, would have
  gone uncounted). Faulty deck at ss_cold, fast range: vo_err_mv 728.6, 326.4 and 418.0 mV, caught.
  Clean bench: the old and the new tools/loop.py print the same figures to the digit at ss_cold,
  fast range (pm_deg 76.4 to 78.5 deg); ss_cold slow range (77.0 to 78.8 deg) and tt fast range
  (76.7 to 78.2 deg) agree with the worst margins of the clean-clone run of 08f594e.
- **Residue runs stopped with "timestep too small" at a PH edge** in 3 of 10 mismatch samples with
  reltol 1e-3; the same sample runs through with 1e-4, which the residue bench keeps.
- **The comparator bench printed offset_mv twice a run**, once for each comparator, and a sigma over
  samples needs one value a sample. The bench prints offset_up_mv and offset_lo_mv, each with its row.
- **The first conversion after start-up read code 1 for a code-4 input** (126 for a mid-scale input
  that later read 129), at tt and ss_cold in the fast range. An earlier note blamed empty bootstrap
  capacitors, but probes of voa and suma over the first microseconds showed the cause: during reset
  PH is low, so half A waited in its amplify state with a summing node that has no DC path. Its
  op-amp sat at the rail (voa 1.198 V, suma 0.19 V) and its first 125 ns sampling phase left the
  stored virtual ground 3 mV high (0.791 V against 0.788 V). The sequencer now drives REST, high
  through reset until one clock before phase 1, and the clock generator holds both early clocks
  high while it is, so both summing switches are closed and both op-amps sit in unity gain. The
  convert bench holds reset for 10 us and judges the first code with the rest (code 4, exact).
- **1.69 V from gate to plate on the Cf-to-vf switch after start** (the same railed op-amp lifting the
  Cf plate above VDD at ff_hot). With REST the stress bench reads at most 1.53 V across any gate of
  half A at ff_hot, from the supply ramp through the first conversions.
- **The convert run at ss_cold, fast range, stopped at 21.8 us with a 2.5e-21 s step** ("cause
  unrecorded") near a clock edge, with the co-simulation's events close to the analog breakpoints.
  The convert deck merges breakpoints within 1 ps (minbreak).

## Layout
- **Stale device cells in a leaf's build folder.** The comparator script does not empty its folder, and
  Magic loaded device cells of an earlier run under the same generated names: the leaf then failed
  DRC and LVS that its script passes. The make rule empties each leaf's folder before its script.
- **Joining wires 13 um off the comparator's pins, and an extraction that never ended.** layout/half.tcl
  took the pin positions as offsets from the placed corner, but the comparator's own origin is on
  its symmetry axis (its box starts at -13 um). The stubs landed inside the comparators and shorted
  inner nets; DRC found one Metal3 spacing error, and Magic's ext2spice ran for over 40 minutes
  without finishing. The script now reads each leaf's box and pins in the leaf's own coordinates;
  the half passes DRC and LVS, and extracts in seconds.
- **Two 1-fF couplings on the summing node in the first MDAC.** The kit's two-finger summing switches
  put sum and vf contact strips side by side (1.11 fF). XMsum1 and XMsum2 are drawn in the script with
  sum and vf contacts at opposite ends of each diffusion: 0.145 fF in the extracted half.
- **Comparator offset of +12.5 mV after extraction** (schematic under 0.3 mV), from 1 fF more on the
  latch output op than on on: the ready NAND and the latch NANDs were not mirrored about the pair's
  axis. The digital row is mirrored and three crossings balance ip/in, xp/xn and op/on: +1.27 mV
  extracted at tt, against -0.22 mV on the schematic.
- **The extracted half in the converter's benches ran at half speed and timed out.** Magic extracts
  each gate finger as a device (449 MOS in the half against the schematic's 194 instances): the
  residue sample took 7.0 min against 2 on the schematic, and the stress run with the 100 us ramp
  stopped at its 20-minute limit (10.9 min on the schematic). tools/merge_fingers.py joins fingers
  in parallel back into one device (w summed, ng the count, junction areas summed, as the kit's
  model takes a multi-finger device and scales its mismatch) and leaves out dummies with all four
  terminals on one net; signoff matches that netlist against the schematic as the project's own
  extraction. 248 devices; the residue sample at tt takes 3.0 min and reads 0.075 % (0.079 %
  unmerged).

## Benches on the extracted half
- **The bias bench read its currents from device names that the extraction does not keep**
  (@n.xa.xop.xm5b...): on the extracted half every measure of a tail or sink current found nothing.
  The bench now reads the half through sources only: each half's own 0 V supply source gives its
  op-amp's current in use (tail, sink and replica, 8.5 reference units in the slow range), and a
  second run holds each output 0.2 V above VX, so the pair steers the tail to the mirror side and the
  output PMOS is off: the source on the output carries the sink alone and the supply the tail and
  the replica. 0.08 to 0.47 % from the designed ratios at tt (extracted).
- **A keeper on a net the netlist lacks would float unnoticed.** ngspice takes an unknown dotted
  name as a new node. tools/probes.py, the post step of the loop and bias benches, walks every
  dotted node of the deck down its cells (hierarchical or flat) and fails the run when one is missing.

## Model parameters and agreement
- **The parameter deck's level never left VCM.** ngspice pastes a braced parameter into a B-source
  expression as bare text, so `/{2*tc}` divided by 2 and then multiplied by tc: the cycle count
  stayed at 0 (a small deck printed (time - tfirst)/{2*tc} as 9.9e-14). Every braced value in a
  B-source of benches/model_residue.sp is now in parentheses. A parameter named `half`, as the cell
  is, was reported undefined; it is `meas_b`.
- **The first residue after the rest reads 0.56 mV low** (tt, extracted: 0.59861 against 0.59917 V
  for the same level in later cycles). Each parameter run converts one warm-up level first and
  leaves it out.
- **The other half's freezing sample kicks the residue.** As B's early clock falls, its
  summing-node switch opens and its comparators fire, and voa, joined to B's plates through B's
  mux, moves: at the 50 % point of that edge it is 1.1 mV below its value a nanosecond earlier
  (-1.7 mV at the bottom of the kick; which of the two causes it was not separated). That kick is
  part of the other half's own sampling error, which its own fit holds; the residue is read 1 ns
  before the edge.
- **Settling read against a longer amplify phase measured drift, and then the slew.** Once settled
  the held output drifts by about 2.5 mV/us (tt, extracted), so after four phases it stood 0.9 mV
  from its value after one: drift, not settling. The settled value is now a line fitted to the long
  phase from 1.5 phases on. A time constant from the first times the error fell through 10 % and
  1 % of the step then read 0.84 ns: the 0.4 V step slews at about 22 V/us, overshoots by 19 mV
  and crosses both levels on the way. The error then creeps back from beyond the final value with a
  time constant of 22.7 ns (0.1 % at 64 ns, 0.01 % at 116 ns). The time constant now comes from the
  times after which the error stays below 0.1 % and 0.01 %: settle -6.8e-5 at tt, against -6.6e-5
  read directly at the end of the phase.
- **The co-simulated sequencer did not load in the rewritten convert deck, and ngspice went on.**
  spice/sequencer.spice names its library as $ROOT/build/cosim/sequencer.so, which signoff fills in
  for its own decks; through a plain .include ngspice printed "Cannot open shared library" and
  still exited 0 (seen with a small deck). tools/agree.py includes a copy with $ROOT filled in, and
  any "cannot", "error" or "failed" line in a run's log fails the bench.
- **The agree bench ran three ngspice processes at once.** The transistor staircase ran beside both
  parameter runs, one more than the two a bench may hold on this machine. tools/agree.py now has
  tools/modelparams.py run the two halves one after the other beside the staircase (`at_once=1`);
  the model bench still runs them side by side.
- **The model's staircase would have sat on other levels than the transistors'.** The model's
  runner places the staircase from the parameter file's vrefp and vrefn, which are the measured
  pins behind the sources' 50 ohm (tt: 0.849835 and 0.350111 V), while benches/convert.sp places
  it from the sources (0.85 and 0.35 V): 0.17 mV, 0.09 LSB apart at the top step. tools/agree.py hands
  the model a copy of the parameters with the sources' vrefp and vrefn (staircase_params.txt). It
  also checks that the transistor run's supply is the corner's, since the deck's own `.param
  vdd=1.2` only loses to the header's lines repeated before .end.
- **The transistor staircase stops at ss_cold, fast range, with the extracted half.** In the agree
  bench the convert deck stopped at 20.3284 us of 42.7 us with a 6.25e-21 s step ("cause
  unrecorded"), and the bench failed, as it must. `signoff sim signoff/adc.toml convert --corner
  ss_cold --at fast=1`, the sign-off's own run of the same deck, stopped at the same time with the
  same step, so the rewrite of the deck is not the cause; the 1 ps minbreak that closed the 21.8 us
  stop above does not close this one. Probes of the run that stops (ph, the four clocks, the
  decisions, voa, vob, both summing nodes, vin) show it 16 ns after the rising clock edge that
  starts a phase 1: A's mux and sampling switches have just closed (vin kicked down 43 mV through
  its 1 kohm and back), A's op-amp rises through 0.76 V towards VX in unity gain and B slews in its
  spare amplification; no node is at a rail and nothing digital moves there, so the cause was not
  found in the circuit. Attempts on copies of the sign-off's deck, each from the start:
  (1) minbreak 10 ps instead of 1 ps: the same stop at the same time; (2) the step limit tc/30
  (4.17 ns) instead of tc/25 (5 ns): runs through, 32 of 32 steps on their code, INL 0.968 LSB;
  (3) reltol 1e-4 (the header's own) instead of 1e-3: past the stop time without stopping, and
  ended unfinished after 39 min, against about 25 min for (2); (4) reltol 5e-4: runs through with
  the same INL, in 32 min beside (2) on the same machine.
  The convert and edges decks take tc/30.
- **Two more stops of the same kind in the sign-off run on the extracted half.** (a) Residue,
  mismatch sample 3 at tt: "timestep too small" at 125.3 ns, trouble at xclk.phb, 0.3 ns into the
  1 ns edge on which the deck releases REST. Minbreak 1 ps, the step limit tc/30 and both together
  stopped at the same time; releasing REST half a phase later, or with a 2 ns edge (which the kit
  buffer sharpens), ran through (0.074 and 0.098 % of full scale). The deck takes the 2 ns edge;
  all ten samples and the three corners then run (worst 0.153 %, sample 8, as before).
  (b) Stress, 1 us ramp at ss_cold: stopped at 5.95 us, "cause unrecorded". The step limit tc/30
  ran through (largest |Vgs| 1.33 V, ready 2.32 us); reltol 1e-4 in place of the deck's 1e-3 passed
  the stop time and had not finished when tc/30 had. The deck takes tc/30.
- **The default trtol stopped the stress deck at tt.** ngspice lowers trtol to 1 for the whole
  circuit when a deck holds XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices" in every
  run's log; `.option trtol` does not reach it, which is why trtol 20 and 50 moved no count before),
  and `set xtrtol=7` keeps the default of a plain deck. On the convert deck cut to three conversions
  (tt, fast range, extracted half, `rusage all`) it took 9338 accepted and 2900 rejected points
  (221 s) to 5190 and 1122 (139 s), 296 to 148 points a phase, same codes, p_uw 246.28 against
  246.17 uW. The stress deck with it (1 us ramp, tt) stopped at 6.06 us with a 5.2e-21 s step
  ("cause unrecorded"), in its fifth conversion, before the over-range levels. The stress, ready
  and edges decks keep ngspice's trtol of 1; the convert deck takes xtrtol=7, judged on the whole
  staircase at tt (doc/review.md) and not yet at ss_cold, where the convert deck stopped before.
- **An input beyond the range overstresses the Cf-to-vf switch.** The stress deck now converts
  0.1 V and 1.0 V after its eight near full-scale steps (tools/stimulus.py). At tt, 1 us ramp,
  extracted half (`signoff sim`, commit 8801c43's decks): largest |Vgs| 1.704 V, over the 1.65 V
  row, at xadc.xa.x265 (the bootstrapped Cf-to-vf NMOS, gate xmdac_fb_g) at 10.94 us, while the
  converter holds 1.0 V; |Vgd| 1.461 V, |Vds| 1.557 V; codes 0 and 255 at the two levels and the
  right codes after them, ready 2.317 us. Cause not yet found (the bootstrap's gate rides on a vf
  or cfb node pushed beyond the range); not fixed, other corners not run.
- **The first code after the reset read 1 LSB low (DR23).** Fast range, tt, extracted half, the
  convert deck cut to three conversions with probes (reset 10 us): the first residue of the first
  conversion is 2.2 mV below its ideal value, against 0.5 to 0.75 mV in the later ones, and code 3
  is read for a level 0.5 LSB inside code 4. Two causes were found. (a) The bootstraps whose phase is
  held high through the reset (A's Cf-to-vf on ck2, B's sampling switch) came out of the operating
  point in their off state and stayed there, with no edge to turn them on; the lengthened hold of
  DR21 mends it (they sit on through the reset), and the first error falls to 1.5 mV and the first
  code reads 4. (b) Half A's op-amp still goes to 1.197 V in the one phase between the fall of REST
  and phase 1: as ck1e falls, A's comparators fire on vs, which floats near 0 V through the reset
  (A's mux is open while A is not sampling), so A's DAC takes D = -1 and the op-amp rails; it has
  recovered to within 0.6 mV of VX at the end of phase 1, and that 0.6 mV of stored offset is the
  1 mV left in the first residue. Mended: REST is a flop reset by the synchronised RST_N
  (rtl/sequencer.sv), so it falls on the edge that starts the first phase 1; both op-amps stay in
  unity gain through the wait and A's comparators never fire on the open mux. The three-conversion
  probe at tt then gives a first residue 0.58 mV low, as the later ones (0.5 to 0.6 mV). An earlier
  form that sampled ~rst_q_n as data failed Verilator's lint (SYNCASYNCNET). seq_bench counts
  phase 1 from the fall of REST and fails if REST falls twice without a reset; tests/sequencer_tb.sv
  checks that REST falls on the edge of the first phase 1. `signoff sim` of the convert bench, tt,
  fast range, extracted half: 32 of 32 steps 8k + 4, INL 0 LSB, 248.4 uW (the working tree that
  became a34274a, step limit tc/30); seq_bench 0 failures, seq_reset 0 unknown outputs, seq_flow
  39.8 ns setup and 0.128 ns hold slack.
- **xtrtol 7 stopped the convert deck at ss_cold in both ranges.** With the XSPICE default trtol
  restored (`set xtrtol=7`, half the time points at tt with every code the same), the fast range at
  ss_cold stopped at 23.94 us ("timestep too small" at xadc.xclk.phb) and the slow range's transient
  operating point failed (signoff sim of the decks of 9294d4b). The convert deck is back on trtol 1.
- **What "timestep too small ... trouble with node xadc.xclk.phb" is (DR30).** phb only names the
  first node to turn NaN (it is node 2 in ngspice's numbering). A logging wrapper around the kit's
  psp103.osdi (run folder only) shows the pattern at every such stop: on an ordinary 0.5 to 1.1 ns
  step Newton's first update sends a few nodes to volts or kilovolts (the PSP model has no voltage
  limiting), the currents overflow to NaN within 2 to 40 iterations, and every retry at a smaller
  step starts from the NaN, so the step falls to 5.2e-21 s. trtol 1 avoids it only by smaller steps
  over fast events. Two triggers were found, on cut decks of six conversions at ss_cold: (i) a
  bootstrap turning off: its control node p is kicked to -0.33 V and left floating, so Mpt keeps
  feeding the boosted top into the gate until a snap 10 to 15 ns later (xtrtol 7, gear: half A's
  loop-mux bootstrap at 12.704 us, loop_p -7611 V after one iteration; trap: B's Cf-to-vf bootstrap
  at 14.452 us); (ii) the clock generator's ck1 edge, 6.7 ns after the PH edge (15.819 us, NAND
  stack node to -0.96 V, then -6.8 V, NaN by iteration 42), ordinary switching with no defect found.
  Attempts: (1) 5 fF on each bootstrap's p node, as a diagnostic: the deck ran through once; not
  kept (one run of a chaotic trajectory proves little, and the load slows p at turn-on, the DR21
  race). (2) A 0.5/0.13 um PMOS Mpu in each bootstrap pulling p to vdd on the enable, drawn, DRC and
  LVS clean: p never below -0.12 V, the gate off in 0.20 to 0.34 ns, both stops of trigger (i) run
  through with the trtol-1 codes, xtrtol 7 takes 32 % less CPU at tt; but trigger (ii) still stops
  ss_cold fast, and Mpu's junctions on the boosted top take 4 to 6 mV of boost, so boost_overdrive
  at ss_bcs_cold falls to 0.736 V (0.75 V asked). Not landed. (3) No circuit cause for trigger (ii).
  The cure lies in the simulator (restarting a rejected step from the last accepted solution, or a
  PSP model with voltage limiting), outside the project; the decks keep trtol 1 and DR30 stays open
  (signoff/pending). Not tried: Mpu in its own vdd well, a larger bootstrap capacitor.
- **The fast range at ss_cold stopped at 42.45 us once REST fell on the phase-1 edge.** With the DR23
  mend the convert deck (trtol 1, step limit tc/30) stopped 13.7 ns after a clock edge in the
  conversion after the last step ("timestep too small ... xadc.xclk.phb", the NaN of the entry
  above), so signoff read no figure there. The same deck with the step limit at tc/32 and at tc/36
  (ngspice by hand on the deck that signoff wrote for that run) ran through with 32 of 32 steps at
  8k + 4, INL 0 LSB, 165.7 uW, in about 24 min each. The deck now takes tc/32, a tighter limit; the
  trajectory is chaotic, so the other corners and ranges are judged by the sign-off run itself.

## Model
- **The model counted settling twice (DR24).** tools/modelparams.py fitted gain, dac and offset to
  the residues read at the converter's time, which already hold the settling error, and
  model/half.sv then took settle x (r - vx) off again. The fit now takes each read back along the
  measured settling, vx + (read - vx) / (1 - settle), and settle is read at the same time as the
  residues; tests/test_modelparams.py (OnePole) runs model/half.sv in Icarus on a one-pole half that
  settles to 1e-2 at the converter's time and matches the table within 1e-4 of the step.
