* ota, a small extracted netlist in the form that signoff extract writes, for the wiring reader
.subckt ota vdd vss inp inn outp outn ibias vcm cm_sense cm_gate
X0 drive_p inp tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
X1 outp drive_p vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X2 outp__a_10_20n1 drive_p__a_5_5n2 vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.3
X3 zero_p outp sky130_fd_pr__cap_mim_m3_1 l=8.065 w=8.065
X4 drive_n inn tail vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=0.5
Rw0 outp outp__a_10_20n1 12.5
Rw1 drive_p drive_p__a_5_5n2 3.1
Rw2 drive_n drive_n__a_1_1n1 2.2
* the same net's pieces: not wiring to another net
Cw0 outp outp__a_10_20n1 7e-15
Cw1 outp vss 2.5e-15
Cw2 outp__a_10_20n1 vss 1.25f
Cw3 drive_p outp 0.4e-15
Cw4 drive_p__a_5_5n2 outp__a_10_20n1 0.1f
Cw5 drive_p inp 5e-17
Cw6 outn vss
+ 3e-15
Cw7 drive_n vss 1.5e-15
Cw8 drive_n outn 0.25e-15
Cw9 outn drive_n__a_1_1n1 0.01p
Rfloat0 outn 0 1e15
.ends ota
.subckt other outp vss
Cw0 outp vss 1e-12
.ends other
