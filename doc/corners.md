# Crossed corners

The five locked corners move transistors, resistors and capacitors together, so that slow transistors always meet slow passives. The crossed corners pull them apart within the ranges of the specification (1.08 to 1.32 V, -40 to 125 C). They show how much the design relies on the amplifier bandwidth tracking 1/(RC), which the constant-gm bias and the MIM compensation capacitors are meant to give. The crossed corners gate nothing, and CI never runs them.

These runs predate the drawn banks and bias, the amplifier's power-down and CMFB changes and the 4 % higher C_a, and `make crossed` was not run again on the circuit as it stands (benches/crossed.toml now simulates every block's extraction).

| Corner | Process | VDD (V) | Temperature (C) | rppd, cap_cmim | What it tests |
|---|---|---|---|---|---|
| sf | sf | 1.2 | 27 | typical | slow NMOS against fast PMOS |
| fs | fs | 1.2 | 27 | typical | fast NMOS against slow PMOS |
| ss_hot_rc_bcs | ss | 1.08 | 125 | bcs | slow transistors with the smallest RC, the least amplifier bandwidth for the filter's frequencies |
| ff_cold_rc_wcs | ff | 1.32 | -40 | wcs | fast transistors with the largest RC |
| ff_hot_low_vdd | ff | 1.08 | 125 | bcs | fast and hot at the low supply, the least DC gain and headroom |

## Running them

Each block's shortest bench runs once at every crossed corner, and so does the start-up bench, which failed at one of them (below):

| Block | Bench | Figures |
|---|---|---|
| fx_amp | amp (benches/fx_amp_ol.sp) | DC gain, unity-gain frequency, differential and common-mode phase margin of the amplifier alone |
| fx_bias | bias (benches/fx_bias_dc.sp) | reference current, VCM and its error against VDD/3 |
| whole filter | wide (benches/filter.py wide) | trimmed code, wide-range ripple and band-edge errors |
| whole filter | startup (benches/startup.py) | the four start-up cases of the sign-off, in both ranges |

You start them with

```
make crossed
```

which runs `signoff sim benches/crossed.toml amp bias wide startup -j 4 --out build/crossed`. The configuration lies outside signoff/ and includes no locked file, so `signoff run` in CI never reaches it. It reuses the limits of the specification where a figure has one, and holds VCM to VDD/3 within 25 mV. fx_amp runs as its extraction from build/gds/fx_amp.gds with its identical parallel fingers merged, as in the sign-off; fx_bias and fx_capbank run from their schematics. The tables are written to build/crossed/spec/table.md and build/crossed/spec/values.csv, and the whole printout to build/crossed.log. The target exits non-zero when a row is missed, and the failure stays in the log. The amp and bias decks pass their ngspice logs through benches/oplog.py, which fails a run whose operating point fell back to a transient one.

The configuration also lists the stability bench, which `make crossed` does not run. It was run by hand at ss_hot_rc_bcs (below).

## Results

Printed by `make crossed` on commit 1234a0e (20 bench runs, about 6 minutes with four at a time). fx_amp is extracted; the banks and the bias are schematic.

| Corner | Amp DC gain (dB) | Amp unity gain (MHz) | Amp differential margin (deg) | Amp common-mode margin (deg) | VCM error (mV) | Reference current (uA) |
|---|---|---|---|---|---|---|
| sf | 56.8 | 424 | 65.6 | 58.8 | -1.05 | 25.2 |
| fs | 61.3 | 417 | 65.5 | 57.5 | -1.27 | 25.1 |
| ss_hot_rc_bcs | 52.5 | 414 | 61.2 | 51.7 | -1.65 | 37.2 |
| ff_cold_rc_wcs | 64.9 | 430 | 68.6 | 62.3 | -0.80 | 18.1 |
| ff_hot_low_vdd | 53.0 | 456 | 60.7 | 53.7 | -1.11 | 38.2 |

| Corner | Code | Ripple (dB) | Lower edge (%) | Upper edge (%) | Start-up (us) | Status |
|---|---|---|---|---|---|---|
| sf | 7 | 0.57 | -1.18 | +0.17 | 1.51 | met |
| fs | 7 | 0.57 | -1.69 | +0.33 | 1.48 | met |
| ss_hot_rc_bcs | 13 | 0.70 | +2.22 | +1.15 | 1.40 | met |
| ff_cold_rc_wcs | 1 | 0.73 | +2.34 | +3.10 | 1.54 | met |
| ff_hot_low_vdd | 13 | 0.63 | +0.52 | +0.97 | 1.11 | met |

The start-up figure is the worst of the four cases; at every crossed corner the slowest was the enable high through the supply ramp, and the narrow-range case took 0.12 to 0.26 us. Every row is met at every crossed corner, and every operating point converged without the transient fallback; the start-up records, looked at case by case, settle once and stay. The amplifier's differential margin stays at 60.7 degrees or more, and VCM within 1.7 mV of VDD/3. The amplifier's DC gain falls to 52.5 dB at ss_hot_rc_bcs and 53.0 dB at ff_hot_low_vdd, under the 55 dB that the design aims for in place, and the filter rows hold there. At ss_hot_rc_bcs and ff_hot_low_vdd the bias current rises to 37 to 38 uA, because the constant-gm reference follows the low rppd, and the trim takes CODE 13. The amp bench's common-mode margin, 51.7 degrees at ss_hot_rc_bcs, is the lowest of any corner since the injection mirror was widened; the specification holds its 50 degrees at the locked corners only.

### Start-up at ss_hot_rc_bcs, and what mended it

With the amplifier of commit ee254df, `signoff sim benches/crossed.toml startup --corner ss_hot_rc_bcs --out build/crossed_startup` gave no figure: the first case, enable after the supply ramp in the wide range at CODE 7, was still running its 8 us transient after 28 minutes, and signoff stopped the bench at its 30-minute limit. Its deck, run by hand, showed every output's common mode swinging between about 0.08 and 1.08 V every 50 ns from 50 ns after EN, with VCM following between 0.25 and 0.62 V. The filter did not start at this corner.

Scratch runs of that case (doc/design_notes.md, No start-up at ss_hot with bcs passives) found the cycle with VCM held stiff as well. In each high phase the outputs reach the rail, the feedback resistors carry that common mode to every virtual ground, and the input pairs turn off with their tail at VDD; neither the rescue pair nor the CMFB injection lifted the first-stage outputs fast enough. A rescue pair of four 8 um fingers ended it but raised the lower band edge at the slow locked corners through its leakage. The CMFB injection mirror three times as wide at the same ratio ended it in both ranges, and the start-up bench now gives 1.40 us there (table above). That case stays as the startup row of benches/crossed.toml, which `make crossed` runs.

### Stability by hand at ss_hot_rc_bcs

`signoff sim benches/crossed.toml stability --corner ss_hot_rc_bcs --out build/crossed_stability` on commit 1234a0e read a worst differential margin of 62.9 degrees (narrow range, CODE 15, xs3's Q amplifier) and a worst common-mode margin of 53.2 degrees (narrow range, CODE 15, xs3's I amplifier), against 62.8 and 60.5 degrees with the amplifier of commit 0795649. The filter is stable there in small signal; the wider injection mirror took 7 degrees of the common-mode margin at this corner.

## Failures

With the first amplifier (commit e514e54, schematic), ff_cold_rc_wcs ran out of trim range: CODE 0 put the edges at +9.19 % and -15.00 %. The redesigned amplifier, the widened prototype and the trim rule of the design review's C1 brought it to CODE 1 with 0.73 dB and edges within 3.1 %.

While the sessions still seeded from a 10 us run from power-on, with every node at zero and VDD and EN high at t = 0, that run latched at ss_hot_rc_bcs: every output ended at 1.024 V and VCM at 0.54 V, Newton found no operating point from there, and the wide bench gave no figure (its log was not kept). The stepped operating point that now seeds the sessions is the normal state there.
