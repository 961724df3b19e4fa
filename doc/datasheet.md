# souffle-cyclic datasheet

8-bit single-ended cyclic ADC hard macro, IHP SG13G2 (sg13_lv devices, cap_cmim, rppd), for the
shared column readout of a low-cost image sensor.

- 1 MS/s from an 8 MHz clock (fast range); 250 kS/s from 2 MHz on a quarter of the bias (slow range)
- input 0.35 to 0.85 V about a 0.6 V signal ground; references 0.85 and 0.35 V
- supply 1.08 to 1.32 V, -20 to 85 C
- 1.5 bits a clock phase in two flip-around MDACs; digital correction in the sequencer absorbs a
  comparator error up to just under VR/4 = 62.5 mV

Where a figure comes from: every figure names its run and says whether it comes from the model
(the real-number model of model/, with or without parameters measured on the extracted half), the
schematic, or the extracted half (both halves of the converter simulated from the extraction of the
drawn half; the clock generator, bias generator and ladder are schematics).

Unless a line says otherwise, figures are from the sign-off run that `.ci/run` makes (`make check`,
`signoff run` of signoff/adc.toml and signoff/half.toml) on a clean clone of commit a34274a, here
called the CI run; its table is build/signoff/adc/spec/table.md. signoff's table marks the
converter's rows "met on the schematic": each run's cells.spice holds the half as "half, extracted
by the project" (build/spice/half_extracted.spice, from signoff extract, fingers merged) beside the
schematic clock generator, bias generator, ladder and kit buffers. The edges runs are `signoff sim`
runs of the same commit's benches, named as such.

## Design

Two identical halves pass the residue back and forth. Each half is an input multiplexer, a
flip-around MDAC of four Cs and four Cf units of cap_cmim (7 x 7 um, about 75 fF each, one
common-centroid array with a ring of dummy units), a two-stage Miller op-amp, two StrongARM
comparators and a bias branch. Half A samples VIN in phase 1 and amplifies in phase 2 while half B
samples A's residue; B amplifies in phase 3 while A samples B's, and so on for eight phases of the
clock, one decision a phase. Each half gives residue = VCM + 2 (vin - VCM) - D VR with
D in {-1, 0, +1} from its two comparators (thresholds VCM +- VR/4 from an rppd ladder) and
VR = (VREFP - VREFN)/2 = 0.25 V. The sequencer (rtl/sequencer.sv, synthesisable SystemVerilog)
adds the eight decisions with one bit of overlap, CODE = clamp((256 + sum D_k 2^(8-k)) >> 1, 0,
255), so a comparator error below VR/4 leaves no missing code.

- Op-amp: NMOS input pair (16/1.5 um, interdigitated with end dummies) at VX = 0.7875 V from the
  ladder, which leaves tail headroom at 1.08 V and -20 C; PMOS mirror load; PMOS common-source
  second stage; cap_cmim Miller capacitor with a nulling MOS in triode whose replica follows the
  second stage's bias in both ranges. The sink gates have their own line behind a 100 kohm rppd so
  that an output step does not kick the tail. While its half samples, the op-amp sits in unity
  gain with its output on the summing node (offset stored, each amplification starts from VX).
- MDAC: bottom-plate sampling; the summing-node switch opens on an early phase (ck1e, ck2e) before
  the bottom plates. The signal switches (input mux, bottom-plate sampling, Cf to vf) are
  bootstrapped NMOS; the summing-node and reference switches are transmission gates. D = 0 puts two
  Cs units on each reference, so no DAC switch passes a mid-rail level.
- Comparators: StrongARM with NMOS inputs behind equal RC filters and full-size kickback dummies,
  SR latch cleared while the half samples, so an undecided comparator gives D = 0. No static current.
- Clock generator: two non-overlapping phases and their early versions from PH, by RC delays.
- Bias: constant-gm beta multiplier with an rppd resistor and a start-up that turns itself off; PMOS
  output mirrors give each half 1 unit (slow range) or 4 units (fast range). The FAST pin switches
  the range; the clock changes with it.
- REST from the sequencer holds both early clocks high while RST_N is low, so neither op-amp waits
  railed in an amplify state; the first code after a reset of 10 us is right.

One half is drawn in Magic Tcl (layout/), DRC and LVS clean with the kit's decks
(signoff/half.toml), and both halves of every converter bench simulate its extraction.

## Ports

| port | direction | function |
|---|---|---|
| vin | analog in | input, 0.35 to 0.85 V; the benches drive it through 1 kohm |
| vcm | analog in | signal ground, 0.6 V; also the ladder's middle tap |
| vrefp, vrefn | analog in | references, 0.85 and 0.35 V; the ladder draws about 3 uA (benches: 50 ohm sources) |
| fast | digital in | range: high 1 MS/s from 8 MHz, low 250 kS/s from 2 MHz at a quarter of the bias |
| clk | digital in | 8 MHz (fast) or 2 MHz (slow) clock of the sequencer; decisions are taken on its falling edge |
| rst_n | digital in | reset, low active; hold low 10 us after the supply is up, with the clock running |
| code[7:0] | digital out | conversion result, unsigned; 0 at 0.35 V, 255 at 0.85 V |
| valid | digital out | one clock high when code changes |
| sample | digital out | one clock high from the middle of phase 2: VIN may change from its rising edge |
| vdd, vss | supply | 1.08 to 1.32 V |

Inside the macro the sequencer drives the analog top (spice/adc.spice: vin vcm vrefp vrefn ph selin
rest fast dpa dna dpb dnb vdd vss) through kit buffers (sg13g2_buf_2): PH the phase, SELIN A's input
select, REST the rest state, and dpa dna dpb dnb the latched decisions back.

## Timing

One conversion is eight clock periods, phases 1 to 8; a phase is one clock period, 125 ns fast and
500 ns slow. PH toggles on every rising clock edge; SELIN and the decisions change on the falling
edge.

| phase | half A | half B | decision at the end |
|---|---|---|---|
| 1 | samples VIN (SELIN high) | idle amplify | D1, A's comparators |
| 2 | amplifies r1 = 2x - D1 VR | samples r1 | D2, B's |
| 3 | samples r2 | amplifies r2 | D3, A's |
| 4 to 7 | alternates | alternates | D4 to D7 |
| 8 | amplifies r7 | samples r7 | D8, B's |

- VIN is sampled at the end of phase 1 (A's summing-node switch opens on the early clock ck1e).
  SAMPLE rises in the middle of phase 2: VIN may move from that edge until the middle of phase 8,
  and must be steady from there through the end of phase 1.
- CODE changes with VALID one clock after phase 8; conversions follow back to back, so a code comes
  every 8 clocks (1 us fast, 4 us slow). Latency from the end of sampling to VALID: 8 clocks.
- FAST and the clock frequency change together on the rising edge that starts a phase 1; every
  conversion on both sides of the change is right (ready bench).

![One conversion at tt, fast range, from the convert bench of the CI run](plots/timing.png)

## Performance

Limits are the specification's; rows marked "own" are the project's own. "ext." is the converter
with both halves from the extracted half, "sch." a schematic block, "model" the real-number model.
Every row runs at tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, worst-case passives) and ff_hot
(ff, 1.32 V, 85 C) unless it says one corner.

| row | limit | tt | ss_cold | ff_hot | source, bench |
|---|---|---|---|---|---|
| staircase, fast range: steps off the endpoint fit by more than 1 LSB, missing, reversed (levels on code edges: see Linearity) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | ext., convert |
| staircase, fast range: largest code distance from the endpoint fit (levels on code edges, so 0 or up to 1 LSB by where the offset falls: 0.97 LSB at tt in the CI run of 3432532, where the first step read 3) | <= 1 LSB | 0 LSB | 0 LSB | 0 LSB | ext., convert |
| staircase, slow range: steps off, missing, reversed; largest distance (levels on code edges, so 0 or up to 1 LSB by where the offset falls) | 0; <= 1 LSB | 0; 0 LSB | 0; 0 LSB | 0; 0 LSB | ext., convert |
| power, fast range (VDD, VREFP, VREFN, VCM) | <= 3500 uW at tt | 248.4 uW | 165.7 uW | 398.5 uW | ext., convert |
| power, slow range (stretch) | <= 600 uW at tt | 68.0 uW | 45.4 uW | 110.2 uW | ext., convert |
| residue error after one amplification, worst of 10 mismatch samples, fast range | <= 0.3 % FS | 0.125 % (sample 8) | | | ext., residue |
| residue error, no mismatch (own) | <= 0.3 % FS | 0.073 % | 0.160 % | 0.074 % | ext., residue |
| interstage gain, no mismatch (own figure, no limit) | | 1.99969 | 2.00078 | 1.99920 | ext., residue |
| op-amp loop phase margin, fast range, worst of voa at 0.35, 0.6, 0.85 V | >= 55 deg | 76.7 deg | 76.4 deg | 74.4 deg | ext., loop |
| op-amp loop phase margin, slow range | >= 55 deg | 78.7 deg | 77.0 deg | 81.8 deg | ext., loop |
| loop unity-gain frequency, fast / slow range (own figure) | | 22.4 to 23.0 / 8.8 to 9.0 MHz | 18.2 to 18.8 / 6.8 to 6.9 MHz | 25.0 to 27.5 / 11.6 to 11.9 MHz | ext., loop |
| unity-gain phase margin in the sampling state, fast / slow range (own figure) | | 61.3 / 66.0 deg | 61.5 / 67.0 deg | 60.2 / 57.3 deg | ext., loop |
| voa off its three DC levels in the loop bench (own) | <= 20 mV | 0.044 mV | 0.045 mV | 0.044 mV | ext., loop |
| bias currents off their ratio, worst of 20 mismatch samples, either range | <= 4 % | 2.01 % | | | sch. biasgen, ext. halves, bias |
| range ratio, fast over slow current | 3.8 to 4.2 | 3.984 to 4.000 | 3.985 to 3.999 | 3.874 to 3.980 | sch. biasgen, ext. halves, bias |
| op-amp output at VX in the sampling state, both halves, both ranges (own) | 0.7375 to 0.8375 V | 0.7881 to 0.7884 V | 0.7879 to 0.7881 V | 0.7884 to 0.7888 V | ext., bias |
| reference current at 95 %, after a 1 us / 100 us supply ramp | <= 2 us | 0.66 / 0 us | 0.80 / 0 us | 0.49 / 0 us | sch. biasgen, ext. halves, startup |
| model SNDR, near-full-scale sine, parameters measured on the extracted half at the corner | >= 46 dB (stretch 48) | 49.79 dB | 49.81 dB | 49.70 dB | model, model |
| model against transistors, staircase steps whose codes differ; largest difference | <= 2; <= 1 LSB | 0; 0 LSB | 0; 0 LSB | 0; 0 LSB | model and ext., convert |
| model SNDR with ideal halves; with gain 1.85; with gain 2.15 | 49.7 to 50.1; < 49.7; < 49.7 dB | 49.82; 31.40; 32.33 dB | | | model, model_ideal (tt only) |
| sequencer bench with the model halves: wrong codes | 0 | 0 | | | RTL, seq_bench (one run) |
| sequencer reset test in Icarus: unknown outputs | 0 | 0 | | | RTL, seq_reset (one run) |
| sequencer, stock OpenROAD flow: setup, hold slack (worst of slow and fast Liberty corners, 5 % derate); violations | >= 0; >= 0 ns; 0 | 39.81; 0.128 ns; 0 | | | routed netlist, seq_flow (one run) |
| clock non-overlap, ck1 to ck2 (own) | 1 to 4 ns | 1.93 ns | 2.96 ns | 1.42 ns | sch., clkgen |
| early lead of ck1e, ck2e (own) | >= 0.5 ns | 1.25 ns | 1.82 ns | 0.97 ns | sch., clkgen |
| on-resistance, 0.35 to 0.85 V: mux / sampling / Cf-to-vf switch (own) | <= 1.4 / 6.4 / 5.5 kohm | 0.26 / 0.28 / 0.26 kohm | 0.38 / 0.42 / 0.39 kohm | 0.23 / 0.24 / 0.23 kohm | sch., switch |
| input settling to 0.05 % FS (own) | <= 15.6 ns | 4.6 ns | 6.7 ns | 3.6 ns | sch., switch |
| comparator decision, 1 mV either way, from pse falling (own) | <= 1.5 ns | 0.77 ns | 1.46 ns | 0.62 ns | ext., comparator |
| comparator offset, upper / lower (own) | within +-30 mV | 1.74 / 0.68 mV | 1.22 / 0.41 mV | 2.54 / 1.46 mV | ext., comparator |
| comparator offset sigma, 5 mismatch samples, upper / lower (own) | <= 10 mV | 7.83 / 4.09 mV | | | ext., comparator |
| largest gate-source / gate-drain / drain-source voltage of any MOS of half A, supply ramp through full-scale and over-range (0.1 V, 1.0 V) conversions (own) | <= 1.65 / 1.65 / 2.0 V | 1.71 / 1.42 / 1.54 V | 1.42 / 1.29 / 1.50 V | 1.96 / 1.57 / 1.58 V | ext., stress |
| first right code after the supply ramp, 1 us / 100 us ramp (own) | <= 10 us | 2.32 / 1.32 us | 2.32 / 1.32 us | 2.32 / 1.32 us | ext., stress |
| wrong codes over fast, slow, fast conversions with FAST switched; longest time from a switch to a right code (own) | 0 | 0; 4.5 us | 0; 4.5 us | 0; 4.5 us | ext., ready |
| drawn half alone: span change from 125 to 500 ns of amplification (own) | <= 0.15 % FS | 0.039 % | 0.032 % | 0.013 % | ext., half: settle |
| drawn half: sum to vo and vf; sum to the decision lines (own) | <= 0.3; <= 0.02 fF | 0.145; 0.000 fF | | | ext., half: couplings |
| DRC, LVS of the drawn half | 0 errors; match | 0; match | | | signoff/half.toml |

The loop bench solves each state by Newton's method from the node voltages of a transient that
settled it (tools/loop.py, DR22), so every corner and range has its figures. stress_vgs is over its
row at tt and ff_hot (the over-range levels through the Cf-to-vf switch, DR27) and stands open in
signoff/pending.

## Linearity

The staircase (32 levels at the centres of codes 8k + 4, VREFN + (8k + 4.25) LSB, convert bench)
judges each code to the endpoint fit, so its INL comes in whole codes. The converter's own offset of
about half an LSB puts the transitions up to 0.5 LSB above their ideal levels (the edges runs
below), so the levels sit on or near the lower edges of their codes: a fraction of an LSB of offset
decides each step's code, codes toggle between 8k + 3 and 8k + 4, and the fit reads 0 or up to
1 LSB with no nonlinearity behind it (0.97 LSB at tt in the CI run of 3432532, where the first step
read 3). Every step reads 8k + 4 at every corner and range in the CI run, where that run's offset
fell; its 0 LSB is therefore not a full LSB of margin. DNL and INL are also given from code
transitions T(c), the input at which the code first reaches c going up:

- The model's ramp (model bench, `tools/model.py ramp` with the parameters that the same run
  measures on the extracted half at its corner): every transition T(1) to T(255) at 1/64 LSB steps.
  Model with extracted-half parameters:

| corner | largest DNL | largest INL (endpoint fit) | missing codes | reversals |
|---|---|---|---|---|
| tt | 0.079 LSB | 0.109 LSB | 0 | 0 |
| ss_cold | 0.048 LSB | 0.073 LSB | 0 | 0 |
| ff_hot | 0.126 LSB | 0.160 LSB | 0 | 0 |
| ideal halves (tests/cases/model_ideal.txt) | 0.000 LSB | 0.000 LSB | 0 | 0 |

- Transistor runs across the two major transitions (edges bench: the convert bench's circuit, 0.5
  LSB steps over 3 LSB around codes 96 and 160, where the first decision's thresholds fall); each
  transition is read to +-0.25 LSB and each width to +-0.5 LSB. Extracted half:

| corner | T(96), T(97) | width of code 96 | T(160), T(161) | width of code 160 | run |
|---|---|---|---|---|---|
| ideal | 95.75, 96.75 LSB | 1 LSB | 159.75, 160.75 LSB | 1 LSB | |
| tt | 96.25, 97.25 LSB | 1 LSB (DNL 0) | 160.25, 160.75 LSB | 0.5 LSB (DNL -0.5) | `signoff sim signoff/adc.toml edges --corner tt --at fast=1` |
| ss_cold | 95.75, 97.25 LSB | 1.5 LSB (DNL +0.5) | 160.25, 160.75 LSB | 0.5 LSB (DNL -0.5) | same, ss_cold |
| ff_hot | 96.25, 97.25 LSB | 1 LSB (DNL 0) | 160.25, 161.25 LSB | 1 LSB (DNL 0) | same, ff_hot |

Transitions are in LSB of the nominal references above VREFN, read midway between two levels 0.5
LSB apart, so each is known to +-0.25 LSB and each width to +-0.5 LSB: a DNL of +-0.5 LSB there is
at the resolution of the run, not a measured nonlinearity. The transitions sit up to 0.5 LSB above
their ideal levels, the converter's own offset of about half an LSB that the staircase also meets.
The model's ramp on the same corners' parameters reads DNL within 0.13 LSB.

## Curves

Drawn by `make plots RUN=build/signoff/adc` (tools/plots.py) from the CI run's folders; each
picture's caption names its generator, bench, corners and the commit of its run (a34274a).

![Staircase codes and INL at the three corners, both ranges](plots/staircase.png)

![Residue error against input, tt, with and without mismatch](plots/residue.png)

![Loop gain and phase of the op-amp's flip-around loop at the three corners](plots/loop.png)

![The model's spectrum with the parameters measured on the extracted half at tt](plots/spectrum.png)

## Power

| range | tt | ss_cold | ff_hot |
|---|---|---|---|
| fast, 1 MS/s | 247.0 uW | 163.4 uW | 395.8 uW |
| slow, 250 kS/s | 67.6 uW | 44.8 uW | 109.5 uW |
| sequencer logic at 8 MHz (seq_flow, Liberty typ / slow / fast) | 23.1 uW | 18.6 uW | 28.7 uW |

p_uw is the mean power drawn from VDD, VREFP, VREFN and VCM over the staircase run, with the
kit buffers between sequencer and analog top; it leaves out the sequencer's logic. The sequencer's
logic power comes from its routed netlist (seq_flow: OpenSTA, vectorless, default input activity,
the 8 MHz clock): 23.1 uW at the typical Liberty corner, 18.6 and 28.7 uW at the slow and fast
ones. In the slow range its clock is 2 MHz, so its dynamic part falls to about a quarter (an
estimate; the flow was run at 8 MHz only).

Walden figure of merit, FOM = P / (2^ENOB fs), ENOB = (SNDR - 1.76 dB) / 6.02 dB, with the model's
SNDR on extracted-half parameters (model bench) and the transistor power of the convert bench:

| corner, range | model SNDR | ENOB | FOM, analog | FOM with the logic |
|---|---|---|---|---|
| tt, fast | 49.80 dB | 7.98 bits | 0.98 pJ/step | 1.07 pJ/step |
| ss_cold, fast | 49.82 dB | 7.98 bits | 0.65 pJ/step | |
| ff_hot, fast | 49.70 dB | 7.96 bits | 1.59 pJ/step | |
| tt, slow | 49.80 dB (the fast range's; the model is run in the fast range only) | 7.98 bits | 1.07 pJ/step | |

The Liberty corners of the logic (slow 1.08 V 125 C, fast 1.32 V -40 C) are not the converter's
analog corners, so the logic is added at tt only.

## Layout

The half (op-amp, MDAC with its capacitor array, two comparators, bias branch) is drawn by Magic
Tcl scripts (layout/*.tcl), DRC and LVS clean with the kit's decks (signoff/half.toml, drc and
lvs), 280 x 218.5 um (0.061 mm2, from the GDS that `signoff extract signoff/half.toml half`
writes). Four Cs and four Cf units of cap_cmim sit in one common-centroid array inside a ring of
dummy units with the same routing on every plate; the op-amp's input pair is interdigitated with
dummy fingers at both ends, its mirror load and tail units the same way; each comparator's input
pair and kickback dummies are symmetric about the pair's axis. The summing node is short and apart
from vo, vf and the decision lines: extracted coupling from sum to vo and vf 0.145 fF (budget
0.3 fF), from the decision lines 0.000 fF (budget 0.02 fF). The clock generator, the bias
generator, the ladder and the sequencer are not drawn; the sequencer's routed block is 3288 um2 of
cells in a 20726 um2 die (seq_flow).

![The drawn half](plots/half_layout.png)

## What is not characterised

- Noise: not characterised. ngspice's devices are silent in transient, and no .noise estimate of
  the op-amp and switches has been run. A hand estimate of the sampled kT/C alone, on the eight
  75 fF units that sample the input (0.6 pF at 300 K), is 0.083 mV rms, 1/24 of the 1.95 mV LSB;
  it leaves out the op-amp's noise and the later stages, and is not a run.
- Mismatch of the whole converter: the staircase and the model run without mismatch; mismatch is
  covered block by block (residue error over 10 samples, bias currents over 20, comparator offsets).
- Dynamic performance on transistors: SNDR is from the model only; a transistor sine record is too
  long for a sign-off run.
