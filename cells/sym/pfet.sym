v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=pmos
format="N@name @pinlist @model l=@l nfin=@nfin asej=\{@nfin * @sshare * 221e-18\} adej=\{@nfin * @dshare * 221e-18\} psej=\{@nfin * @sshare * 81e-9\} pdej=\{@nfin * @dshare * 81e-9\}"
template="name=1 model=pmos_rvt l=20n nfin=2 sshare=1 dshare=1"}
V {}
S {}
E {}
L 4 5 -30 5 30 {}
L 4 5 -20 20 -20 {}
L 4 20 -30 20 -20 {}
L 4 5 20 20 20 {}
L 4 20 20 20 30 {}
L 4 -5 -15 -5 15 {}
L 4 -20 0 -5 0 {}
L 4 10 0 20 0 {}
L 4 -15 0 -10 0 {}
L 4 5 -5 10 0 {}
B 5 17.5 -32.5 22.5 -27.5 {name=d dir=inout}
B 5 -22.5 -2.5 -17.5 2.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=s dir=inout}
B 5 17.5 -2.5 22.5 2.5 {name=b dir=in}
T {@model nfin=@nfin} 7.5 -18.75 0 0 0.2 0.2 {}
T {N@name} 7.5 7.5 0 0 0.2 0.2 {}
