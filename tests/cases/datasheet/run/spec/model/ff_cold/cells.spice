* The cells of bench openloop
* core, extracted by Magic
.subckt core VDD VSS INP INN VOUT NBIAS NCAS PBIAS
X0 out1 INP tail tail sky130_fd_pr__nfet_01v8_lvt w=12.48 l=1.5
.ends
* chain
.subckt chain VIN TAPA TAPB VOUT VSS
.ends
