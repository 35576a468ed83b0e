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

The trim rule takes the code with the least of max(ripple / 1.5 dB, abs(lower edge error) / 8 %, abs(upper edge error) / 8 %), with ripple taken over the nominal passband and each edge where the gain first reaches its passband maximum less 0.6 dB. The filter has no calibration of its own, so the receiver chooses the code at the temperature and supply where the filter runs, and chooses it again when they move. A code chosen once at 27 C and 1.2 V and held does not keep the band edges within 8 %: on slow silicon at -40 C and 1.08 V it leaves the wide range's lower edge outside the limit (a simulation of the whole filter with every analog block extracted). The codes that the trim took in the sign-off run, on the transistor-level filter with every analog block extracted, are:

| Corner | Process | VDD (V) | Temperature (C) | Wide | Narrow |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | 6 | 6 |
| ss_cold | ss, rppd and cap_cmim wcs | 1.08 | -40 | 2 | 1 |
| ss_hot | ss, rppd and cap_cmim wcs | 1.08 | 125 | 1 | 1 |
| ff_cold | ff, rppd and cap_cmim bcs | 1.32 | -40 | 14 | 14 |
| ff_hot | ff, rppd and cap_cmim bcs | 1.32 | 125 | 12 | 13 |

Every corner keeps at least one code in hand at either end of the array, which the rows trim_code_margin_wide and trim_code_margin_narrow hold. CODE and RANGE may be changed while the filter runs. The modes bench steps all four code bits from 0 to 15 and then RANGE from 0 to 1 with the filter enabled and a 5 MHz tone of 200 mVppd per channel on the inputs. The tone's amplitude and phase are back within 1 % and 1 degree of their final values 0.36 to 0.44 us after the CODE step and 1.03 to 2.18 us after the RANGE step over the five corners, and the output common mode stays within its 20 mV band.

## Performance

The table gives every row of the specification and of the project's own configuration, with its least and greatest figure over the five corners and its typical figure (at tt), from the `.ci/run` on a fresh clone of commit 4b0e6a2, which is also the run behind the plots below. Its filter figures are the same, to every printed digit, as those of the run of commit eeccba4 before the dual receiver was added. The analog rows are simulated on the transistor-level filter with every analog block as its extraction: fx_amp in all six positions, the twelve banks and fx_bias. The decoder's standard cells run from the kit's SPICE. The corners are tt (1.2 V, 27 C), ss_cold and ss_hot (ss with rppd and cap_cmim at wcs, 1.08 V, -40 and 125 C) and ff_cold and ff_hot (ff with rppd and cap_cmim at bcs, 1.32 V, -40 and 125 C). Every trimmed figure is taken at the code that the trim chose at that corner. The logic and flow rows have no corner, so their one figure stands in the typical column.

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

The filter model (doc/model.md) gives the image rejection over far more mismatch samples than the transistor benches can run. With capacitor and resistor mismatch drawn from the kit's mismatch models for the devices as drawn (no MOS mismatch), `make yield` at tt on commit cb2dfa6, on the drawn banks and bias, gives the figures below.

| Figure | Model, 10,000 samples at tt |
|---|---|
| image rejection at least 30 dB | 100.00 % of samples |
| image rejection at least 34 dB | 0 % |
| worst and mean image rejection | 30.08 dB, 31.19 dB (sigma 0.28 dB) |
| wide-range ripple, median and worst | 0.673 dB, 0.732 dB |

## Curves

The plots are drawn by the script behind `make plots` from the sign-off run named above, as `python3 -m foulex.plots build/signoff/foulex build/model/yield_tt.csv` in that clone, with the yield set of `make yield` on commit cb2dfa6 copied into it. Each plot names its source in its footnote.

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

## Dual-antenna receiver

foulex_dual lets two antennas share one pair of ADCs. Antenna 1's quadrature mixer puts its channel at +13 MHz, and antenna 2's mixer, with one LO phase negated, puts its channel at -13 MHz with Q leading I. Path 1 is foulex. Path 2 is a second foulex with I and Q exchanged at its inputs and exchanged back at its outputs, which turns a complex signal x into j conj(x) on the way in and again on the way out, so path 2 passes negative frequencies with no filter netlist of its own. The passive summer fx_sum joins each path's output pin to the summed pin through a matched 2.0 kOhm rppd resistor R_P. Each summed pin is then the mean of the two paths, so each antenna reaches the ADC pins at 0 dB, and the complex output I + jQ holds antenna 1 at positive frequencies and antenna 2 at negative ones. The receiver separates them after the ADCs.

```
  IN1 I,Q -----------------> foulex, path 1 ----------------> R_P --+
                                                                     +--> OUTIP/OUTIN, OUTQP/OUTQN (1 pF per pin)
  IN2 I,Q --(I, Q exchanged)--> foulex, path 2 --(exchanged)--> R_P --+
                                                   holds to path 1's VCM while path 2 is off
  EN, DUAL --> fx_pair --> EN1 (path 1), EN2 (path 2), HOLD (fx_sum)
  IBIAS1, IBIAS2, RANGE, CODE --> path 1 and path 2, one code for both
```

| Block | Contents | Drawn | Count |
|---|---|---|---|
| foulex | the filter above, with fx_bias's VCM brought out as a pin | its blocks as above | 2 |
| fx_sum | eight R_P of 2.0 kOhm (w = 2 um, l = 15.2 um), an 80 um NMOS switch across each of path 2's two output pairs and a 1 um NMOS tie with 19 kOhm of rppd from each of path 2's pins to path 1's VCM | no, schematic with junction areas and an estimate of its wiring | 1 |
| fx_pair | EN1 = EN, EN2 = EN and DUAL, HOLD = not EN2, in the kit's standard cells | routed by the stock OpenROAD flow (doc/logic.md) | 1 |

### Pins and modes

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| IBIAS1, IBIAS2 | input | 10 uA into each pin, one for each path |
| EN | input | CMOS, high enables the receiver, low powers both paths down |
| DUAL | input | CMOS, high runs both antennas, low antenna 1 alone |
| RANGE, CODE3 to CODE0 | input | CMOS, as for foulex, shared by both paths |
| IN1IP, IN1IN, IN1QP, IN1QN | input | antenna 1, common mode VDD/3 through 1 kOhm per pin, Q lags I for its channel |
| IN2IP, IN2IN, IN2QP, IN2QN | input | antenna 2, common mode VDD/3 through 1 kOhm per pin, Q leads I for its channel |
| OUTIP, OUTIN, OUTQP, OUTQN | output | summed I and Q, common mode VDD/3, 1 pF per pin |

| EN | DUAL | Path 1 | Path 2 | Supply at tt |
|---|---|---|---|---|
| 0 | any | off | off, outputs held | leakage |
| 1 | 0 | on | off, outputs held | 10.31 mA |
| 1 | 1 | on | on | 20.61 mA |

With DUAL low, path 2 is powered down and fx_sum holds its outputs. A switch across each of its output pairs keeps their difference at zero, and a weak tie holds their common mode at path 1's VCM, so antenna 1 still reaches the summed pins at 0 dB. The code that the trim finds for path 1 serves both paths, because they sit on one die at one temperature. It is chosen as for foulex (see Choosing the range and the code). An unknown DUAL with EN low keeps path 2 off (doc/logic.md).

DUAL may be changed while antenna 1 runs. With a 5 MHz tone on antenna 1 at tt, the tone at the summed pins is back within 1 % and 1 degree of its final amplitude and phase 0.37 us after DUAL rises and at once after it falls, and within 0.29 to 0.57 us after DUAL rises at the other corners (doc/dual.md). The common mode of the summed pins moves with path 2, though. After DUAL rises it swings between 0.20 and 0.77 V while path 2 starts, and after DUAL falls it dips to 0.20 V while path 2's output stages run down, and in both cases it is back within 20 mV of VDD/3 after about 0.5 us at tt (the dual_modes record of the same CI run, both paths' blocks extracted). An ADC that samples during that time sees the common-mode step.

### Performance

The figures come from the same `.ci/run` as the filter's table above, with every analog block of both paths extracted and fx_sum as its schematic. The AC and noise rows hold at every corner, and the image and crosstalk rows over 10 fixed-seed mismatch samples at tt as well. The transient rows (gain, IM3, supply, mode change) run at tt in CI, and `make dual-corners` gives them at the other corners (doc/dual.md, commit e2e083c, the same circuit).

| Parameter | Least | Typical | Greatest | Limit | Unit |
|---|---|---|---|---|---|
| Gain of each antenna at its own frequency, summed pins, transient | -0.40 (ff_cold, dual-corners) | +0.027 (antenna 1), +0.026 (antenna 2) | +0.43 (ss_cold, dual-corners) | at least -0.5, at most 0.5 at tt | dB |
| Ripple of either path at the summed pins, path 1's code | 0.579 (tt) | 0.579 | 1.037 (ss_cold) | at most 1.5 | dB |
| Lower band edge of either path, error against 4.7 MHz | -1.91 (ff_cold) | -0.42 | +3.27 (ss_cold) | at least -8, at most 8 | % |
| Upper band edge of either path, error against 21.3 MHz | -1.51 (ss_cold) | +1.82 | +2.01 (ff_hot) | at least -8, at most 8 | % |
| Image rejection of the worse antenna, every corner | 31.55 (ff_hot) | 31.75 | 32.37 (ss_cold) | at least 30 | dB |
| Image rejection of the worse antenna, 10 mismatch samples at tt | 31.58 | | 31.81 | at least 30 | dB |
| Crosstalk of one antenna's wanted tone into the other's band, 10 mismatch samples at tt | -61.8 | | -49.2 | at most -40 (stretch) | dB |
| Antenna 1's input-referred noise at +13 MHz, combiner, both paths on | 20.57 (ff_cold) | 23.62 | 27.69 (ss_hot) | at most 30 | nV/rtHz |
| IM3, antenna 1's tones at 12 and 14 MHz, 400 mVppd each at path 1's output | -64.6 (ff_cold, dual-corners) | -60.14 | -52.3 (ss_hot, dual-corners) | at most -40 | dBc |
| Supply current, both paths on | 13.06 (ss_cold, dual-corners) | 20.61 | 32.56 (ff_hot, dual-corners) | at most 24 at tt | mA |
| DUAL stepped low, high and low, antenna 1's tone back within 1 % and 1 degree | 0.29 (ff_hot, dual-corners) | 0.37 | 0.57 (ss_cold, dual-corners) | at most 5 | us |

The trim took the same codes as for the filter alone (6, 2, 1, 14 and 12 at tt, ss_cold, ss_hot, ff_cold and ff_hot), and path 2 at path 1's code stays within 0.07 % of path 1's edges and 0.003 dB of its ripple at every corner, the difference being the open holds on path 2's outputs. The gain at the summed pins is the filter's own gain less 6 dB, so it leans to +0.43 dB at the slow corners and -0.40 dB at the fast ones. The noise is read as antenna 1's receiver reads it, at +13 MHz of the complex output, through a noiseless quadrature combiner on the summed pins. The I pin alone, which cannot tell +13 from -13 MHz and so counts path 2's noise at full density, reads 33.4 nV/rtHz at tt and 39.2 at ss_hot. The 27.69 nV/rtHz at ss_hot is what the filter's own 26.88 gives with the 6.6 nV/rtHz of R_P/2 (1 kOhm on each summed pin at 125 C) added in quadrature.

The supply row is a budget for tt, like the specification's supply current. At ff_hot both paths draw 32.56 mA, twice the filter's 16.3 mA.

The model gives the image and crosstalk over 10,000 samples (doc/model.md). With capacitor and resistor mismatch drawn for both paths and for R_P (no MOS mismatch), `make yield` on commit cb2dfa6 gives both antennas an image of at least 30 dB in every sample (worst 31.29 dB, mean 31.37 dB) and crosstalk under -40 dB in every sample (worst -43.6 dB, mean -55.6 dB).

The response of both antennas at the summed pins at tt, each at both signs of frequency (the same-frequency part of I + jQ for a 1 V quadrature source on one antenna):

![Both antennas at the summed pins](response_dual.png)

## Control logic

fx_ctrl drives TW[k] = EN and CODE[k], TN[k] = EN and RANGE and CODE[k], and FN = EN and RANGE into the switches of the twelve banks. With EN low every switch is open whatever RANGE and CODE hold, so the control pins may be unknown or floating while the filter is disabled. Through the stock OpenROAD flow, with the outputs loaded by the switch gates and a 50 MHz register clock on the pins, it routes with no violation and keeps 6.18 ns of slack at the slow corner and 7.25 ns at the fast one, with a 5 % derate (doc/logic.md).

fx_pair decodes the dual receiver's EN and DUAL pins into EN1, EN2 and HOLD. It routes with no violation and keeps 6.50 ns of slack at the slow corner and 7.38 ns at the fast one, with HOLD loaded by the gates of fx_sum's switches (doc/logic.md).

## Limitations

- The stretch rows of the specification are not met: image rejection is 31.10 dB worst against 34 dB, and noise is 26.88 nV/rtHz worst against 20 nV/rtHz.
- The banks' drawn capacitance between A and B reads up to +1.14 % over its designed value (fx_capbank2, wide range, CODE 0), against the 1 % of the locked row bank_capacitance, which stands open. The open switches' own drain-to-source metal and the fixed MIM's fringe account for it (doc/design_notes.md, Capacitor banks). The trim absorbs the shift, and every code still keeps one code in hand at either end of the array.
- The filter's benches simulate the banks with each hold's rppd segments joined into one resistor (foulex/chains.py), which moves the band edges by about 0.1 % against Magic's full netlist.
- At the hot corners the power-down current rises to 10.5 uA (ff_hot), mostly the off current of the amplifiers' second-stage loads and tails.
- The decoder runs from its gate netlist, and the decoder's timing counts an estimated 1 mm of wiring on each output. The analog blocks are drawn one by one, and no layout of the whole filter exists.
- The IM3 row holds each tone at 400 mVppd at the output. Larger signals were not simulated.
- fx_sum is not drawn. Its wiring is an estimate (300 um from each path's output, 100 um to each summed pin), and no layout of the whole receiver exists.
- The summed pins' common mode swings by up to 0.37 V for about 0.5 us after a DUAL edge while path 2 starts or runs down (Dual-antenna receiver).
- Both paths on draw 32.56 mA at ff_hot, against the 24 mA that the dual_supply row holds at tt.
- The model's dual crosstalk leaves out MOS mismatch between the I and Q amplifiers.
- The decoder fx_ctrl drives its switch gates with size-1 cells past their 0.3 pF limit in the whole-circuit benches (FN carries 2.93 pF), which the routed flow buffers and the simulated gate netlist does not. It stands in signoff/pending.
