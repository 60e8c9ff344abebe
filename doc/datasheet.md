# beadriver datasheet

beadriver drives a 12-bit SAR converter's sampling capacitor from a single-ended signal. It inverts the
signal with a gain of -1 or -4, chosen by one logic pin, around a common-mode level that you supply, and
it delivers 1 Vpp into 10 kOhm to VCM in parallel with 20 pF. A second pin selects a gain of -16 for
small DC sensor signals, with a chopped input stage whose offset cancels when you average one conversion
from each chopper state. Another pin powers it down. It runs from 1.62 to 1.98 V between -40 and 85 C on
sky130, and is built from transistors throughout: a three-stage nested-Miller core with an input pair of
composite transistors and a class-AB output, two res_high_po ladders, a transmission-gate range switch,
a self-timed chopper driver and a small sequencer of the kit's standard cells.

## Pins

| pin | direction | use |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| IREF | input | 10 uA pushed into the pin from VDD; every bias current is a copy of it |
| VCM | input | common mode, VDD/2, from a reference of low source resistance (operating conditions); it sets the input pair's level and the output's centre |
| VIN | input | signal; its input resistance depends on the range (table below) |
| VOUT | output | VCM - G (VIN - VCM), with G = 1, 4 or 16 |
| RANGE | input | logic level on VDD: 1 selects -4, 0 selects -1, while X16 is 0 |
| X16 | input | logic level on VDD: 1 selects -16 whatever RANGE is |
| EN | input | logic level on VDD: 1 on, 0 power-down and sequencer reset |
| CHOP | input | logic level on VDD: the chopper state while AUTO is 0 |
| AUTO | input | logic level on VDD: 1 lets the driver toggle the chopper every 256 CLK cycles |
| CLK | input | the converter's clock, up to 32 MHz; used only with AUTO |
| CHOPSTATE | output | logic level on VDD: the chopper state in use |

## Operating conditions

| condition | value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -40 to 85 C |
| reference current | 10 uA into IREF |
| VCM | VDD/2, from an ideal source for every figure here |
| VCM source resistance | at most 6 Ohm in range -4 and 0.89 Ohm in range -16, from the gain error (Using beadriver) |
| signal source | 50 Ohm or less |
| load | 10 kOhm to VCM in parallel with 20 pF to VSS |
| output | 1 Vpp around VCM |

## Using beadriver

Drive VIN from a source of 50 Ohm or less. The chain's input resistor is part of the gain, so a higher
source resistance lowers it: the gain is -80 kOhm / (20 kOhm + Rs) in range -4 and -50 kOhm / (50 kOhm +
Rs) in range -1. RANGE is a static logic input; after you change it, allow the range switching time
below before you sample. The driver holds a load of up to 100 pF, with the settling and overshoot
given below.

Hold VCM at mid-supply. Every figure in this datasheet is taken with VCM from an ideal source. The 10 kOhm
load returns its current through VCM's source resistance R, and VCM is the input pair's reference, so the
loop carries that drop to the output and the gain's magnitude rises by about (1 + G) R / 10 kOhm, which is
0.05% per Ohm in range -4. In the whole run of commit 6f931fd the range -4 gain error's mean + 3 sigma
over 30 samples is highest at ss, 1.62 V, 85 C, at +0.193% (mean -0.019%, sigma 0.070%), so a source
resistance of at most 6 Ohm keeps it within 0.5% at every locked corner. In range -16 the relation gives
0.17% per Ohm, and the same run's highest mean + 3 sigma, +0.348% at ff, 1.98 V, -40 C, sets the bound at
0.89 Ohm.

Set X16 high for the -16 range. A change of X16 settles several times more slowly than a change of RANGE,
because the -16 range's loop is slower, so allow for it before you sample. The -16 range's input resistor
is one 20 kOhm unit of its own ladder, so the input resistance is about 4.5 kOhm and a 50 Ohm source
lowers the gain by about 1.1%. The gain is therefore stated from the VIN pin. The idle ladders stay
connected in every range, and the input resistance of each range is:

| range | tt | ss, 1.62 V, -40 C | ss, 1.62 V, 85 C | ff, 1.98 V, -40 C |
|---|---|---|---|---|
| -1 | 38.6 kOhm | 42.6 kOhm | 45.3 kOhm | 32.1 kOhm |
| -4 | 15.4 kOhm | 17.0 kOhm | 18.1 kOhm | 12.8 kOhm |
| -16 | 4.54 kOhm | 5.01 kOhm | 5.33 kOhm | 3.77 kOhm |

These are the means of 30 mismatch samples of the dc bench at each corner in the whole run of commit
6f931fd.

In range -16 the input stage's offset reaches the output multiplied by 17, so the input stage is chopped.
Take one conversion with CHOPSTATE low and one with CHOPSTATE high, and average them: the input stage's
offset changes sign between the two and cancels, to the residual given below. Each conversion alone still
carries the whole offset. After each change of the chopper state wait for the chopper settling time below
before you sample. You can toggle CHOP yourself between conversions with AUTO low, or set AUTO high, run
CLK and read the state from CHOPSTATE: the driver then toggles the state every 256 CLK cycles, starting low
two clock edges after AUTO rises. Chopping is optional in ranges -1 and -4, where every figure holds with
CHOP held at either level. Inside the driver a self-timed cell orders each toggle: the input chopper
opens, the drain choppers swap before either lets go, and the input chopper closes on the new state, all
within about 40 ns and without a clock.

Pull EN low to power the driver down. The bias cell then diverts the reference current to VSS, so your
reference source keeps its compliance, and every bias line and both output devices are held off, and the sequencer's clock is gated off. VOUT is
then left to the resistor chain, which ties it to VIN. After EN rises, allow the wake-up time below
before you sample.

Every figure below comes from simulation of the transistors in ngspice with the kit's models, with the
core drawn in Magic and extracted with its capacitances, and the bias cell, chain and range switch from
their schematics with junction areas and estimated wire loads. The corners are typical (tt, 1.8 V, 27 C),
slow at 1.62 V and -40 C, slow at 1.62 V and 85 C, and fast at 1.98 V and -40 C. A column marked "model"
comes from the Verilog-A model of the core, fitted at the same corner.

## Electrical characteristics

Conditions unless stated: the load, source, reference current and VCM of the operating conditions, a 1 V
output step or a 1 Vpp output, CHOP held low and CLK held. Min and max are taken over the four locked
corners, typ at tt. The figures come from the whole run `signoff run signoff/beadriver.toml` of commit
6f931fd (2026-12-25, made by `bash .ci/run` on a clean clone), and the generated tables in the datasheet
tables document hold every figure with its corner. "Extracted" marks a figure simulated with the drawn
core's extracted netlist, "model" one that comes from the Verilog-A model fitted in that run.

| parameter | conditions | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| open-loop DC gain | core loaded as in the driver | 111.3 | 115.6 | 119.6 | dB | extracted |
| gain-bandwidth | fitted to the loop gain, range -4 | 4.607 | 5.97 | 8.072 | MHz | model fit to extracted |
| unity-gain frequency of the loop | range -1 | 2.147 | 2.78 | 3.733 | MHz | extracted |
| unity-gain frequency of the loop | range -4 | 0.9169 | 1.189 | 1.608 | MHz | extracted |
| phase margin | range -1 | 55.76 | 58.47 | 60.52 | deg | extracted |
| phase margin | range -4 | 74.21 | 76.47 | 77.05 | deg | extracted |
| phase margin | range -16 | 95.63 | 96.97 | 100.6 | deg | extracted |
| gain margin | range -1 | 12.97 | 14.19 | 15.77 | dB | extracted |
| gain margin | range -4 | 18.4 | 19.18 | 20.13 | dB | extracted |
| inner Miller loop, lower gain margin | range -1, output at VCM and 0.5 V either side | 12.28 | 14.5 | 19.13 | dB | extracted |
| settling to 0.1% | range -4, 1 V step, worse edge | 0.5714 | 0.7613 | 0.9766 | us | extracted |
| settling to 1%, 100 pF load | range -1, 20 mV step | 0.2168 | 0.2303 | 0.2996 | us | extracted |
| overshoot, 100 pF load | range -1, 20 mV step | 5.51 | 7.586 | 13.18 | % | extracted |
| slew rate, rising | range -4, 1 V step, 20 to 80% | 2.672 | 3.373 | 4.217 | V/us | extracted |
| slew rate, falling | range -4, 1 V step, 20 to 80% | 2.66 | 3.268 | 4.058 | V/us | extracted |
| THD, harmonics 2 to 5 | range -1, 1 Vpp, 10 kHz | -139.6 | -131.1 | -125.1 | dBc | extracted |
| THD, harmonics 2 to 5 | range -4, 1 Vpp, 10 kHz | -129.4 | -122.9 | -117.1 | dBc | extracted |
| THD, harmonics 2 to 5 | range -1, 1 Vpp, 100 kHz | -102.7 | -96.76 | -87.57 | dBc | extracted |
| THD, harmonics 2 to 5 | range -4, 1 Vpp, 100 kHz | -95.14 | -89.17 | -79.87 | dBc | extracted |
| gain error, mean | range -4, against -80k / (20k + 50 Ohm) | -0.132 | -0.066 | -0.019 | % | extracted |
| gain error, sigma | range -4, 30 mismatch samples | 0.070 | 0.071 | 0.071 | % | extracted |
| gain error, mean -/+ 3 sigma | range -4, worst over the corners | -0.343 | | 0.193 | % | extracted |
| gain error, mean -/+ 3 sigma | range -16, from the VIN pin, against -16 | -0.298 | | 0.348 | % | extracted |
| input offset, mean | tt, 30 mismatch samples | | -0.45 | | mV | extracted |
| input offset, sigma | tt, 30 mismatch samples | | 1.75 | | mV | extracted |
| input offset, mean -/+ 3 sigma | tt | -5.69 | | 4.80 | mV | extracted |
| chopped residual offset, mean -/+ 3 sigma | range -16, mean of the two states, input-referred | -71.2 | | 66.0 | uV | extracted |
| settling after a CHOP edge, into 0.2 mV | range -16, worst of 30 samples at tt and ss, 85 C | | | 4.51 | us | extracted |
| supply current | no signal, CLK held | 0.3784 | 0.517 | 0.5697 | mA | extracted |
| output stage quiescent current | over 1.62 to 1.98 V, from its 1.80 V value | 9.589 | 10.03 | 14.43 | % | extracted |
| supply current, power-down | EN low, CLK at 16 MHz, sequencer from the kit cells' schematic netlists without layout capacitance or routing, so a lower bound | 0.1005 | 0.2192 | 0.3616 | uA | extracted |
| wake-up time | EN rising to VOUT within 1 mV, range -4, VOUT at VCM + 0.5 V | 0.7103 | 0.883 | 1.093 | us | extracted |
| output noise, 10 Hz to 1 MHz | range -4, estimate from .noise | 100.7 | 126.1 | 148.9 | uVrms | extracted |
| PSRR, input-referred | range -1, 1 kHz | 67.61 | 69.97 | 72.75 | dB | extracted |
| PSRR, input-referred | range -1, 100 kHz | 28.24 | 30.53 | 33.23 | dB | extracted |
| PSRR, input-referred | range -4, 1 kHz | 71.48 | 73.81 | 76.54 | dB | extracted |
| PSRR, input-referred | range -4, 100 kHz | 32.07 | 34.34 | 36.99 | dB | extracted |
| output swing, DC | range -1, slope within 0.1% of the chain's | 1.593 | 1.773 | 1.95 | Vpp | extracted |
| overload recovery to 0.1% | range -4, 3 us at 50% past a rail, worse rail | 0.6948 | 0.9073 | 1.126 | us | extracted |
| range switching time to 0.1% | RANGE toggled with X16 low, input at VCM - 0.1 V, worse direction | 0.4978 | 0.6909 | 0.9096 | us | extracted |
| model settling against transistors | range -4, as the settling row | 2.198 | 2.524 | 4.827 | % | model |

The supply current is 0.517 mA at tt and 0.570 mA at ff, 1.98 V, -40 C, with the sequencer's clock held.
The gain error's sigma is 0.071% at every corner, and its mean lies between -0.132% (ff, -40 C) and
-0.019% (ss, 85 C); the idle -16 ladder's load on VIN moved the mean by about -0.07% at tt. The input
offset is stated at typical, as the specification states it, and with CHOP low: with CHOP high it has
the same size and the opposite sign. The chopped residual is the mean of the two states' offsets. The
DC output swing reaches within 10 to 20 mV of either rail, because at DC the loop's gain still holds the
transfer where the output devices leave saturation. At speed, plan on the 1 Vpp that the distortion
figures are given for. The PSRR is the gain from VIN over the gain from VDD, with VCM held clean. Two
figures miss the driver's own targets since the chopper was added, and stay open: the 100 pF step's
overshoot reaches 13.2% at ff, 1.98 V, -40 C (target 10%), and THD at 100 kHz in range -4 reads -79.9 dBc
at ss, 1.62 V, 85 C (target -80 dBc).

### Power-down

With EN low and CLK running at 16 MHz the driver draws at most 0.36 uA from VDD at the four corners in
the whole run of commit 6f931fd, but the lvt output PMOS, held off with its gate at VDD, leaks through its
short channel when hot. That run and the crossings simulate the sequencer from the kit cells' schematic
netlists, without their layout capacitance or the routing, so the clock's share (about 0.1 uA in that
run) is a lower bound, and so is each current in this section. The crossings record (`make crossings`,
commit 6f931fd, CLK at 16 MHz) reads:

| corner | VDD current, EN low |
|---|---|
| tt, 1.8 V, -40 C | 0.11 uA |
| tt, 1.8 V, 85 C | 2.8 uA |
| ss, 1.98 V, 85 C | 0.43 uA |
| ff, 1.62 V, 85 C | 18.3 uA |
| fs, 1.62 V, 85 C | 37.9 uA |

Plan the power budget of a hot, idle system on these figures, not on the locked corners' 0.36 uA. The
reference current keeps flowing in power-down, into VSS through the bias cell's switch. The wake-up time
from EN's rising edge to VOUT within 1 mV of its final value is 1.09 us at worst over the corners and
1.06 us over the crossings.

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
lies within 8 dB of the transistors at 50 and 200 kHz, but at 10 kHz at tt, ss, 85 C and ff, -40 C it
reads 11 to 23 dB below them, so take the 10 kHz figures from the transistors (the table above). Below
5 kHz the model's curve flattens at -127 to -152 dBc, where its distortion is held down by the whole DC
loop gain; no transistor point was run there. On the transistors THD rises about 40 dB a decade above
50 kHz. At 200 kHz, range -4 reads -66.7 dBc on the transistors at ss, 1.62 V, 85 C, so keep the signal
band under about 100 kHz where 12-bit linearity matters (-80.7 dBc there at worst). These curves come
from `make thd-sweep`, run at commit 31d9864 on 2026-12-25.

![THD over frequency](thd_sweep.png)

## The behavioural model

`make model` compiles `models/beadriver.va` with OpenVAF. The model stands in for the core (ports VDD,
VSS, INP, INN, VOUT, with NBIAS, NCAS, PBIAS and PD left to the bias cell, and GN and the Cm2 branch's
end held by a resistor) inside the real chain, switch and load. It holds an open-loop gain with a dominant pole, a non-dominant complex pair and one real pole
above, slew limits in both directions with a fitted knee, the output stage's second and third order terms
about mid-supply, an input offset and the core's supply current. The model bench fits every parameter at
a corner from runs of the transistors at that corner: the loop gain for the gain and poles, a DC sweep
for the polynomial, offset and current, a large step for the slew, and the THD at 100 kHz for the corner
above which the output stage's Miller loops stop suppressing its distortion. To use the model, run
`signoff sim signoff/beadriver.toml model --corner CORNER` and take the `.model` card it writes
(core_model.spice in the bench's run folder). Its settling time in range -4 matches the transistors'
within 3.3% at every locked corner. The model has no power-down: it stands for the core with EN high.

## Layout

The core (the three stages with the choppers, Cm1, Cm2, the nulling NMOS and the power-down switches) is
drawn in Magic and measures 23,105 um2. The input pair is common-centroid in two rows inside its own deep
n-well, the lvt mirror load in four rows beside it, the input chopper above the load, the drain choppers
and cascodes in the PMOS well, Cm1 is four 24 x 24 um plates over stages 2 and 3, and Cm2, two 22 x 22 um
plates, stands beside the output NMOS. The bias cell, the ladders, the range switch and the chopper
driver are not drawn yet, and the logic has a routed layout from the OpenROAD flow that is not placed
beside the analog blocks yet.

![core layout](core_layout.png)

## Limits of these figures

- The kit's res_high_po model has no voltage coefficient, so the chain's own distortion is not simulated.
  Expect the measured THD of a fabricated part to sit above the transistor figures here at low frequency.
- Output noise is an estimate from a small-signal `.noise` analysis on the schematic's devices and the
  extracted core; ngspice's devices make no noise in a transient run.
- Mismatch is a 30-sample Monte Carlo run with fixed seeds at each corner, so a mean plus three sigma is
  an estimate of the tail, not a yield.
- The bias cell, ladders, range switch and chopper driver are not drawn, so their wiring is estimated,
  not extracted.
- The core's extraction holds capacitance only, without wire resistance.
- With 100 pF of load the 20 mV step's overshoot reaches 13.2% at ff, 1.98 V, -40 C against the
  driver's 10% target since the chopper was added, and the crossings record reads 23.2% at ss, 1.62 V,
  -40 C with the kit's low resistance and capacitance. Keep the load at 20 pF, or allow for that ringing,
  when the process runs fast or its capacitors low.
- The THD curves over frequency come from the model, whose output stage distortion is fitted at 100 kHz;
  the transistor points beside them show where model and transistors agree.
