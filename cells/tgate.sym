v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist tgate"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 -30 60 -30 {}
L 4 40 30 60 30 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=a dir=inout}
B 5 62.5 -32.5 57.5 -27.5 {name=b dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=on dir=in}
B 5 -62.5 7.5 -57.5 12.5 {name=on_b dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=vdd dir=inout}
B 5 62.5 27.5 57.5 32.5 {name=vss dir=inout}
T {@symname} -30 -5 0 0 0.2 0.2 {}
T {@name} -30 -55 0 0 0.2 0.2 {}
