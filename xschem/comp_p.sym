v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=primitive
format="@spiceprefix@name @pinlist comp_p"
template="name=X1 spiceprefix=X"}
V {}
S {}
E {}
L 4 -20 0 0 0 {}
L 4 0 -20 0 20 {}
L 4 10 -20 10 20 {}
L 4 10 -15 20 -15 {}
L 4 20 -30 20 -15 {}
L 4 10 15 20 15 {}
L 4 20 15 20 30 {}
L 4 10 0 40 0 {}
B 5 17.5 27.5 22.5 32.5 {name=D dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=G dir=in}
B 5 17.5 -32.5 22.5 -27.5 {name=S dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=B dir=in}
T {@name} 25 -25 0 0 0.2 0.2 {}
T {comp_p} 25 10 0 0 0.15 0.15 {}
