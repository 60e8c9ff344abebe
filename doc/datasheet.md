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
source resistance lowers it: the gain is -80 kOhm / (20 kOhm + Rs) in range -4 and -50 kOhm / (50 kOhm
+ Rs) in range -1. Hold VCM at mid-supply from a reference that can absorb the load's current, since the
10 kOhm load returns to it. RANGE is a static logic input; after you change it, allow the range switching
time below before you sample.

Every figure below comes from simulation of the transistors in ngspice with the kit's models, with the
core drawn in Magic and extracted with its capacitances, and the bias cell, chain and range switch from
their schematics with junction areas and estimated wire loads. The corners are typical (tt, 1.8 V,
27 C), slow at 1.62 V and -40 C, slow at 1.62 V and 85 C, and fast at 1.98 V and -40 C. A column marked
"model" comes from the Verilog-A model of the core, fitted at the same corner.

RUN_PLACEHOLDER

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
