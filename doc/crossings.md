# Crossings

Written by tools/crossings.py from `make crossings`, which runs the sign-off configuration's block
benches (clkgen, comparator, switch, bias, startup, loop), the stress bench and the residue bench
on the schematic at the crossings of mk/crossings.toml, outside CI and without mismatch samples.
Each table is signoff sim's own for that crossing; a row reads met or missed against the
specification's limit or the project's own.

## ss_bcs_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted half, both ranges, every corner: phase margin of the op-amp's flip-around loop, loaded by the other half | at least 55 |  | deg |  |  |  | not measured |
| Bias tree: schematic biasgen with both halves (extracted once drawn), every corner: each bias current in the fast range over the same current in the slow range | at least 3.8, at most 4.2 | 3.9857 |  | ss_bcs_cold | 3.9857 | 3.9993 | met on the schematic |
| Schematic biasgen loaded by both halves, every corner, supply ramped from 0 V in 1 us and in 100 us: time from the end of the ramp until the reference current reaches, and stays above, 95% of its final value (0 if it already has) | at most 2 | 0.76254 | us | ss_bcs_cold tramp_us=1 | 0 | 0.76254 | met on the schematic |
| Schematic clkgen with its load in both halves, every corner: each non-overlap between ck1 and ck2, 50% points | at least 1, at most 4 | 2.3191 | ns | ss_bcs_cold | 2.3191 | 2.3191 | met on the schematic |
| Schematic clkgen, every corner: early lead of ck1e and ck2e before ck1 and ck2 fall | at least 0.5 | 1.3173 | ns | ss_bcs_cold | 1.3173 | 1.3174 | met on the schematic |
| Schematic half A amplifying, every corner: distance of voa from each of its three DC levels (0.35, 0.6, 0.85 V) at which the loop's phase margin is taken | at most 20 |  | mV |  |  |  | not measured |
| Schematic input-mux switch, every corner, at each level from 0.35 to 0.85 V: on-resistance; 2.05 ns (15.6 ns / ln 2000) on the 0.85 pF at vs leaves 1.4 kohm beside VIN's 1 kohm | at most 1.4 | 0.40607 | kohm | ss_bcs_cold | 0.30864 | 0.40607 | met on the schematic |
| Schematic bottom-plate sampling switch, every corner, each level: on-resistance; 2.05 ns on the 0.32 pF of its plates | at most 6.4 | 0.47197 | kohm | ss_bcs_cold | 0.36347 | 0.47197 | met on the schematic |
| Schematic Cf-to-vf switch, every corner, each level: on-resistance, with its pole ten times above the loop's unity gain | at most 5.5 | 0.40705 | kohm | ss_bcs_cold | 0.3074 | 0.40705 | met on the schematic |
| Schematic input mux and sampling switches, every corner: worst settling to 0.05% of full scale, within 1/8 of a 125 ns phase | at most 15.6 | 5.3322 | ns | ss_bcs_cold | 5.3322 | 5.3322 | met on the schematic |
| Schematic comparators inside the half, every corner: decision time for 1 mV either way, from pse falling, within the least early lead (0.5 ns) plus the least non-overlap (1 ns) | at most 1.5 | 1.1224 | ns | ss_bcs_cold | 0.7471 | 1.1224 | met on the schematic |
| Schematic upper comparator inside the half, every corner: input-referred offset, within three times the 10 mV sigma, which leaves the rest of VR/4 for thresholds and residue | at least -30, at most 30 | -1.3763 | mV | ss_bcs_cold | -1.3763 | -1.3763 | met on the schematic |
| Schematic lower comparator inside the half, every corner: input-referred offset, within three times the 10 mV sigma | at least -30, at most 30 | 0.15235 | mV | ss_bcs_cold | 0.15235 | 0.15235 | met on the schematic |
| Schematic half A in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV (a railed op-amp, DR6, is far outside) | at least 0.7375, at most 0.8375 | 0.78813 | V | ss_bcs_cold | 0.78792 | 0.78813 | met on the schematic |
| Schematic half B in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV | at least 0.7375, at most 0.8375 | 0.78813 | V | ss_bcs_cold | 0.78792 | 0.78813 | met on the schematic |
| Half A without mismatch, fast range, every corner: residue error after one amplification, constant offset removed, in % of the 0.5 V full scale (settling and charge injection at the corners; residue_error takes the mismatch samples at tt) | at most 0.3 | 0.045873 | % | ss_bcs_cold fast=1 | 0.045873 | 0.045873 | met on the schematic |
| Whole converter, every corner, reset released at the end of the supply ramp (1 us and 100 us): time from the end of the ramp to the first code within 1 LSB after which every code is, on a near full-scale step each conversion; within the 10 us reset asked after power-up | at most 10 | 2.318 | us | ss_bcs_cold tramp_us=1 | 1.318 | 2.318 | met on the schematic |
| Schematic half A, every corner, from the supply ramp (1 us and 100 us) through three full-scale conversions: largest gate-source voltage of any MOS (SG13G2 Process Specification, section 2.1, VGS of the lv devices at 125 C) | at most 1.65 | 1.454 | V | ss_bcs_cold tramp_us=1 | 1.451 | 1.454 | met on the schematic |
| Schematic half A, as stress_vgs: largest gate-drain voltage of any MOS | at most 1.65 | 1.448 | V | ss_bcs_cold tramp_us=1 | 1.447 | 1.448 | met on the schematic |
| Schematic half A, as stress_vgs: largest drain-source voltage of any MOS, within the least BVDSS of the lv devices (SG13G2 Process Specification, section 2.1) | at most 2 | 1.326 | V | ss_bcs_cold tramp_us=1 | 1.32 | 1.326 | met on the schematic |

## ff_wcs_low_hot

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted half, both ranges, every corner: phase margin of the op-amp's flip-around loop, loaded by the other half | at least 55 | 77.899 | deg | ff_wcs_low_hot fast=1 | 77.899 | 80.111 | met on the schematic |
| Bias tree: schematic biasgen with both halves (extracted once drawn), every corner: each bias current in the fast range over the same current in the slow range | at least 3.8, at most 4.2 | 3.943 |  | ff_wcs_low_hot | 3.943 | 3.9763 | met on the schematic |
| Schematic biasgen loaded by both halves, every corner, supply ramped from 0 V in 1 us and in 100 us: time from the end of the ramp until the reference current reaches, and stays above, 95% of its final value (0 if it already has) | at most 2 | 0.68983 | us | ff_wcs_low_hot tramp_us=1 | 0 | 0.68983 | met on the schematic |
| Schematic clkgen with its load in both halves, every corner: each non-overlap between ck1 and ck2, 50% points | at least 1, at most 4 | 2.1385 | ns | ff_wcs_low_hot | 2.1385 | 2.1386 | met on the schematic |
| Schematic clkgen, every corner: early lead of ck1e and ck2e before ck1 and ck2 fall | at least 0.5 | 1.4727 | ns | ff_wcs_low_hot | 1.4727 | 1.4731 | met on the schematic |
| Schematic half A amplifying, every corner: distance of voa from each of its three DC levels (0.35, 0.6, 0.85 V) at which the loop's phase margin is taken | at most 20 | 0.0022557 | mV | ff_wcs_low_hot fast=1 | 0.0003339 | 0.0022557 | met on the schematic |
| Schematic input-mux switch, every corner, at each level from 0.35 to 0.85 V: on-resistance; 2.05 ns (15.6 ns / ln 2000) on the 0.85 pF at vs leaves 1.4 kohm beside VIN's 1 kohm | at most 1.4 | 0.31035 | kohm | ff_wcs_low_hot | 0.2648 | 0.31035 | met on the schematic |
| Schematic bottom-plate sampling switch, every corner, each level: on-resistance; 2.05 ns on the 0.32 pF of its plates | at most 6.4 | 0.338 | kohm | ff_wcs_low_hot | 0.29062 | 0.338 | met on the schematic |
| Schematic Cf-to-vf switch, every corner, each level: on-resistance, with its pole ten times above the loop's unity gain | at most 5.5 | 0.31328 | kohm | ff_wcs_low_hot | 0.26619 | 0.31328 | met on the schematic |
| Schematic input mux and sampling switches, every corner: worst settling to 0.05% of full scale, within 1/8 of a 125 ns phase | at most 15.6 | 3.874 | ns | ff_wcs_low_hot | 3.874 | 3.874 | met on the schematic |
| Schematic comparators inside the half, every corner: decision time for 1 mV either way, from pse falling, within the least early lead (0.5 ns) plus the least non-overlap (1 ns) | at most 1.5 | 0.6976 | ns | ff_wcs_low_hot | 0.65752 | 0.6976 | met on the schematic |
| Schematic upper comparator inside the half, every corner: input-referred offset, within three times the 10 mV sigma, which leaves the rest of VR/4 for thresholds and residue | at least -30, at most 30 | -0.078099 | mV | ff_wcs_low_hot | -0.078099 | -0.078099 | met on the schematic |
| Schematic lower comparator inside the half, every corner: input-referred offset, within three times the 10 mV sigma | at least -30, at most 30 | 0.41179 | mV | ff_wcs_low_hot | 0.41179 | 0.41179 | met on the schematic |
| Schematic half A in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV (a railed op-amp, DR6, is far outside) | at least 0.7375, at most 0.8375 | 0.78881 | V | ff_wcs_low_hot | 0.78847 | 0.78881 | met on the schematic |
| Schematic half B in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV | at least 0.7375, at most 0.8375 | 0.78881 | V | ff_wcs_low_hot | 0.78847 | 0.78881 | met on the schematic |
| Half A without mismatch, fast range, every corner: residue error after one amplification, constant offset removed, in % of the 0.5 V full scale (settling and charge injection at the corners; residue_error takes the mismatch samples at tt) | at most 0.3 | 0.11378 | % | ff_wcs_low_hot fast=1 | 0.11378 | 0.11378 | met on the schematic |
| Whole converter, every corner, reset released at the end of the supply ramp (1 us and 100 us): time from the end of the ramp to the first code within 1 LSB after which every code is, on a near full-scale step each conversion; within the 10 us reset asked after power-up | at most 10 | 2.317 | us | ff_wcs_low_hot tramp_us=1 | 1.317 | 2.317 | met on the schematic |
| Schematic half A, every corner, from the supply ramp (1 us and 100 us) through three full-scale conversions: largest gate-source voltage of any MOS (SG13G2 Process Specification, section 2.1, VGS of the lv devices at 125 C) | at most 1.65 | 1.288 | V | ff_wcs_low_hot tramp_us=1 | 1.287 | 1.288 | met on the schematic |
| Schematic half A, as stress_vgs: largest gate-drain voltage of any MOS | at most 1.65 | 1.276 | V | ff_wcs_low_hot tramp_us=1 | 1.274 | 1.276 | met on the schematic |
| Schematic half A, as stress_vgs: largest drain-source voltage of any MOS, within the least BVDSS of the lv devices (SG13G2 Process Specification, section 2.1) | at most 2 | 1.261 | V | ff_wcs_low_hot tramp_us=1 | 1.261 | 1.261 | met on the schematic |

## ff_wcs_cold

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Extracted half, both ranges, every corner: phase margin of the op-amp's flip-around loop, loaded by the other half | at least 55 | 90.995 | deg | ff_wcs_cold fast=1 | 90.995 | 98.041 | met on the schematic |
| Bias tree: schematic biasgen with both halves (extracted once drawn), every corner: each bias current in the fast range over the same current in the slow range | at least 3.8, at most 4.2 | 3.9898 |  | ff_wcs_cold | 3.9898 | 4.0001 | met on the schematic |
| Schematic biasgen loaded by both halves, every corner, supply ramped from 0 V in 1 us and in 100 us: time from the end of the ramp until the reference current reaches, and stays above, 95% of its final value (0 if it already has) | at most 2 | 0.47956 | us | ff_wcs_cold tramp_us=1 | 0 | 0.47956 | met on the schematic |
| Schematic clkgen with its load in both halves, every corner: each non-overlap between ck1 and ck2, 50% points | at least 1, at most 4 | 1.8826 | ns | ff_wcs_cold | 1.8826 | 1.8826 | met on the schematic |
| Schematic clkgen, every corner: early lead of ck1e and ck2e before ck1 and ck2 fall | at least 0.5 | 1.3526 | ns | ff_wcs_cold | 1.3526 | 1.3531 | met on the schematic |
| Schematic half A amplifying, every corner: distance of voa from each of its three DC levels (0.35, 0.6, 0.85 V) at which the loop's phase margin is taken | at most 20 | 0.00059027 | mV | ff_wcs_cold fast=1 | 0.00013667 | 0.00059027 | met on the schematic |
| Schematic input-mux switch, every corner, at each level from 0.35 to 0.85 V: on-resistance; 2.05 ns (15.6 ns / ln 2000) on the 0.85 pF at vs leaves 1.4 kohm beside VIN's 1 kohm | at most 1.4 | 0.18763 | kohm | ff_wcs_cold | 0.16545 | 0.18763 | met on the schematic |
| Schematic bottom-plate sampling switch, every corner, each level: on-resistance; 2.05 ns on the 0.32 pF of its plates | at most 6.4 | 0.20036 | kohm | ff_wcs_cold | 0.17754 | 0.20036 | met on the schematic |
| Schematic Cf-to-vf switch, every corner, each level: on-resistance, with its pole ten times above the loop's unity gain | at most 5.5 | 0.18834 | kohm | ff_wcs_cold | 0.16572 | 0.18834 | met on the schematic |
| Schematic input mux and sampling switches, every corner: worst settling to 0.05% of full scale, within 1/8 of a 125 ns phase | at most 15.6 | 3.5819 | ns | ff_wcs_cold | 3.5819 | 3.5819 | met on the schematic |
| Schematic comparators inside the half, every corner: decision time for 1 mV either way, from pse falling, within the least early lead (0.5 ns) plus the least non-overlap (1 ns) | at most 1.5 | 0.64484 | ns | ff_wcs_cold | 0.61745 | 0.64484 | met on the schematic |
| Schematic upper comparator inside the half, every corner: input-referred offset, within three times the 10 mV sigma, which leaves the rest of VR/4 for thresholds and residue | at least -30, at most 30 | -0.086105 | mV | ff_wcs_cold | -0.086105 | -0.086105 | met on the schematic |
| Schematic lower comparator inside the half, every corner: input-referred offset, within three times the 10 mV sigma | at least -30, at most 30 | 0.68575 | mV | ff_wcs_cold | 0.68575 | 0.68575 | met on the schematic |
| Schematic half A in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV (a railed op-amp, DR6, is far outside) | at least 0.7375, at most 0.8375 | 0.78813 | V | ff_wcs_cold | 0.78787 | 0.78813 | met on the schematic |
| Schematic half B in its sampling state, every corner, both ranges: op-amp output at VX within 50 mV | at least 0.7375, at most 0.8375 | 0.78813 | V | ff_wcs_cold | 0.78787 | 0.78813 | met on the schematic |
| Half A without mismatch, fast range, every corner: residue error after one amplification, constant offset removed, in % of the 0.5 V full scale (settling and charge injection at the corners; residue_error takes the mismatch samples at tt) | at most 0.3 | 0.12449 | % | ff_wcs_cold fast=1 | 0.12449 | 0.12449 | met on the schematic |
| Whole converter, every corner, reset released at the end of the supply ramp (1 us and 100 us): time from the end of the ramp to the first code within 1 LSB after which every code is, on a near full-scale step each conversion; within the 10 us reset asked after power-up | at most 10 |  | us |  |  |  | not measured |
| Schematic half A, every corner, from the supply ramp (1 us and 100 us) through three full-scale conversions: largest gate-source voltage of any MOS (SG13G2 Process Specification, section 2.1, VGS of the lv devices at 125 C) | at most 1.65 |  | V |  |  |  | not measured |
| Schematic half A, as stress_vgs: largest gate-drain voltage of any MOS | at most 1.65 |  | V |  |  |  | not measured |
| Schematic half A, as stress_vgs: largest drain-source voltage of any MOS, within the least BVDSS of the lv devices (SG13G2 Process Specification, section 2.1) | at most 2 |  | V |  |  |  | not measured |

