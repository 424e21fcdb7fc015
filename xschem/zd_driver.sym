v {xschem version=3.4.5 file_version=1.2}
# zd_driver.sym -- written by zarin bench driver from design/zd_driver.params
# Not to be edited by hand. Change the sources and run zarin bench driver again.
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 0 -40 0 {}
L 4 40 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
A 4 20 0 5 180 360 {}
T {@symname} -35 45 0 0 0.2 0.2 {}
T {@name} -35 -58 0 0 0.2 0.2 {}
T {IN} -55 -14 0 0 0.15 0.15 {}
T {OUT} 42 -14 0 0 0.15 0.15 {}
T {VDD} 5 -58 0 0 0.15 0.15 {}
T {VSS} 5 48 0 0 0.15 0.15 {}
