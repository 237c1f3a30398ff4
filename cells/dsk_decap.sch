v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 0 -60 0 -30 {lab=VDD}
N 0 30 0 60 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=29.8e-6
l=29.8e-6
m=15
spiceprefix=X
}
T {15 plates of 888 um2 at 1.5 fF/um2 give 20 pF of supply decoupling} 30 -10 0 0 0.2 0.2 {}
C {iopin.sym} 0 -60 0 1 {name=p1 lab=VDD}
C {iopin.sym} 0 60 0 1 {name=p2 lab=VSS}
