# Design notes

Each design failure met so far, with its cause and the fix. Figures name the bench and corner that gave
them; all are from the schematic netlists.

## Nested-Miller compensation, first values

With Cm1 and Cm2 both 40 x 40 um (about 3.2 pF each), the openloop bench gave 44.5 deg of phase margin and
9.1 dB of gain margin in the -1 range at tt. The cause is the second pole, gm2/Cm2, which a large Cm2 pulls
down towards the crossover. A sweep on the openloop bench settled on Cm1 48 x 48 um and Cm2 22 x 22 um,
with the nulling NMOS 10/0.5 um, which keeps 57.6 deg and 13.7 dB at ss, 1.62 V, -40 C, the worst corner.
Longer pair units (below) had cost 9 deg of margin through the larger INN capacitance, and the larger Cm1
won it back.

## Input pair tail at ss

With the pair's units at 1 um, the dc bench gave the tail only 45 mV over its Vds,sat at ss, 1.62 V at both
-40 C and 85 C, against the 50 mV that the design review asks. The tail copies a cascoded diode while its
own drain sits lower, so it runs 7% above its 20 uA, and the pair's Vgs at i_f = 3 leaves the common
source low. The fix was pair units of 1.5 um: the lvt device's threshold falls with length (reverse
short-channel effect), which lifts the common source by about 20 mV. The tail now keeps 66 mV.

## NMOS reference stack of the class-AB cell

With the stacked diode's body at VSS, the first cut left the NMOS reference stack about 100 mV under VDD
at ss, 1.62 V, -40 C, on the edge of the design review's margin. The cause is the upper diode's body
effect. The fix was a source-tied p-well in deep n-well for the upper diode and for the floating NMOS,
which keeps the translinear loop matched and gives 132 mV of margin at that corner.

## Output stage distortion bench

The first stage3_hd bench drove stage2 and stage3 alone, with a slow DC servo at OUT1 holding the output
at VCM. ngspice found false operating points: with the servo's output unbounded, OUT1 went to 4.8 kV and
the gate current of the input device held the output at VCM; with a bounded servo, the transient's own
operating point failed. Driving the stage without its Miller capacitors also measured a stage that the
amplifier never has. The bench now runs the whole driver closed loop in range -4 at 1 Vpp and reads the
harmonics of GN, the output stage's input: the loop makes the output a clean sine, so GN carries the
inverse of the stage's own nonlinearity.

## Output stage open-loop distortion

The design review budgets the output stage at HD2 <= -45 dBc and HD3 <= -49 dBc at ss, 1.62 V, 85 C. The
stage3_hd bench reads -44.98 dBc and -40.8 dBc there. The DC transfer shows why: the pfet_01v8_lvt output
device at 0.35 um has so low an output resistance that its current hardly changes over the swing, so the
NMOS half carries the signal alone, and at 1.62 V both devices come within 0.2 V of triode at the ends of
the swing. Four sizings were run on the whole driver at the four corners (HD2 / HD3 at ss, 85 C):

| sizing | HD2 | HD3 | other effect |
|---|---|---|---|
| PMOS half 0.35 um at i_f 5, NMOS half 0.5 um at Vp - Vs = 0 (kept) | -45.0 | -40.8 | |
| PMOS half 0.5 um at i_f 2 | -30.9 | -42.4 | PMOS stack margin 109 mV at ss, -40 C |
| NMOS half 1 um | -38.0 | -44.4 | |
| both halves at twice the density | -34.2 | -36.1 | NMOS stack margin 43 mV at ss, -40 C |

None meets both figures, so the two rows stay open with the kept sizing's figures. The closed-loop THD
rows hold at -92 dBc or lower at every corner, because the Cm2 loop around the output stage suppresses
its distortion far more than the budget assumed. A longer PMOS half at the same headroom would need
a lower inversion level and a gate several times wider, which loads GP; this is left for the corners step.

## Middle stage mirror

A cascoded signal mirror was tried in stage2 to raise the impedance at GN. It changed neither the loop
nor the distortion that matters (the closed-loop THD), and it cost a node and headroom at GN, so the
plain mirror of the plan stays.

## Bench control language

In ngspice's control language a vector made with `let` belongs to the plot in which it was made, so the
dc and noise benches lost their figures after the next analysis, and `alter` could not take an
expression of the supply. The benches now move values across analyses in variables (`set`) and step the
input through a parameter with `alterparam` and `reset`.

## Range switch bodies at their taps

With each gate's NMOS body and PMOS well on its own tap, the open gate's INN-side junctions are
forward-biased whenever that tap swings away from INN. In range -1 TAPA swings 0.3 V either side of INN,
and the thd bench read -92 dBc at ss, 1.62 V, 85 C against -121 dBc cold. The switch bench's leakage
cases read 1.78 nA into INN at that corner with the bodies on the taps (2 um gates). The fix puts the NMOS
bodies at VSS and the PMOS wells at VDD: the leakage falls to 1.25 pA at ss, 85 C, and the thd bench
reads -132 dBc (-1) and -123 dBc (-4) there.

The body effect then raised the closed gate's resistance at ss, 1.62 V, -40 C from 5.6 to 8.7 kOhm
with 1 um n halves, and the openloop bench's phase margin in range -1 fell from 57.8 to 54.1 deg at
that corner, under the 55 deg of the plan. Widening the n halves to 2 um (p halves 6.2 um, for equal
halves at VCM with the bodies at the rails) gives 4.17 kOhm and 57.0 deg; 3 um would buy less than
1 deg more. The ACM fit of the sizing script has its body at the source and cannot predict a half with
its body at a rail (it puts the p half almost off), so the p to n ratio comes from a simulation of both
halves at tt.

## Switch leakage at cold corners

At ss, -40 C and ff, -40 C the switch's junctions leak well under an attoampere, so the switch bench
prints leak_pa near 1e-5 pA, and signoff took the figure for one printed without its unit's prefix. The
bench lists leak_pa in as_printed.

## Chain matching against the loop

With 2.85 x 86.54 um units the dc bench read the -4 range gain error at mean -/+ 3 sigma up to 0.391%
(ff, -40 C: mean -0.054%, 3 sigma 0.336%), over the plan's 0.35%, and the estimate moves by about 13%
between seed sets. The ratio's sigma follows the kit's mismatch, 2.06% / sqrt(W L) for the body and
6.3% / sqrt(W) for the head, which the sizing script computes (0.111% for these units, 0.112% read).
Units of res_high_po_5p73 at 175.26 um have four times the area and give 0.053%.

Over the substrate, their capacitance loads the taps along the chain. The openloop bench gave 46.4 deg
of phase margin and 10.9 dB of gain margin in range -1 at ss, 1.62 V, -40 C, and the noise bench
152.97 uVrms at ss, 85 C. The fix places the input arm in an n-well at VIN and the feedback arm in an
n-well at VOUT, while the middle arm stays on the substrate. Each end arm's capacitance then couples to
a driven end of the chain, which acts as a phase lead in the feedback factor. The same bench now gives
63.9 deg and 19.7 dB at that corner, and the noise bench 148.86 uVrms at ss, 85 C, so the noise row holds
without more supply current. The wells' junctions load VIN and VOUT, estimated at 0.5 pF and 1 pF in the
top level. Note that the n-well at VIN is reverse-biased only while VIN stays above VSS, which the
input range of both gains keeps. The gain error is now at most 0.219% at every corner with three seed
sets.
