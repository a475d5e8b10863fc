v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VMID}
T {Divider of 20 equal rhigh segments of 66 kOhm (1.32 MOhm, 2.5 uA at 3.3 V).
VMID = VDD x (segments below VMID) / 20, now 9 / 20, because the NMOS diode M1 above Y
carries body effect and needs the wider share of the supply.
To move the ratio, move segments between the upper chain (RU) and the lower chain (RL)
and relabel the chain ends. Thevenin resistance is n (20 - n) x 66 kOhm / 20, 327 kOhm at n = 9.
Body to VSS, because sub! would be a floating net local to this subcircuit.} -400 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RU1 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=U1}
T {66 kOhm, 1/20} 20 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RU2 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 1 {name=l3 lab=U1}
C {lab_pin.sym} 200 230 0 1 {name=l4 lab=U2}
T {66 kOhm, 1/20} 220 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RU3 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l5 lab=U2}
C {lab_pin.sym} 400 230 0 1 {name=l6 lab=U3}
T {66 kOhm, 1/20} 420 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=RU4 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=l7 lab=U3}
C {lab_pin.sym} 600 230 0 1 {name=l8 lab=U4}
T {66 kOhm, 1/20} 620 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RU5 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l9 lab=U4}
C {lab_pin.sym} 800 230 0 1 {name=l10 lab=U5}
T {66 kOhm, 1/20} 820 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 200 0 0 {name=RU6 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 170 0 1 {name=l11 lab=U5}
C {lab_pin.sym} 1000 230 0 1 {name=l12 lab=U6}
T {66 kOhm, 1/20} 1020 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 200 0 0 {name=RU7 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l13 lab=U6}
C {lab_pin.sym} 1200 230 0 1 {name=l14 lab=U7}
T {66 kOhm, 1/20} 1220 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 200 0 0 {name=RU8 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 170 0 1 {name=l15 lab=U7}
C {lab_pin.sym} 1400 230 0 1 {name=l16 lab=U8}
T {66 kOhm, 1/20} 1420 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 200 0 0 {name=RU9 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 170 0 1 {name=l17 lab=U8}
C {lab_pin.sym} 1600 230 0 1 {name=l18 lab=U9}
T {66 kOhm, 1/20} 1620 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 200 0 0 {name=RU10 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 1 {name=l19 lab=U9}
C {lab_pin.sym} 1800 230 0 1 {name=l20 lab=U10}
T {66 kOhm, 1/20} 1820 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=RL1 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l21 lab=U10}
C {lab_pin.sym} 0 630 0 1 {name=l22 lab=VMID}
T {66 kOhm, 1/20} 20 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 200 600 0 0 {name=RL2 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 570 0 1 {name=l23 lab=VMID}
C {lab_pin.sym} 200 630 0 1 {name=l24 lab=L2}
T {66 kOhm, 1/20} 220 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 600 0 0 {name=RL3 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 570 0 1 {name=l25 lab=L2}
C {lab_pin.sym} 400 630 0 1 {name=l26 lab=L3}
T {66 kOhm, 1/20} 420 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=RL4 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l27 lab=L3}
C {lab_pin.sym} 600 630 0 1 {name=l28 lab=L4}
T {66 kOhm, 1/20} 620 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 600 0 0 {name=RL5 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 1 {name=l29 lab=L4}
C {lab_pin.sym} 800 630 0 1 {name=l30 lab=L5}
T {66 kOhm, 1/20} 820 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1000 600 0 0 {name=RL6 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l31 lab=L5}
C {lab_pin.sym} 1000 630 0 1 {name=l32 lab=L6}
T {66 kOhm, 1/20} 1020 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1200 600 0 0 {name=RL7 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l33 lab=L6}
C {lab_pin.sym} 1200 630 0 1 {name=l34 lab=L7}
T {66 kOhm, 1/20} 1220 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 600 0 0 {name=RL8 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 1 {name=l35 lab=L7}
C {lab_pin.sym} 1400 630 0 1 {name=l36 lab=L8}
T {66 kOhm, 1/20} 1420 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1600 600 0 0 {name=RL9 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 570 0 1 {name=l37 lab=L8}
C {lab_pin.sym} 1600 630 0 1 {name=l38 lab=L9}
T {66 kOhm, 1/20} 1620 590 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1800 600 0 0 {name=RL10 w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 570 0 1 {name=l39 lab=L9}
C {lab_pin.sym} 1800 630 0 1 {name=l40 lab=VSS}
T {66 kOhm, 1/20} 1820 590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C1 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l41 lab=VMID}
C {lab_pin.sym} 0 1030 0 1 {name=l42 lab=VSS}
T {7.6 pF, 1/8} 20 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=C2 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 970 0 1 {name=l43 lab=VMID}
C {lab_pin.sym} 200 1030 0 1 {name=l44 lab=VSS}
T {7.6 pF, 1/8} 220 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 1000 0 0 {name=C3 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 970 0 1 {name=l45 lab=VMID}
C {lab_pin.sym} 400 1030 0 1 {name=l46 lab=VSS}
T {7.6 pF, 1/8} 420 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C4 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 1 {name=l47 lab=VMID}
C {lab_pin.sym} 600 1030 0 1 {name=l48 lab=VSS}
T {7.6 pF, 1/8} 620 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=C5 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 1 {name=l49 lab=VMID}
C {lab_pin.sym} 800 1030 0 1 {name=l50 lab=VSS}
T {7.6 pF, 1/8} 820 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=C6 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 1 {name=l51 lab=VMID}
C {lab_pin.sym} 1000 1030 0 1 {name=l52 lab=VSS}
T {7.6 pF, 1/8} 1020 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=C7 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 1 {name=l53 lab=VMID}
C {lab_pin.sym} 1200 1030 0 1 {name=l54 lab=VSS}
T {7.6 pF, 1/8} 1220 990 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=C8 model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 970 0 1 {name=l55 lab=VMID}
C {lab_pin.sym} 1400 1030 0 1 {name=l56 lab=VSS}
T {7.6 pF, 1/8} 1420 990 0 0 0.15 0.15 {}
T {Filter of 8 cap_cmim units of 71 um x 71 um, 60.6 pF. The corner is 8 kHz with 330 kOhm.} -400 880 0 0 0.2 0.2 {}
