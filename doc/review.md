# Review table

Each serious finding of the plan's design review and of the review of the first landing, and the
test or run that covers it now. Figures without another name come from the sign-off run that
`.ci/run` made on a clean clone of commit ce50c5b (the CI run); the edges runs are `signoff sim
signoff/adc.toml edges --corner CORNER --at fast=1`. The half is drawn (signoff/half.toml), and every bench of signoff/adc.toml simulates its
extraction in both halves (fingers merged by tools/merge_fingers.py); runs of the first landing
and of the issue before this one were on the schematic, and say so.

| id | finding, in short | fix in the design | covered by |
|---|---|---|---|
| DR1 | SELIN and PH on the same clock edge let B's residue leak into A's sample | SELIN changes on the falling clock edge while A amplifies (high from mid phase 8 to mid phase 2) | tests/sequencer_tb.sv checks every SELIN change against PH (`make test`); convert at tt, whose B residue differs widely from VIN on most steps (32 of 32 steps on their code) |
| DR2 | op-amp railed while its half sampled; each amplification started from a rail | op-amp in unity gain while sampling (sum joined to vf), offset stored, amplification starts from VX | loop prints pm_az_deg (unity-gain phase margin); residue prints gain and offset_mv |
| DR3 | transmission gates near mid-rail too slow at ss_cold | no DAC switch passes a mid-rail level (D = 0 puts two Cs units on each reference); summing node at VX; signal switches are bootstrapped NMOS, sized from the switch bench | switch bench (ron_kohm, ron_smp_kohm, ron_fb_kohm at 11 levels from 0.35 to 0.85 V, tsettle_ns, every corner: at most 0.42 kohm and 8.0 ns at ss_cold); convert at ss_cold in both ranges (0 bad steps, extracted); residue_corners at ss_cold (0.163 % of full scale, extracted) |
| DR4 | NMOS input pair at 0.6 V leaves no tail headroom at ss_cold | op-amp inputs at VX = 0.7875 V from the ladder | loop at ss_cold (opamp_pm row, both ranges: 76.4 / 77.0 deg in the CI run of a34274a, DR22); the op-amps' outputs in the sampling state at every corner and range (bias_opamp_a and _b rows, 0.7879 to 0.7888 V) and every transient bench at ss_cold |
| DR5 | the .ac loop bench had no DC path at the summing node | 1 Gohm from vfa to suma and a current that sets voa at 0.35, 0.6 and 0.85 V; pm_deg is the worst | loop prints vo_v and vo_err_mv at the three levels; the row loop_vo_error holds vo_err_mv to 20 mV |
| DR6 | bias currents read with the op-amps open loop | currents taken from a transient with the op-amps in unity gain (their sampling state) | bias bench: each current's err_pct and range_ratio, and each op-amp's output voltage |
| DR7 | a 40 kohm ladder droops 0.6 mV through the 50 ohm reference sources | ladder of 8 x 20 kohm rppd; residue takes VCM and VR at the macro's pins | residue bench (VCM, VREFP, VREFN read at the pins in the same run); budget table below |
| DR8 | the model's SNDR bound by offset through clipping | stimulus centred on the converter's measured mid-scale at -0.05 dB of its measured range | tools/model.py sine finds the model's own mid-scale and range by a ramp in the same run (tests/test_model.py checks the centre, 0.25 LSB below VCM, and the -0.05 dB amplitude on ideal halves); model bench at every corner on parameters measured on the extracted half (model_sndr rows), model_ideal with ideal halves and gains of 1.85 and 2.15 |
| DR9 | staircase levels 0.25 LSB from a code edge | levels at 0.35 V + (8k + 4.25) LSB, the centre of code 8k + 4 | tools/stimulus.py writes the staircase; convert prints each step's code and its error from the endpoint fit |
| DR10 | run-time caps over budget | time each bench; faults only on short benches (clkgen, loop); long decks start from a settled reset | tools/runtimes.py prints every run's time after `make check`; the measured table below: residue within its budget, convert still over it |
| DR11 | the crossings are never run | `make crossings` at three crossings (mk/crossings.toml) | doc/crossings.md, written by tools/crossings.py from every block bench, stress, residue and convert (both ranges) at the three crossings, on the extracted half (run for a34274a): every row met but stress_vgs and ready_power at ff_wcs_cold, the over-range path of DR27 (signoff/pending) |
| DR12 | bootstrapped gates over the lv oxide's 1.65 V after start (1.69 V on the Cf-to-vf switch with the op-amp railed) | REST holds both op-amps in unity gain while the sequencer waits, so no output rails; stress bench of the project's own | stress_vgs, stress_vgd, stress_vds rows at every corner and both ramps (1.52 V worst at ff_hot before the over-range levels; with them 1.71 V at tt and 1.96 V at ff_hot, the Cf-to-vf switch, open in signoff/pending, DR27); crossings |
| DR13 | residue error measured at tt only | residue bench at every corner without mismatch | residue_corners row on the extracted half (0.073 % tt, 0.163 % ss_cold, 0.074 % ff_hot, CI run of ce50c5b) |
| DR14, DR17 | the first code after start was wrong and skipped | REST: the railed op-amp of the waiting half was the cause, not empty bootstrap capacitors (doc/failures.md) | convert holds reset 10 us and judges the first code with the others (32 of 32 at tt, fast range, and at ss_cold, slow range) |
| DR15 | staircase INL quantised to whole codes | DNL and INL from code transitions in the datasheet (doc/datasheet.md, Linearity): transistor runs at 0.5 LSB steps across the two major transitions, and the model's ramp over every transition with each corner's parameters | edges bench, `signoff sim` runs at the three corners (code 96 and 160 widths 0.5 to 1.5 LSB, read to +-0.5 LSB; no row, not run by `signoff run`); model bench at every corner prints the ramp's dnl_max_lsb, inl_max_lsb and missing_codes (at most 0.126 and 0.156 LSB, none missing) |
| DR16 | no operating point at ss_cold in the loop bench; slow staircase stopped at ss_cold | convert: settled reset start and a step limit, tc/30 since the extracted half stopped the fast range at ss_cold with tc/25; loop: four attempts recorded, the transient operating point (optran) not robust in the sign-off run | convert at ss_cold in both ranges, 32 of 32 steps (extracted); opamp_pm and loop_vo_error at ss_cold since DR22 (loop bench) |
| DR18 | output stage under-biased after FAST rises and after power-up | the nulling device's replica on the filtered sink line, so the compensation follows the output stage while its gates settle | ready_switch row (wrong codes over fast, slow, fast: 0 at every corner) and ready_power row (first right code after the supply ramp) at every corner |
| DR19 | capacitance from sum to vf and from D lines to sum | sum short and alone in the MDAC and the half; the summing switches drawn by hand with staggered contacts | signoff/half.toml's couplings rows on the extracted half: sum to vo and vf 0.145 fF (budget 0.3 fF), D lines to sum 0.000 fF (budget 0.02 fF) |
| DR20 | benches probe hierarchy that the flat extraction renames | signoff maps a schematic net name (xa.xmdac.ext_t) to the extraction's (xa.xmdac_ext_t); the bias bench reads the half through sources only (each half's supply, and a run with the outputs forced that splits sink from tail); tools/probes.py fails a run whose deck names a net that its cells lack | every bench of signoff/adc.toml on the extracted half; tests/test_probes.py (schematic and flat names, a missing net, a missing instance) |
| DR21 | the Cf-to-vf bootstraps never turn on at ss with bcs passives (extracted half): staircase 30 of 32 steps off | the bottom plate held low at turn-on until the gate is up: both slow inverters of each bootstrap at L = 1 um (schematic and layout) | row boost_overdrive (least gate-over-input voltage of the six bootstrapped gates while on, tools/boost.py after the residue bench) at every corner; `signoff sim` at ss_bcs_cold: residue 0.079 %, overdrive 0.753 V, loop 72.7 to 75.2 deg in both ranges, convert in doc/failures.md; `make crossings` on the extracted half (doc/crossings.md): 32 of 32 steps in both ranges at all three crossings |
| DR22 | no operating point of the loop bench at ss_cold | the loop bench is a command bench (tools/loop.py) of four ngspice runs: each state (amplify, unity gain) settled by a transient from uic, then solved by Newton's method from those values as .nodeset with rshunt 1e12; B's summing node gets a DC path in the unity-gain state; keepers of 10 Mohm hold the boost at 85 C | opamp_pm, loop_vo_error at every corner and range (`signoff sim` runs: 74.4 to 82.8 deg, vo within 0.05 mV); fault loop_current_reversed fails loop_vo_error at each corner and range |
| DR23 | the first code after the 10 us reset 1 LSB low (extracted half, fast range) | the lengthened bootstrap hold of DR21 keeps the bootstraps on through the reset; REST falls on the edge that starts the first phase 1 (rtl/sequencer.sv), so half A's comparators never fire on its open input and its op-amp never rails before the first conversion | convert rows at every corner and range (the first code is judged with the others); tests/sequencer_tb.sv (REST falls on the edge of the first phase 1) and seq_bench (REST falls once a reset) |
| DR24 | the model counts settling twice | gain, dac and offset fitted to the settled residues, settle applied once | tests/test_modelparams.py OnePole (model/half.sv in Icarus within 1e-4 of the step); model, model_agree and model_agree_lsb rows (convert bench) |
| DR25 | comparator bench on an ideal 10 uA; zero areas from the finger merge; no input beyond the range | comparator bench biased from biasgen; tools/merge_fingers.py splits a one-net device's diffusion and never writes a zero area; the stress bench converts 0.1 V and 1.0 V | comparator rows; tests/test_merge_fingers.py; stress rows (stress_vgs open at tt with 1.0 V, signoff/pending) |
| DR26 | the sign-off run took 69.8 min | loop bench without time-outs; the agree bench's second staircase removed (convert is a command bench); trtol 7 tried and withdrawn, its NaN stops traced to the PSP model (DR30) | run-time table below: `.ci/run` 57.9 min and 449.8 core-min of ngspice; the 30-minute aim is not met (signoff/pending, ci_30_minutes) |

## Run time (DR10, DR26)

Minutes of one ngspice thread each, from tools/runtimes.py in the clean-clone runs of a34274a and
of cd311c6 (`.ci/run`, empty HOME, 8 cores, nothing else on the machine). cd311c6 changed documents
only, yet its staircases took 17 to 21 % longer each than a34274a's with the same decks; the model
bench's wall time did not grow. The specification's CI aims at 30 minutes; the project's budget is 200 core-minutes for a whole sign-off run.

| run | budget | CI run of 3432532 (issue 15's count) | CI run of a34274a | CI run of cd311c6 |
|---|---|---|---|---|
| convert, fast range (staircase; its two parameter runs one after the other beside it) | 10 min | staircase about 30 min, and the agree bench's second staircase beside its parameter runs | staircase 26.8 to 30.5 min, parameter runs 4.2 to 5.2 min each | staircase 32.4 to 36.0 min, parameter runs 4.5 to 5.2 min each |
| convert, slow range | 10 min | about 30 min | 26.8 to 31.3 min | 32.4 to 36.6 min |
| agree | 12 min | 95 core-min (three staircases and six parameter runs) | removed: its figures come from the convert bench | removed |
| stress (1 us / 100 us ramp) | | 13.5 to 14.2 min a corner | 8.3 to 9.8 / 13.7 to 15.3 min | 9.3 to 10.6 / 15.0 to 16.7 min |
| ready | | | 7.2 to 8.3 min | 7.6 to 9.2 min |
| residue, one sample (10 levels) | 2 min | | 2.0 to 3.8 min | 2.3 to 4.4 min |
| model (parameter runs, the model's sine and ramp) | 5 min | | 3.8 to 4.3 min wall a corner | 3.7 to 4.3 min wall a corner |
| loop (four runs a corner and range) | 1 min | | 1.0 to 1.6 min wall | 1.4 to 2.4 min wall |
| faults (four: clkgen, loop, model, logic) | | | 369 s of signoff's wall time | 391 s of signoff's wall time |
| whole sign-off run, adc.toml | 200 core-min | 602 core-min; `.ci/run` 77 min | 449.8 core-min of ngspice; `.ci/run` 57.9 min of wall time | 511.4 core-min of ngspice; `.ci/run` 66.3 min of wall time |

Attempts at the 30 minutes (doc/failures.md holds each):

1. trtol 20 and 50, itl4 50: no count moved, since ngspice forces trtol to 1 in any deck with
   XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"; `.option trtol` does not reach it).
2. `set xtrtol=7` (the plain deck's trtol): half the time points and the same codes at tt (41,467
   against 78,840 accepted points, 18.0 against 30.0 min), but both convert ranges stopped at
   ss_cold; withdrawn.
3. The cause of those stops (DR30): the PSP model's Newton iterates turn NaN, first at a bootstrap
   turning off, then at the clock generator's ck1 edge. A pull-up on each bootstrap's control node
   (drawn, DRC and LVS clean) removes the first trigger and takes 32 % of the CPU at tt with xtrtol 7,
   but the second still stops ss_cold fast, and the pull-up costs 15 mV of boost_overdrive at
   ss_bcs_cold (0.736 V, 0.75 V asked); not landed.
4. The second staircase removed (DR30 of issue 15, landed): convert is a command bench that runs the
   staircase beside the two parameter runs and then the model's staircase; 602 to 449.8 core-min.

What remains: the six staircases are 170 of the 450 core-minutes and set the wall time (up to 31.3
min each, all started at once; 203 of 511 core-minutes and up to 36.6 min in the run of cd311c6). Of a phase's time points at trtol 1, 210 of 296 lie in the 6 ns after
the rising clock edge at 8 to 20 ps steps set by the truncation error through the clock generator's
edges and the latches (four-conversion deck at tt, `rusage all`: 14,201 accepted and 3,878 rejected
points, 90 % of the time in the models of about 600 devices). The lever left is trtol (attempt 2),
blocked by DR30 (signoff/pending); so `.ci/run` stays at about twice the 30-minute aim.

Same codes from the decks as they changed (convert bench, the 32-step staircase, extracted half):

| deck | where | codes | INL |
|---|---|---|---|
| 10 us reset, step limit tc/30, first code judged (CI run of 3432532) | tt and ss_cold, fast | 3, then 8k + 4 for k = 1 to 31 | 0.97 LSB |
| REST released on the phase-1 edge (DR23), tc/30 | tt, fast | 8k + 4 for k = 0 to 31 | 0 LSB |
| the same | ss_cold, fast | stopped at 42.45 us (DR30) | |
| the same, tc/32 and tc/36 | ss_cold, fast | 8k + 4 for k = 0 to 31 | 0 LSB |
| the command bench, tc/30 | tt, both ranges | codes.txt byte for byte the deck bench's; model codes the same on every step | 0 LSB |
| a34274a, tc/32 (CI run) | every corner, both ranges | 8k + 4 for k = 0 to 31 | 0 LSB |

## Residue budget (DR7)

Terms of the residue error after one amplification, fast range, at tt; measured figures are from
the residue bench of the CI run on the extracted half, estimates say so.

| term | size | note |
|---|---|---|
| reference droop through 50 ohm | 0.16 mV | 3.17 uA of ladder current; a gain term, taken out by reading VR at the pins |
| finite op-amp gain (loop gain 62.5 to 64.2 dB at tt, fast range, loop bench) | 0.07 % gain, estimate | the measured interstage gain is 1.99968 |
| capacitor mismatch (1 %/sqrt(49 um2) a unit, four units a side) | 0.1 % gain sigma, estimate | measured gains of 10 samples: 1.99898 to 2.00073 |
| residue error, no mismatch | 0.073 % of full scale (0.163 % at ss_cold, 0.074 % at ff_hot) | residue_corners |
| residue error, 10 mismatch samples | 0.061 to 0.153 % of full scale | residue_error row (limit 0.3 %) |
| sum to vo and vf, extracted half | 0.145 fF, about -0.05 % of gain | half: couplings (budget 0.3 fF) |
| D lines to sum, extracted half | 0.000 fF | half: couplings (budget 0.02 fF) |
