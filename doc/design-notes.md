# Design notes

Each design failure met so far, with its cause and the fix. Figures name the bench and corner that gave
them; all are from the schematic netlists.

## Nested-Miller compensation, first values

*Superseded: Cm2 and the nulling NMOS were later resized for the inner Miller loop (see the note on
the inner Miller loop and its re-tune).*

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

*Superseded in part: the floating devices and their diodes were later split into two segments (see the
note on the output stage over the supply), and the figures below are from the single devices.*

The design review budgets the output stage at HD2 <= -45 dBc and HD3 <= -49 dBc at ss, 1.62 V, 85 C. The
stage3_hd bench reads -44.98 dBc and -40.8 dBc there. The DC transfer shows why: the pfet_01v8_lvt output
device at 0.35 um has so low an output resistance that its current hardly changes over the swing, so the
NMOS half carries the signal alone, and at 1.62 V both devices come within 0.2 V of triode at the ends of
the swing. The first four sizings were run on the whole driver at the four corners (HD2 / HD3 at ss, 85 C):

| sizing | HD2 | HD3 | other effect |
|---|---|---|---|
| PMOS half 0.35 um at i_f 5, NMOS half 0.5 um at Vp - Vs = 0 (kept) | -45.0 | -40.8 | |
| PMOS half 0.5 um at i_f 2 | -30.9 | -42.4 | PMOS stack margin 109 mV at ss, -40 C |
| NMOS half 1 um | -38.0 | -44.4 | |
| both halves at twice the density | -34.2 | -36.1 | NMOS stack margin 43 mV at ss, -40 C |

The middle stage's new GP source (below) raised GN's and GP's impedance, and the kept sizing then read
-51.8 dBc for HD2, which met its row, and -41.6 dBc for HD3 at ss, 1.62 V, 85 C on the schematic; with
the core extracted it read -47.3 and -43.1 dBc. The floating PMOS and its diode were then widened for the
PMOS stack's room at sf, 1.62 V, -40 C (below). That sixth run reads -54.0 and -41.8 dBc on the schematic
and -40.1 and -43.0 dBc with the core extracted. HD2 moves by 14 dB between the two netlists because the
bench reads it from GN in the closed loop, where it is the small difference of the stage's own second
harmonic and what Cm2's current adds at GN, so both rows stand open with the extracted figures. The
closed-loop THD rows hold at -119 dBc or lower at every locked corner and -105 dBc or lower at every
crossing, because the Cm2 loop around the output stage suppresses its distortion far more than the
budget assumed. A longer PMOS half at the same headroom would need a lower inversion level and a gate
several times wider, which loads GP.

## Middle stage mirror

A cascoded signal mirror was tried in stage2 to raise the impedance at GN. It changed neither the loop
nor the distortion that matters (the closed-loop THD), and it cost a node and headroom at GN, so the
plain mirror of the plan stays.

## Bench control language

In ngspice's control language a vector made with `let` belongs to the plot in which it was made, so the
dc and noise benches lost their figures after the next analysis, and `alter` could not take an
expression of the supply. The benches now move values across analyses in variables (`set`) and step the
input through a parameter with `alterparam` and `reset`.

## Middle stage source into GP when hot

*Superseded in part: the second review moved the GP source to 63.75/2 um units at i_f 2.5 and dropped
the feed's cascode (see the note on the skewed processes).*

The cascoded PMOS source into GP (pfet_01v8 unit under a pfet_01v8_lvt cascode, both from the bias lines)
ran out of room when hot. GP sits one output-device Vsg under VDD, and a closed-loop AC run from VIN at
0.1 Hz read stage2's gain v(GN)/v(OUT1) as 36.6 dB at tt, 27.9 dB at tt, 85 C, 31.9 dB at ss, 1.62 V,
85 C and 20.6 dB at ff, 1.62 V, 85 C, where GP had only 0.31 V of room and the cascode 47 mV of Vds
against 300 mV of Vds,sat. The open-loop gain fell to 90.3 dB there. With an ideal 40 uA source in its
place the same run read 39.1 dB, so the source alone was at fault.

Plain sources from the PBIAS line were tried first, as one, two and four series units of 1 um (39.1 dB
down to 24.5, 27.9 and 30.2 dB at ff, 1.62 V, 85 C): every unit from that line sits at i_f about 19,
whose knee is near the room left. The fix is four plain pfet_01v8 units of 31.88/2 um at i_f 5 with
their own diode, fed by one cascoded n unit (10 uA more supply), and the signal mirror lengthened to 4 um
at the same density, because its output conductance was then the largest at GN. Stage2 now reads 35.8 dB
at ff, 1.62 V, 85 C, 39.0 dB at ss, 1.62 V, 85 C and 41.6 dB at tt; the open-loop gain is at least 105.4 dB
at those crossings. The -1 range keeps 59.3 deg and 14.2 dB at ss, 1.62 V, -40 C (the mirror's pole sits
near 30 MHz), supply is 0.494 mA at tt, and the noise row reads 147.7 uVrms at ss, 1.62 V, 85 C, because
the plain source adds less noise at GP than the cascoded pair did. A narrower sink cascode at GN was also
tried and cost 0.6 dB at ff, 1.62 V, 85 C, so the sink keeps its cascode at the bias density.

## Bench figures read from core devices

The dc and settle benches first read Vds,sat, drain current and output conductance of devices inside the
core by their instance names. Extracted devices are renumbered, so with the core's layout those reads would
void every dc and settle run, and with them the gain error, offset and settling rows. The benches now read
only node voltages and currents of their own sources. Each figure that needs a device's state comes from
a replica in the bench: a device of the same type and size as the core's, whose terminals follow the
core's nodes (NBIAS, PBIAS, TAIL, BIASP, BIASN, GP, GN, Z, VOUT) through voltage-controlled sources, so it
sits at the same operating point and loads nothing. A test keeps the replicas' sizes equal to the sizing
package, and follows each replica's terminals back to the core's nets to check that they are the nets of
the device that it copies.

Both forms were run with `signoff sim signoff/beadriver.toml dc settle --corner C --samples 0 -j 2` on the
schematic netlists:

| figure | tt | ss, 1.62 V, -40 C | ss, 1.62 V, 85 C | ff, 1.98 V, -40 C |
|---|---|---|---|---|
| margin_refp_mv, device / replica | 707.21 / 707.21 | 165.15 / 165.15 | 484.86 / 484.86 | 901.71 / 901.71 |
| margin_refn_mv | 397.51 / 397.51 | 131.58 / 131.58 | 202.26 / 202.26 | 586.05 / 586.05 |
| headroom_tail_mv | 183.57 / 183.57 | 65.86 / 65.86 | 67.256 / 67.256 | 296.02 / 296.02 |
| iq_out_ua | 386.68 / 386.68 | 238.16 / 238.16 | 325.66 / 325.66 | 462.23 / 462.23 |
| rz_max_kohm | 0.32825 / 0.32825 | 0.4469 / 0.4469 | 0.609 / 0.609 | 0.17874 / 0.17874 |
| ifloat_min_ua | 8.1498 / 8.1498 | 7.6786 / 7.6786 | 9.2081 / 9.2081 | 6.7074 / 6.7074 |

Every replica figure equals the device figure to the five digits printed. The floating pair's current is
read at the replica's drain source, which also carries its capacitive current: over the whole transient
that differs from the device's channel current by at most 16 nA, and not at the minimum. The locked
figures did not move: vos_mv, err_m4_pct and err_m1_pct are equal to six digits at the four corners, and
so are the 30-sample gain error (3 sigma -0.391% to 0.365%, ff, -40 C) and offset (-5.43 to 4.99 mV, tt)
with `--samples 30`, because the replicas stand after the driver in the deck and leave its mismatch draws
as they were. t_settle_us moved by at most 0.01 ns (0.72311 to 0.7231 us at ss, -40 C), from the time
steps. Under mismatch each replica takes its own draw, so a sampled headroom figure spreads as the replica
does, not as the core's device; those rows are judged at the nominal corners only.

Before the layout exists, the benches were also run once on a copy of the core flattened into one
subcircuit with every device renumbered and the inner nets of its stages renamed, as an extraction names
them, and listed as the core cell in a scratch configuration (neither is kept). The new dc, settle and
openloop benches printed the same figures as above at the four corners, while the former dc bench stopped
at its first device read ("no such device or model name"). A bench that names a net the core does not
carry fails too, with a singular matrix at the replica's floating control node, so a renamed net can't
read as 0 V.

## Stage gains and the middle stage when hot

The loop-probe runs of the openloop bench inject at the core output, where v(VOUT)/v(GN) is not the output
stage's gain. The three stage gains are now node ratios of a third AC run, a closed loop in range -4
driven from VIN with both probe sources idle, read at 0.1 Hz: stage1 v(OUT1)/(v(INP) - v(INN)), stage2
v(GN)/v(OUT1) and stage3 v(VOUT)/v(GN). The post script checks each ratio's sign (inverting, non-inverting,
inverting) and that it is real within 10 deg. Their sum lies within 0.08 dB of the open-loop gain at every
corner and crossing. From `signoff sim signoff/beadriver.toml openloop --corner C --samples 0 -j 2`, and the
crossings from `make crossings`:

| corner | stage1 (dB) | stage2 (dB) | stage3 (dB) | sum against a0 (dB) |
|---|---|---|---|---|
| tt | 45.37 | 36.64 | 26.85 | 0.05 |
| ss, 1.62 V, -40 C | 43.80 | 43.41 | 28.74 | 0.05 |
| ss, 1.62 V, 85 C | 44.84 | 31.92 | 26.37 | 0.05 |
| ff, 1.98 V, -40 C | 45.76 | 42.18 | 27.31 | 0.06 |
| ff, 1.62 V, 85 C, fast passives | 44.72 | 20.59 | 25.01 | 0.05 |
| tt, 85 C | 45.32 | 27.90 | 25.94 | 0.05 |
| ss, 1.98 V, 85 C, slow passives | 45.70 | 33.69 | 26.63 | 0.04 |
| ss, 1.62 V, 85 C, fast passives | 44.84 | 31.92 | 26.29 | 0.07 |

Stage2 missed its 35 dB at every hot corner and crossing in this form (the table above, before the GP
source was mended), because the cascode of its PMOS source into GP was in triode when hot. With the plain
long source (see the section on the middle stage's source), the same benches read stage2 at 38.99 dB at
ss, 1.62 V, 85 C and at least 35.79 dB at the nine crossings (ff, 1.62 V, 85 C), and the open-loop gain at
least 105.5 dB there (`make crossings`, recorded in the crossings record).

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
input range of both gains keeps. With three seed sets the dc bench read at most 0.219% at every corner
(schematic core, before the second review's changes); the whole sign-off run with the core extracted
reads -0.198% to 0.186% for mean -/+ 3 sigma of 30 samples over the four corners.

## Core layout

The core is drawn by `layout/core.tcl` and judged by `signoff run signoff/core.toml`. These failures were
met while drawing it, each with its cause and fix.

- **Metal1 notches at the gate stubs (met1.2).** A stub from a gate pad up to its track ran 0.2 um past
  the via's metal1 pad, and a diode's bridge and gate bar were 0.23 um tall against the via's 0.26 um;
  both left slots under 0.14 um. The stubs now end at the via and the bars are 0.26 um tall.
- **Load drains on the gate track.** In the mirror load MIRROR is both a drain bus and the gate track, and
  one table held both heights, so the drain vias landed at the track, off the strips (met1.2). The gate
  tracks now have their own table.
- **Pair fingers too far from a tap (LU.2.1).** The island's centre fingers were 15.4 um from its p-tap
  ring. A p-tap line between the two rows, 1 um further apart, keeps every finger within 15 um and is
  the same for both rows.
- **PMOS fingers too far from a tap (LU.3), then a short n-well overlap (diff/tap.10).** The 30 um wide
  band of stage 2's GP source was more than 15 um from the n-well's ring. N-tap lines between the bands
  fixed it; their diffusion first ran 0.12 um past the ring's centre line, leaving 0.145 um of n-well
  round it against 0.18, and now runs 0.06 um past.
- **A stale cell read back.** `load core` read a core.mag left by an earlier run that had saved one, so
  the new drawing lay over the old and DRC found 144 errors. The script deletes core.mag before loading
  and writes only the GDS.
- **Cm2's landing pad too near its plate (capm.11).** The metal3 pad under the top plate's via3 was
  1.22 um from the MIM, against 1.34 um; it moved out to 2.07 um.
- **Cm2 unconnected (LVS).** The extensions of the VOUT and Z buses out to Cm2 started at the device's
  last strip, a source strip, 0.39 um short of where each bus ends, so LVS found both plates on nets of
  their own. They now start at the device's first strip and overlap the bus.
- **Two OUT1 vias 0.15 um apart (via.2).** Stage 1's OUT1 and Cm1's top plate reached the spine at
  nearly one height. Stage 1's crossing moved 1.25 um up.
- **OUT1 shorted to REFN (LVS).** Dropping the feed cascode's band moved the floating NMOS's pocket
  down under the height where OUT1 crossed from stage 1 to the spine on metal2, and REFN's bus joined
  it. The crossing now runs in the gap between the NMOS ring and that deep n-well, where no bus runs
  whatever the bands' heights.
- **The row judged on schematics.** With the bias cell, the chain and the range switch listed as cells
  with no layout, signoff judged the row as met only on the schematic and failed it. They now come in
  as subcircuits through the configuration's SPICE includes, so the row judges the extracted core alone.

- **Cm2 under Cm1 (LVS).** Cm2 as a column of two 24 um plates is more than twice as tall as the single
  22 um plate, and beside the NMOS ring its upper plate reached under Cm1's lower right plate. Metal3 and
  metal4 joined OUT1 and Z to VOUT. Cm2 now stands to the right of both the ring and Cm1.
- **A well placed from one device of a pair (nwell.2a, hvi.5).** The PMOS n-well was placed above the
  floating PMOS's own well, and the deep n-well of the NMOS pockets took its bottom from one pocket and
  its top from the other. A trial with a floating PMOS narrower than its reference diode (stage 3 resized
  in the size table) put the two n-wells 1.27 um too close. Both now take the larger extent of the pair.

The load of stage 1 is drawn in four rows of pfet_01v8_lvt fingers, 8.36/0.8 um, each 33.44 um unit of
the composite split in four, with the source units crossed in the centre of every pair of rows and a
dummy at each end of each row. Stage 2's input composites (XP1 and XP2) are a matched pair in two rows of
half units with the same 8.36/0.8 um fingers, their source units crossed in the centre. Each composite's
inner node has its own bus and spine line. The devices drawn in bands (stages 2 and 3, the tail, the
nulling NMOS and the power-down devices) take their sizes from one table at the top of the script, in
which stage 3 has a group of its own. A band accepts devices of different finger widths, so a resized
stage 3 needs only new entries there. A trial with other output, floating PMOS and floating NMOS sizes
drew DRC-clean, and LVS reported only those sizes.

The core's ports, in the order of `.subckt core`, are VDD, VSS, INP, INN, VOUT, NBIAS, NCAS, PBIAS, PD, GN
and INNER. OUT1, GP, Z, TAIL, BIASP, BIASN and MIRROR are labelled in the top cell so that the benches can
probe them on the extracted core.

Three planted faults patch the script. `tests/faults/cm1_bottom_plate_on_out1.patch` takes Cm1's bottom
plates to OUT1, and LVS refuses it. `tests/faults/miller_caps_swapped.patch` swaps Cm1 and Cm2 in the
schematic and the layout alike, and `tests/faults/nulling_gate_at_vss.patch` puts the nulling NMOS's gate
on VSS in both. Both of those pass DRC and LVS, and are caught by the driver's rows.

The benches were run once at tt on the extracted core (`signoff sim signoff/beadriver.toml BENCH --corner
tt`) and on the schematic (`--schematic`):

| figure | extracted | schematic |
|---|---|---|
| vos_mv | 0.0206 | 0.0220 |
| iq_out_ua | 349.7 | 364.8 |
| headroom_tail_mv | 184.6 | 185.1 |
| headroom_drain_mv | 745.7 | 746.5 |
| rz_max_kohm | 0.853 | 0.850 |
| pm_m1_deg | 61.2 | 62.1 |
| gm_m1_db | 14.5 | 15.3 |
| ugf_m1_mhz | 2.82 | 2.93 |
| pm_m4_deg | 77.6 | 77.8 |
| inner_lower_gm_db | 16.1 | 15.0 |
| a0_db | 108.6 | 108.6 |
| t_settle_20p_us | 0.239 | 0.231 |
| overshoot_20p_pct | 5.57 | 4.91 |
| overshoot_100p_pct | 6.20 | 3.44 |
| psrr_m1_100k_db | 30.0 | 30.3 |
| psrr_m4_100k_db | 33.9 | 34.3 |
| t_settle_us | 0.786 | 0.758 |
| idd_pd_ua | 0.108 | 0.112 |
| t_wake_us | 0.841 | 0.786 |

Every row of these benches is met at tt on the extracted core.

## Composite bench and the kit's length bins

When the core was drawn, the composite cells stopped being listed cells, and the composite bench first
built the three-at-the-drain orientation from kit devices with sizes given as parameters. Its pfet_01v8
composite then read an Early voltage of 36.7 V at ss, 1.62 V, -40 C against 32.1 V for the cell. The
kit bins pfet_01v8 at L = 0.5 um exactly, and a length given as an expression fell into the other bin,
whose ss corner differs (the same deck with the length typed as a number reads 32.1 V again, and tt is
unchanged). The bench now includes the cells' netlists for that orientation and types every size as a
number, as the cells and the extracted core give them; a test reads those numbers back against the
sizing. The unit pfet_01v8 moved with it, from 10.28 to 9.81 V at ss, 1.62 V, -40 C, and the ratio of
the p composite now reads 3.28 to 3.67 over the corners.

## Second review: the skewed processes at 1.62 V

A second review of the changed stage2, switch and chain worked the kit's skewed processes (sf and fs)
at 1.62 V through them, which the crossings had left out. Its figures, on
the schematic with the source at i_f 5:

| case | figure | limit or plan |
|---|---|---|
| stage2 gain at fs, 1.62 V, 85 C | 33.2 dB | own row 35 dB |
| stage2 gain at fs, 1.8 V, 85 C | 34.7 dB | own row 35 dB |
| PMOS reference stack at sf, 1.62 V, -40 C | 85.6 mV | own row 100 mV |
| feed cascode of the GP source's diode, Vds - Vds,sat at ss, 1.62 V, -40 C | -48 mV | 100 mV of room |
| GN sink cascode, Vds - Vds,sat at sf, 1.62 V, 85 C, output at +0.6 V | -51 mV | no row |

At fs when hot the output PMOS needs only 0.234 V of Vsg at the swing's peak, which leaves the GP source
0.09 V over its Vds,sat, and its output conductance (5.0 uS) becomes the largest at GN. Longer units at
the same level bought 1.4 dB, twice the width at i_f 2.5 bought 2.5 dB. The fixes kept:
- the GP source units and their diode at i_f 2.5 (63.75/2 um), and no cascode on the feed, whose drain
  is the diode's fixed level;
- the floating PMOS and its diode twice as wide (i_f 2.5, in fingers of the output's width), which moves
  both sides of the translinear loop together, so the quiescent current stays, and gives the PMOS stack
  about 45 mV more room under VDD.
The crossings now include sf and fs at 1.62 V at both temperatures, and every row holds there with the
core extracted: stage2 reads 38.7 dB at fs, 1.62 V, 85 C, the PMOS stack 127.2 mV at sf, 1.62 V, -40 C,
and the NMOS stack 111.1 mV at fs, 1.62 V, -40 C (`make crossings`). The GN sink's cascode still touches
its Vds,sat when hot at the swing's peak; no row depends on it, because the stage's gain is set by the
mirror and the source at GN. Supply current at tt is 0.484 mA, over the plan's 0.45 mA target and under
the specification's 0.6 mA.

## Supply rejection at 1.62 V, cold

With the pfet_01v8 mirror load, the psrr bench read 56.4 dB in range -1 at ss, 1.62 V, -40 C on the
schematic (55.9 dB extracted) against 60 dB. The load took 1.18 V there, so OUT1 and MIRROR sat only
0.44 and 0.42 V above ground over a TAIL of 0.23 V. The pair's drain units kept 145 to 159 mV of Vds, a
little over 100 mV above their Vds,sat, and their gm/gds differed between the two sides. The supply terms
of the load and of stage2's input then stopped cancelling (they leave 0.01 mV/V at tt and 1.18 mV/V at
that corner).

The load is now a pfet_01v8_lvt composite with 0.8 um units, so it takes about 0.75 V at that corner and
the drain units keep 535 mV over Vds,sat (dc bench, row drain_headroom). The lvt device has an Avt of
10.9 mV um against 5.9 for pfet_01v8, so 0.6 um is the shortest unit within the offset budget, and
0.8 um keeps the 3 sigma offset at the old figure (5.2 mV from the sizing, 4.2 mV from 30 samples at tt).

Stage2's input had to follow the load. A single lvt device at the load's density took a larger Vsd than
the load, and with its short channel OUT1 - MIRROR grew to 42 to 53 mV (19 to 25 mV with 1 um units).
The input is now two of the load's composite cells, whose drain units take the difference, which left
7.8 to 12.0 mV. The rest came from the fixed sink at GN. Built as one device two units wide, it fell in
another width bin of the kit and sank 5 to 11% more per unit than the feed of the GP source, and the
input lost that current against the tail. Two repeated unit devices bring OUT1 - MIRROR to 0.5 to
3.7 mV at the four corners and within 4.8 mV at every crossing (dc bench, out1_level_mv).

| corner | PSRR range -1 before | after | range -4 after | OUT1 - MIRROR before | after |
|---|---|---|---|---|---|
| tt | 69.6 dB | 69.6 dB | 73.6 dB | 6.9 mV | 2.2 mV |
| ss, 1.62 V, -40 C | 56.4 dB | 68.4 dB | 72.4 dB | 14.7 mV | 3.7 mV |
| ss, 1.62 V, 85 C | 67.4 dB | 67.6 dB | 71.5 dB | 5.2 mV | 0.5 mV |
| ff, 1.98 V, -40 C | 72.2 dB | 72.2 dB | 76.2 dB | 7.7 mV | 2.0 mV |

The GP source keeps its plain long units. With a 1 kHz ripple on its own supply terminals alone it reads
66.0 to 70.8 dB input-referred in range -1, and the whole driver holds 67.5 dB or more at the four
corners and 68.0 dB or more at every crossing, so a cascode, which has no room when GP sits 0.23 V under
VDD, buys nothing that a row needs. The lvt load's composite has a lower Early voltage than the
pfet_01v8 one (8.4 against 36.6 V at tt), which costs 5 to 6 dB of stage1's gain and of the open-loop
gain (114.4 to 108.6 dB at tt). The open-loop gain reads 105.6 dB or more at the four corners and 97.7 dB
at fs, 1.62 V, 85 C, the lowest crossing.

## Behavioural model: the output polynomial's root

The first model put the output stage's cubic after the poles, with k3 negative at every corner. The cubic
folds back a few volts from mid-supply, and ngspice's operating point settled on the far branch (the
linear state at -4.8 V at tt), where the output's slope is negative and the loop ran away in the first
transient step. Past 0.8 V either side of mid-supply the polynomial now goes on as its tangent, so the
transfer is monotonic and the operating point has one root. The bench refuses a fit whose slope falls
below 0.2 within that reach.

## Behavioural model: the slew limit at the operating point

A limit on the dominant pole's rate left Newton's steps with almost no gradient when the operating point
began far from its solution (with an input 0.9 V off, the limit saturates), and the DC sweep of the model
never converged. The limit has no effect on an operating point, where every rate is zero, so the model
skips it in static analyses.

## Behavioural model: fitting the loop the model closes

The first fit took the core's gain as -v(VOUT)/v(INN) from a closed-loop AC run. It matched the
transistors within 0.03 dB and 0.4 deg up to 3 MHz, yet the model settled 6% slower for a small step at
tt. With the gain matched, the difference lies in the feedback network as each core loads it. The bench
now fits the loop that matters: the loop gain of the transistors in the -4 range (Tian probe at the core
output) divided by the feedback network as the model sees it, which a model run with any set of poles
gives as its loop gain over its own gain.

## Behavioural model: the polynomial and the gain-bandwidth

With the cubic after the poles, its slope at 0.5 V from mid-supply (0.92 at tt, lower at ss, 85 C)
scaled the whole loop gain there, the unity-gain frequency with it, and the model's settling tail was
20% slower than the transistors' at ss, 1.62 V, 85 C (settle_err_pct 13.8 against the 15% row). With the
polynomial taken out, the tail matched within 2%. In the core the Miller loops around the output stage
keep its gain out of the gain-bandwidth, which stays gm1/Cm1, so the model now divides the dominant
pole's rate by the polynomial's slope: the DC transfer keeps the output stage's nonlinearity, the
gain-bandwidth does not. settle_err_pct was then 2.4 to 3.6% over the four corners (`signoff sim
signoff/beadriver.toml model`, core extracted). Divided by the instantaneous slope, though, the model
suppresses the output stage's harmonics by the whole DC loop gain at every frequency (see the next note).

A model built as the core's three stages in nested Miller form (gm1, gm2, gm3, the stage gains from the
DC sweep, the design's Miller capacitors) was tried for that reason and dropped: with only node
capacitances free it missed the transistors' phase by up to 9 deg between 1 and 6 MHz at ss, 1.62 V,
85 C: the transistors carry more phase lag there than three nodes can give, and the fit drove both node
capacitances to zero trying.

## Behavioural model: the slew limit's knee

A tanh limit, fitted so that the model's 20-80% slope equals the transistors', left the model's steps
slower where the input pair is only partly switched (a 1 V step in the -4 range puts 0.1 V across the
pair at first). The limit is now x / (1 + |x / limit|^knee)^(1/knee); the bench tries knees from 1 to 6,
scales the limits to the transistors' 20-80% slopes for each, and keeps the knee whose step lies closest
to the transistors' over the whole record (3 at tt and ff, -40 C; 4 at ss).

## Planted fault: Miller capacitors swapped

The second planted circuit fault swaps Cm1 and Cm2 between their nodes in the schematic and the layout
alike, so LVS still matches. With the first Cm2 (one 22 um plate) the outer Miller capacitor fell from
about 4.6 to 1 pF. Run on a patched copy with the core extracted (`signoff sim signoff/beadriver.toml
openloop` and `model`), the -1 range's phase margin fell from 65-71 deg to between -9.6 and 2.9 deg, the
model's fitted gain-bandwidth rose from 6 MHz to 28 MHz at tt (21 to 38 MHz over the corners), and the
model fitted to the slipped core missed its settling by 26 to 36%. Two fault entries plant it, one
against phase_margin_m1 and one against model_settling. Three other slips were tried then and left out
because no row caught them: the nulling NMOS's gate at VSS (the phase margin rose by 2 to 4 deg), one
column of Cm1 left open (the unity-gain frequency rose 1.8 times and the -1 range kept 51 deg at worst)
and Cm2's top plate on GP (no change beyond 0.1 deg).

With Cm2 as two 22 um plates (about 2 pF) the swap halves the outer capacitor instead. The same runs
on the redrawn core read a phase margin of 14 to 28 deg in range -1, a fitted gain-bandwidth of 11 to
19 MHz and a settling miss of 21 to 25%, so both entries still catch it. The nulling NMOS's gate at VSS
is now planted too, because the step bench's ringing row sees what the phase margin could not: the
output oscillates after a small step, with a swing of 42 to 57 times the step at the end of its hold.

## Behavioural model: distortion over frequency

The first THD sweep ran the model with its polynomial after the poles and no slope division. It read 20
to 53 dB more distortion than the extracted transistors at every point where both ran (range -4 at ss,
1.62 V, 85 C: -69.2 dBc at 10 kHz against -119.4 dBc), and its THD rose 20 dB a decade against about 40
dB a decade on the transistors (range -1 at tt: -131.5 dBc at 10 kHz, -79.8 dBc at 200 kHz). Only the
whole loop gain suppressed the polynomial's own -40 dBc of HD2, while in the core the output stage also
sits inside its own Miller loops. Dividing the rate by the instantaneous slope went to the other extreme,
a suppression by the DC loop gain at every frequency. The model now divides by the slope at the output
level low-passed at fh, so the Miller loops' suppression fades as f / fh, and the bench sets fh so that
the model's THD at 100 kHz in range -4 equals the transistors' (one step, because below fh the model's
distortion scales as 1 / fh). fh comes out at 4.9 MHz at ss, 85 C and 6.9 MHz at tt. In the sweep now
recorded, the model lies -13.4 to +4.6 dB from the transistors at 10, 50 and 200 kHz, and within 5 dB
except at 10 kHz at tt and ff, -40 C, where the transistors read 7 to 13 dB above the model;
settle_err_pct is 2.8 to 3.0% at tt and ss, 85 C.

## PBIAS branch at 1.62 V, -40 C

*Superseded in part: the PBIAS diode later lost its cascode (see the note on the hot, fast crossings).*

With a regular pfet_01v8 diode at PBIAS, an operating-point run of the bias cell alone at ss, 1.62 V,
-40 C put PBIAS 1.36 V under VDD (0.258 V). That left the branch's n cascode (M5) 42 mV of Vds against
183 mV of Vds,sat, and the branch ran at 9.62 uA for 10. The fix was an lvt diode at PBIAS (pfet_01v8_lvt,
one 10 uA unit at Vp-Vs 0.1 V, with its cascode four such units wide) and an lvt copy of it in stage3's
NMOS reference stack. PBIAS then sits at 0.71 V at that corner, and the dc bench reads at least 212 mV
over Vds,sat on every bias cascode at the four corners.

## Power-down

The first power-down plan pulled only GP to VDD and GN to VSS. The powerdown bench, run on the schematic
at tt, ss, 85 C and ff, -40 C, gave the same VDD current with and without pulls on OUT1 and BIASP, because
the floating PMOS's gate rests near VDD and stage2's input device near off when stage1 has no tail. Both
pulls were kept, so that no node of the core is left to leakage at the hot crossings.

## Inner Miller loop and the load capacitance

*Superseded in part: the sizes kept below were re-tuned after the load and the output stage changed
(see the re-tune note at the end).*

With Cm2 a single 22 um plate (about 1 pF) and a 10/0.5 um nulling NMOS, the Cm2 loop around the output
stage was stable only conditionally. Its return ratio, with a probe between GN and the end of the Cm2
branch, rises above unity only between about 23 and 46 MHz and crosses -180 deg inside that band, so
losing a few dB of its gain makes the driver oscillate. The outer loop's margins could not show it. On
the schematic the openloop bench read |T| at the crossing as 4.30 dB at tt, 5.27 dB at ss, 1.62 V, -40 C,
5.88 dB at ss, 1.62 V, 85 C and 2.88 dB at ff, 1.98 V, -40 C (the least of the three output levels). The
same resonance set the load it can drive. With 100 pF the step bench's 20 mV step in range -1 took
0.63 us to settle within 1% at tt and still rang by 2% of the step at the end of a 2.5 us hold at ff,
1.98 V, -40 C.

The lower gain margin is |T| at the crossing, and it grows quickly with Cm2, while a larger Cm2 pulls the
outer loop's second pole down. The nulling NMOS's resistance adds lower gain margin with little cost to
the outer loop. The sweep, at the worst output level of each corner, on the schematic:

| Cm2 | nulling NMOS | inner margin, least (dB) | phase margin -1, least (deg) | 100 pF step: settling (us) / overshoot (%), worst |
|---|---|---|---|---|
| 1 x 22 um | 10/0.5 um | 2.88 | 65.6 | 2.5 or more / 9.4 |
| 1 x 30 um | 10/0.5 um | 8.08 | 62.0 | 0.246 / 5.4 |
| 1 x 30 um | 4/0.5 um | 9.26 | 62.1 | 0.240 / 4.9 |
| 2 x 22 um | 4/0.5 um | 10.1 | 61.5 | 0.243 / 5.1 |
| 2 x 24 um | 10/0.5 um | 10.3 | 59.9 | 0.259 / 5.4 |
| 2 x 24 um | 4/0.5 um (kept) | 12.0 | 60.1 | 0.263 / 5.8 |
| 2 x 24 um | 3/0.5 um | 13.1 | 60.2 | 0.267 / 6.0 |
| 2 x 26 um | 5/0.5 um | 13.2 | 58.5 | 0.270 / 7.4 |
| 2 x 30 um | 10/0.5 um | 14.8 | 54.9 | 0.287 / 15.2 |

The fix is Cm2 as two 24 um plates (about 2.4 pF) and a 4/0.5 um nulling NMOS, whose 0.46 to 1.57 kOhm
over the corners and the swing put the nulling zero between about 40 and 140 MHz. The 3 um device would
give 1 dB more, but scaled from the 4 um device's 1.57 kOhm at ss, 1.62 V, 85 C it would reach about
2.1 kOhm there, over the 2 kOhm of the nulling_resistance row. The inner
margin is least at ff, 1.98 V, -40 C with the output at VCM + 0.5 V, where the output stage's gm is
highest. The core grows by about 700 um2 of MIM.

Note that the probe's orientation matters in this loop, because the Cm2 branch carries signal both ways.
With the probe's positive side and its injected current at GN, the first design's return ratio rose by
37 dB over the decade from 100 kHz, as a loop closed through a capacitor must. Turned round, the same probe reads about
-30 dB flat below 1 MHz. A return ratio taken from a current-controlled copy of the branch current
(the branch ending on a voltage follower of GN, and a test current into GN) gave the same lower margin
within 0.25 dB at ss, 1.62 V, -40 C on the first design, at a crossing 4.7 MHz higher.

The larger Cm2 moved the other benches little on the schematic. The settle bench's worst settling in
range -4 went from 1.04 to 0.99 us (ss, 1.62 V, 85 C), the stage3_hd and psrr figures stayed within
0.01 dB at every corner, and the model's settling error is at most 4.5% (ss, 1.62 V, -40 C).

When the output stage changes, its gm moves the Cm2 loop, so the loop is re-tuned with one run of the
openloop and step benches at each corner, for example
`signoff sim signoff/beadriver.toml openloop step --corner ff_cold --schematic`. The openloop bench's log
names the output level and frequency of the least margin, and the step bench's log gives each step's
settling, overshoot and ringing.

## Output stage over the supply and at 100 kHz

The thd bench also runs 25 us records at 100 kHz in both ranges (1 Vpp out, the last two periods
fitted as at 10 kHz), and the iq bench sweeps the idle driver's supply over 1.62, 1.80 and 1.98 V at
each corner's process and temperature, reading the output PMOS's current from a bench-side replica.
Its spread is the largest distance from the 1.80 V value. With the output stage as it stood, the
schematic netlists gave:

| corner | THD 100 kHz, -1 / -4 (dBc) | Iq at 1.62 / 1.80 / 1.98 V (uA) | spread |
|---|---|---|---|
| tt | -97.9 / -90.3 | 305.3 / 354.7 / 402.4 | 13.9% |
| ss, 1.62 V, -40 C | -93.6 / -85.7 | 207.3 / 256.6 / 300.0 | 19.2% |
| ss, 1.62 V, 85 C | -88.3 / -80.6 | 297.6 / 341.8 / 384.2 | 12.9% |
| ff, 1.98 V, -40 C | -104.0 / -96.5 | 303.9 / 359.2 / 413.4 | 15.4% |

With the core extracted as drawn, the -4 range read -79.7 dBc at 100 kHz at ss, 1.62 V, 85 C.

### Quiescent current

The floating devices' Vds is GP - GN, which is VDD less the two output devices' gate voltages, so it
moves one for one with the supply, while their reference diodes keep Vds = Vgs. The lvt PMOS at
0.35 um has a strong drain-induced threshold shift, so the floating PMOS carries more at a given gate
voltage as VDD rises, and the translinear loop hands the output PMOS a larger Vsg. Operating-point
runs at ss, 1.62 V, -40 C with parts of the stage replaced, one at a time, gave these spreads:

| change | spread |
|---|---|
| none | 19.2% |
| ideal 10 uA sources for both reference stacks | 14.5% |
| the same, floating devices and their diodes three times as long | 6.9% |
| the same, output devices and their diodes twice as long | 13.2% |
| floating NMOS and its diode three times as long | 18.5% |

The rest comes from the reference stacks' currents, which follow PBIAS and NBIAS from the bias cell
(9.72 uA at 1.62 V against 10.23 uA at 1.80 V in the NMOS stack's source, where the bias cell's PBIAS
branch is short of room), and from the output devices' own Vds. A single floating PMOS of 0.5 um
gave 16.2%, but the lvt PMOS threshold rises from 0.39 to 0.48 V between 0.35 and 0.5 um, and the
PMOS stack's room at ss, 1.62 V, -40 C fell by 83 mV with it. The fix makes each floating device and
its reference diode a stack of two segments on one gate, each at the output's length and twice the
width, so the stack keeps the density and the short device's threshold while the drain-side segment
takes the Vds change. The PMOS stack's room at ss, 1.62 V, -40 C falls by 32 mV to 178 mV. With the bias
cell as it is, two segments on both halves give 14.7% there. The output devices keep
their sizes, so their gate capacitances stay, and the quiescent current at 1.80 V falls by 12% at tt.

### Distortion at 100 kHz

The output stage does not set the distortion at 100 kHz. At ss, 1.62 V, 85 C in range -4 the bench
moved by less than 0.1 dB with the output devices at half or one and a half times their width, the
output PMOS and its diode twice as long, the floating devices and their diodes twice as wide, the
nulling NMOS replaced by a linear 600 Ohm resistor, or the chain and switch replaced by ideal 20 and
80 kOhm resistors. With the input stage replaced by a linear transconductance of the same gm (141 uS)
and output resistance (1.23 MOhm), the same run read -97.1 dBc, 16.5 dB lower. The error at INN is
10.4 mV at 100 kHz (the output over the open-loop gain), so the input pair's second harmonic, referred
to its input and raised by the noise gain, sets the figure. It grows about 40 dB a decade, as the square
of that error. The output stage's redesign leaves it at -80.5 dBc, on the row's edge.

### Figures after the change

From `signoff sim signoff/beadriver.toml dc openloop settle thd iq supply swing stage3_hd --corner C
--schematic --samples 0 -j 2`:

| corner | THD 100 kHz, -1 / -4 (dBc) | Iq at 1.62 / 1.80 / 1.98 V (uA) | spread |
|---|---|---|---|
| tt | -97.8 / -90.2 | 281.4 / 312.3 / 339.0 | 9.9% |
| ss, 1.62 V, -40 C | -93.5 / -85.6 | 215.3 / 252.4 / 280.0 | 14.7% |
| ss, 1.62 V, 85 C | -88.2 / -80.5 | 276.5 / 305.1 / 329.9 | 9.4% |
| ff, 1.98 V, -40 C | -104.0 / -96.5 | 280.8 / 314.2 / 343.4 | 10.6% |

The PMOS and NMOS stacks keep 178.2 and 130.9 mV at ss, 1.62 V, -40 C, the middle stage 40.3 dB at
ss, 1.62 V, 85 C, the open-loop gain at least 110.3 dB, the -1 range at least 65.5 deg and 16.4 dB (ff,
1.98 V, -40 C, down from 17.6 dB), settling at most 1.04 us and THD at 10 kHz at most -118.7 dBc. The
supply current falls to 0.458 mA at tt and 0.492 mA at ff, 1.98 V, -40 C, and the floating pair's least
current in the settling steps rises to 9.2 uA.

## Inner Miller loop re-tuned for the new load and output stage

With the lvt composite load, stage2's composite input and the two-segment floating pair merged, the step
bench's 20 mV step into 100 pF overshot by 12.2% at ff, 1.98 V, -40 C (row 10%) with Cm2 as two 24 um
plates and the 4 um nulling NMOS. The -1 range's phase margin there had fallen from 62.8 to 59.4 deg.
Runs of the openloop, step and thd benches on the schematic at that corner, and of the thd bench at ss,
1.62 V, 85 C, where the 100 kHz distortion is worst:

| Cm1 plates | Cm2 plates | nulling NMOS | inner margin (dB) | 100 pF overshoot (%) | THD 100 kHz, -4, ss, 85 C (dBc) |
|---|---|---|---|---|---|
| 24 um | 2 x 24 um | 4/0.5 um | 12.3 | 12.2 | -81.9 |
| 26 um | 2 x 24 um | 4/0.5 um | 12.1 | 2.3 | -78.7 |
| 25 um | 2 x 24 um | 4/0.5 um | 12.2 | 6.5 | -80.3 |
| 24 um | 3 x 24 um | 4/0.5 um | 17.2 | 22.4 | |
| 24 um | 2 x 24 um | 2/0.5 um | 14.3 | 10.4 | -81.9 |
| 24 um | 2 x 23 um | 3/0.5 um | 12.0 | 9.4 | |
| 24 um | 2 x 22 um | 4/0.5 um | 10.5 | 7.9 | -81.7 |
| 24 um | 2 x 22 um | 3.2/0.5 um (kept) | 10.9 | 7.4 | -81.7 |

A larger Cm1 cures the overshoot but lowers the gain-bandwidth, and the 100 kHz distortion, which the
input pair sets, grows as its square. Cm2 and the nulling resistance trade the inner margin against the
overshoot with the distortion unmoved. The kept sizes leave the nulling NMOS at 1.99 kOhm at most (ss,
1.62 V, 85 C) against the 2 kOhm of its stretch row.

With the core extracted the same sizes read 12.0 dB of inner margin and 10.9% of overshoot at ff, 1.98 V,
-40 C: the drawn core's wiring adds about 1 dB to the first and 3.5 points to the second. A ring at
about 12 MHz rides on the first overshoot, the inner loop's own resonance moved down by the 100 pF, and
a larger gm3 raises it. Runs of the openloop and step benches on the extracted core at that corner:

| output devices | Cm2 plates | nulling NMOS | inner margin (dB) | 100 pF overshoot (%) | supply at tt / ff, -40 C (mA) |
|---|---|---|---|---|---|
| 20x the reference | 2 x 22 um | 3.2/0.5 um | 12.0 | 10.9 | 0.459 / 0.507 |
| 20x | 2 x 21 um | 2.8/0.5 um | 11.3 | 8.4 | |
| 20x | 2 x 20 um | 2.6/0.5 um | 10.4 | 6.1 | |
| 22x | 2 x 21 um | 3.2/0.5 um | 11.1 | 6.1 | |
| 23x (kept) | 2 x 22 um | 3.2/0.5 um | 12.2 | 7.3 | 0.511 / 0.566 |
| 24x | 2 x 22 um | 3.2/0.5 um | 12.2 | 6.4 | 0.529 / 0.586 |

The output devices were made 23 times the reference, drawn as fingers of the reference's width. THD at
100 kHz in range -4 at ss, 1.62 V, 85 C read -80.7 dBc with the core extracted at both 20x and 23x.

The crossings then found the PBIAS branch's p cascode with 40 mV less than its Vds,sat at fs, 1.62 V,
85 C, where the lvt diode's Vsg falls to 0.54 V (next note). Without that cascode the stage3 NMOS stack's
copy of PBIAS runs about 5% lower, the output stage's quiescent current with it (343 against 361 uA at
tt), and the 100 pF overshoot at ff, 1.98 V, -40 C rose to 9.5%. The output devices are now 25 times the
reference (174.5/0.35 and 140.75/0.5 um), which reads 7.8% there on the extracted core at 0.517 mA of
supply at tt and 0.570 mA at ff, 1.98 V, -40 C; 27 times gave 6.4% at 0.603 mA, over the 0.6 mA of the
supply row's stretch.

## PBIAS branch at the hot, fast crossings

*Supersedes the PBIAS branch's cascode in the note on the PBIAS branch at 1.62 V, -40 C.*

With the lvt PBIAS diode under an lvt p cascode, the crossings record read the bias cascodes' least room as
-39.9 mV at fs, 1.62 V, 85 C and 39.6 mV at ff, 1.62 V, 85 C. An operating point of the bias cell alone
put the fault in the p cascode: the lvt diode's Vsg is only 0.54 V there, and the unit under the cascode
took 0.39 V of it, which left the cascode 0.15 V against 0.19 V of Vds,sat. The PBIAS diode is now a
plain lvt unit with no cascode, since its copies in the stages sit at Vsd of the same order as its Vsg,
and the PCAS line, which now only feeds NCAS through its copy, became a pair of lvt p units. That copy
(M13) had been in triode when hot as well (-110 mV at ss, 1.62 V, 85 C); as a p unit it keeps 59 mV or
more at every corner and crossing run. The remaining cascodes keep 214 mV or more over Vds,sat at every
crossing.

## Power-down current at the hot crossings

With EN low the lvt output PMOS, whose gate GP is held at VDD, leaks through its short channel: the
powerdown bench reads 2.4 uA at tt, 85 C, 16.6 uA at ff, 1.62 V, 85 C and 35 uA at fs, 1.62 V, 85 C,
where the device's threshold at 0.53 V of Vsd falls to 58 mV, against at most 0.23 uA at the locked
corners. At first the floating NMOS leaked as well, because BIASN rested above VSS with its stack
unfed, and fs, 1.62 V, 85 C read 65 uA; BIASN is now pulled to VSS with GN. The rest is the output PMOS
itself, which only a longer output device would cut, at the cost of the output stage's gm and swing.

## The -16 ladder and its wells

chain16 is seventeen equal 20 kOhm units of res_high_po_2p85 (174.33 um), one from VIN to TAPC and
sixteen from TAPC to VOUT. Units of res_high_po_5p73 would halve the ratio's spread (3 sigma 0.14% against
0.30%) but take 34,300 um2 of poly, over twice the 16,000 um2 that the drawn block may use. With 2.85 um
units the dc bench reads the -16 gain error from the VIN pin within -0.249% to +0.266% (mean -/+ 3 sigma
of 30 samples) at the four corners on the schematic.

The ladder stays across VIN and VOUT in every range, so it loads the input behind the 50 Ohm source. In
range -4 it draws as a fifth of its 340 kOhm to VCM, and the dc bench's err_m4_pct moved from -0.002% to
-0.076% at tt and to -0.140% at ff, 1.98 V, -40 C, where the low-resistance passives make the source's
share larger. The 30-sample row then reads -0.295% there, inside the plan's 0.35%.

With the feedback arm's bodies on the substrate, the openloop bench read the -16 range's phase margin as
77.2 to 80.5 deg and its gain margin as 20.2 to 22.2 dB at the four corners, because the poly's
capacitance along 320 kOhm loads TAPC. With the arm in n-wells at VOUT that capacitance bypasses the arm
instead, and the bench reads 96.8 to 102.0 deg and 22.5 to 25.1 dB. The input unit's well sits at VIN as
in the 100k chain. The wells' junctions add an estimated 1.5 pF at VOUT and 0.1 pF at VIN. With chain16 in
place the -1 range keeps 61.0 deg and 14.5 dB at ff, 1.98 V, -40 C, 0.1 deg and 0.2 dB less than without.

## Range decode

The range switch decodes RANGE and X16 into its three gates' enables with static gates, so the gain
follows the pins with no clock and every DC bench selects its range from the pins. A transient of the
switch alone at tt, each pin driven through 1 kOhm with a 10 ns edge and each tap held by a source, showed
every change of range as break-before-make: the outgoing gate falls under half its on-conductance
0.02 to 0.45 ns before the incoming gate rises over it, and the two are partly on together in between.
Neither matters. For that long INN is held by the core's input capacitance, which the loop, at a few
megahertz, does not move. An overlap would join two taps through two switches of about 2 kOhm each, and
carries no supply current. The output then settles to the new gain as after a RANGE edge today.

The open gates' leakage now adds up at INN, because in every range both open taps swing the same way
from it. The switch bench holds both 0.3 V away and reads 1.87 pA at ss, 1.62 V, 85 C.

## Control logic: the count cleared through its reset

*Superseded: the count now shifts on the falling edge, and auto_on releases it half a period from its edges
(see the note on the logic shrunk for run time).*

The first cut held the count and the state register cleared by gating their asynchronous reset with the
synchronised AUTO (reset_n AND auto_on), which saved about 30 transistors of clear logic. On transistors
that reset is released about 0.5 ns after the same clock edge that raises auto_on, against a removal time
of 0.30 to 0.70 ns in the tt Liberty, and gear and trapezoidal integration of the same netlist
disagreed on the edge of the first count. The count now clears synchronously while AUTO is
off, and only reset_n, which the count's D inputs already match when it is released, reaches the reset
pins.

## Control logic: STATE shorted to the multiplexer's output

*Superseded in part: the multiplexer's output is now the inverted phase_n, which feeds two inverters.*

The first SPICE netlist of the logic read STATE at 0.79 V with CHOP high in the operating point, and
CHOPSTATE at 1 mV. The multiplexer's output net was named state in the RTL, which SPICE reads as the
port STATE, so STATE's own buffer drove its input. The net is now named phase, and the netlist generator
refuses two names that differ only in case.

## Control logic: trapezoidal steps at a clock edge

With ngspice's default trtol the control bench miscounted, with no error from ngspice: a maximum step of
a quarter clock period skipped a count within the first ten cycles, and 2 ns gave 224 cycles between
toggles in place of 256. A single toggle flop showed the cause. After a long quiet step, the first
trapezoidal step at a clock edge is about 0.25 ns, and it throws a flop's storage node to the wrong rail
(7 missed toggles in 63 at tt with quarter-period steps). A maximum step of 1 ns counted right at tt but
not at ff, 1.98 V, -40 C, nor did trtol=3. The bench keeps the quarter period and sets trtol=1, which
tightens the step at every fast edge rather than bounding it everywhere. It gives exactly 256 cycles at
each locked corner, in 2 to 5 minutes a corner on a shared machine. Any bench that clocks the logic with
AUTO high needs the same setting. With AUTO low, STATE does not depend on the count.

## Control logic: shrunk for run time

Every analog bench simulates the control logic as transistors, and the first netlist, at 564
transistors, set the run time of CI. The logic now takes 404 transistors, and the thd bench at ss,
1.62 V, 85 C on the schematic runs in 84 s against 109 s before, with the same figures.

| part | before | now |
|---|---|---|
| registers (dfrtp_1, dfrtn_1, 28 transistors each) | 13 | 11 |
| clock gate (dlclkp_1) | 20 | 20 |
| output drivers | two buf_2, 12 | two inv_2, 8 |
| gates | 168 | 68 |
| total | 564 | 404 |

The two flops that synchronised the reset's release are gone. EN resets the AUTO synchroniser directly, and its output auto_on holds the count in reset, so the count's release is
synchronised by construction. AUTO is now sampled from the first clock edge after EN rises, two edges
sooner than before.

The 9-bit binary count and its clear are replaced by an 8-bit shift register with de Bruijn feedback,
count[7] XOR (count[0] OR count[4] OR NOT(count[1] OR count[2] OR count[3] OR count[5] OR count[6])),
which passes all 256 states, zero included. The state register toggles when the count is zero. Feedback
and decode share their NOR gates and take 40 transistors. A linear feedback shift register with the zero
state added needs four XOR gates, because no trinomial of degree 8 is primitive. Of the feedbacks that
XOR count[7] with an OR of some bits and the NOR of the rest, only four give a single cycle of 256, each
with two bits in the OR.

The count shifts on the falling edge. auto_on moves on the rising edge, so it releases the count half a
period away from any edge the count samples, and the removal race of the first cut cannot occur. The flow
reads 14.97 ns of recovery and 5.21 ns of removal slack at the slow Liberty corner. A falling-edge second
synchroniser flop would move the release as well, but STATE would then be taken on a falling edge and
toggle on a rising one, 255.5 periods later. The state register stays on the rising edge and is cleared
through D, because a reset that auto_on releases on its own clock edge would race again.

STATE and CHOPSTATE keep a driver each, because the chopper driver's input load is not known yet. Two inv_2
from the inverted multiplexer output have the output devices of the two buf_2 that they replace. Yosys
maps with ABC's area mapper (amap) and without the clock inverters, which took 6 transistors fewer than
its default script.

## Chopped residual offset and the load's output conductance

The first chopped stage1 had plain switches between the load's drains and {MIRROR, OUT1}. In a range
-16 stand-in (a 17-unit ideal ladder behind a copy of the range gate) the chop bench read the mean of the
two chopper states at 53 uV sigma over 30 samples at ss, 1.62 V, 85 C, and 176 uV mean +/- 3 sigma
against the 100 uV of the residual row. Each state's offset flips as planned; what stays is stage2's input
level error. Stage2 sets OUT1, and the stage's output conductance turns OUT1 - MIRROR into a current that
has the same sign in both states. A threshold sensitivity run (1 mV on each device in turn, both states,
range -4, tt) put 33 uV of the residual's sigma on stage2's feed unit MFEED, whose current reaches GN four
times over through the GP source, and the rest on the tail, the GP source diode, the sinks and the
composites of stage2 and the load, each through the same output conductance. The load's composite sets
two thirds of that conductance. The fix was a cascode on PCAS over each load composite, inside the load
chopper so that it swaps with its unit. The stage's gain rose from 40.2 to 47.3 dB at tt, and the same
sensitivity run puts the residual's sigma at 20 uV, MFEED still the largest part at 17 uV. Over 30
samples in the stand-in, mean +/- 3 sigma lies within -74.1 and 77.2 uV at the four corners.

## Stage2's input level with the load cascoded

With the load cascoded alone, the load's composites sat about 0.3 V under VDD while stage2's input
composites, drained by the NMOS diode, sat about 1 V under it. The dc bench read OUT1 - MIRROR at 8.6 mV at
tt and 11.9 mV at ss, 1.62 V, -40 C, over the 5 mV of the design review, and the chopped residual at 57 uV
at ss, 1.62 V, -40 C. Stage2's two input composites now sit under cascodes on PCAS equal to the load's, so
both see the same drain voltage: OUT1 - MIRROR reads -1.9 to 3.6 mV at the four corners.

At 0.5 um the lvt cascodes took so much Vsg that the load's drain units kept only 35 to 50 mV over their
Vds,sat. At 0.35 um the cascode's threshold is about 90 mV lower, and the load's drain units keep about
0.1 V and the cascodes 0.14 V or more at the four corners.

## Chopper switches sized from 1 um devices

The first switch sizes came from resistances per um simulated on 1 um wide devices. Narrow-width effects
made those about 20% high for the input switches (641 Ohm at ss, 85 C where 800 was sized) and low for the
drain switches, whose largest drop read 17.8 mV at ss, 1.62 V, -40 C for a 15 mV design. The constants now
come from 10 to 20 um devices. The drain switches' drop in the driver still reads about 15% over their
single-device figure, because the branch carries 10.7 uA and MIRROR sits lower there: 26.8 um, sized for
13 mV, read 15.5 mV.

## Phase margin and the 100 pF step with the chopper in place

With transmission gates of 650 Ohm each at the input and 34.8 um drain switches, the -1 range's phase
margin at ff, 1.98 V, -40 C fell from 61.1 to 55.8 deg, and the 20 mV step into 100 pF overshot by 11.2%
against the 10% of its row (4.6% before). Shorting each chopper in turn gave its share: 2.8 deg for the
input switches, 2.2 deg for the drain switches and 0.3 deg for the cascodes. A capacitor at INN costs
2.15 deg per 100 fF. At VCM the p half of a gate adds about 40% to its capacitance for a fifth of its
conductance, so the input switches are lvt NMOS alone. Their thermal noise counts as the sum of the two
closed switches, so the INN side takes 1 kOhm and the INP side 0.3 kOhm: the noise stays at 148.1 uVrms at
ss, 1.62 V, 85 C, and INN carries the smaller switches. A wider INP side loads the gates that INN drives in
the other state and did worse. With the drain switches at 26.8 um the margin reads 57.5 deg and the
overshoot 9.6% at ff, 1.98 V, -40 C. On the drawn core the extraction added about 3.5 points to this
overshoot before, so the redrawn core must be checked against the row.

## Numerical tail after a CHOP edge

At ngspice's default relative tolerance of 1e-3 the chop bench's VOUT carried a slow wander of about
0.2 mV for several microseconds after the edge, at the size of the 0.2 mV band on an output near 0.9 V. In
the range -16 stand-in the worst of 30 samples at tt read 4.21 us, and 2.82 us at 1e-4 and 2.81 us at
1e-5. The chop bench sets reltol to 1e-4.

## A load chopper in the pair's opposite phase is no fault

Driving the load chopper from the other drain phase leaves stage1 a working mirror load in each state,
with the load's diode on the other unit, so the load's mismatch still changes sign between the states. The
chop bench reads the same offsets either way (-3.4 uV at tt, 15.5 uV at ss, 1.62 V, -40 C in range -4). The
planted chopper fault crosses the pair chopper's phase lines instead: stage1 is then inverted against its
drains in both states and the driver latches.

## The redrawn core against the compensation rows

The chopped stage1 was drawn into the core with the input chopper above the load and the drain choppers
and the four PCAS cascodes in the PMOS well. On the extracted core two rows that the core had met before
now miss. The 20 mV step into 100 pF overshoots by 13.2% at ff, 1.98 V, -40 C against 10% (9.6% on the
schematic, 7.6% extracted at tt), and THD at 100 kHz in range -4 reads -79.87 dBc at ss, 1.62 V, 85 C
against -80 (-80.85 dBc on the schematic). Both come from `signoff sim signoff/beadriver.toml step --corner
ff_cold` and `thd --corner ss_hot` on the extracted core. The chopper's switches load INN and the pair's
drains, which costs the -1 range about 3.6 deg of phase margin at ff, 1.98 V, -40 C, and the extraction adds
its wiring on top, as it did before the chopper. A larger Cm1 would bring the step back and cost the 100 kHz
row more of its margin, which it no longer has, so the two rows stay listed until the compensation is
re-tuned with the chopper in place.
