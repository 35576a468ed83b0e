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

which runs `signoff sim benches/crossed.toml amp bias wide -j 2 --out build/crossed`. The configuration lies outside signoff/ and includes no locked file, so `signoff run` in CI never reaches it. It reuses the limits of the specification where a figure has one, and holds VCM to VDD/3 within 25 mV. The tables are written to build/crossed/spec/table.md and build/crossed/spec/values.csv, and the whole printout to build/crossed.log. The target exits non-zero when a row is missed, and the failure stays in the log. The amp and bias decks pass their ngspice logs through benches/oplog.py, which fails a run whose operating point fell back to a transient one.

## Results

The figures below come from the schematic (transistor-level netlists with junction areas and estimated wire loads, nothing extracted). They were printed by `make crossed` on commit e514e54, with the amplifier as first built. The amplifier is being redesigned, so you should run the target again on the final amplifier before you rely on them.

| Corner | Amp DC gain (dB) | Amp unity gain (MHz) | Amp differential margin (deg) | Amp common-mode margin (deg) | VCM error (mV) | Reference current (uA) |
|---|---|---|---|---|---|---|
| sf | 53.9 | 350 | 81.8 | 67.3 | -1.01 | 24.6 |
| fs | 54.0 | 348 | 82.7 | 67.1 | -1.21 | 24.6 |
| ss_hot_rc_bcs | 47.8 | 371 | 76.9 | 53.9 | -1.59 | 35.9 |
| ff_cold_rc_wcs | 63.8 | 330 | 86.9 | 69.7 | -0.76 | 17.9 |
| ff_hot_low_vdd | 44.7 | 408 | 78.8 | 65.6 | -1.06 | 37.2 |

| Corner | Code | Ripple (dB) | Lower edge (%) | Upper edge (%) | Status |
|---|---|---|---|---|---|
| sf | 6 | 0.83 | +4.01 | +1.29 | met |
| fs | 6 | 0.83 | +4.03 | +1.35 | met |
| ss_hot_rc_bcs | 13 | 0.82 | +4.40 | -0.80 | met |
| ff_cold_rc_wcs | 0 | 1.16 | +9.19 | -15.00 | both edges missed |
| ff_hot_low_vdd | 13 | 1.00 | +5.52 | -2.25 | met |

Every operating point of the three benches converged without the transient fallback. The amplifier's differential margin stays above the 55 degrees of the specification and VCM within 1.6 mV of VDD/3 at every crossed corner. The amplifier's DC gain falls to 47.8 dB at ss_hot_rc_bcs and 44.7 dB at ff_hot_low_vdd, under the 55 dB that the design targets in place.

## Failures

At ff_cold_rc_wcs the trim runs out of range and the band edges miss the specification's 8 %. The wcs passives raise RC by about 20 %, and CODE 0, the smallest capacitance, is the best code the trim finds. CODE 7 puts the edges at -16.1 % and -36.2 %. At CODE 0 the passband tilts down by 0.65 dB from its maximum of 6.40 dB at 6.4 MHz to its last peak of 5.75 dB at 21.2 MHz. That peak stays 0.05 dB under the edge threshold (the maximum less the 0.6 dB design ripple), so the upper edge is found at the dip near 18.1 MHz, 15.0 % low. The ripple of 1.16 dB still meets its row. The tilt most likely comes from C_a, whose cancellation holds only while omega_t keeps its ratio to the filter's frequencies, and a corner with fast transistors and slow passives breaks that ratio. No fix has been tried on the first amplifier.
