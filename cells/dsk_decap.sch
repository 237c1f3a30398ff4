v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 0 0 0 {lab=VDD}
N 0 0 0 160 {lab=VDD}
N 0 0 80 0 {lab=VDD}
N -140 380 0 380 {lab=VSS}
N 0 220 0 380 {lab=VSS}
N 0 380 80 380 {lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 190 0 0 {name=C1
model=cap_cmim
w=29.8e-6
l=29.8e-6
m=15
spiceprefix=X
}
T {C1: 15 plates of 888 um2
at 1.5 fF/um2 give 20 pF
of supply decoupling} 40 194 0 0 0.16 0.16 {}
C {iopin.sym} -140 0 0 1 {name=p1 lab=VDD}
C {iopin.sym} -140 380 0 1 {name=p2 lab=VSS}
