* beadriver core

.subckt core VDD VSS INP INN VOUT NBIAS NCAS PBIAS PCAS PD GN INNER IN0 IN1 DRAIN0B DRAIN1B

* stages
* Stage 1's inner nets behind the choppers are ports, so that a bench reads them by one name on the
* schematic and on the extracted core.
X1 VDD VSS INP INN OUT1 NBIAS PCAS TAIL MIRROR IN0 IN1 DRAIN0B DRAIN1B GATEA GATEB DRAINA DRAINB CASCODEA
+ CASCODEB stage1
X2 VDD VSS OUT1 GN GP NBIAS NCAS PCAS stage2
X3 VDD VSS GP GN VOUT NBIAS PBIAS BIASP BIASN stage3

* outer Miller capacitor, bottom plate on the output
* Four equal plates, because the kit's generator draws no MIM plate over 30 um.
XC1A OUT1 VOUT sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
XC1B OUT1 VOUT sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
XC1C OUT1 VOUT sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1
XC1D OUT1 VOUT sky130_fd_pr__cap_mim_m3_1 W=24 L=24 MF=1

* inner Miller capacitor and its nulling resistor
* Two equal plates, for the 30 um limit of the kit's MIM generator.
* The nulling NMOS sits on the GN side, whose level stays near one Vgs over the whole output
* swing, and its gate is held at VDD, so it stays in triode at every corner.
* Its source is a port of its own (INNER), joined to GN at the top level, so that a bench can break
* the Cm2 loop there with a probe on the schematic and the extracted core alike.
XC2A Z VOUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XC2B Z VOUT sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1
XMZ Z VDD INNER VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.2 nf=1
+ ad=0.928 as=0.928 pd=6.98 ps=6.98 nrd=0.09063 nrs=0.09063 sa=0 sb=0 sd=0 mult=1 m=1

* power-down
* With PD high both output devices and the floating pair are held off, and OUT1 is held high so
* that stage2's input device carries no current while stage1 has no tail.
XMINVP ENL PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMINVN ENL PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XMGPOFF GP ENL VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMBIASPOFF BIASP ENL VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMOUT1OFF OUT1 ENL VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMGNOFF GN PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1
XMBIASNOFF BIASN PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.09667 nrs=0.09667 sa=0 sb=0 sd=0 mult=1 m=1

.ends core
