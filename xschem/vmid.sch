v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=VMID}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=TAP}
T {Divider of 20 equal rhigh segments of 66 kOhm (1.32 MOhm, 2.5 uA at 3.3 V).
VMID = VDD x 9 / 20, because the NMOS diode M1 above Y carries body effect and needs
the wider share of the supply. To move the ratio, move segments between RL and the
chains above VMID. The Thevenin resistance at VMID is 9 x 11 x 66 kOhm / 20 = 327 kOhm.
Body to VSS, because sub! would be a floating net local to this subcircuit.} -400 -240 0 0 0.2 0.2 {}
T {The 11 segments above VMID are split at TAP into two RC sections. CT on TAP is the
first, RS with CM on VMID the second, with poles near 10 and 23 kHz at tt and 17 and
40 kHz at ff_hot (hand calculation). The split keeps the divider current and the
Thevenin resistance. Sections of about equal time constant give the most rejection
for the start-up time that VMID is allowed.} -400 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 200 0 0 {name=RU[2:0] w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l1 lab=VDD,U[1:0]}
C {lab_pin.sym} 0 230 0 1 {name=l2 lab=U[1:0],TAP}
T {66 kOhm each, 3 of 20, upper chain} 20 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 400 200 0 0 {name=RS[7:0] w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l3 lab=TAP,S[6:0]}
C {lab_pin.sym} 400 230 0 1 {name=l4 lab=S[6:0],VMID}
T {66 kOhm each, 8 of 20, series arm of the second section} 420 190 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RL[8:0] w=1e-6 l=44.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l5 lab=VMID,L[7:0]}
C {lab_pin.sym} 800 230 0 1 {name=l6 lab=L[7:0],VSS}
T {66 kOhm each, 9 of 20, lower chain} 820 190 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=CT[7:0] model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l7 lab=TAP}
C {lab_pin.sym} 0 630 0 1 {name=l8 lab=VSS}
T {7.6 pF each, 60.6 pF on TAP, first section} 20 590 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CM[4:0] model=cap_cmim w=71e-6 l=71e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l9 lab=VMID}
C {lab_pin.sym} 400 630 0 1 {name=l10 lab=VSS}
T {7.6 pF each, 37.9 pF on VMID, second section and Y's AC ground} 420 590 0 0 0.15 0.15 {}
T {Thirteen cap_cmim units of 71 um x 71 um in all, five more than the single section had.
The supply rejection is worst at 100 kHz, the low end of the psr sweep, where VMID's ripple
reaches BPO at about 15 nA per mV, so both poles sit well below it. The runs are in
doc/failures/vmid-supply-rejection.md.} -400 480 0 0 0.2 0.2 {}
