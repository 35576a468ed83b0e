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

| Block | Contents | Count |
|---|---|---|
| fx_amp | two-stage Miller OTA with its CMFB and bias branch, drawn (19,379 um2) | 6 |
| fx_capbank | MIM bank: a fixed part, four binary bits and a x3 narrow copy of both, NMOS switches at the virtual ground | 12 |
| fx_bias | constant-gm reference with start-up, cascoded mirror, power-down and the VCM divider | 1 |
| fx_ctrl | switch decoder in the kit's standard cells | 1 |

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

Raise EN after VDD is up, or hold it high through the supply ramp. The reference, the common-mode loops and the VCM divider settle within the start-up figure of the table below, measured from EN's edge until every output common mode is within 20 mV of its final value and every differential output within 20 mV of zero. With EN low the bias and the VCM divider are off and every bank switch is open. The power-down current at every corner is given under Performance. At tt most of it is the 0.4 VDD divider of the start-up rescue pair in each amplifier, which EN does not switch.

### Choosing the range and the code

RANGE 0 selects the wide range and RANGE 1 the narrow range, which multiplies every integrating capacitance by four. Each bank holds a fixed part of 0.76 of its nominal capacitance and four binary bits of 0.036, 0.072, 0.144 and 0.288, so CODE 0 gives 0.76 and CODE 15 gives 1.30 of nominal, an LSB of 3.6 % of nominal. A higher code lowers the band. The nominal capacitance is defined with the amplifiers in place at tt, where the band centres near CODE 7.

The trim rule takes the code with the least of max(ripple / 1.5 dB, abs(lower edge error) / 8 %, abs(upper edge error) / 8 %), with ripple taken over the nominal passband and each edge where the gain first reaches its passband maximum less 0.6 dB. The filter has no calibration of its own, so the receiver chooses the code, for example from a response measured at production test. The codes that the trim took in the sign-off run, on the transistor-level filter with the extracted amplifier, are:

| Corner | Process | VDD (V) | Temperature (C) | Wide | Narrow |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | 7 | 7 |
| ss_cold | ss, rppd and cap_cmim wcs | 1.08 | -40 | 2 | 2 |
| ss_hot | ss, rppd and cap_cmim wcs | 1.08 | 125 | 1 | 1 |
| ff_cold | ff, rppd and cap_cmim bcs | 1.32 | -40 | 14 | 14 |
| ff_hot | ff, rppd and cap_cmim bcs | 1.32 | 125 | 13 | 13 |

Every corner keeps at least one code in hand at either end of the array. CODE and RANGE may be changed while the filter runs. The modes bench steps all four code bits from 0 to 15 and then RANGE from 0 to 1 with the filter enabled, and no output leaves the 20 mV band (each bank switch closes on both halves of an integrator alike, so a step moves only the output common mode, by 4.3 to 14.1 mV in the same sign-off run, and the differential outputs by less than 0.1 mV).

## Performance

The table gives every row of the specification and of the project's own configuration, with its least and greatest figure over the five corners and its typical figure (at tt), from the `.ci/run` on a fresh clone of commit 033baee. The analog rows are simulated on the transistor-level filter with the extracted fx_amp in all six positions, and fx_capbank, fx_bias and the decoder's cells from their schematics with junction areas. The corners are tt (1.2 V, 27 C), ss_cold and ss_hot (ss with rppd and cap_cmim at wcs, 1.08 V, -40 and 125 C) and ff_cold and ff_hot (ff with rppd and cap_cmim at bcs, 1.32 V, -40 and 125 C). Every trimmed figure is taken at the code that the trim chose at that corner. The logic and flow rows have no corner, so their one figure stands in the typical column.

| Parameter | Least | Typical | Greatest | Limit | Unit | Source |
|---|---|---|---|---|---|---|
| Gain at +13 MHz, whole circuit in transient | 5.603 (ff_cold) | 6.05 | 6.457 (ss_hot) | at least 5, at most 7 (5.5 to 6.5 at tt) | dB | filter, fx_amp extracted |
| Wide-range ripple, 4.7 to 21.3 MHz | 0.5689 (ff_hot) | 0.5696 | 0.862 (ss_cold) | at most 1.5 | dB | filter, fx_amp extracted |
| Wide-range lower band edge, error against 4.7 MHz | -1.436 (tt) | -1.436 | 6.285 (ss_cold) | at least -8, at most 8 | % | filter, fx_amp extracted |
| Wide-range upper band edge, error against 21.3 MHz | 0.2853 (tt) | 0.2853 | 1.259 (ss_hot) | at least -8, at most 8 | % | filter, fx_amp extracted |
| Narrow-range lower band edge, error against 1.175 MHz | -0.2694 (ss_cold) | -0.1884 | 1.303 (ss_hot) | at least -8, at most 8 | % | filter, fx_amp extracted |
| Narrow-range upper band edge, error against 5.325 MHz | -1.821 (ss_hot) | -0.9156 | 0.9953 (ff_cold) | at least -8, at most 8 | % | filter, fx_amp extracted |
| Image rejection, gain at +13 MHz over gain at -13 MHz, 30 mismatch samples at tt | 30.85 | mean 31.53 | 31.95 | at least 30 (stretch 34) | dB | filter, fx_amp extracted |
| Input-referred noise at 13 MHz, source resistance excluded | 19.92 (ff_cold) | 23.05 | 26.83 (ss_hot) | at most 30 (stretch 20) | nV/rtHz | filter, fx_amp extracted |
| Two-tone IM3, 12 and 14 MHz, each 400 mVppd at the output | -65.53 (ff_cold) | -60.7 | -52.47 (ss_hot) | at most -40 | dBc | filter, fx_amp extracted |
| Worst differential-loop phase margin, every amplifier in place, both ranges | 61.51 (ff_cold) | 66.36 | 70.33 (ss_hot) | at least 55 | deg | filter, fx_amp extracted |
| Worst common-mode-loop phase margin, every amplifier in place, both ranges | 55.05 (ff_hot) | 58.82 | 65.27 (ss_cold) | at least 50 | deg | filter, fx_amp extracted |
| Enable to settled output common mode and offset, within 20 mV | 1.009 (ff_hot) | 1.507 | 1.909 (ss_cold) | at most 5 | us | filter, fx_amp extracted |
| Supply current, enabled, no signal (tt only, other corners below) |  | 10.31 |  | at most 12 | mA | filter, fx_amp extracted |
| Model minus transistors, gain at +13 MHz | 0.0008028 (ss_cold) | 0.004035 | 0.004035 (tt) | at least -0.5, at most 0.5 | dB | model against the filter, fx_amp extracted |
| Logic bench mismatches against its reference model |  | 0 |  | at most 0 |  | Icarus, RTL and gate netlist |
| Outputs unknown after the enable-low start, in Icarus |  | 0 |  | at most 0 |  | Icarus, RTL and gate netlist |
| Routing and DRC violations of the control logic |  | 0 |  | at most 0 |  | routed fx_ctrl |
| Worst setup or hold slack of the control logic, slow corner |  | 6.182 |  | at least 0 | ns | routed fx_ctrl |
| Worst setup or hold slack of the control logic, fast corner |  | 7.251 |  | at least 0 | ns | routed fx_ctrl |
| Wide-range ripple without C_a and C_p, for comparison (project's row, stretch) | 3.611 (ff_cold) | 20.55 | 31.85 (ss_hot) | at most 1.5 | dB | filter, fx_amp extracted |
| CODE 0 to 15, then RANGE 0 to 1, while enabled, to settled outputs within 20 mV (project's row) | 0 (every corner) | 0 | 0 (every corner) | at most 5 | us | filter, fx_amp extracted |

Supply current and power-down current at every corner, from the same run (enabled: the start-up bench's operating point in the wide range at CODE 7; power-down: the modes bench, mean VDD current 19 to 20 us after EN falls, with IBIAS fed from its own source):

| Corner | Enabled (mA) | Power-down (uA) |
|---|---|---|
| tt | 10.31 | 35.9 |
| ss_cold | 6.53 | 28.5 |
| ss_hot | 11.26 | 43.9 |
| ff_cold | 10.27 | 42.1 |
| ff_hot | 16.29 | 184.7 |

The specification holds the supply current at tt only (at most 12 mA). The constant-gm reference sets the amplifier currents to follow 1/R of rppd and the transistors' thresholds, so the current is lowest at ss_cold and highest at ff_hot. About 30 uA of the power-down current at tt is the 0.4 VDD divider of the rescue pair in the six amplifiers, which EN does not switch, and at ff_hot leakage adds the rest.

The filter model (doc/model.md) gives the image rejection over far more mismatch samples than the transistor benches can run. With capacitor and resistor mismatch drawn from the kit's mismatch models for the devices as drawn (no MOS mismatch), `make yield` at tt, run on a fresh clone of commit 033baee, gives:

| Figure | Model, 10,000 samples at tt |
|---|---|
| image rejection at least 30 dB | 100.00 % of samples |
| image rejection at least 34 dB | 0 % |
| worst and mean image rejection | 30.31 dB, 31.59 dB (sigma 0.24 dB) |
| wide-range ripple, median and worst | 0.576 dB, 0.621 dB |

## Curves

The plots are drawn by `make plots` from the sign-off run named above and from the set that `make yield` leaves, and each says so in its footnote.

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

The drawn amplifier, 19,379 um2, drawn by `make layout` (layout/fx_amp.py):

![fx_amp layout](fx_amp_layout.png)

## Control logic

fx_ctrl drives TW[k] = EN and CODE[k], TN[k] = EN and RANGE and CODE[k], and FN = EN and RANGE into the switches of the twelve banks. With EN low every switch is open whatever RANGE and CODE hold, so the control pins may be unknown or floating while the filter is disabled. Through the stock OpenROAD flow, with the outputs loaded by the switch gates and a 50 MHz register clock on the pins, it routes with no violation and keeps 6.18 ns of slack at the slow corner and 7.25 ns at the fast one, with a 5 % derate (doc/logic.md).

## Limitations

- The stretch rows of the specification are not met: image rejection is 30.85 dB worst against 34 dB, and noise is 26.83 nV/rtHz worst against 20 nV/rtHz.
- The power-down current is tens of microamperes (table above), because the rescue pair's divider in each amplifier is not switched by EN.
- Only fx_amp is drawn. fx_capbank and fx_bias run from their schematics with estimated wire loads, the decoder runs from its gate netlist, and the decoder's timing counts an estimated 1 mm of wiring on each output.
- The IM3 row holds each tone at 400 mVppd at the output. Larger signals were not simulated.
