# souffle-cyclic

souffle-cyclic is an 8-bit single-ended cyclic ADC hard macro on IHP SG13G2 for the shared column
readout of a low-cost image sensor. It converts at 1 MS/s from an 8 MHz clock, and at 250 kS/s from
2 MHz on a quarter of the bias current in a binned, low-power range. Two flip-around MDACs resolve
1.5 bits each per clock phase and pass the residue back and forth for eight phases; the half bit of
redundancy in every decision is removed by digital correction in the sequencer, so a comparator
offset up to just under VR/4 (62.5 mV) leaves no missing code and no reversal; it moves code edges by
at most offset/VR (0.24 LSB at 60 mV, the sequencer's bench, seq_bench). The input spans 0.35 to 0.85 V about a 0.6 V signal ground,
from a 1.08 to 1.32 V supply over -20 to 85 C.

Every analog block is a transistor-level xschem schematic on the kit's sg13_lv devices, cap_cmim and
rppd; the sequencer is synthesisable SystemVerilog, co-simulated in ngspice through Verilator. One
half (op-amp, MDAC, two comparators, bias branch) is drawn by Magic Tcl scripts under layout/, with
a common-centroid capacitor array and interdigitated pairs; it is DRC and LVS clean and extracted
(signoff/half.toml). Both halves of the converter are simulated from that extraction in every
bench of signoff/adc.toml, with each drawn device's fingers merged back into one
(tools/merge_fingers.py); the clock generator, bias generator and ladder are still schematics.
A real-number SystemVerilog model of the converter (model/) runs the sequencer's own RTL between
two model halves whose gain, offset, thresholds and settling are measured on the extracted half at
each corner in the same sign-off run; it gives the SNDR and the transition linearity, and matches
the transistors' codes on the staircase. The sequencer closes timing through the kit's stock
OpenROAD flow. The datasheet is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 VREFP  VCM  VREFN  (50 ohm sources)                          FAST (range pin)
   |     |     |                                                |
   +-----+-----+--> ladder: 8 x 20 kohm rppd, taps vthl vcm vthh vx
                                                                v
 VIN (1 kohm) --> [ half A ] --voa--+--> B's mux        biasgen: constant-gm core, start-up,
                   mux, MDAC,       |                   1x / 4x PMOS output mirrors
                   op-amp, 2 comparators                    | iba           | ibb
                      ^             [ half B ] --vob--+--> A's mux
                      |                                       
 CLK --> sequencer --PH--> clkgen --> ck1 ck1e ck2 ck2e (non-overlapping)
         (RTL)     --SELIN--> A's input mux
                   <-- dpa dna dpb dnb (latched decisions)
                   --> CODE[7:0] VALID SAMPLE
```

## Results

Figures from the schematic, with the co-simulated sequencer where the converter is whole, taken from
the `make check` run of a clean clone of this change (convert, residue, stress, ready) and from
`signoff sim signoff/adc.toml BENCH --corner CORNER` runs of it (loop, switch, bias, edges), except the
drawn half's rows, which come from `signoff run signoff/half.toml` on the extracted half. A blank cell was not
run here; `make check` runs every row at every corner, and its table is
`build/signoff/adc/spec/table.md`. Limits are the specification's; the project's own rows are
marked "own".

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| staircase steps off the endpoint fit, fast range, first code judged | 0 | 0 (INL 0 LSB) | 0 (INL 0 LSB) | 0 (INL 0.94 LSB) | convert |
| staircase steps off the endpoint fit, slow range | 0 | 0 (INL 0 LSB) | 0 (INL 0 LSB) | 0 (INL 0 LSB) | convert |
| DNL of codes 96 and 160 from their transitions, 0.5 LSB steps, read to +-0.5 LSB, fast range (own, no limit) | | 0 and -0.5 LSB | | | edges |
| transitions into codes 96 and 160, ideal 95.75 and 159.75 LSB, read to +-0.25 LSB (own) | | 96.25 and 160.25 LSB | | | edges |
| power, fast range | <= 3500 uW | 241 uW | | | convert |
| power, slow range (stretch) | <= 600 uW | | 42 uW | | convert |
| residue error after one amplification, worst of 10 mismatch samples | <= 0.3 % FS | 0.105 % | | | residue |
| residue error after one amplification, no mismatch (own) | <= 0.3 % FS | 0.038 % | 0.139 % | 0.040 % | residue |
| op-amp loop phase margin, worst of 0.35/0.6/0.85 V, fast range | >= 55 deg | 77.5 deg | no operating point, open | 70.5 deg | loop |
| op-amp loop phase margin, slow range | >= 55 deg | 79.4 deg | no operating point, open | | loop |
| op-amp unity-gain phase margin (sampling state), fast range | | 61.4 deg | | 63.7 deg | loop |
| range ratio | 3.8 to 4.2 | 3.986 to 4.000 | | | bias |
| largest gate-source voltage of any MOS of half A, supply ramp and conversions (own) | <= 1.65 V | 1.517 V | 1.459 V | 1.533 V | stress |
| largest drain-source voltage (own) | <= 2.0 V | 1.417 V | 1.346 V | 1.533 V | stress |
| ready after the supply ramp (1 us, 100 us), reset released at its end (own) | <= 10 us | 2.32, 1.32 us | 2.32, 1.32 us | 2.32, 1.32 us | stress |
| wrong codes over fast, slow and fast conversions (own) | 0 | 0 | 0 | 1 (first fast conversion after FAST rises, +2 LSB), open | ready |
| bootstrapped mux switch against a transmission gate of its gate area | | | 0.29 to 0.37 kohm against 1.8 to 18 kohm | | switch |
| drawn half: settling, span change 125 to 500 ns, extracted (own) | <= 0.15 % FS | 0.034 % | 0.027 % | 0.006 % | half: settle |
| drawn half: sum to vo and vf, extracted (own) | <= 0.3 fF | 0.145 fF | | | half: couplings |
| drawn half: sum to the D lines, extracted (own) | <= 0.02 fF | 0.000 fF | | | half: couplings |

### Linearity from code transitions

The staircase reads one code a step, so its INL comes in whole codes: at ff_hot in the fast range
the converter's own offset of about half an LSB puts the levels on code edges, codes toggle between
8k + 4 and 8k + 5, and the endpoint fit reads 0.94 LSB with no sign of nonlinearity. The datasheet
therefore also gives DNL and INL from code transitions T(c), the input at which the code first
reaches c going up (tools/transitions.py; the ideal transfer has T(c) = vrefn + (c - 0.25) LSB):

- **Transistor runs across the two major transitions** (edges bench, `signoff sim signoff/adc.toml
  edges --corner CORNER --at fast=1`): the convert bench's circuit (co-simulated sequencer, extracted
  half in both halves, 10 us settled reset) converts 14 levels, 0.5 LSB apart from 94.5 to 97.5 and
  from 158.5 to 161.5 LSB above vrefn, across the first decision's thresholds (vcm -+ VR/4, at 96 and
  160 LSB, in the middle of codes 96 and 160). Each transition is read midway between two levels,
  to +-0.25 LSB, and each width to +-0.5 LSB, in LSB of the nominal references. A threshold more
  than about 1.5 LSB (3 mV) from its nominal level would move the step out of the window: the
  extracted comparator's offset is 1.27 mV at tt. One run takes 9.2 min of one thread at tt (the
  staircase about 22 min). Run at tt only so far: codes 94 94 95 95 96 96 97 and 158 158 159 159
  160 161 161: T(96), T(97) and T(160) sit 0.25 to 0.75 LSB above their ideal levels (an offset of
  the order that the staircase meets at ff_hot), T(161) within 0.25 LSB of its own; code 96 is 0.5
  to 1.5 LSB wide and code 160, where the upper threshold falls, 0 to 1 LSB wide. Finer steps would
  tell whether code 160 is narrow; ss_cold and ff_hot are not run yet.
- **The model's long ramp** (`python3 tools/model.py ramp PARAMS`): every transition T(1) to T(255)
  on a ramp of 1/64 LSB steps over the whole transfer, DNL and INL against the endpoint fit, missing
  codes and reversals, and a table of every transition. With ideal halves
  (tests/cases/model_ideal.txt): 16,514 levels, DNL and INL 0.0000 LSB, no missing code, no
  reversal, in 1.6 s. The model's parameters at each corner come from block runs not built yet
  (signoff/pending, model rows), so no corner has been run through the model.

The MDAC's signal switches (input mux, bottom-plate sampling, Cf to vf) are bootstrapped NMOS, and
its summing-node and reference switches transmission gates. The specification names transmission
gates; at ss_cold (1.08 V, -20 C) a transmission gate of the mux switch's gate area measures 1.8 to
18 kohm over 0.35 to 0.85 V (18 kohm near 0.65 V), against the 1.4 kohm that 0.05 % settling in an
eighth of a phase allows, while the bootstrapped switch measures 0.29 to 0.37 kohm (switch bench,
ron_kohm and ron_tg_kohm). The summing node sits at VX = 0.7875 V and the references at 0.35 and
0.85 V, where transmission gates conduct well.

The rows not met yet, and the parts not built yet, stand in `signoff/pending` with their figures.

![The drawn half: bias branch and op-amp at the bottom, the MDAC with its capacitor array above, the two comparators at the top](doc/half_layout.png)

## Set-up

On a fresh machine with the tools below, two commands do all the set-up:

```
make convert-tt    # builds everything, converts the 32-step staircase at typical and prints the codes
make check         # the tests and the whole sign-off; this is what .ci/run calls
```

The project needs ngspice 45 (with XSPICE and its vlnggen script), xschem, Magic, Netgen, KLayout
(and its Python module), Verilator, Icarus Verilog, Python 3, GNU make, the IHP SG13G2 kit under
`$PDK_ROOT` (default /opt/pdk), and `signoff`, the project's sign-off tool. `signoff run signoff/adc.toml` holds every figure to the
specification's rows at the typical, slow-cold and fast-hot corners, and `signoff run
signoff/half.toml` checks the drawn half (DRC, LVS, extraction and its own rows); its last line is the verdict,
and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| vin | in | input, 0.35 to 0.85 V, through the source's own impedance (benches use 1 kohm) |
| vcm, vrefp, vrefn | in | signal ground 0.6 V and references 0.85 / 0.35 V (benches use 50 ohm sources) |
| ph, selin, rest | in | phase, input select and rest from the sequencer, through kit buffers |
| fast | in | range: high for 1 MS/s, low for 250 kS/s at a quarter of the bias |
| dpa dna dpb dnb | out | latched decisions of half A and half B |
| vdd, vss | supply | 1.08 to 1.32 V |

The sequencer (`rtl/sequencer.sv`) takes `clk rst_n dpa dna dpb dnb` and gives `ph selin rest
code[7:0] valid sample`. CODE changes with VALID, one clock after phase 8. SAMPLE is high for one
clock from the middle of phase 2, once the first decision is latched: VIN may change from its rising
edge until the middle of phase 8, and must then be steady through the end of phase 1.

REST is high while RST_N is low and until one clock before the first phase 1. It holds both early
clocks high, so both op-amps sit in unity gain and neither summing node is left floating; without it
a half that waits in its amplify state rails its op-amp. The clock must run while RST_N is low.
After power-up, RST_N is held low for 10 us after the supply is up; the first code after that is
right. FAST and the clock frequency change together on the rising edge that starts a phase 1;
every conversion on both sides of the change is right at every corner (ready bench, row
ready_switch). The op-amp's sink gates settle through their 100 kohm filter in about 1.5 us after
FAST changes; the nulling device's replica sits on the same filtered line, so the compensation
follows the output stage while they do.

## Plots

`make plots RUN=build/signoff/adc` draws the datasheet's curves into doc/plots/ from the runs of
`make check` (tools/plots.py; RUN may also list `signoff sim` output folders, one a bench):
staircase codes and INL at the three corners, residue error against input, loop gain and phase at
the three corners, a timing diagram of one conversion of the transistor run, the model's spectrum
(`tools/model.py sine` with the model bench's parameters of tt, else with ideal halves) and the
drawn half. Each PNG's caption names its generator and run folders, and any corner without a run.
matplotlib is needed for this target alone; CI does not draw the plots.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics (opamp, mdac, comparator, halfbias, clkgen, biasgen, ladder) and the half |
| spice/ | the hand-written top (adc.spice) and the sequencer's co-simulation wrapper |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number model: one half (half.sv), the converter around the sequencer RTL (adc_model.sv) and its testbench, run by tools/model.py (ideal, sine, staircase, ramp) |
| benches/ | ngspice decks of every row, and the sequencer's Icarus benches (seq_bench.sv with the model, seq_reset.sv) |
| flow/ | the sequencer's ORFS configuration (config.mk, constraint.sdc at 8 MHz with a 5% derate, tracks and routing adjustment) and sta.tcl, the timing, power and area of the routed design at each corner; `make seq-flow` (tools/seqflow.py) runs it |
| layout/ | Magic Tcl scripts of the drawn half: one a leaf, devices.tcl with the procedures that the op-amp's and the bias branch's share, and half.tcl joining them (`make` runs them) |
| tools/ | measurement scripts (staircase fit, code transitions of the edges bench and of the model's ramp, residue error, stress, ready time, couplings, stimuli, run times, crossings report, layout plot, the datasheet's plots, the model runner and its SNDR, the model's parameters measured on the extracted half and the command benches model and agree around them, the sequencer benches' and flow's runners), the extraction's finger merge and the benches' probe check, tested by `make test` |
| tests/ | tests of the tools, the model and the sequencer, test cases, planted faults |
| signoff/ | adc.toml, half.toml, the locked limits, the pending list |
| mk/ | make fragments, and crossings.toml, the configuration of `make crossings` |
| doc/ | review table, design failures, design review cases, crossings, the half's layout plot, the datasheet's plots (plots/, `make plots`) |
