* beadriver top

.subckt beadriver VDD VSS IREF VCM VIN VOUT RANGE EN X16 CHOP AUTO CLK CHOPSTATE
X1 VDD VSS IREF VCM VIN VOUT VOUT RANGE EN X16 CHOP AUTO CLK CHOPSTATE GN GN beadriver_split
.ends beadriver

* The core output and the output pin are separate ports here, and so are GN and the end of the core's
* Cm2 branch (INNER), so that a bench can break either loop between them with a probe; beadriver joins
* each pair.
.subckt beadriver_split VDD VSS IREF VCM VIN COREOUT VOUT RANGE EN X16 CHOP AUTO CLK CHOPSTATE INNER GN
Xbias VDD VSS IREF EN NBIAS NCAS PBIAS PCAS PD bias
Xcore VDD VSS VCM INN COREOUT NBIAS NCAS PBIAS PCAS PD GN INNER IN0 IN1 DRAIN0B DRAIN1B core
Xchain VIN TAPA TAPB VOUT VSS chain
Xchain16 VIN TAPC VOUT VSS chain16
Xswitch VDD VSS RANGE X16 TAPA TAPB TAPC INN rangesw

* chopper state from the sequencer
Xcontrol VDD VSS CLK EN AUTO CHOP STATE CHOPSTATE control

* chopper phases for stage1
Xchopdrv VDD VSS STATE IN0 IN1 DRAIN0B DRAIN1B chopdrv

* estimated wire loads
CW1 INN VSS 30f
CW2 TAPA VSS 10f
CW3 TAPB VSS 10f
CW13 TAPC VSS 10f
CW4 VOUT VSS 50f
CW5 VIN VSS 20f
CW6 NBIAS VSS 20f
CW7 NCAS VSS 20f
CW8 PBIAS VSS 20f
CW9 PCAS VSS 20f
CW12 PD VSS 20f
CW16 IN0 VSS 10f
CW17 IN1 VSS 10f
CW18 DRAIN0B VSS 20f
CW19 DRAIN1B VSS 20f
CW20 STATE VSS 10f

* estimated n-well loads of the chain's input and feedback arms, at zero bias
CW10 VIN VSS 0.5p
CW11 VOUT VSS 1p

* estimated n-well loads of chain16, at zero bias
* The kit's extraction rules give an n-well 0.12 fF/um2 to the substrate. The input unit's well is about
* 5 x 181 um; the feedback arm sits in two wells of eight units, each about 34 x 181 um.
CW14 VIN VSS 0.1p
CW15 VOUT VSS 1.5p
.ends beadriver_split
