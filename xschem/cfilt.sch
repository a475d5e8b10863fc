v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=CA}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=CB}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
T {C1 (CA) and C2 (CB) are 4 equal cap_cmim units each, top plate (c0) to CA or CB, bottom plate (c1) to VSS.
Each side is 4 x (1.5 fF/um2 x w x l + 0.04 fF/um x 2 (w + l)), 28.4 pF for 68.7 um x 68.7 um units, set for about 1.03 MHz at mid code.
Tune the value by w and l of the unit (7 um to 75 um), kept equal on both sides.
The units are placed below as they interleave in the layout, a common centroid of 2 rows:
CA1 CB1 CB2 CA2 over CB3 CA3 CA4 CB4.} -400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CA1 model=cap_cmim w=68.7e-6 l=68.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=CA}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=VSS}
T {7.1 pF, 1/4 of C1} 20 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CB1 model=cap_cmim w=68.7e-6 l=68.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 1 {name=l3 lab=CB}
C {lab_pin.sym} 200 30 0 1 {name=l4 lab=VSS}
T {7.1 pF, 1/4 of C2} 220 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=CB2 model=cap_cmim w=68.7e-6 l=68.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=CB}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=VSS}
T {7.1 pF, 1/4 of C2} 420 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CA2 model=cap_cmim w=68.7e-6 l=68.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l7 lab=CA}
C {lab_pin.sym} 600 30 0 1 {name=l8 lab=VSS}
T {7.1 pF, 1/4 of C1} 620 -10 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CB3 model=cap_cmim w=68.7e-6 l=68.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l9 lab=CB}
C {lab_pin.sym} 0 230 0 1 {name=l10 lab=VSS}
T {7.1 pF, 1/4 of C2} 20 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=CA3 model=cap_cmim w=68.7e-6 l=68.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 1 {name=l11 lab=CA}
C {lab_pin.sym} 200 230 0 1 {name=l12 lab=VSS}
T {7.1 pF, 1/4 of C1} 220 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 200 0 0 {name=CA4 model=cap_cmim w=68.7e-6 l=68.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 1 {name=l13 lab=CA}
C {lab_pin.sym} 400 230 0 1 {name=l14 lab=VSS}
T {7.1 pF, 1/4 of C1} 420 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CB4 model=cap_cmim w=68.7e-6 l=68.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 170 0 1 {name=l15 lab=CB}
C {lab_pin.sym} 600 230 0 1 {name=l16 lab=VSS}
T {7.1 pF, 1/4 of C2} 620 190 0 0 0.15 0.15 {}
