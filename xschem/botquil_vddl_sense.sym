v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -10 100 100 {}
T {botquil_vddl_sense} -90 -30 0 0 0.3 0.3 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VDDH dir=inout sim_pinnumber=1}
L 4 -120 10 -100 10 {}
T {VDDH} -95 4 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VDDL dir=inout sim_pinnumber=2}
L 4 -120 30 -100 30 {}
T {VDDL} -95 24 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=VSS dir=inout sim_pinnumber=3}
L 4 -120 50 -100 50 {}
T {VSS} -95 44 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=OFF dir=inout sim_pinnumber=4}
L 4 -120 70 -100 70 {}
T {OFF} -95 64 0 0 0.15 0.15 {}
