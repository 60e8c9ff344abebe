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
Xswitch VDD VSS RANGE TAPA TAPB INN rangesw

* chopper state
* Until the sequencer is in place the state is CHOP, buffered by two inverters.
XMSTATEP1 CHOPB CHOP VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMSTATEN1 CHOPB CHOP VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMSTATEP2 STATE CHOPB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMSTATEN2 STATE CHOPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMCHOPSTATEP CHOPSTATE CHOPB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMCHOPSTATEN CHOPSTATE CHOPB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* chopper phases for stage1
Xchopdrv VDD VSS STATE IN0 IN1 DRAIN0B DRAIN1B chopdrv

* estimated wire loads
CW1 INN VSS 30f
CW2 TAPA VSS 10f
CW3 TAPB VSS 10f
CW4 VOUT VSS 50f
CW5 VIN VSS 20f
CW6 NBIAS VSS 20f
CW7 NCAS VSS 20f
CW8 PBIAS VSS 20f
CW9 PCAS VSS 20f
CW12 PD VSS 20f
CW13 IN0 VSS 10f
CW14 IN1 VSS 10f
CW15 DRAIN0B VSS 20f
CW16 DRAIN1B VSS 20f

* estimated n-well loads of the chain's input and feedback arms, at zero bias
CW10 VIN VSS 0.5p
CW11 VOUT VSS 1p
.ends beadriver_split
