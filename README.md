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
each corner in the same sign-off run; it gives the SNDR and the transition linearity, and its
staircase codes match the transistors' on all 32 steps (0 steps differ, largest difference 0 LSB)
at tt, ss_cold and ff_hot in the CI run of a34274a (Results). The sequencer closes timing through
the kit's stock OpenROAD flow. The datasheet is [doc/datasheet.md](doc/datasheet.md).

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

Figures of the sign-off run that `.ci/run` makes (`make check`) on a clean clone of commit a34274a,
with both halves of the converter simulated from the extracted half (its table is
`build/signoff/adc/spec/table.md`; signoff labels these rows "on the schematic" because each run's
netlist also holds the schematic clock generator, bias generator and ladder, while its cells.spice
holds the half as "half, extracted by the project"). Limits are the specification's. Every row of
the specification and of the project's own, with its bench, is in the datasheet,
[doc/datasheet.md](doc/datasheet.md).

| figure | limit | tt | ss_cold | ff_hot | source, bench |
|---|---|---|---|---|---|
| staircase, fast range: steps off the fit, missing, reversed; largest distance from the endpoint fit (levels on code edges, so 0 or up to 1 LSB by where the offset falls: 0.97 LSB at tt in the CI run of 3432532, where the first step read 3) | 0; <= 1 LSB | 0; 0 LSB | 0; 0 LSB | 0; 0 LSB | extracted, convert |
| staircase, slow range: the same (levels on code edges, so 0 or up to 1 LSB by where the offset falls) | 0; <= 1 LSB | 0; 0 LSB | 0; 0 LSB | 0; 0 LSB | extracted, convert |
| power, fast range | <= 3500 uW at tt | 248.4 uW | 165.7 uW | 398.5 uW | extracted, convert |
| power, slow range (stretch) | <= 600 uW at tt | 68.0 uW | 45.4 uW | 110.2 uW | extracted, convert |
| residue error after one amplification, worst of 10 mismatch samples | <= 0.3 % FS | 0.125 % (sample 8) | | | extracted, residue |
| op-amp loop phase margin, fast / slow range, worst of voa at 0.35, 0.6, 0.85 V | >= 55 deg | 76.7 / 78.7 deg | 76.4 / 77.0 deg | 74.4 / 81.8 deg | extracted, loop |
| bias currents off their ratio, worst of 20 mismatch samples | <= 4 % | 2.01 % | | | schematic biasgen, bias |
| range ratio | 3.8 to 4.2 | 3.984 to 4.000 | 3.985 to 3.999 | 3.874 to 3.980 | schematic biasgen, bias |
| reference current at 95 % after a 1 us / 100 us supply ramp | <= 2 us | 0.66 / 0 us | 0.80 / 0 us | 0.49 / 0 us | schematic biasgen, startup |
| model SNDR, parameters measured on the extracted half at the corner | >= 46 dB (stretch 48) | 49.79 dB | 49.81 dB | 49.70 dB | model, model |
| model against transistors on the staircase: steps that differ; largest difference | <= 2; <= 1 LSB | 0; 0 LSB | 0; 0 LSB | 0; 0 LSB | model and extracted, convert |
| model SNDR, ideal halves; gain 1.85; gain 2.15 | 49.7 to 50.1; < 49.7; < 49.7 dB | 49.82; 31.40; 32.33 dB | | | model, model_ideal |
| sequencer bench wrong codes; unknown outputs after reset | 0; 0 | 0; 0 | | | RTL, seq_bench and seq_reset |
| sequencer flow: setup, hold slack (slow and fast Liberty corners, 5 % derate); violations | >= 0 ns; 0 | 39.81, 0.128 ns; 0 | | | routed netlist, seq_flow |
| drawn half: DRC errors, LVS | 0, match | 0, match | | | signoff/half.toml |
| largest gate-source / gate-drain / drain-source voltage of any MOS of half A, supply ramp, full-scale and over-range (0.1 V, 1.0 V) conversions (own) | <= 1.65 / 1.65 / 2.0 V | 1.71 / 1.42 / 1.54 V | 1.42 / 1.29 / 1.50 V | 1.96 / 1.57 / 1.58 V | extracted, stress |
| ready: first right code after a 1 us / 100 us supply ramp, reset released at its end (own) | <= 10 us | 2.32 / 1.32 us | 2.32 / 1.32 us | 2.32 / 1.32 us | extracted, stress |
| ready: wrong codes over fast, slow, fast conversions with FAST and the clock switched; longest time to a right code (own) | 0 | 0; 4.5 us | 0; 4.5 us | 0; 4.5 us | extracted, ready |

The op-amp's loop margin is measured at every corner and range by the loop bench's four ngspice
runs (tools/loop.py): each state is settled by a transient and then solved by Newton's method from
those node voltages. Over-range inputs (0.1 V and 1.0 V) drive the Cf-to-vf switch's gate-source
voltage to 1.70 V at tt and 1.96 V at ff_hot, over the 1.65 V row; that row stands open in
signoff/pending. The staircase INL comes in whole codes, and its levels sit on or near the lower
edges of their codes (datasheet, Linearity), so its 0 LSB is not a full LSB of margin. The datasheet
gives DNL and INL from code transitions too: the model's ramp over every code at each corner
(largest DNL 0.13 LSB, INL 0.16 LSB, no missing code) and transistor runs at 0.5 LSB steps across codes 96 and 160 (edges
bench, `signoff sim` runs).

The MDAC's signal switches (input mux, bottom-plate sampling, Cf to vf) are bootstrapped NMOS, and
its summing-node and reference switches transmission gates. The specification names transmission
gates; at ss_cold (1.08 V, -20 C) a transmission gate of the mux switch's gate area measures 1.8 to
18 kohm over 0.35 to 0.85 V (18 kohm near 0.65 V), against the 1.4 kohm that 0.05 % settling in an
eighth of a phase allows, while the bootstrapped switch measures 0.29 to 0.37 kohm (switch bench,
ron_kohm and ron_tg_kohm). The summing node sits at VX = 0.7875 V and the references at 0.35 and
0.85 V, where transmission gates conduct well.

The rows not met yet, and the parts not built yet, stand in `signoff/pending` with their figures.

![The drawn half: bias branch and op-amp at the bottom, the MDAC with its capacitor array above, the two comparators at the top](doc/plots/half_layout.png)

## Set-up

On a fresh machine with the tools below, two commands do all the set-up:

```
make convert-tt    # builds everything, converts the 32-step staircase at typical and prints the codes
make check         # the tests and the whole sign-off; this is what .ci/run calls
```

The project needs ngspice 45 (with XSPICE and its vlnggen script), xschem, Magic, Netgen, KLayout
(and its Python module), Verilator, Icarus Verilog, Yosys and OpenROAD with ORFS in `$FLOW_HOME`
(the sequencer's flow), Python 3 with NumPy, GNU make, the IHP SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk), and `signoff`, the project's sign-off tool. `signoff run signoff/adc.toml` holds every figure to the
specification's rows at the typical, slow-cold and fast-hot corners, and `signoff run
signoff/half.toml` checks the drawn half (DRC, LVS, extraction and its own rows); its last line is the verdict,
and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`. `make convert-tt` takes 25 to 33 minutes on one core (the staircase
and, beside it, the model's parameter runs); `make check` took 57.9 minutes on 8 cores in the
clean-clone run of a34274a and 66.3 minutes, with the same benches, in that of cd311c6
(doc/review.md, Run time), against the specification's aim of 30.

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

REST is high while RST_N is low and falls on the clock edge that starts the first phase 1 (a flop
reset by the synchronised RST_N, DR23). It holds both early clocks high, so both op-amps sit in unity
gain and neither summing node is left floating; without it a half that waits in its amplify state
rails its op-amp, and a REST that fell a clock earlier let half A's comparators fire on its open
input and rail its op-amp in that clock, leaving 0.6 mV in the first residue (doc/failures.md). The
clock must run while RST_N is low. After power-up, RST_N is held low for 10 us after the supply is
up; the convert bench judges the first code after that reset with the others.
FAST and the clock frequency change together on the rising edge that starts a phase 1;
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
| tools/ | measurement scripts (staircase fit, code transitions of the edges bench and of the model's ramp, residue error, stress, ready time, couplings, stimuli, run times, crossings report, layout plot, the datasheet's plots, the model runner and its SNDR, the model's parameters measured on the extracted half and the command benches model and convert around them, the sequencer benches' and flow's runners), the extraction's finger merge and the benches' probe check, tested by `make test` |
| tests/ | tests of the tools, the model and the sequencer, test cases, planted faults |
| signoff/ | adc.toml, half.toml, the locked limits, the pending list |
| mk/ | make fragments, and crossings.toml, the configuration of `make crossings` |
| doc/ | the datasheet, review table, design failures, design review cases, crossings, the datasheet's plots (plots/, drawn by `make plots`) |
