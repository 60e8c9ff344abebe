# beadriver

beadriver is an inverting ADC driver for a 12-bit SAR converter on sky130. One pin selects a gain of -1
or -4, and the driver delivers 1 Vpp into 10 kOhm in parallel with 20 pF from a 1.62 to 1.98 V supply
between -40 and 85 C. A second pin selects a gain of -16 for small DC sensor signals, and in that use the
input stage is chopped globally: its polarity swaps between two states, and the converter averages one
conversion from each. It is built from transistors throughout: an input stage of trapezoidal composite
transistors with three choppers, a nested-Miller three-stage core with a class-AB output, two res_high_po
ladders and a transmission-gate range switch, and a small sequencer synthesised to the kit's standard
cells. An EN pin powers the driver down. The bench supplies a 10 uA reference current, the mid-supply
common-mode voltage and a 50 Ohm signal source.

## Block diagram

```
                 IREF (10 uA in)
                   |
       EN ----> [bias] -- NBIAS NCAS PBIAS PCAS PD --------------------------+
                                                                              |
 VIN -+- R1 20k ---TAPA--- R2 30k ---TAPB--- R3 50k ------------------+--- VOUT --> 10 kOhm to VCM, 20 pF
      |             |                |                                 |
      +- 20k --TAPC-+---- 16 x 20k (chain16) --------------------------+
                |   |                |                                 |
 RANGE, X16 --> [rangesw: gates A, B, C and their decode]              |
                          |                                            |
                         INN --[core]----------------------------------+
                 VCM ----INP   chopped stage1 -> stage2 -> stage3
                                 ^   Cm1: VOUT to OUT1, Cm2 and nulling NMOS: VOUT to GN
                                 |
 CLK, AUTO, CHOP --> [control] --STATE--> [chopdrv] -- IN0 IN1 DRAIN0B DRAIN1B
                         |
                         +--> CHOPSTATE
```

With X16 low, RANGE high closes gate A, so the input resistor is 20 kOhm and the feedback resistor
80 kOhm (gain -4), and RANGE low closes gate B for 50 kOhm and 50 kOhm (gain -1). X16 high closes gate C
whatever RANGE is: one 20 kOhm unit of chain16 is the input resistor and the other sixteen the feedback
resistor (gain -16). The closed gate joins a tap to the core's inverting input and carries no DC current,
so its resistance stays out of the gain. Both ladders stay connected in every range.

With EN low the bias cell diverts IREF to VSS and holds every bias line at its off rail, the core holds GP
at VDD and GN at VSS, so both output devices are off and VOUT is left to the ladders, and the sequencer's
clock is gated off. After EN rises the driver settles within a few microseconds (the powerdown bench below).

| pin | direction | use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 10 uA pushed into the pin |
| VCM | input | mid-supply common mode, VDD/2, from a source resistance of at most 6 Ohm (0.89 Ohm in range -16), because the load's current through it raises the gain (the beadriver datasheet, Using beadriver) |
| VIN | input | signal, from a 50 Ohm source |
| VOUT | output | 1 Vpp around VCM into 10 kOhm to VCM and 20 pF |
| RANGE | input | logic level: 1 selects -4, 0 selects -1, while X16 is 0 |
| X16 | input | logic level: 1 selects -16 whatever RANGE is |
| EN | input | logic level: 1 on, 0 power-down; also resets the sequencer |
| CHOP | input | chopper state from the converter's controller, used while AUTO is 0 |
| AUTO | input | logic level: 1 lets the driver toggle the chopper itself every 256 CLK cycles |
| CLK | input | the converter's clock, up to 32 MHz, used only with AUTO |
| CHOPSTATE | output | the chopper state in use, for the controller that averages each pair of conversions |

| block | file | what it is |
|---|---|---|
| comp_n, comp_p | xschem/comp_n.sch, comp_p.sch | trapezoidal composite, three units at the drain and one at the source |
| stage1 | xschem/stage1.sch | comp_n pair with its body at the common source, comp_p mirror load of pfet_01v8_lvt units under PCAS cascodes, NMOS tail; the input chopper (four lvt NMOS switches) and the pair's and the load's drain choppers (lvt PMOS switches) |
| stage2 | xschem/stage2.sch | two comp_p cells under PCAS cascodes as transconductor into an NMOS mirror that sinks from GN, cascoded fixed sink into GN, plain long PMOS source into GP with its own diode |
| stage3 | xschem/stage3.sch | class-AB push-pull output with a floating pair and two reference stacks; the floating devices and their diodes in two stacked segments |
| bias | xschem/bias.sch | cascoded n mirrors and a plain lvt PBIAS diode from IREF, nothing self-biased; power-down switches and the EN inverter that makes PD |
| chain | xschem/chain.sch | ten equal 10 kOhm res_high_po_5p73 units (2 + 3 + 5), the input and feedback arms in n-wells at VIN and VOUT |
| chain16 | xschem/chain16.sch | seventeen equal 20 kOhm res_high_po_2p85 units (1 + 16) from VIN to VOUT for the -16 range, tapped at TAPC, the input unit in an n-well at VIN and the feedback arm in n-wells at VOUT |
| rangesw | xschem/rangesw.sch | three lvt transmission gates (TAPA, TAPB, TAPC to INN) with NMOS bodies at VSS and PMOS wells at VDD, and the static decode of RANGE and X16 into their enables |
| chopdrv | xschem/chopdrv.sch | self-timed chopper driver: three starved inverter stages into MIM plates and the gates that order each toggle |
| control | rtl/control.sv | the AUTO sequencer in SystemVerilog, synthesised by Yosys to sky130_fd_sc_hd and written as SPICE (`make synth`) |
| core | spice/core.spice, layout/core.tcl | the three stages, Cm1 (four plates), Cm2 (two plates) and the nulling NMOS on cap_mim_m3_1, with GN and the Cm2 branch's end as two ports that the top level joins, and the power-down pulls on GP, GN, OUT1 and BIASP; drawn in Magic Tcl |
| beadriver | spice/beadriver.spice | the top level, with the estimated wire loads of the parts not drawn |

The leaf cells are xschem schematics, and the two levels above them are hand-written SPICE. Every device
size comes from the sizing script in `sizing/`, which applies the ACM relations with a slope factor of
1.25 to kit parameters extracted by its own bench, and prints each size with its reason
(`make sizing`). A test keeps the schematics equal to it. Only the core is drawn; the other blocks are
simulated from their schematics with junction areas and estimated wire loads.

## The -16 range and chopping

X16 high selects a gain of -16 for a DC sensor. The -16 range has its own ladder, chain16, because the
100 kOhm chain's equal units cannot give -16 beside -1 and -4. The idle ladder loads VIN in every range,
so the input resistance depends on the range: about 39, 15 and 4.5 kOhm in ranges -1, -4 and -16 at
typical (the table below has every corner). The -16 gain is stated from the VIN pin. A 50 Ohm source
costs about 1.1% of it, so a sensor with a higher impedance needs a buffer or a calibration of its own.

In range -16 the input stage's offset would be 16 times larger at the output than in range -1, so the
input stage is chopped globally. Three four-switch choppers in stage1 swap the pair's inputs, the pair's
drains and the load's drains between two states. The stage's offset, the pair's and the load's, then
changes sign at the output with the state, and what follows stage1 is not chopped, so its share stays in
both states and is held small by design (stage2's input level OUT1 - MIRROR within 5 mV). There is no
ripple filter and no clocked switch phase. To use it:

1. Take one conversion with CHOPSTATE low and one with CHOPSTATE high.
2. Average the two. The input stage's offset cancels to the residual of the chop rows below.
3. After each toggle, wait for the output to settle before the next conversion (the chop_settling row
   gives the time to 0.2 mV, half an LSB at 1.62 V).

The chopper state comes from CHOP, the controller's own pin, while AUTO is low, or from the sequencer
while AUTO is high. With AUTO high the sequencer toggles the state every 256 CLK cycles, starting low when
AUTO is taken, and reports it on CHOPSTATE, so the controller can pair its conversions without a pin of
its own. CHOP and the state take effect through chopdrv, a self-timed transistor cell that orders every
toggle: the input chopper opens, the drain choppers swap make-before-break so that the drains never float,
and then the input chopper closes on the new phase. Stage1 is therefore never left inverted against its
drains, and every DC level of STATE has one DC state of the switches, so no bench needs a clock.

## The control logic

`control` is one SystemVerilog module (`rtl/control.sv`). EN low resets every register asynchronously,
and CLK reaches the registers only through the kit's clock gate sky130_fd_sc_hd__dlclkp, enabled by EN,
so the registers see no edge in power-down. AUTO passes a two-flop synchroniser, reset by EN, whose
output also releases the count, so the count's release is synchronised. The count is an 8-bit shift
register with de Bruijn feedback that passes all 256 states; it runs on the falling edge, half a period
from the synchroniser's edge, and a one-state decode toggles the state register. With the AUTO pin low
STATE equals CHOP through gates alone, whatever any register holds, because a register has no defined
state in an operating point. CHOPSTATE carries the state from its own output driver.

| port | direction | function |
|---|---|---|
| CLK | in | converter clock, up to 32 MHz, gated by EN |
| EN | in | 0 resets every register; the release is synchronised |
| AUTO | in | 1: the sequencer toggles the chopper every 256 cycles |
| CHOP | in | chopper state from the controller, used while AUTO is 0 |
| STATE | out | to chopdrv: CHOP, or the sequencer's state with AUTO |
| CHOPSTATE | out | the same state, for the converter's controller |

`make synth` runs Yosys (`rtl/synth.tcl`) on the tt Liberty and writes `build/netlist/control.spice`
through `rtl/spice.py`, with the subcircuits of the kit cells that it uses: 11 registers and
404 transistors, which every bench of the driver simulates at its corner. The logic bench
(`benches/logic.py`) runs a self-checking Icarus testbench against a reference model with fixed-seed random
pin sequences, on the RTL and on the synthesised gates, and a reset test that holds EN low and counts any
unknown output. The flow bench (`benches/flow.py`) runs the kit's stock OpenROAD flow on sky130hd with the
configuration in `flow/`, CLK at 31.25 ns, the slow and fast Liberty and a 5% derate. The slow Liberty
(ss, 100 C, 1.60 V) lies below the driver's 1.62 V, so its slack is pessimistic, and the fast Liberty
(ff, -40 C, 1.95 V) stops short of 1.98 V, so the fast hold slack is read at 1.95 V.

## Results

Every figure below comes from the whole run `signoff run signoff/beadriver.toml` of commit 6f931fd, made
by `bash .ci/run` on a clean clone. The commits after it change documents, the chopper's planted fault, the
time-outs and the model bench's DC sweep (51 points in place of 121, settle_err_pct 2.53% at tt against
2.52%), and nothing that the other rows simulate. In that run the core
(the three stages with the choppers, Cm1, Cm2 and the nulling NMOS) is drawn and extracted with its
capacitances, the bias cell, the two ladders, the range switch and the chopper driver are simulated from
their schematics with junction areas and estimated wire loads, and the logic from its synthesised netlist
of kit cells, as transistors, in every bench. Each row holds at the four locked corners: tt (1.8 V, 27 C),
ss at 1.62 V and -40 C, ss at 1.62 V and 85 C, and ff at 1.98 V and -40 C, unless it names fewer. The
worst corner is named, and "extracted core" marks a figure simulated with the drawn core's extracted
netlist. The logic's rows run once, in Icarus or in the OpenROAD flow.

| row | limit | worst | where | from |
|---|---|---|---|---|
| open-loop DC gain | >= 85 dB | 111.32 dB | ss, 85 C | extracted core |
| phase margin, range -1 | >= 45 deg | 55.764 deg | ff, -40 C | extracted core |
| phase margin, range -4 | >= 45 deg | 74.212 deg | ss, -40 C | extracted core |
| gain margin, range -1 | >= 10 dB | 12.975 dB | ff, -40 C | extracted core |
| settling to 0.1%, 1 V step, range -4 | <= 2.5 us | 0.57137 us | ff, -40 C | extracted core |
| THD at 1 Vpp, 10 kHz, range -1 | <= -70 dBc | -125.11 dBc | ss, 85 C | extracted core |
| THD at 1 Vpp, 10 kHz, range -4 | <= -70 dBc | -117.11 dBc | ss, 85 C | extracted core |
| gain error, range -4, mean +/- 3 sigma of 30 samples | <= 0.5% | -0.34348 % | ff, -40 C | extracted core |
| input offset, mean +/- 3 sigma of 30 samples | <= 9 mV | -5.6909 mV | tt | extracted core |
| supply current | <= 0.6 mA | 0.51697 mA | tt | extracted core |
| function from power-up, worst gain error, typical | <= 0.5% | 0.075989 % | tt | extracted core |
| function from power-up, worst gain error | <= 0.5% | 0.030242 % | ss, 85 C | extracted core |
| output noise, range -4, 10 Hz to 1 MHz (stretch) | <= 150 uVrms | 148.91 uVrms | ss, 85 C | extracted core |
| model settling against the transistors | <= 15% | 2.1978 % | ss, 85 C | model against extracted core |
| logic testbench, failed checks | 0 | 0 | - | Icarus, RTL and gates |
| reset test, unknown outputs | 0 | 0 | - | Icarus, RTL and gates |
| setup slack, slow Liberty | >= 0 ns | 12.89 ns | - | OpenROAD, routed |
| hold slack, slow Liberty | >= 0 ns | 0.62 ns | - | OpenROAD, routed |
| setup slack, fast Liberty | >= 0 ns | 14.78 ns | - | OpenROAD, routed |
| hold slack, fast Liberty (1.95 V) | >= 0 ns | 0.19 ns | - | OpenROAD, routed |
| routing and antenna violations | 0 | 0 | - | OpenROAD, routed |

The open-loop DC gain is the loop gain at 0.1 Hz divided by the feedback factor of the -4 range. THD is
taken from harmonics 2 to 5 over the last two whole periods of a 300 us record, and the same fit applied
to the ideal source reads -241 dBc, so the measurement's own floor lies far below the limit. The
function row starts the driver from a supply ramp and fits the amplitudes of a 10 kHz sine in range -1
and then in range -4, so the loop's phase lag does not read as gain error. The noise figure is an estimate
from `.noise`, and the bench checks that a chain unit makes 4kTR of noise (ratio 1.000 at every corner).
Note that the kit's res_high_po model has no voltage coefficient, so resistor distortion is not
simulated.

The project's own rows, from the design review table, in the same run. Headroom, quiescent current,
nulling resistance, floating current and the input chopper's resistance are read from bench-side
replicas of the core's devices, driven from its labelled nodes, because extraction renumbers the devices.

| row | limit | worst | where | from |
|---|---|---|---|---|
| gain error, range -16 from the VIN pin, mean +/- 3 sigma of 30 samples | <= 0.5% | 0.34763 % | ff, -40 C | extracted core |
| function from power-up in range -16, AUTO chopping at 32 MHz, typical | <= 0.5% | -0.013939 % | tt | extracted core |
| chopped residual offset, range -16, nominal | <= 40 uV | 15.429 uV | ss, -40 C | extracted core |
| chopped residual offset, mean +/- 3 sigma of 30 samples | <= 100 uV | -71.212 uV | ss, 85 C | extracted core |
| settling within 0.2 mV after a CHOP edge, every one of 30 samples | <= 5 us | 4.5125 us | ss, 85 C (one sample) | extracted core |
| chopper driver, out-of-order phase entries | 0 | 0 | tt | schematic, driver alone |
| stage2's input level OUT1 - MIRROR | within 5 mV | 3.4133 mV | ss, -40 C | extracted core |
| closed input-chopper switch, ss, 85 C | <= 1.3 kOhm | 969.7 Ohm | ss, 85 C | extracted core |
| drop across a closed drain-chopper switch | <= 20 mV | 16.151 mV | ss, -40 C | extracted core |
| logic on transistors, STATE against CHOP with AUTO low | 0 | 0 | tt | logic netlist, transistors |
| logic on transistors, AUTO toggle period | 256 cycles | 255.99 cycles | ss, -40 C | logic netlist, transistors |
| class-AB PMOS reference stack, room under VDD | >= 100 mV | 176.16 mV | ss, -40 C | extracted core |
| class-AB NMOS reference stack, room under VDD | >= 100 mV | 168.94 mV | ss, -40 C | extracted core |
| input pair tail, Vds - Vds,sat | >= 50 mV | 66.885 mV | ss, -40 C | extracted core |
| input pair's drain units, Vds - Vds,sat | >= 100 mV | 512.5 mV | ss, -40 C | extracted core |
| bias cell cascodes, least Vds - Vds,sat | >= 50 mV | 240 mV | ss, 85 C | extracted core |
| middle stage gain v(GN)/v(OUT1), closed loop at 0.1 Hz | >= 35 dB | 39.364 dB | ss, 85 C | extracted core |
| three stage gains against the open-loop gain | <= 0.5 dB | 0.078106 dB | ff, -40 C | extracted core |
| inner Miller loop's lower gain margin, VCM and +/- 0.5 V | >= 10 dB | 12.284 dB | ff, -40 C | extracted core |
| 20 mV step into 100 pF, range -1, settling to 1% | <= 0.5 us | 0.29965 us | ss, 85 C | extracted core |
| 20 mV step into 100 pF, range -1, overshoot | <= 10% | 13.182 % (missed) | ff, -40 C | extracted core |
| 20 mV step into 20 pF, ringing over the last 0.5 us of 2.5 us | <= 1% | 5.5496e-08 % | ss, -40 C | extracted core |
| THD at 1 Vpp, 100 kHz, range -1 | <= -80 dBc | -87.566 dBc | ss, 85 C | extracted core |
| THD at 1 Vpp, 100 kHz, range -4 | <= -80 dBc | -79.867 dBc (missed) | ss, 85 C | extracted core |
| output quiescent current over 1.62 to 1.98 V, from its 1.80 V value | <= 25% | 14.428 % | ss, -40 C | extracted core |
| input-referred PSRR at 1 kHz, range -1 | >= 60 dB | 67.608 dB | ss, 85 C | extracted core |
| input-referred PSRR at 1 kHz, range -4 | >= 60 dB | 71.477 dB | ss, 85 C | extracted core |
| VDD current with EN low, CLK at 16 MHz, sequencer from the kit cells' schematic netlists without layout capacitance or routing, so a lower bound | <= 1 uA | 0.36162 uA | ss, 85 C | extracted core |
| wake-up, EN to VOUT within 1 mV, range -4 | <= 5 us | 1.093 us | ss, 85 C | extracted core |
| selected range switch at VCM +/- 0.2 V | <= 20 kOhm | 4.166 kOhm | ss, -40 C | schematic, switch alone |
| open range switches' leakage into INN, taps 0.3 V away | <= 20 pA | 1.8735 pA | ss, 85 C | schematic, switch alone |
| output swing, range -1 DC transfer, slope within 0.1% | >= 1 V | 1.5932 V | ss, 85 C | extracted core |
| output stage HD2, open loop, 1 Vpp | <= -45 dBc | -37.667 dBc (missed) | ss, 85 C | extracted core |
| output stage HD3, open loop, 1 Vpp | <= -49 dBc | -42.495 dBc (missed) | ss, 85 C | extracted core |
| output quiescent current (stretch) | >= 185 uA | 245.59 uA | ss, -40 C | extracted core |
| nulling NMOS over the swing (stretch) | <= 2 kOhm | 1.9754 kOhm | ss, 85 C | extracted core |
| least floating-pair current in the steps (stretch) | >= 1 uA | 8.88 uA | ff, -40 C | extracted core |
| supply current at every corner (stretch) | <= 0.6 mA | 0.56972 mA | ff, -40 C | extracted core |
| overload recovery to 0.1%, range -4 (stretch) | <= 2.5 us | 1.1257 us | ss, 85 C | extracted core |
| RANGE switching time to 0.1%, X16 low (stretch) | <= 2.5 us | 0.9096 us | ss, 85 C | extracted core |

The chopped residual is the mean of the two chopper states' input-referred offsets in range -16. Each
state alone carries the input stage's whole offset with opposite signs in the two states: its mean plus
3 sigma over the 30 samples of the chop bench reaches 5.9 mV at ss, 1.62 V, -40 C. The -16 function row starts
the whole driver from a supply ramp with AUTO high and CLK at 32 MHz, so that the sequencer's transistors
toggle the chopper twice, and averages the output over the last quarter of each state; it runs at tt
alone, because 600 clock edges on transistors take about six minutes.

Two rows that the driver met before the chopper now miss on the extracted core and stay open in
`signoff/pending`: the 20 mV step into 100 pF overshoots by 13.2% at ff, 1.98 V, -40 C against 10%, and
THD at 100 kHz in range -4 reads -79.9 dBc at ss, 1.62 V, 85 C against -80. The chopper's switches load
INN and the pair's drains and cost the -1 range about 3.6 deg of phase margin, and a larger Cm1, which
would bring the step back, would take the 100 kHz row further out. The output stage's open-loop
distortion misses the budget that the design review set for it. The two rows stay open in
`signoff/pending` with their figures, and the design notes record the six sizings tried. The closed-loop
THD rows at 10 kHz hold with about 47 dB to spare, because the inner Miller loop suppresses the output
stage's distortion far more than the budget assumed.

### Crossings

`make crossings` runs the shortest bench of each block (composite, switch, dc, headroom, openloop,
settle, thd, psrr, step, iq, powerdown, chop, chopdrv, control) once at thirteen corners that CI leaves
out: ss at 1.98 V and ff at 1.62 V at both temperatures, tt at -40 C and 85 C, the passives against the
transistors (ss with low and ff with high resistance and capacitance), and sf and fs at 1.62 V at both
temperatures. It records what signoff prints in the document Crossings, with the command and commit. The
latest record, of commit 6f931fd with the core extracted, took about 110 minutes on two cores beside a
whole CI run. Six rows miss at a crossing, and each stands in `signoff/pending` with its figure:

| row | worst at the crossings | where |
|---|---|---|
| class-AB PMOS reference stack (at least 100 mV) | 91.5 mV (missed) | sf, 1.62 V, -40 C |
| middle stage gain (at least 35 dB) | 34.8 dB (missed) | fs, 1.62 V, 85 C |
| 20 mV step into 100 pF, overshoot (at most 10%) | 23.2% (missed) | ss, 1.62 V, -40 C, low passives |
| VDD current with EN low (at most 1 uA) | 37.9 uA (missed) | fs, 1.62 V, 85 C |
| drop across a closed drain-chopper switch (at most 20 mV) | 96.8 mV (missed) | sf, 1.62 V, -40 C |
| PSRR at 1 kHz, range -1 (at least 60 dB) | 53.0 dB (missed) | sf, 1.62 V, -40 C |
| PSRR at 1 kHz, range -4 (at least 60 dB) | 57.1 dB (missed) | sf, 1.62 V, -40 C |
| open-loop DC gain | 94.1 dB | fs, 1.62 V, 85 C |
| phase margin, range -1 | 52.1 deg | sf, 1.62 V, -40 C |
| inner Miller loop's lower gain margin | 12.5 dB | ss, 1.62 V, -40 C, low passives |
| THD at 100 kHz, range -4 | -84.0 dBc | ss, 1.62 V, 85 C, low passives |
| chopped residual offset, nominal (at most 40 uV) | -27.9 uV | ff, 1.62 V, 85 C |
| stage2's input level (within 5 mV) | -3.51 mV | sf, 1.62 V, 85 C |
| closed input-chopper switch (at most 1.3 kOhm) | 1.13 kOhm | fs, 1.62 V, -40 C |

The power-down current at the hot crossings is the lvt output PMOS's leakage through its short channel.
The nulling NMOS's stretch row reads 2.20 kOhm at fs, 1.62 V, 85 C against its 2 kOhm. The chopper driver
keeps its order and the sequencer its 256-cycle period at every crossing.

### THD sweeps

`make thd-sweep` fits the Verilog-A model of the core at the four locked corners with the model bench,
then measures THD (harmonics 2 to 5, 1 Vpp out, wired as the thd bench) on the model at ten frequencies
from 1 to 200 kHz in both ranges, and on the transistors, with the core extracted, at 10, 50 and 200 kHz.
It stays outside CI and records every point, failures included, with its date and commit in the
document THD sweeps. The latest record is of commit 31d9864, before the -16 range, the chopper and the
logic, and has not been made again on the chopped driver, whose logic now makes every transistor point
several times slower. At 10 kHz its transistor points equalled the thd bench's then. In that record the model lies -22.8 to +7.6 dB from the transistors wherever both ran,
within 8 dB except at 10 kHz at tt, ss, 85 C and ff, -40 C, where the transistors read 11 to 23 dB more
distortion than the model, whose fit takes the output stage's distortion at 100 kHz.

| range | THD at 200 kHz, worst, transistors | where | model, same corner |
|---|---|---|---|
| -1 | -73.4 dBc | ss, 1.62 V, 85 C | -76.0 dBc |
| -4 | -66.7 dBc | ss, 1.62 V, 85 C | -69.1 dBc |

![THD sweep](doc/thd_sweep.png)

## The behavioural model

`make model` compiles `models/beadriver.va` with OpenVAF into `build/models/beadriver.osdi`. The model
takes the core's place inside the real chain, range switch, bias cell and load, and reads as its
equations: a DC gain with a dominant pole, a non-dominant complex pair and one real pole above, slew
limits in both directions with a fitted knee, the output stage's second and third order terms about
mid-supply, an input offset and the core's supply current. The model bench (`benches/model.py`, a
command bench of `signoff/beadriver.toml`) fits every parameter at the corner that it is given, from
runs of the transistors at that corner: the loop gain of range -4 for the gain and poles, a DC sweep for
the polynomial, offset and current, a 1 V step for the slew, and THD at 100 kHz for the corner above which
the output stage's Miller loops stop holding its distortion down. It then runs the range -4 settling
case on the model and on the transistors and prints settle_err_pct, which the locked row model_settling
holds to 15%. In the whole run it reads 1.9 to 3.3%. The design notes record how the model reached
this form.

The beadriver datasheet is the user's guide to beadriver, with its figures over the corners,
its plots and what they leave out; `make plots` and `make datasheet-tables` redraw its plots and
tables from a whole run.

## Getting started

You need the tools that this machine provides: ngspice 45, xschem, Magic, KLayout, Yosys, Icarus
Verilog, OpenROAD with its flow under `FLOW_HOME`, Python 3 with venv, the sky130A kit under `PDK_ROOT`,
and `signoff`, the project's sign-off command. Two commands do all the set-up and running:

```
make        # netlists the cells, synthesises the logic and runs the whole driver at typical (the function bench)
make test   # draws the core, runs pytest and then signoff run on each configuration in signoff/
```

Both create a Python venv in `build/venv` with the packages in `requirements.txt`. `bash .ci/run`
checks the system packages and tools, prints the open items, calls `make test` and prints its own time.
While you work on a block, run one bench at one corner with
`signoff sim signoff/beadriver.toml BENCH --corner tt` (`--schematic` simulates the core's schematic in
place of its layout). Every deck includes `benches/harness.sp`, which holds the supply, VCM, the reference
current from a supply of its own, EN, X16, CHOP and AUTO through 1 kOhm each, CLK (held low unless a deck
sets `clk_freq`), the 50 Ohm source resistor and the load; a deck sets its own source, range and defaults.
A bench that clocks the sequencer with AUTO high must set `.option trtol=1`, or the count can go wrong
with no error from ngspice (design notes). `make crossings` runs the crossings and `make thd-sweep` the
THD sweeps; both stay outside CI.

## Sign-off

`signoff` is a tool that the project needs; it is not part of the project. Only a run whose last line
reads SIGNOFF PASS is signed off. The current verdict of `signoff/beadriver.toml` is SIGNOFF OPEN: every
failure is on the list in `signoff/pending`. The open rows are the output stage's open-loop HD2 and HD3,
each marked out of reach with three recorded attempts, one note each on an output stage sizing, and the
overshoot of the 20 mV step into 100 pF at ff, 1.98 V, -40 C, which the chopper's capacitance took over
its 10% on the extracted core. The list also names the blocks not drawn yet with their locked rows, and
the rows missed at the crossings. The locked corners and rows are in `signoff/beadriver.limits.toml`,
which `signoff/beadriver.toml` includes and extends with the cells, the benches, the project's own rows
and six planted faults:

| fault | slip | caught by |
|---|---|---|
| switch_bodies_at_taps | the range switch's bodies back on their taps | switch_leakage |
| miller_caps_swapped | Cm1 and Cm2 swapped in the core's schematic and layout alike | phase_margin_m1 |
| miller_caps_swapped_model | the same slip, seen by the model's fitted gain-bandwidth | model_settling |
| nulling_gate_at_vss | the nulling NMOS's gate at VSS | step_ringing_20p |
| pair_chopper_phases_crossed | the pair's drain chopper on the other phase lines, so stage1 is inverted against its drains | chop_residual |
| auto_unsynchronised | the sequencer's select taken from the AUTO pin before its synchroniser | logic_bench |

`signoff/core.toml` includes the locked `signoff/core.limits.toml` and signs off the drawn core alone.

## The drawn core

`make layout` draws the core with the kit's Magic device generators (`layout/core.tcl`) into
`build/layout/core.gds`, and `make plot` draws `doc/core_layout.png`. The input pair is common-centroid
in two rows of single fingers inside its own deep n-well, whose p-well is tapped at TAIL; the source
units sit in the centre as a cross-quad, with a dummy at each end of each row. The lvt mirror load repeats
the pattern in four rows in its n-well at VDD, and stage 2's two input composites are drawn the same way
as a matched pair. The input chopper's four lvt NMOS switches sit in a p-tap ring above the load, and the
eight drain-chopper switches and the four PCAS cascodes of the load and of stage 2's input, all alike, are
bands of the PMOS well. Stage 1's nets come first on the spine of vertical metal1 lines, so that the input
chopper's buses from the left cross no bus of the bands on the right. Stage 2's diode and mirror are
interdigitated, and stage 3's reference devices sit beside the devices that they copy, at the same finger
width. The floating NMOS and its reference diode, each two segments, have p-well pockets at GN and REFN in
a second deep n-well. Cm1 is four 24 x 24 um plates over stages 2 and 3, and Cm2, two 22 x 22 um plates,
stands beside the output NMOS. The power-down switches and their inverter sit in the NMOS and PMOS groups.

![core layout](doc/core_layout.png)

`signoff run signoff/core.toml` checks DRC (KLayout's deck and Magic's full rules), LVS and the one
locked row on the extracted core (capacitance only), with the bias cell, ladders, range switch, chopper
driver and logic from their netlists; the planted layout fault takes Cm1's bottom plates to OUT1, and LVS
refuses it. Its verdict is SIGNOFF PASS. Figures from the run `signoff run signoff/core.toml` on the
design of commit c6a614d:

| figure | limit | tt | ss, -40 C | ss, 85 C | ff, -40 C |
|---|---|---|---|---|---|
| open-loop DC gain, extracted core | >= 85 dB | 115.6 dB | 118.3 dB | 111.3 dB | 119.6 dB |
| phase margin, range -1 (printed, judged in the driver) | >= 45 deg | 58.5 deg | 56.2 deg | 60.5 deg | 55.8 deg |
| gain margin, range -1 (printed, judged in the driver) | >= 10 dB | 14.2 dB | 15.3 dB | 15.8 dB | 13.0 dB |
| stage 2 gain v(GN)/v(OUT1) (printed, judged in the driver) | >= 35 dB | 42.0 dB | 44.4 dB | 39.4 dB | 44.0 dB |

The core's bounding box is 23,105 um2 (own row: at most 25,000), and Magic finds 2.72 pF of wiring
capacitance in it.

## The composite transistor

The specification describes the composite as one unit at the drain and three at the source. The
composite bench (`benches/composite.sp`) measures the output conductance and Early voltage of a unit and
of both orientations at the operating point of the pair (nfet_01v8_lvt, 10 uA, 0.5 V, body at the source)
and of the mirror load (10 uA, VSD = VSG), for the specification's pfet_01v8 and for the load's
pfet_01v8_lvt. Figures are from `signoff sim signoff/beadriver.toml composite --corner CORNER` on the
schematic cells and kit devices (the composite bench holds no drawn part).

| Early voltage (V) | tt | ss, -40 C | ss, 85 C | ff, -40 C |
|---|---|---|---|---|
| nfet_01v8_lvt unit, L = 1.5 um | 5.38 | 4.46 | 6.17 | 4.42 |
| one at the drain, three at the source | 7.23 | 5.96 | 8.30 | 5.91 |
| three at the drain, one at the source | 16.68 | 14.66 | 18.36 | 14.58 |
| pfet_01v8 unit, L = 0.5 um | 10.24 | 9.81 | 10.98 | 8.98 |
| one at the drain, three at the source | 14.16 | 13.54 | 14.94 | 12.72 |
| three at the drain, one at the source | 36.63 | 32.13 | 38.02 | 32.94 |
| pfet_01v8_lvt unit, L = 0.8 um | 2.80 | 2.58 | 3.06 | 2.49 |
| one at the drain, three at the source | 4.03 | 3.84 | 4.38 | 3.67 |
| three at the drain, one at the source | 8.39 | 8.60 | 9.11 | 7.60 |

One unit at the drain raises the Early voltage by only about 1.35 times, the factor 4/3 of the series
relation, so it behaves like a unit a third longer. Three units at the drain raise it by 3.0 to 3.7 times,
which is the long-channel output conductance that the specification asks of the composite. beadriver
therefore uses three units at the drain and one at the source in both comp_n and comp_p. The own
stretch rows composite_early_n, composite_early_p and composite_early_p_lvt print the ratio at every
corner. The load is built from pfet_01v8_lvt, whose lower threshold leaves the pair's drains over
0.5 V of room at 1.62 V, and stage2's input is two comp_p cells, so that the load and the input share
their model, length and density. The lvt unit's Early voltage is about a quarter of the pfet_01v8
unit's at these lengths, and its composite gains 3.0 to 3.3 times over it. In this
orientation the source unit carries 0.68 of the composite's threshold mismatch and each drain unit 0.11,
so the pair is sized from its heaviest unit.
