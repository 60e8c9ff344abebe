Design review
=============

The review of the plan found DR1 to DR9, and the review of the first cut on the schematic, at the four
locked corners and at the crossings, found DR10 to DR15. The review of the driver with its core drawn
found DR16 to DR19 and DR25, the review of the plan for the -16 range DR20 to DR24, and the review of
the documents DR26. Each row gives the failing case, its severity, the fix and the test or run that
covers it, with its figure at the worst corner.

Rows DR1 to DR19 and DR25 give their figures from the whole run ``signoff run signoff/beadriver.toml`` of
commit dad0175, before the -16 range and the chopper were added, and are not refreshed here. That run
simulates the core drawn and extracted (capacitance only), with the bias cell, the chain and the range
switch as schematics. Rows DR20 to DR24 give their figures from the whole run of commit 6f931fd, on the
chopped driver, which the README and the datasheet also take their figures from. "Crossings" are from
``make crossings``, recorded in the crossings record (``doc/crossings.md``). The core's own
configuration, ``signoff run signoff/core.toml``, gives DRC, LVS and its row.

.. list-table::
   :header-rows: 1
   :widths: 26 8 28 38

   * - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - DR1: with pfet_01v8 the class-AB reference stacks need 2.1 to 2.5 V at tt, idle, so the floating
       pair cuts off
     - high
     - PMOS half of the output stage in pfet_01v8_lvt, floating devices and upper diodes in source-tied
       wells
     - dc bench, rows class_ab_margin_p and class_ab_margin_n (at least 100 mV): 176.2 and 168.9 mV at ss,
       1.62 V, -40 C; stretch row output_quiescent: 245.6 to 413.1 uA
   * - DR2: a nulling NMOS beside GP, or with a regular threshold, turns off with the signal at 1 Vpp
     - high
     - lvt NMOS between Cm2 and GN, gate at VDD
     - dc bench, stretch row nulling_resistance over the 1 Vpp swing, from a replica of the device:
       1.97 kOhm at most, ss, 1.62 V, 85 C (3.2/0.5 um since DR16)
   * - DR3: the tail is crushed at ss, 1.62 V, -40 C with short units and the body at VSS
     - high
     - pair units of 1.5 um in a deep-n-well p-well with the body at the common source
     - dc bench, row tail_headroom (at least 50 mV), from a replica of the tail: 67.0 mV at ss, 1.62 V,
       -40 C
   * - DR4: regular transmission gates are off at mid-supply, a pole at the -1 range's crossover
     - high
     - lvt gates, L = 0.5 um, n halves 2 um and p halves 6.2 um (bodies at the rails since DR10)
     - switch bench, row switch_resistance (at most 20 kOhm): 4.17 kOhm at ss, 1.62 V, -40 C
   * - DR5: the composite's offset is set by its heaviest unit, so 25 um2 gives about 11 mV at 3 sigma
     - medium
     - the sizing script weighs each unit and sizes the pair for 3 sigma at most 7 mV
     - sizing tests (a uniform channel returns the area law; weights 0.80 and 0.68); dc bench, row offset
       (at most 9 mV): 4.88 mV, mean and 3 sigma of 30 samples at tt
   * - DR6: the THD budget used the loop gain at 10 kHz for every harmonic, so HD3 read -63.5 dBc at ss hot
     - medium
     - harmonics budgeted at their own frequency: open-loop HD2 at most -45 dBc and HD3 at most -49 dBc
     - stage3_hd bench at ss, 1.62 V, 85 C: HD2 -37.6 dBc and HD3 -42.3 dBc, both open (six sizings in the
       design notes); thd rows: -120.5 dBc (-1) and -112.7 dBc (-4) at ss, 1.62 V, 85 C
   * - DR7: one unit at the drain gives the composite only 4/3 of a unit's Early voltage
     - low
     - three units at the drain and one at the source, chosen on the composite bench
     - composite bench, stretch rows composite_early_n and composite_early_p: 2.98 to 3.30 times the
       unit's (n), 3.28 to 3.68 (p), at the corners and the crossings
   * - DR8: Cm2 can take the whole current of stage2's fixed side in a step
     - medium
     - Cm2 from the real gm2; a fixed sink of half the floating current bypasses the signal mirror
     - settle bench, both directions, row settling_m4: 1.03 us at worst (row 2.5, plan 1.8); stretch row
       floating_current from replicas: 8.9 uA at least, ff, 1.98 V, -40 C
   * - DR9: a sample-by-sample comparison reads the loop's phase at 10 kHz as 0.8 to 1.25% of gain error
     - medium
     - gain from fitted sine amplitudes over whole settled periods
     - measurement tests (a sine lagging 0.7 deg with a gain of exactly -4 reads under 0.01%); function
       bench: 0.053% at worst, ff, 1.98 V, -40 C
   * - DR10: a switch body at its tap forward-biases the open gate's INN junction, so THD in -1 reads
       -92 dBc at 85 C
     - medium
     - NMOS bodies at VSS, PMOS wells at VDD
     - switch bench, row switch_leakage (at most 20 pA): 1.25 pA at ss, 1.62 V, 85 C; the fault
       switch_bodies_at_taps fails the row (1.78 nA at ss, 1.62 V, 85 C in a single bench run); thd rows as DR6
   * - DR11: stage2's cascoded GP source is in triode when hot, so stage2 reads 20.6 dB at ff, 1.62 V,
       85 C and the open-loop gain 90.4 dB
     - medium
     - four plain pfet_01v8 units of 63.75/2 um at i_f 2.5 with their own diode, and a signal mirror of 4 um
     - openloop bench, row stage2_gain (at least 35 dB): 39.5 dB at ss, 1.62 V, 85 C; crossings: 34.9 dB
       at fs, 1.62 V, 85 C since the lvt load and the larger output stage (missed, listed in the open
       items), and an open-loop gain of at least 95.8 dB
   * - DR12: the dc and settle benches read devices inside the core by name, which extraction renumbers
     - high
     - node-only benches; headroom, quiescent current, nulling resistance and floating current from
       bench-side replicas driven from the labelled nodes TAIL, BIASP, BIASN, GP, GN and Z
     - the whole run prints every row at every corner and sample with the core extracted; replica
       figures equal the device figures to five digits at the four corners (design notes); a test keeps
       the replicas' sizes and nets equal to the sizing and the netlists
   * - DR13: the floating NMOS and its reference diode need isolated p-wells, or LVS fails and the NMOS
       stack margin drops to about -15 mV at ss, -40 C
     - medium
     - a second deep n-well with two p-well pockets (GN, REFN), ringed at VDD
     - core.toml: LVS match with GN and REFN distinct; dc bench on the extracted core, row
       class_ab_margin_n: 168.9 mV at ss, 1.62 V, -40 C
   * - DR14: the kit's MIM generator stops at 30 um, so Cm1 as one 48 um plate can't be drawn
     - medium
     - Cm1 as four 24 x 24 um plates in the schematic and a 2 x 2 array in the layout
     - core.toml: LVS match, the layout fault cm1_bottom_plate_on_out1 fails LVS; openloop bench on the
       extracted core: 60.2 deg and 13.9 dB at worst in range -1 (rows 45 deg and 10 dB)
   * - DR15: the loop-probe runs do not give stage3's gain as a node ratio
     - low
     - stage gains from a closed-loop AC run driven from VIN at 0.1 Hz
     - openloop bench, row stage_gain_sum (at most 0.5 dB): the three gains add up to the open-loop gain
       within 0.057 dB at every corner, 0.074 dB at the crossings

Review of the repaired blocks
-----------------------------

The repairs changed stage2, the range switch and the chain, so they were reviewed again in the same way,
on the schematic at the locked corners, the crossings and the kit's skewed processes. Figures in the last column are from the whole run and from ``make crossings`` after
the fixes.

.. list-table::
   :header-rows: 1
   :widths: 26 8 28 38

   * - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - R1: at fs, 1.62 V, 85 C the output PMOS leaves GP 0.23 V of room, the GP source at i_f 5 sits at
       its knee, and stage2 reads 33.2 dB (34.7 dB at 1.8 V)
     - medium
     - the GP source and its diode at i_f 2.5; the floating PMOS widened (R4)
     - crossings, row stage2_gain: 38.7 dB at fs, 1.62 V, 85 C after the fix; 34.9 dB in the latest
       record (listed in the open items)
   * - R2: the feed cascode of the GP source's diode is in triode at 1.62 V, -40 C (48 mV short)
     - low
     - no cascode on the feed, whose drain is the diode's fixed level
     - an operating-point run on the schematic (design aid, by device name): the feed keeps 211 mV over
       its Vds,sat at sf, 1.62 V, -40 C and 236 mV at ss, 1.62 V, -40 C; the GP source keeps 148 mV at
       fs, 1.62 V, 85 C
   * - R3: the GN sink's cascode touches its Vds,sat when hot at the swing's peak
     - low
     - none: the sink is not the largest conductance at GN, and no row depends on it
     - crossings, row stage2_gain as R1
   * - R4: the crossings left out sf and fs, where the PMOS reference stack has 85.6 mV under VDD at sf,
       1.62 V, -40 C
     - medium
     - sf and fs at 1.62 V added to the crossings; the floating PMOS and its diode twice as wide, so the
       translinear loop keeps its current and the stack gains room
     - crossings, rows class_ab_margin_p and class_ab_margin_n: 127.2 mV at sf, 1.62 V, -40 C and
       111.1 mV at fs, 1.62 V, -40 C after the fix; in the latest record 91.5 mV (missed since the
       floating pair's two segments, listed in the open items) and 106.0 mV
   * - R5: supply current is over the plan's 0.45 mA target
     - low
     - none: the specification's 0.6 mA holds, and the quiescent current keeps the output stage's margin
     - supply row: 0.517 mA at tt
   * - R6: the records gave gain-error figures that the whole run does not reproduce, and the table lacked
       DR11 to DR15 and a severity
     - low
     - figures in the documents now name the run that made them; this table
     - gain_error_m4: -0.183% to 0.160%, mean -/+ 3 sigma of 30 samples over the four corners

Review of the driver with its core drawn
----------------------------------------

The landed driver was reviewed again as netlists and waveforms, on the extracted core at the locked
corners, with the loop broken inside the Cm2 branch, a supply source in series with each device's VDD
terminal and a DC sweep of the output stage over the swing. It found DR16 to DR19, and DR25 came from a
stress of the load. Figures are from the whole run with the core extracted, as above.

.. list-table::
   :header-rows: 1
   :widths: 26 8 28 38

   * - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - DR16: the Cm2 loop is stable only conditionally. Its return ratio, broken at GN, crosses -180 deg
       only 3.75 to 6.6 dB above unity, so a small loss of inner gain makes the driver oscillate, while
       the outer loop's Bode margins read 69.5 deg
     - high
     - Cm2 as two 22 um plates (about 2 pF), a 3.2/0.5 um nulling NMOS and output devices at 25 times
       the reference; GN and the Cm2 branch's end are two ports of the core that the top level joins,
       so that a probe reaches the loop on the extracted core
     - openloop bench, row inner_loop_margin (at least 10 dB), the least of VCM and 0.5 V either side,
       400 points a decade: 12.5 dB at ff, 1.98 V, -40 C; step bench, row step_ringing_20p (at most 1%):
       under 1e-7 % at every corner; the fault nulling_gate_at_vss fails that row (the output oscillates,
       42 to 57 times the step)
   * - DR17: the pfet_01v8 mirror load takes 1.18 V at ss, 1.62 V, -40 C, the pair's drain units keep 145
       to 159 mV, the load and stage2's input stop cancelling, and PSRR at 1 kHz reads 55.9 dB
     - medium
     - an lvt composite load (33.44/0.8 um units) and stage2's input built from two of the load's
       composite cells, its fixed sink as two unit devices; the GP source stays plain, because its own
       supply terms give 66 dB or more
     - psrr bench, rows supply_rejection and supply_rejection_m4 (at least 60 dB at 1 kHz): 66.8 and
       70.8 dB at ss, 1.62 V, 85 C; dc bench, row drain_headroom (at least 100 mV, from whole copies of the
       pair's composites): 533.9 mV at ss, 1.62 V, -40 C; OUT1 - MIRROR printed, within 4 mV
   * - DR18: the output PMOS's current moves with VOUT and the quiescent current with VDD (208 to 257 uA
       from 1.62 to 1.80 V), and THD returns above 100 kHz (-66.1 dBc at 200 kHz, range -4, ss, 85 C)
     - medium
     - the floating devices and their diodes as stacks of two segments on one gate, so the drain-side
       segment takes the supply's change; the 100 kHz distortion is the input pair's, which the loop
       gain holds down
     - thd bench, rows thd_m1_100k and thd_m4_100k (at most -80 dBc): -88.4 and -80.7 dBc at ss, 1.62 V,
       85 C; iq bench, row output_quiescent_spread (at most 25% from the 1.80 V value): 14.4% at ss,
       1.62 V, -40 C; the open-loop HD rows stay printed and open: -37.6 and -42.3 dBc at ss, 1.62 V, 85 C
   * - DR19: the PBIAS branch's cascode sits in triode at ss, 1.62 V, -40 C (Vds 42 mV, Vds,sat 183 mV)
       and the branch carries 9.62 uA
     - medium
     - an lvt PBIAS diode with no cascode, whose short Vsg leaves a cascode no room when hot, with an
       lvt copy in stage3's NMOS reference stack
     - dc bench, row bias_headroom (at least 50 mV on every bias cascode, from replicas): 240.0 mV at
       ss, 1.62 V, 85 C
   * - DR25: with 100 pF in place of 20 pF the same resonance leaves 3.7 dB of gain margin at ff, 1.98 V,
       -40 C, and a 20 mV step rings for about 2 us
     - medium
     - the DR16 repair, with the output devices' larger gm3 raising the resonance
     - step bench, rows step_settling_100p (at most 0.5 us) and step_overshoot_100p (at most 10%):
       0.275 us at ss, 1.62 V, 85 C and 7.8% at ff, 1.98 V, -40 C; loop runs at 200 points a decade

Review of the plan for the -16 range
------------------------------------

The plan for the -16 range, the globally chopped input stage, power-down and the control logic was
worked through with short ngspice runs of kit standard cells and the schematic netlists. Each fix is now
built, and its test runs in the whole run of commit 6f931fd, with the core drawn and extracted and the
chopper driver, ladders, range switch and bias cell from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 26 8 28 38

   * - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - DR20: a clocked register has no defined state in an .op, .ac or .noise run (two chained dfrtp_1
       flops with CLK held read their reset value whatever D says), so a clocked range select would hold
       every DC bench in range -1
     - high
     - the range decode as static logic in the range switch, the chopper's phases from the self-timed
       cell chopdrv, and the sequencer's STATE equal to CHOP through gates alone while the AUTO pin is low
     - dc bench with CLK held, X16 high and RANGE at both levels, row gain_error_m16 (within 0.5%):
       +0.348% at worst, mean -/+ 3 sigma of 30 samples; the openloop bench prints pm_m16_deg,
       95.6 deg or more; control bench on the logic's transistors, row logic_static_follow: 0
       errors at every corner; chop bench, both chopper states held by CHOP with CLK still
   * - DR21: what follows stage1 is not chopped, and stage2's systematic input level (OUT1 - MIRROR,
       14.8 mV at ss, 1.62 V, -40 C) alone leaves 0.107 mV of residual offset
     - high
     - the load's composites under PCAS cascodes inside the load chopper, and stage2's input composites
       under equal cascodes, so that both see one drain voltage
     - row stage2_input_level (within 5 mV): 3.41 mV at worst; rows chop_residual (within 40 uV,
       nominal): 15.4 uV at worst, and chop_residual_mismatch (within 100 uV, mean -/+ 3 sigma of
       30 samples): -71.2 uV at worst
   * - DR22: with EN low a running clock costs about 0.84 uA a register at 32 MHz, and the lvt output and
       floating PMOS leak 2.0 and 0.72 uA at tt, 85 C and 13.4 and 4.8 uA at ff, 1.62 V, 85 C
     - medium
     - the clock gated by EN with the kit's clock-gate cell; the 1 uA row at the locked corners, the hot
       figures in the crossings and the datasheet
     - powerdown bench with CLK at 16 MHz, row powerdown_current (at most 1 uA): 0.36 uA at worst;
       the crossings record the hot figures
   * - DR23: 20 held dfrtp flops as transistors took the thd deck at ss hot from 10.5 to 50.5 s
     - medium
     - 11 registers and 404 transistors in the logic (an 8-bit de Bruijn shift count, one synchroniser
       that also releases the count), and the dc bench's mismatch samples limited to the gain points
     - thd bench at ss, 1.62 V, 85 C on the schematic, 84 s against 109 s with the first cut of 13
       registers and 564 transistors; ``.ci/run`` prints its own time; the run of commit 6f931fd
       took 111 minutes on 8 cores, with a crossings run on two more beside it, far over the plan's 30
       minutes, because every bench simulates the logic's transistors beside the driver's; the model
       bench's DC sweep was then cut from 121 to 51 points (20 to 11 minutes at tt)
   * - DR24: a chopper toggle that crosses the input before the drains runs stage1 in positive feedback
       for a moment, and the drain overlap that joins OUT1 to MIRROR ramps VOUT at about 1.3 V/us
     - medium
     - chopdrv opens the input chopper, swaps the drain choppers make-before-break, then closes the input
       chopper on the new phase, with no clock
     - chopdrv bench, row chopdrv_order: 0 phase entries out of order at every corner; row
       chop_settling (within 5 us, every one of 30 samples at tt and ss, 1.62 V, 85 C): 4.51 us at
       worst

Review of the documents
-----------------------

Three statements of the datasheet and the README could lead a user astray, and the fix changes the
documents alone.

.. list-table::
   :header-rows: 1
   :widths: 26 8 28 38

   * - Failing case
     - Severity
     - Fix
     - Test or run, figure
   * - DR26: documents left VCM's source resistance unbounded, X16's slower switching unstated, and
       power-down current from schematic cells unqualified
     - medium
     - VCM bounds (6 and 0.89 Ohm), X16 caution, lower-bound note
     - no run; bound from dc bench, commit 6f931fd
