# Crossed corners

The five locked corners move transistors, resistors and capacitors together, so that slow transistors always meet slow passives. The crossed corners pull them apart within the ranges of the specification (1.08 to 1.32 V, -40 to 125 C). They show how much the design relies on the amplifier bandwidth tracking 1/(RC), which the constant-gm bias and the MIM compensation capacitors are meant to give. The crossed corners gate nothing, and CI never runs them.

| Corner | Process | VDD (V) | Temperature (C) | rppd, cap_cmim | What it tests |
|---|---|---|---|---|---|
| sf | sf | 1.2 | 27 | typical | slow NMOS against fast PMOS |
| fs | fs | 1.2 | 27 | typical | fast NMOS against slow PMOS |
| ss_hot_rc_bcs | ss | 1.08 | 125 | bcs | slow transistors with the smallest RC, the least amplifier bandwidth for the filter's frequencies |
| ff_cold_rc_wcs | ff | 1.32 | -40 | wcs | fast transistors with the largest RC |
| ff_hot_low_vdd | ff | 1.08 | 125 | bcs | fast and hot at the low supply, the least DC gain and headroom |

## Running them

Each block's shortest bench runs once at every crossed corner:

| Block | Bench | Figures |
|---|---|---|
| fx_amp | amp (benches/fx_amp_ol.sp) | DC gain, unity-gain frequency, differential and common-mode phase margin of the amplifier alone |
| fx_bias | bias (benches/fx_bias_dc.sp) | reference current, VCM and its error against VDD/3 |
| whole filter | wide (benches/filter.py wide) | trimmed code, wide-range ripple and band-edge errors |

You start them with

```
make crossed
```

which runs `signoff sim benches/crossed.toml amp bias wide -j 2 --out build/crossed`. The configuration lies outside signoff/ and includes no locked file, so `signoff run` in CI never reaches it. It reuses the limits of the specification where a figure has one, and holds VCM to VDD/3 within 25 mV. fx_amp runs as its extraction from build/gds/fx_amp.gds, as in the sign-off; fx_bias and fx_capbank run from their schematics. The tables are written to build/crossed/spec/table.md and build/crossed/spec/values.csv, and the whole printout to build/crossed.log. The target exits non-zero when a row is missed, and the failure stays in the log. The amp and bias decks pass their ngspice logs through benches/oplog.py, which fails a run whose operating point fell back to a transient one.

The configuration also lists the start-up and stability benches, which `make crossed` does not run. They were run by hand at ss_hot_rc_bcs (below).

## Results

Printed by `make crossed` on the working tree of commit ee254df, whose benches seed every session from a stepped operating point (benches/crossed.toml differed only in its description). fx_amp is extracted; the banks and the bias are schematic.

| Corner | Amp DC gain (dB) | Amp unity gain (MHz) | Amp differential margin (deg) | Amp common-mode margin (deg) | VCM error (mV) | Reference current (uA) |
|---|---|---|---|---|---|---|
| sf | 57.0 | 425 | 65.7 | 64.9 | -1.16 | 25.2 |
| fs | 61.5 | 418 | 65.6 | 62.8 | -1.40 | 25.1 |
| ss_hot_rc_bcs | 52.5 | 414 | 61.2 | 60.2 | -1.79 | 37.2 |
| ff_cold_rc_wcs | 65.2 | 431 | 68.7 | 67.9 | -0.89 | 18.1 |
| ff_hot_low_vdd | 53.0 | 456 | 60.7 | 59.9 | -1.22 | 38.2 |

| Corner | Code | Ripple (dB) | Lower edge (%) | Upper edge (%) | Status |
|---|---|---|---|---|---|
| sf | 7 | 0.57 | -1.21 | +0.16 | met |
| fs | 7 | 0.57 | -1.73 | +0.32 | met |
| ss_hot_rc_bcs | 13 | 0.68 | +1.58 | +1.18 | met |
| ff_cold_rc_wcs | 1 | 0.73 | +2.34 | +3.06 | met |
| ff_hot_low_vdd | 13 | 0.62 | +0.38 | +0.94 | met |

Every row of these three benches is met at every crossed corner, and every operating point converged without the transient fallback. The start-up case below is not. The amplifier's differential margin stays at 60.7 degrees or more, and VCM within 1.8 mV of VDD/3. The amplifier's DC gain falls to 52.5 dB at ss_hot_rc_bcs and 53.0 dB at ff_hot_low_vdd, under the 55 dB that the design aims for in place, and the filter rows hold there. At ss_hot_rc_bcs and ff_hot_low_vdd the bias current rises to 37 to 38 uA, because the constant-gm reference follows the low rppd, and the trim takes CODE 13.

### By hand at ss_hot_rc_bcs

`signoff sim benches/crossed.toml stability --corner ss_hot_rc_bcs --out build/crossed_stability` (commit 0795649's benches, extraction) read a worst differential margin of 62.8 degrees (narrow range, CODE 15, xs3's Q amplifier) and a worst common-mode margin of 60.5 degrees (narrow range, CODE 15, xs3's I amplifier). The filter is stable there in small signal.

`signoff sim benches/crossed.toml startup --corner ss_hot_rc_bcs --out build/crossed_startup` (commit ee254df's benches, extraction) gave no figure. Both enabled operating points converged (14.0 mA of supply current in either range, against 10.2 mA at tt), but the first case, enable after the supply ramp in the wide range at CODE 7, was still running its 8 us transient after 28 minutes, where it takes under 2 minutes at tt, and signoff stopped the bench at its 30-minute limit.

That case's deck, run by hand to 2.3 us (scratch copy of build/crossed_startup/spec/startup/ss_hot_rc_bcs/enable_after_ramp.sp), shows why. Until EN rises at 2 us the outputs sit at 0.39 V with VCM at 0.02 V. Within 50 ns of EN the output common mode of every amplifier falls to 0.02 V and then swings between about 0.08 V and 1.08 V with a period of about 50 ns, VCM follows it between 0.25 V and 0.62 V (its target is 0.36 V), and the supply current swings between 2 and 20 mA. The run to 4 us was stopped at 2.7 us with the time steps still repeating every 50 ns. The filter does not start at this corner: a large-signal common-mode oscillation in which VCM, the CMFB reference of all six amplifiers, moves with the outputs. The stability bench breaks each amplifier's own CMFB loop at CMS and CMR, but not this path through the shared VCM node, and its small-signal margins above are those of the normal operating point. It is not mended, and it is listed in signoff/pending as crossed_startup.

## Failures

With the first amplifier (commit e514e54, schematic), ff_cold_rc_wcs ran out of trim range: CODE 0 put the edges at +9.19 % and -15.00 %. The redesigned amplifier, the widened prototype and the trim rule of the design review's C1 brought it to CODE 1 with 0.73 dB and edges within 3.1 %.

While the sessions still seeded from a 10 us run from power-on, with every node at zero and VDD and EN high at t = 0, that run latched at ss_hot_rc_bcs: every output ended at 1.024 V and VCM at 0.54 V, Newton found no operating point from there, and the wide bench gave no figure (its log was not kept). The stepped operating point that now seeds the sessions is the normal state there.
