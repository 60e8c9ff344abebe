# beadriver datasheet

beadriver drives a 12-bit SAR converter's sampling capacitor from a single-ended signal. It inverts the
signal with a gain of -1 or -4, chosen by one logic pin, around a common-mode level that you supply, and
it delivers 1 Vpp into 10 kOhm to VCM in parallel with 20 pF. It runs from 1.62 to 1.98 V between -40 and
85 C on sky130, and is built from transistors throughout: a three-stage nested-Miller core with an input
pair of composite transistors and a class-AB output, a res_high_po feedback chain and a transmission-gate
range switch.

## Pins

| pin | direction | use |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| IREF | input | 10 uA pushed into the pin from VDD; every bias current is a copy of it |
| VCM | input | common mode, VDD/2, from a low-impedance reference; it sets the input pair's level and the output's centre |
| VIN | input | signal; its input resistance is 20 kOhm in range -4 and 50 kOhm in range -1 |
| VOUT | output | VCM - G (VIN - VCM), with G = 1 or 4 |
| RANGE | input | logic level on VDD: 1 selects -4, 0 selects -1 |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current | 10 uA into IREF |
| VCM | VDD/2 |
| signal source | 50 Ohm or less |
| load | 10 kOhm to VCM in parallel with 20 pF to VSS |
| output | 1 Vpp around VCM |

## Using beadriver

Drive VIN from a source of 50 Ohm or less. The chain's input resistor is part of the gain, so a higher
source resistance lowers it: the gain is -80 kOhm / (20 kOhm + Rs) in range -4 and -50 kOhm / (50 kOhm +
Rs) in range -1. Hold VCM at mid-supply from a reference that can absorb the load's current, since the 10
kOhm load returns to it. RANGE is a static logic input; after you change it, allow the range switching
time below before you sample.

Every figure below comes from simulation of the transistors in ngspice with the kit's models, with the
core drawn in Magic and extracted with its capacitances, and the bias cell, chain and range switch from
their schematics with junction areas and estimated wire loads. The corners are typical (tt, 1.8 V, 27 C),
slow at 1.62 V and -40 C, slow at 1.62 V and 85 C, and fast at 1.98 V and -40 C. A column marked "model"
comes from the Verilog-A model of the core, fitted at the same corner.

## Electrical characteristics

Conditions unless stated: the load, source, reference current and VCM of the operating conditions, a 1 V
output step or a 1 Vpp output. Min and max are taken over the four locked corners, typ at tt. The figures
come from the whole run `signoff run signoff/beadriver.toml` of commit 247d9bb (2026-12-25, 12:52 UTC).
"Extracted" marks a figure simulated with the drawn core's extracted netlist, "model" one that comes from
the Verilog-A model fitted in that run.

| parameter | conditions | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| open-loop DC gain | core loaded as in the driver | 110.6 | 114.5 | 118.0 | dB | extracted |
| gain-bandwidth | fitted to the loop gain, range -4 | 4.63 | 5.97 | 8.05 | MHz | model fit to extracted |
| unity-gain frequency of the loop | range -1 | 2.21 | 2.85 | 3.81 | MHz | extracted |
| unity-gain frequency of the loop | range -4 | 0.92 | 1.19 | 1.61 | MHz | extracted |
| phase margin | range -1 | 65.1 | 69.6 | 70.7 | deg | extracted |
| phase margin | range -4 | 78.3 | 81.2 | 81.4 | deg | extracted |
| gain margin | range -1 | 17.2 | 17.3 | 17.7 | dB | extracted |
| gain margin | range -4 | 21.7 | 22.6 | 22.9 | dB | extracted |
| settling to 0.1% | range -4, 1 V step, worse edge | 0.64 | 0.85 | 1.07 | us | extracted |
| slew rate, rising | range -4, 1 V step, 20 to 80% | 2.52 | 3.17 | 4.02 | V/us | extracted |
| slew rate, falling | range -4, 1 V step, 20 to 80% | 2.52 | 3.09 | 3.88 | V/us | extracted |
| THD, harmonics 2 to 5 | range -1, 1 Vpp, 10 kHz | -135.9 | -131.5 | -127.7 | dBc | extracted |
| THD, harmonics 2 to 5 | range -4, 1 Vpp, 10 kHz | -127.2 | -123.3 | -119.4 | dBc | extracted |
| THD, harmonics 2 to 5 | range -4, 1 Vpp, 100 kHz | -95.2 | -89.1 | -79.7 | dBc | extracted |
| gain error, mean | range -4, against -80k / (20k + 50 Ohm) | -0.049 | 0.001 | 0.038 | % | extracted |
| gain error, sigma | range -4, 30 mismatch samples | 0.049 | 0.050 | 0.050 | % | extracted |
| gain error, mean -/+ 3 sigma | range -4, worst over the corners | -0.198 | | 0.186 | % | extracted |
| input offset, mean | tt, 30 mismatch samples | | 0.25 | | mV | extracted |
| input offset, sigma | tt, 30 mismatch samples | | 1.80 | | mV | extracted |
| input offset, mean -/+ 3 sigma | tt | -5.16 | | 5.66 | mV | extracted |
| supply current | no signal | 0.324 | 0.484 | 0.555 | mA | extracted |
| output noise, 10 Hz to 1 MHz | range -4, estimate from .noise | 101.8 | 125.5 | 146.3 | uVrms | extracted |
| PSRR, input-referred | range -1, 1 kHz | 55.9 | 69.0 | 71.5 | dB | extracted |
| PSRR, input-referred | range -1, 100 kHz | 27.8 | 30.0 | 32.7 | dB | extracted |
| PSRR, input-referred | range -4, 1 kHz | 60.0 | 73.0 | 75.5 | dB | extracted |
| PSRR, input-referred | range -4, 100 kHz | 31.7 | 34.0 | 36.6 | dB | extracted |
| output swing, DC | range -1, slope within 0.1% of the chain's | 1.59 | 1.78 | 1.96 | Vpp | extracted |
| overload recovery to 0.1% | range -4, 3 us at 50% past a rail, worse rail | 0.87 | 1.09 | 1.35 | us | extracted |
| range switching time to 0.1% | input at VCM - 0.1 V, worse direction | 0.58 | 0.79 | 1.02 | us | extracted |
| model settling against transistors | range -4, as the settling row | 2.8 | 3.0 | 3.3 | % | model |

The supply current at each corner is 0.484 mA at tt, 0.324 mA at ss, 1.62 V, -40 C, 0.419 mA at ss,
1.62 V, 85 C and 0.555 mA at ff, 1.98 V, -40 C. The gain error's mean and sigma over 30 samples at each
corner are 0.001 and 0.050% at tt, 0.025 and 0.050% at ss, -40 C, 0.038 and 0.049% at ss, 85 C, and
-0.049 and 0.050% at ff, -40 C. The input offset is stated at typical, as the specification states it.
The DC output swing reaches within 8 to 14 mV of either rail, because at DC the loop's gain still
holds the transfer where the output devices leave saturation. At speed, plan on the 1 Vpp that the
distortion figures are given for. The PSRR is the gain from VIN over the gain from VDD, with VCM held
clean.

### Loop gain

The loop is broken by a probe at the core's output, so the loop gain includes the chain, the range switch
and the load. The -1 range is the harder one, because its feedback factor is 0.5 against 0.2.

![loop gain in both ranges](loop_gain.png)

### Settling

A 1 V output step in range -4 settles to 0.1% in 0.85 us at typical. Most of the step is slew, at about 3
V/us, and the tail is the closed loop's single dominant pole.

![settling step](settling.png)

### Distortion over frequency

The THD curves come from the core's Verilog-A model inside the transistor-level chain, switch and bias
cell, fitted at each corner; the circles are the extracted transistors at 10, 50 and 200 kHz. The model
lies within 5 dB of the transistors, except at 10 kHz at tt and ff, -40 C, where it reads 7 to 13 dB
below them. Below 5 kHz the model's curve flattens at -135 to -150 dBc, where its distortion is held down by the
whole DC loop gain; no transistor point was run there. On the transistors THD rises about 40 dB a decade above 10 kHz. At 200 kHz, range
-4 reads -66.1 dBc on the transistors at ss, 1.62 V, 85 C, so keep the signal band under about 100 kHz
where 12-bit linearity matters. These curves come from `make thd-sweep`, run at commit 0f28f54 on
2026-12-25.

![THD over frequency](thd_sweep.png)

## The behavioural model

`make model` compiles `models/beadriver.va` with OpenVAF. The model stands in for the core (ports VDD,
VSS, INP, INN, VOUT, with NBIAS, NCAS and PBIAS left to the bias cell) inside the real chain, switch and
load. It holds an open-loop gain with a dominant pole, a non-dominant complex pair and one real pole
above, slew limits in both directions with a fitted knee, the output stage's second and third order terms
about mid-supply, an input offset and the core's supply current. The model bench fits every parameter at
a corner from runs of the transistors at that corner: the loop gain for the gain and poles, a DC sweep
for the polynomial, offset and current, a large step for the slew, and the THD at 100 kHz for the corner
above which the output stage's Miller loops stop suppressing its distortion. To use the model, run
`signoff sim signoff/beadriver.toml model --corner CORNER` and take the `.model` card it writes
(core_model.spice in the bench's run folder). Its settling time in range -4 matches the transistors'
within 3.3% at every locked corner.

## Layout

The core (the three stages, Cm1, Cm2 and the nulling NMOS) is drawn in Magic and measures 13,050 um2. The
input pair is common-centroid in two rows inside its own deep n-well, Cm1 is four 24 x 24 um plates over
stages 2 and 3, and Cm2 stands beside the output NMOS. The bias cell, chain and range switch are not
drawn yet.

![core layout](core_layout.png)

## Limits of these figures

- The kit's res_high_po model has no voltage coefficient, so the chain's own distortion is not simulated.
  Expect the measured THD of a fabricated part to sit above the transistor figures here at low frequency.
- Output noise is an estimate from a small-signal `.noise` analysis on the schematic's devices and the
  extracted core; ngspice's devices make no noise in a transient run.
- Mismatch is a 30-sample Monte Carlo run with fixed seeds at each corner, so a mean plus three sigma is
  an estimate of the tail, not a yield.
- The bias cell, chain and range switch are not drawn, so their wiring is estimated, not extracted.
- The core's extraction holds capacitance only, without wire resistance.
- The THD curves over frequency come from the model, whose output stage distortion is fitted at 100 kHz;
  the transistor points beside them show where model and transistors agree.
