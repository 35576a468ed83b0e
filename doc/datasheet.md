# Foulex datasheet

Foulex is a fully differential, third-order complex Chebyshev band-pass filter for the 13 MHz low-IF receiver of a 5 GHz industrial radio, in IHP SG13G2. It passes 4.7 to 21.3 MHz around +13 MHz at 6 dB of gain and rejects the image at -13 MHz, so it can follow a quadrature mixer directly and drive a pair of ADCs. A narrow range scales the whole response to a quarter (1.175 to 5.325 MHz around 3.25 MHz), and a 4-bit code trims the band over process and temperature.

Six two-stage Miller amplifiers form three complex integrator pairs. Each integrator is joined to its twin in the other channel through R0 and a compensation capacitor C_a, which moves the leapfrog low-pass prototype to +13 MHz and cancels the excess phase of the amplifiers' finite bandwidth. The amplifier currents come from a constant-gm reference on rppd and every compensation capacitor is MIM, so the amplifier bandwidth follows 1/(RC) like the filter and one C_a serves every corner.

## Block diagram

```
                 +---------- leapfrog feedback, each channel ----------+
  INIP/ININ --R--> [ I1 ] ----R----> [ I2 ] ----R----> [ I3 ] --+--> OUTIP/OUTIN
                     |  R0, C_a        |  R0, C_a        |  R0, C_a
  INQP/INQN --R--> [ Q1 ] ----R----> [ Q2 ] ----R----> [ Q3 ] --+--> OUTQP/OUTQN

  IBIAS ---------> fx_bias: constant-gm reference, cascoded mirror, VCM = VDD/3
  EN RANGE CODE --> fx_ctrl --> switches of the twelve capacitor banks
```

| Block | Contents | Drawn | Count |
|---|---|---|---|
| fx_amp | two-stage Miller OTA with its CMFB, bias branch and power-down | yes, 22,232 um2 | 6 |
| fx_capbank1, fx_capbank2, fx_capbank3 | MIM bank of each slice: a fixed part, four binary bits and a x3 narrow copy of both, NMOS switches at the virtual ground, 200 kOhm holds | yes, 59,257, 46,910 and 59,916 um2 | 4 each |
| fx_bias | constant-gm reference with start-up, cascoded mirror, power-down and the VCM divider | yes, 13,610 um2 | 1 |
| fx_ctrl | switch decoder in the kit's standard cells | routed by the stock OpenROAD flow, not placed with the analog blocks | 1 |

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS | input | 10 uA into the pin, starts the constant-gm reference |
| EN | input | CMOS, high enables the filter, low powers it down and opens every bank switch |
| RANGE | input | CMOS, 0 selects the wide range, 1 the narrow range |
| CODE3 to CODE0 | input | CMOS, tuning code, a higher code adds capacitance and lowers the band |
| INIP, ININ, INQP, INQN | input | differential I and Q inputs, common mode VDD/3, Q lags I by 90 degrees for a wanted (positive) frequency |
| OUTIP, OUTIN, OUTQP, OUTQN | output | differential I and Q outputs, common mode VDD/3 |

Swapping I and Q at the inputs moves the passband to negative frequencies.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| Bias current into IBIAS | | 10 | | uA |
| Input common mode | | VDD/3 | | V |
| Source resistance per input pin | | 1 | | kOhm |
| Load per output pin | | 1 | | pF |

The source resistance is part of the first integrator's input resistance (2.5 kOhm per pin in all), so the passband gain and the lower band edge assume a 1 kOhm driver. The input pins sit at VDD/3 through the driver, and the outputs settle to VDD/3 from the on-chip VCM, so no DC current flows in the resistor network when the driver's common mode is VDD/3.

## Operation

### Enabling and power-down

Raise EN after VDD is up, or hold it high through the supply ramp. The reference, the common-mode loops and the VCM divider settle within the start-up figure of the table below, measured from EN's edge until every output common mode is within 20 mV of its final value and every differential output within 20 mV of zero. Once settled, every output common mode lies within 4.85 mV of VDD/3 at every corner in both ranges.

With EN low the filter draws leakage only. Every resistor string is switched off, every bias node is held at its off rail (the reference's and the amplifiers' PMOS gates at VDD, NMOS gates and VCM at VSS), every bank switch is open, and the IBIAS pin is left open, so the bias current source stops at its compliance and draws nothing. The power-down current of the VDD and IBIAS pins together is given at every corner under Performance.

### Choosing the range and the code

RANGE 0 selects the wide range and RANGE 1 the narrow range, which multiplies every integrating capacitance by four. Each bank holds a fixed part of 0.76 of its nominal capacitance and four binary bits of 0.036, 0.072, 0.144 and 0.288, so CODE 0 gives 0.76 and CODE 15 gives 1.30 of nominal, an LSB of 3.6 % of nominal. A higher code lowers the band. The nominal capacitance is defined with the amplifiers in place at tt, where the band centres near CODE 7.

The trim rule takes the code with the least of max(ripple / 1.5 dB, abs(lower edge error) / 8 %, abs(upper edge error) / 8 %), with ripple taken over the nominal passband and each edge where the gain first reaches its passband maximum less 0.6 dB. The filter has no calibration of its own, so the receiver chooses the code, for example from a response measured at production test. The codes that the trim took in the sign-off run, on the transistor-level filter with every analog block extracted, are:

| Corner | Process | VDD (V) | Temperature (C) | Wide | Narrow |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | 6 | 6 |
| ss_cold | ss, rppd and cap_cmim wcs | 1.08 | -40 | 2 | 1 |
| ss_hot | ss, rppd and cap_cmim wcs | 1.08 | 125 | 1 | 1 |
| ff_cold | ff, rppd and cap_cmim bcs | 1.32 | -40 | 14 | 14 |
| ff_hot | ff, rppd and cap_cmim bcs | 1.32 | 125 | 12 | 13 |

Every corner keeps at least one code in hand at either end of the array, which the rows trim_code_margin_wide and trim_code_margin_narrow hold. CODE and RANGE may be changed while the filter runs. The modes bench steps all four code bits from 0 to 15 and then RANGE from 0 to 1 with the filter enabled and a 5 MHz tone of 200 mVppd per channel on the inputs. The tone's amplitude and phase are back within 1 % and 1 degree of their final values 0.36 to 0.44 us after the CODE step and 1.03 to 2.18 us after the RANGE step over the five corners, and the output common mode stays within its 20 mV band.

## Performance

The table gives every row of the specification and of the project's own configuration, with its least and greatest figure over the five corners and its typical figure (at tt), from the `.ci/run` on a fresh clone of commit eeccba4, which gave every figure of the run of commit 1359c93 (the run behind the plots below) to within 1e-5 relative. The analog rows are simulated on the transistor-level filter with every analog block as its extraction: fx_amp in all six positions, the twelve banks and fx_bias. The decoder's standard cells run from the kit's SPICE. The corners are tt (1.2 V, 27 C), ss_cold and ss_hot (ss with rppd and cap_cmim at wcs, 1.08 V, -40 and 125 C) and ff_cold and ff_hot (ff with rppd and cap_cmim at bcs, 1.32 V, -40 and 125 C). Every trimmed figure is taken at the code that the trim chose at that corner. The logic and flow rows have no corner, so their one figure stands in the typical column.

| Parameter | Least | Typical | Greatest | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Gain at +13 MHz, whole circuit in transient | 5.623 (ff_cold) | 6.054 | 6.457 (ss_cold) | at least 5, at most 7 (5.5 to 6.5 at tt) | dB | filter, every block extracted |
| Wide-range ripple, 4.7 to 21.3 MHz | 0.5798 (ff_cold) | 0.5944 | 0.9853 (ss_cold) | at most 1.5 | dB | filter, every block extracted |
| Wide-range lower band edge, error against 4.7 MHz | -1.855 (ff_cold) | -0.1074 | 4.254 (ss_cold) | at least -8, at most 8 | % | filter, every block extracted |
| Wide-range upper band edge, error against 21.3 MHz | -1.37 (ss_cold) | 2.042 | 2.294 (ff_hot) | at least -8, at most 8 | % | filter, every block extracted |
| Narrow-range lower band edge, error against 1.175 MHz | 0.01177 (ff_cold) | 2.096 | 3.35 (ss_cold) | at least -8, at most 8 | % | filter, every block extracted |
| Narrow-range upper band edge, error against 5.325 MHz | -2.274 (ss_hot) | 1.383 | 1.756 (ss_cold) | at least -8, at most 8 | % | filter, every block extracted |
| Image rejection, gain at +13 MHz over gain at -13 MHz, 30 mismatch samples at tt | 31.1 | mean 31.45 | 31.71 | at least 30 (stretch 34) | dB | filter, every block extracted |
| Input-referred noise at 13 MHz, source resistance excluded | 19.96 (ff_cold) | 22.92 | 26.88 (ss_hot) | at most 30 (stretch 20) | nV/rtHz | filter, every block extracted |
| Two-tone IM3, 12 and 14 MHz, each 400 mVppd at the output | -65.5 (ff_cold) | -60.77 | -52.58 (ss_hot) | at most -40 | dBc | filter, every block extracted |
| Worst differential-loop phase margin, every amplifier in place, both ranges | 60.1 (ff_cold) | 64.79 | 68.64 (ss_hot) | at least 55 | deg | filter, every block extracted |
| Worst common-mode-loop phase margin, every amplifier in place, both ranges | 54.59 (ff_hot) | 59.41 | 66.37 (ss_cold) | at least 50 | deg | filter, every block extracted |
| Enable to settled output common mode and offset, within 20 mV | 1.075 (ff_hot) | 1.575 | 2.132 (ss_cold) | at most 5 | us | filter, every block extracted |
| Supply current, enabled, no signal (tt only, other corners below) |  | 10.3 |  | at most 12 | mA | filter, every block extracted |
| Model minus transistors, gain at +13 MHz | -0.1274 (ss_cold) | -0.1177 | -0.08994 (ff_cold) | at least -0.5, at most 0.5 | dB | model against the filter, every block extracted |
| Logic bench mismatches against its reference model |  | 0 |  | at most 0 |  | Icarus, RTL and gate netlist |
| Outputs unknown after the enable-low start, in Icarus |  | 0 |  | at most 0 |  | Icarus, RTL and gate netlist |
| Routing and DRC violations of the control logic |  | 0 |  | at most 0 |  | routed fx_ctrl |
| Worst setup or hold slack of the control logic, slow corner |  | 6.182 |  | at least 0 | ns | routed fx_ctrl |
| Worst setup or hold slack of the control logic, fast corner |  | 7.251 |  | at least 0 | ns | routed fx_ctrl |
| Wide-range ripple without C_a and C_p, for comparison (project's row, stretch) | 3.583 (ff_cold) | 21.35 | 32.41 (ss_hot) | at most 1.5 | dB | filter, every block extracted |
| CODE 0 to 15, then RANGE 0 to 1, with a 5 MHz tone, to the tone within 1 % and 1 degree and the common mode within 20 mV (project's row) | 1.025 (ff_cold) | 1.575 | 2.184 (ss_cold) | at most 5 | us | filter, every block extracted |
| Power-down current with EN low, VDD and IBIAS pins together (project's row at tt, stretch at every corner) | 0.01371 (ss_cold) | 0.05423 | 10.5 (ff_hot) | at most 5 | uA | filter, every block extracted |
| Final output common mode against VDD/3 after start-up, both ranges (project's stretch row, aim) | 1.368 (ss_hot) | 2.595 | 4.849 (ss_cold) | at most 8 | mV | filter, every block extracted |
| Trimmed code of the wide range (project's row) | 1 (ss_hot) | 6 | 14 (ff_cold) | at least 1, at most 14 |  | filter, every block extracted |
| Trimmed code of the narrow range (project's row) | 1 (ss_cold, ss_hot) | 6 | 14 (ff_cold) | at least 1, at most 14 |  | filter, every block extracted |

Supply current and power-down current at every corner, from the same run. The enabled current is the start-up bench's operating point in the wide range at CODE 7. The power-down current is the modes bench's mean current of the VDD and IBIAS pins together, 9 to 10 us after EN falls, with IBIAS fed from a PMOS mirror on VDD, and the columns after it give each block's share.

| Corner | Enabled (mA) | Power-down (uA) | IBIAS pin (uA) | fx_bias (uA) | fx_ctrl (uA) | Each slice (uA) |
|---|---|---|---|---|---|---|
| tt | 10.30 | 0.054 | 0.0038 | 0.021 | 0.0009 | 0.0096 |
| ss_cold | 6.52 | 0.014 | 0.00001 | 0.0053 | 0.00006 | 0.0028 |
| ss_hot | 11.26 | 1.49 | 0.049 | 0.199 | 0.0049 | 0.414 |
| ff_cold | 10.26 | 0.025 | 0.0005 | 0.012 | 0.0015 | 0.0037 to 0.0039 |
| ff_hot | 16.27 | 10.5 | 0.326 | 2.46 | 0.191 | 2.51 |

The specification holds the supply current at tt only (at most 12 mA), and the project's row powerdown_current holds the power-down current to 5 uA at tt. The constant-gm reference sets the amplifier currents to follow 1/R of rppd and the transistors' thresholds, so the enabled current is lowest at ss_cold and highest at ff_hot. In power-down every bias node sits at its off rail, so what remains is leakage, which rises steeply at 125 C: at ff_hot about 1.2 uA in each amplifier, mostly the off current of its second-stage loads and tail, and 2.5 uA in fx_bias.

The filter model (doc/model.md) gives the image rejection over far more mismatch samples than the transistor benches can run. With capacitor and resistor mismatch drawn from the kit's mismatch models for the devices as drawn (no MOS mismatch), `make yield` at tt, run on a fresh clone of commit 033baee, before the banks and the bias were drawn and C_a raised by 4 %, gives the figures below. It was not run again on the drawn banks.

| Figure | Model, 10,000 samples at tt |
|---|---|
| image rejection at least 30 dB | 100.00 % of samples |
| image rejection at least 34 dB | 0 % |
| worst and mean image rejection | 30.31 dB, 31.59 dB (sigma 0.24 dB) |
| wide-range ripple, median and worst | 0.576 dB, 0.621 dB |

## Curves

The response, noise and start-up plots are drawn by the script behind `make plots` from the sign-off run named above, run as `python3 -m foulex.plots build/signoff/foulex build/model/yield_tt.csv --partial` in that clone because the model's yield set was not made again. The image histogram comes from the `make yield` set of commit 033baee, before the banks were drawn. Each plot names its source in its footnote.

The wide range at the five corners, each at its trimmed code:

![Wide-range response at the five corners](response_wide.png)

The narrow range at the five corners:

![Narrow-range response at the five corners](response_narrow.png)

The wide range with the compensation branch (C_a and C_p) and without it, at the five corners. Without the branch the amplifiers' excess phase raises a peak inside the passband and the response falls away above it, so even the best code leaves 3.6 to 31.85 dB of ripple:

![Wide-range response with and without the compensation branch](response_branch.png)

The output noise density of the I channel in the wide range at the trimmed code, with the source resistors noiseless:

![Output noise density](noise_density.png)

The image rejection over the model's mismatch samples:

![Image rejection over 10,000 model samples](image_histogram.png)

Start-up: the I output common mode after EN at the five corners (EN after the supply ramp, wide range, CODE 7), and the four start-up cases at tt:

![Start-up after EN](startup.png)

The drawn blocks, each by `make layout`: the amplifier, 22,232 um2 (layout/fx_amp.py), the bank of the first slice, 59,257 um2 (layout/fx_capbank.py, which draws the three banks from one floorplan), and fx_bias, 13,610 um2 (layout/fx_bias.py):

![fx_amp layout](fx_amp_layout.png)

![fx_capbank1 layout](fx_capbank_layout.png)

![fx_bias layout](fx_bias_layout.png)

## Control logic

fx_ctrl drives TW[k] = EN and CODE[k], TN[k] = EN and RANGE and CODE[k], and FN = EN and RANGE into the switches of the twelve banks. With EN low every switch is open whatever RANGE and CODE hold, so the control pins may be unknown or floating while the filter is disabled. Through the stock OpenROAD flow, with the outputs loaded by the switch gates and a 50 MHz register clock on the pins, it routes with no violation and keeps 6.18 ns of slack at the slow corner and 7.25 ns at the fast one, with a 5 % derate (doc/logic.md).

## Limitations

- The stretch rows of the specification are not met: image rejection is 31.10 dB worst against 34 dB, and noise is 26.88 nV/rtHz worst against 20 nV/rtHz.
- The banks' drawn capacitance between A and B reads up to +1.14 % over its designed value (fx_capbank2, wide range, CODE 0), against the 1 % of the locked row bank_capacitance, which stands open. The open switches' own drain-to-source metal and the fixed MIM's fringe account for it (doc/design_notes.md, Capacitor banks). The trim absorbs the shift, and every code still keeps one code in hand at either end of the array.
- The filter's benches simulate the banks with each hold's rppd segments joined into one resistor (foulex/chains.py), which moves the band edges by about 0.1 % against Magic's full netlist.
- At the hot corners the power-down current rises to 10.5 uA (ff_hot), mostly the off current of the amplifiers' second-stage loads and tails.
- The decoder runs from its gate netlist, and the decoder's timing counts an estimated 1 mm of wiring on each output. The analog blocks are drawn one by one, and no layout of the whole filter exists.
- The IM3 row holds each tone at 400 mVppd at the output. Larger signals were not simulated.
