.model core_fit beadriver_core a0=2.6e5 f1=4.1
.subckt core VDD VSS INP INN VOUT NBIAS NCAS PBIAS
N1 VDD VSS INP INN VOUT core_fit
.ends core
