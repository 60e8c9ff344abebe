* beadriver top

.subckt beadriver VDD VSS IREF VCM VIN VOUT RANGE EN
X1 VDD VSS IREF VCM VIN VOUT VOUT RANGE EN GN GN beadriver_split
.ends beadriver

* The core output and the output pin are separate ports here, and so are GN and the end of the core's
* Cm2 branch (INNER), so that a bench can break either loop between them with a probe; beadriver joins
* each pair.
.subckt beadriver_split VDD VSS IREF VCM VIN COREOUT VOUT RANGE EN INNER GN
Xbias VDD VSS IREF EN NBIAS NCAS PBIAS PCAS PD bias
Xcore VDD VSS VCM INN COREOUT NBIAS NCAS PBIAS PD GN INNER core
Xchain VIN TAPA TAPB VOUT VSS chain
Xswitch VDD VSS RANGE TAPA TAPB INN rangesw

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

* estimated n-well loads of the chain's input and feedback arms, at zero bias
CW10 VIN VSS 0.5p
CW11 VOUT VSS 1p
.ends beadriver_split
