# Crossings

Written by tools/crossings.py from `make crossings`, which runs the sign-off configuration's block
benches (clkgen, comparator, switch, bias, startup, loop), the stress bench, the residue bench and
the whole converter's staircase in both ranges (convert) with the extracted half at the crossings of
mk/crossings.toml, outside CI and without mismatch samples. Each crossing has two tables, its
block benches (CORNER) and its converter benches, stress and convert (CORNER_converter), from two
runs that may be made apart (`make crossings-blocks`, `make crossings-converter`).
Each table is signoff sim's own for that crossing; a row reads met or missed against the
specification's limit or the project's own.

## ss_bcs_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted half, both ranges, every corner: phase margin of the op-amp's flip-around loop, loaded by the other half | at least 55 | 72.749 | deg | ss_bcs_cold fast=1 | 72.749 | 75.21 | met on the schematic |
| Bias tree: schematic biasgen with both halves (extracted once drawn), every corner: each bias current in the fast range over the same current in the slow range | at least 3.8, at most 4.2 | 3.9845 |  | ss_bcs_cold | 3.9845 | 3.9993 | met on the schematic |
| Schematic biasgen loaded by both halves, every corner, supply ramped from 0 V in 1 us and in 100 us: time from the end of the ramp until the reference current reaches, and stays above, 95% of its final value (0 if it already has) | at most 2 | 0.76257 | us | ss_bcs_cold tramp_us=1 | 0 | 0.76257 | met on the schematic |
| Schematic clkgen with its load in both halves, every corner: each non-overlap between ck1 and ck2, 50% points | at least 1, at most 4 | 2.3191 | ns | ss_bcs_cold | 2.3191 | 2.3191 | met on the schematic |
| Schematic clkgen, every corner: early lead of ck1e and ck2e before ck1 and ck2 fall | at least 0.5 | 1.3173 | ns | ss_bcs_cold | 1.3173 | 1.3174 | met on the schematic |
| Extracted half A amplifying, every corner: distance of voa from each of its three DC levels (0.35, 0.6, 0.85 V) at which the loop's phase margin is taken | at most 20 | 0.044912 | mV | ss_bcs_cold fast=0 | 4.4164e-06 | 0.044912 | met on the schematic |
| Schematic input-mux switch, every corner, at each level from 0.35 to 0.85 V: on-resistance; 2.05 ns (15.6 ns / ln 2000) on the 0.85 pF at vs leaves 1.4 kohm beside VIN's 1 kohm | at most 1.4 | 0.4093 | kohm | ss_bcs_cold | 0.31095 | 0.4093 | met on the schematic |
| Schematic bottom-plate sampling switch, every corner, each level: on-resistance; 2.05 ns on the 0.32 pF of its plates | at most 6.4 | 0.4708 | kohm | ss_bcs_cold | 0.36882 | 0.4708 | met on the schematic |
| Schematic Cf-to-vf switch, every corner, each level: on-resistance, with its pole ten times above the loop's unity gain | at most 5.5 | 0.42884 | kohm | ss_bcs_cold | 0.32106 | 0.42884 | met on the schematic |
| Schematic input mux and sampling switches, every corner: worst settling to 0.05% of full scale, within 1/8 of a 125 ns phase | at most 15.6 | 7.1686 | ns | ss_bcs_cold | 7.1686 | 7.1686 | met on the schematic |
| Comparators of the extracted half, every corner: decision time for 1 mV either way, from pse falling, within the least early lead (0.5 ns) plus the least non-overlap (1 ns) | at most 1.5 | 1.4448 | ns | ss_bcs_cold | 0.84697 | 1.4448 | met on the schematic |
| Upper comparator of the extracted half, every corner: input-referred offset, within three times the 10 mV sigma, which leaves the rest of VR/4 for thresholds and residue | at least -30, at most 30 | 1.2128 | mV | ss_bcs_cold | 1.2128 | 1.2128 | met on the schematic |
| Lower comparator of the extracted half, every corner: input-referred offset, within three times the 10 mV sigma | at least -30, at most 30 | 0.15291 | mV | ss_bcs_cold | 0.15291 | 0.15291 | met on the schematic |
| Extracted half A in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV (a railed op-amp, DR6, is far outside) | at least 0.7375, at most 0.8375 | 0.78813 | V | ss_bcs_cold | 0.78792 | 0.78813 | met on the schematic |
| Extracted half B in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV | at least 0.7375, at most 0.8375 | 0.78813 | V | ss_bcs_cold | 0.78792 | 0.78813 | met on the schematic |
| Extracted half A without mismatch, fast range, every corner: residue error after one amplification, constant offset removed, in % of the 0.5 V full scale (settling and charge injection at the corners; residue_error takes the mismatch samples at tt) | at most 0.3 | 0.078459 | % | ss_bcs_cold fast=1 | 0.078459 | 0.078459 | met on the schematic |
| Extracted halves, fast range, every corner: least overdrive of a bootstrapped gate over its switch's input while the switch is on, 4 ns after its enabling edge on (worst of A's mux, sampling and Cf switches and B's loop mux, sampling and Cf switches, every on-phase of the run); the 4 um mux switch at ss, -20 C and 0.85 V needs 0.74 V for the 1.4 kohm of switch_mux (the sampling and Cf switches 0.69 and 0.64 V for theirs) | at least 0.75 | 0.75169 | V | ss_bcs_cold fast=1 | 0.75169 | 0.75169 | met on the schematic |

## ss_bcs_cold_converter

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, whole converter with its co-simulated sequencer, fast range, typical: steps of the 32-level staircase whose code is more than 1 LSB off the endpoint fit, missing or reversed | at most 0 | 0 | steps | ss_bcs_cold fast=1 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: largest distance of a staircase code from the endpoint fit | at most 1 | 0 | LSB | ss_bcs_cold fast=0 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: staircase steps with no code, or with the same code as the step below | at most 0 | 0 | steps | ss_bcs_cold fast=0 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: staircase steps whose code is below the code of the step below | at most 0 | 0 | steps | ss_bcs_cold fast=0 | 0 | 0 | met on the schematic |
| Transistors, typical, fast range: mean power drawn from VDD, VREFP, VREFN and VCM over the staircase run | at most 3500 | 205.29 | uW | ss_bcs_cold fast=1 | 205.29 | 205.29 | met on the schematic |
| Stretch. Transistors, typical, slow range: mean power drawn from VDD, VREFP, VREFN and VCM over the staircase run | at most 600 | 56.319 | uW | ss_bcs_cold fast=0 | 56.319 | 56.319 | met on the schematic (stretch) |
| Model against transistors with extracted halves, fast range, every corner: staircase steps whose model code differs from the transistors' code (on the convert bench's own staircase) | at most 2 | 0 | steps | ss_bcs_cold fast=1 | 0 | 0 | met on the schematic |
| Model against transistors with extracted halves, fast range, every corner: largest difference between the model's code and the transistors' code on any staircase step (on the convert bench's own staircase) | at most 1 | 0 | LSB | ss_bcs_cold fast=1 | 0 | 0 | met on the schematic |
| Whole converter, every corner, reset released at the end of the supply ramp (1 us and 100 us): time from the end of the ramp to the first code within 1 LSB after which every code is, on a near full-scale step each conversion; within the 10 us reset asked after power-up | at most 10 | 2.318 | us | ss_bcs_cold tramp_us=1 | 1.318 | 2.318 | met on the schematic |
| Extracted half A, every corner, from the supply ramp (1 us and 100 us) through three full-scale conversions: largest gate-source voltage of any MOS (SG13G2 Process Specification, section 2.1, VGS of the lv devices at 125 C) | at most 1.65 | 1.442 | V | ss_bcs_cold tramp_us=1 | 1.442 | 1.442 | met on the schematic |
| Extracted half A, as stress_vgs: largest gate-drain voltage of any MOS | at most 1.65 | 1.282 | V | ss_bcs_cold tramp_us=1 | 1.282 | 1.282 | met on the schematic |
| Extracted half A, as stress_vgs: largest drain-source voltage of any MOS, within the least BVDSS of the lv devices (SG13G2 Process Specification, section 2.1) | at most 2 | 1.451 | V | ss_bcs_cold tramp_us=1 | 1.451 | 1.451 | met on the schematic |

## ff_wcs_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted half, both ranges, every corner: phase margin of the op-amp's flip-around loop, loaded by the other half | at least 55 | 78.45 | deg | ff_wcs_low_hot fast=1 | 78.45 | 81.886 | met on the schematic |
| Bias tree: schematic biasgen with both halves (extracted once drawn), every corner: each bias current in the fast range over the same current in the slow range | at least 3.8, at most 4.2 | 3.853 |  | ff_wcs_low_hot | 3.853 | 3.9763 | met on the schematic |
| Schematic biasgen loaded by both halves, every corner, supply ramped from 0 V in 1 us and in 100 us: time from the end of the ramp until the reference current reaches, and stays above, 95% of its final value (0 if it already has) | at most 2 | 0.6897 | us | ff_wcs_low_hot tramp_us=1 | 0 | 0.6897 | met on the schematic |
| Schematic clkgen with its load in both halves, every corner: each non-overlap between ck1 and ck2, 50% points | at least 1, at most 4 | 2.1385 | ns | ff_wcs_low_hot | 2.1385 | 2.1386 | met on the schematic |
| Schematic clkgen, every corner: early lead of ck1e and ck2e before ck1 and ck2 fall | at least 0.5 | 1.4727 | ns | ff_wcs_low_hot | 1.4727 | 1.4731 | met on the schematic |
| Extracted half A amplifying, every corner: distance of voa from each of its three DC levels (0.35, 0.6, 0.85 V) at which the loop's phase margin is taken | at most 20 | 4.1525 | mV | ff_wcs_low_hot fast=1 | 0.0022955 | 4.1525 | met on the schematic |
| Schematic input-mux switch, every corner, at each level from 0.35 to 0.85 V: on-resistance; 2.05 ns (15.6 ns / ln 2000) on the 0.85 pF at vs leaves 1.4 kohm beside VIN's 1 kohm | at most 1.4 | 0.3103 | kohm | ff_wcs_low_hot | 0.26482 | 0.3103 | met on the schematic |
| Schematic bottom-plate sampling switch, every corner, each level: on-resistance; 2.05 ns on the 0.32 pF of its plates | at most 6.4 | 0.33608 | kohm | ff_wcs_low_hot | 0.28997 | 0.33608 | met on the schematic |
| Schematic Cf-to-vf switch, every corner, each level: on-resistance, with its pole ten times above the loop's unity gain | at most 5.5 | 0.31599 | kohm | ff_wcs_low_hot | 0.26814 | 0.31599 | met on the schematic |
| Schematic input mux and sampling switches, every corner: worst settling to 0.05% of full scale, within 1/8 of a 125 ns phase | at most 15.6 | 4.6096 | ns | ff_wcs_low_hot | 4.6096 | 4.6096 | met on the schematic |
| Comparators of the extracted half, every corner: decision time for 1 mV either way, from pse falling, within the least early lead (0.5 ns) plus the least non-overlap (1 ns) | at most 1.5 | 0.67231 | ns | ff_wcs_low_hot | 0.6683 | 0.67231 | met on the schematic |
| Upper comparator of the extracted half, every corner: input-referred offset, within three times the 10 mV sigma, which leaves the rest of VR/4 for thresholds and residue | at least -30, at most 30 | 2.5183 | mV | ff_wcs_low_hot | 2.5183 | 2.5183 | met on the schematic |
| Lower comparator of the extracted half, every corner: input-referred offset, within three times the 10 mV sigma | at least -30, at most 30 | 1.4599 | mV | ff_wcs_low_hot | 1.4599 | 1.4599 | met on the schematic |
| Extracted half A in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV (a railed op-amp, DR6, is far outside) | at least 0.7375, at most 0.8375 | 0.78881 | V | ff_wcs_low_hot | 0.78847 | 0.78881 | met on the schematic |
| Extracted half B in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV | at least 0.7375, at most 0.8375 | 0.78881 | V | ff_wcs_low_hot | 0.78847 | 0.78881 | met on the schematic |
| Extracted half A without mismatch, fast range, every corner: residue error after one amplification, constant offset removed, in % of the 0.5 V full scale (settling and charge injection at the corners; residue_error takes the mismatch samples at tt) | at most 0.3 | 0.09379 | % | ff_wcs_low_hot fast=1 | 0.09379 | 0.09379 | met on the schematic |
| Extracted halves, fast range, every corner: least overdrive of a bootstrapped gate over its switch's input while the switch is on, 4 ns after its enabling edge on (worst of A's mux, sampling and Cf switches and B's loop mux, sampling and Cf switches, every on-phase of the run); the 4 um mux switch at ss, -20 C and 0.85 V needs 0.74 V for the 1.4 kohm of switch_mux (the sampling and Cf switches 0.69 and 0.64 V for theirs) | at least 0.75 | 0.7997 | V | ff_wcs_low_hot fast=1 | 0.7997 | 0.7997 | met on the schematic |

## ff_wcs_low_hot_converter

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, whole converter with its co-simulated sequencer, fast range, typical: steps of the 32-level staircase whose code is more than 1 LSB off the endpoint fit, missing or reversed | at most 0 | 0 | steps | ff_wcs_low_hot fast=1 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: largest distance of a staircase code from the endpoint fit | at most 1 | 0 | LSB | ff_wcs_low_hot fast=0 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: staircase steps with no code, or with the same code as the step below | at most 0 | 0 | steps | ff_wcs_low_hot fast=0 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: staircase steps whose code is below the code of the step below | at most 0 | 0 | steps | ff_wcs_low_hot fast=0 | 0 | 0 | met on the schematic |
| Transistors, typical, fast range: mean power drawn from VDD, VREFP, VREFN and VCM over the staircase run | at most 3500 | 236.92 | uW | ff_wcs_low_hot fast=1 | 236.92 | 236.92 | met on the schematic |
| Stretch. Transistors, typical, slow range: mean power drawn from VDD, VREFP, VREFN and VCM over the staircase run | at most 600 | 65.868 | uW | ff_wcs_low_hot fast=0 | 65.868 | 65.868 | met on the schematic (stretch) |
| Model against transistors with extracted halves, fast range, every corner: staircase steps whose model code differs from the transistors' code (on the convert bench's own staircase) | at most 2 | 0 | steps | ff_wcs_low_hot fast=1 | 0 | 0 | met on the schematic |
| Model against transistors with extracted halves, fast range, every corner: largest difference between the model's code and the transistors' code on any staircase step (on the convert bench's own staircase) | at most 1 | 0 | LSB | ff_wcs_low_hot fast=1 | 0 | 0 | met on the schematic |
| Whole converter, every corner, reset released at the end of the supply ramp (1 us and 100 us): time from the end of the ramp to the first code within 1 LSB after which every code is, on a near full-scale step each conversion; within the 10 us reset asked after power-up | at most 10 | 2.317 | us | ff_wcs_low_hot tramp_us=1 | 1.317 | 2.317 | met on the schematic |
| Extracted half A, every corner, from the supply ramp (1 us and 100 us) through three full-scale conversions: largest gate-source voltage of any MOS (SG13G2 Process Specification, section 2.1, VGS of the lv devices at 125 C) | at most 1.65 | 1.422 | V | ff_wcs_low_hot tramp_us=1 | 1.422 | 1.422 | met on the schematic |
| Extracted half A, as stress_vgs: largest gate-drain voltage of any MOS | at most 1.65 | 1.283 | V | ff_wcs_low_hot tramp_us=1 | 1.283 | 1.283 | met on the schematic |
| Extracted half A, as stress_vgs: largest drain-source voltage of any MOS, within the least BVDSS of the lv devices (SG13G2 Process Specification, section 2.1) | at most 2 | 1.373 | V | ff_wcs_low_hot tramp_us=1 | 1.373 | 1.373 | met on the schematic |

## ff_wcs_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted half, both ranges, every corner: phase margin of the op-amp's flip-around loop, loaded by the other half | at least 55 | 80.582 | deg | ff_wcs_cold fast=1 | 80.582 | 85.251 | met on the schematic |
| Bias tree: schematic biasgen with both halves (extracted once drawn), every corner: each bias current in the fast range over the same current in the slow range | at least 3.8, at most 4.2 | 3.9825 |  | ff_wcs_cold | 3.9825 | 4.0001 | met on the schematic |
| Schematic biasgen loaded by both halves, every corner, supply ramped from 0 V in 1 us and in 100 us: time from the end of the ramp until the reference current reaches, and stays above, 95% of its final value (0 if it already has) | at most 2 | 0.47954 | us | ff_wcs_cold tramp_us=1 | 0 | 0.47954 | met on the schematic |
| Schematic clkgen with its load in both halves, every corner: each non-overlap between ck1 and ck2, 50% points | at least 1, at most 4 | 1.8826 | ns | ff_wcs_cold | 1.8826 | 1.8826 | met on the schematic |
| Schematic clkgen, every corner: early lead of ck1e and ck2e before ck1 and ck2 fall | at least 0.5 | 1.3526 | ns | ff_wcs_cold | 1.3526 | 1.3531 | met on the schematic |
| Extracted half A amplifying, every corner: distance of voa from each of its three DC levels (0.35, 0.6, 0.85 V) at which the loop's phase margin is taken | at most 20 | 0.044944 | mV | ff_wcs_cold fast=1 | 3.0413e-05 | 0.044944 | met on the schematic |
| Schematic input-mux switch, every corner, at each level from 0.35 to 0.85 V: on-resistance; 2.05 ns (15.6 ns / ln 2000) on the 0.85 pF at vs leaves 1.4 kohm beside VIN's 1 kohm | at most 1.4 | 0.18734 | kohm | ff_wcs_cold | 0.16537 | 0.18734 | met on the schematic |
| Schematic bottom-plate sampling switch, every corner, each level: on-resistance; 2.05 ns on the 0.32 pF of its plates | at most 6.4 | 0.19936 | kohm | ff_wcs_cold | 0.17725 | 0.19936 | met on the schematic |
| Schematic Cf-to-vf switch, every corner, each level: on-resistance, with its pole ten times above the loop's unity gain | at most 5.5 | 0.19009 | kohm | ff_wcs_cold | 0.16701 | 0.19009 | met on the schematic |
| Schematic input mux and sampling switches, every corner: worst settling to 0.05% of full scale, within 1/8 of a 125 ns phase | at most 15.6 | 3.9065 | ns | ff_wcs_cold | 3.9065 | 3.9065 | met on the schematic |
| Comparators of the extracted half, every corner: decision time for 1 mV either way, from pse falling, within the least early lead (0.5 ns) plus the least non-overlap (1 ns) | at most 1.5 | 0.67568 | ns | ff_wcs_cold | 0.623 | 0.67568 | met on the schematic |
| Upper comparator of the extracted half, every corner: input-referred offset, within three times the 10 mV sigma, which leaves the rest of VR/4 for thresholds and residue | at least -30, at most 30 | 1.7586 | mV | ff_wcs_cold | 1.7586 | 1.7586 | met on the schematic |
| Lower comparator of the extracted half, every corner: input-referred offset, within three times the 10 mV sigma | at least -30, at most 30 | 0.93358 | mV | ff_wcs_cold | 0.93358 | 0.93358 | met on the schematic |
| Extracted half A in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV (a railed op-amp, DR6, is far outside) | at least 0.7375, at most 0.8375 | 0.78813 | V | ff_wcs_cold | 0.78787 | 0.78813 | met on the schematic |
| Extracted half B in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV | at least 0.7375, at most 0.8375 | 0.78813 | V | ff_wcs_cold | 0.78787 | 0.78813 | met on the schematic |
| Extracted half A without mismatch, fast range, every corner: residue error after one amplification, constant offset removed, in % of the 0.5 V full scale (settling and charge injection at the corners; residue_error takes the mismatch samples at tt) | at most 0.3 | 0.14361 | % | ff_wcs_cold fast=1 | 0.14361 | 0.14361 | met on the schematic |
| Extracted halves, fast range, every corner: least overdrive of a bootstrapped gate over its switch's input while the switch is on, 4 ns after its enabling edge on (worst of A's mux, sampling and Cf switches and B's loop mux, sampling and Cf switches, every on-phase of the run); the 4 um mux switch at ss, -20 C and 0.85 V needs 0.74 V for the 1.4 kohm of switch_mux (the sampling and Cf switches 0.69 and 0.64 V for theirs) | at least 0.75 | 0.99471 | V | ff_wcs_cold fast=1 | 0.99471 | 0.99471 | met on the schematic |

## ff_wcs_cold_converter

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Transistors, whole converter with its co-simulated sequencer, fast range, typical: steps of the 32-level staircase whose code is more than 1 LSB off the endpoint fit, missing or reversed | at most 0 | 0 | steps | ff_wcs_cold fast=1 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: largest distance of a staircase code from the endpoint fit | at most 1 | 0 | LSB | ff_wcs_cold fast=0 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: staircase steps with no code, or with the same code as the step below | at most 0 | 0 | steps | ff_wcs_cold fast=0 | 0 | 0 | met on the schematic |
| Transistors with extracted halves, both ranges, every corner: staircase steps whose code is below the code of the step below | at most 0 | 0 | steps | ff_wcs_cold fast=0 | 0 | 0 | met on the schematic |
| Transistors, typical, fast range: mean power drawn from VDD, VREFP, VREFN and VCM over the staircase run | at most 3500 | 220.51 | uW | ff_wcs_cold fast=1 | 220.51 | 220.51 | met on the schematic |
| Stretch. Transistors, typical, slow range: mean power drawn from VDD, VREFP, VREFN and VCM over the staircase run | at most 600 | 60.431 | uW | ff_wcs_cold fast=0 | 60.431 | 60.431 | met on the schematic (stretch) |
| Model against transistors with extracted halves, fast range, every corner: staircase steps whose model code differs from the transistors' code (on the convert bench's own staircase) | at most 2 | 0 | steps | ff_wcs_cold fast=1 | 0 | 0 | met on the schematic |
| Model against transistors with extracted halves, fast range, every corner: largest difference between the model's code and the transistors' code on any staircase step (on the convert bench's own staircase) | at most 1 | 0 | LSB | ff_wcs_cold fast=1 | 0 | 0 | met on the schematic |
| Whole converter, every corner, reset released at the end of the supply ramp (1 us and 100 us): time from the end of the ramp to the first code within 1 LSB after which every code is, on a near full-scale step each conversion; within the 10 us reset asked after power-up | at most 10 | 1000 | us | ff_wcs_cold tramp_us=1 | 1000 | 1000 | missed on the schematic |
| Extracted half A, every corner, from the supply ramp (1 us and 100 us) through three full-scale conversions: largest gate-source voltage of any MOS (SG13G2 Process Specification, section 2.1, VGS of the lv devices at 125 C) | at most 1.65 | 1.998 | V | ff_wcs_cold tramp_us=1 | 1.998 | 1.998 | missed on the schematic |
| Extracted half A, as stress_vgs: largest gate-drain voltage of any MOS | at most 1.65 | 1.559 | V | ff_wcs_cold tramp_us=1 | 1.559 | 1.559 | met on the schematic |
| Extracted half A, as stress_vgs: largest drain-source voltage of any MOS, within the least BVDSS of the lv devices (SG13G2 Process Specification, section 2.1) | at most 2 | 1.688 | V | ff_wcs_cold tramp_us=1 | 1.688 | 1.688 | met on the schematic |

