* The cells of bench supply
* rangesw
.subckt rangesw VDD VSS RANGE TAPA TAPB INN
.ends
