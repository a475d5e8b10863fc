v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC} -600 -700 0 0 0.6 0.6 {}
T {ISET = (60 + code) (IREF + ISHARE) / 27, where ISHARE, about IREF / 10 at 27 C, does not scale with absolute temperature} -600 -620 0 0 0.3 0.3 {}
T {each unit is its own instance, so that each keeps its own mismatch draw} -600 -580 0 0 0.3 0.3 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=IREF}
C {iopin.sym} -600 -410 0 0 {name=p4 lab=D0}
C {iopin.sym} -600 -380 0 0 {name=p5 lab=D1}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=D2}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=D3}
C {iopin.sym} -600 -290 0 0 {name=p8 lab=D4}
C {iopin.sym} -600 -260 0 0 {name=p9 lab=ISET}
C {iopin.sym} -600 -230 0 0 {name=p10 lab=IB1}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=IB2}

T {reference diode and gate filter} 0 -160 0 0 0.4 0.4 {}
T {IREF and the share, 27 unit fingers, so that a unit carries IREF / 24 within 2 %} -40 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MREF l=40u w=27u ng=27 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMREF_d lab=IREF}
C {lab_pin.sym} -20 0 0 0 {name=lMREF_g lab=IREF}
C {lab_pin.sym} 20 30 0 1 {name=lMREF_s lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=lMREF_b lab=VSS}
T {100k, pole 36 to 50 kHz with the gates} 260 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RF w=0.5e-6 l=34e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=lRF_p lab=IREF}
C {lab_pin.sym} 300 30 0 1 {name=lRF_m lab=vgate}
T {1 pF, low-loss return at 10 MHz} 560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=lCF_p lab=vgate}
C {lab_pin.sym} 600 30 0 1 {name=lCF_m lab=VSS}

T {cascode bias} 900 -160 0 0 0.4 0.4 {}
T {3 units, 123 nA for vcasc} 860 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MBIAS l=40u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=lMBIAS_d lab=pbias}
C {lab_pin.sym} 880 0 0 0 {name=lMBIAS_g lab=vgate}
C {lab_pin.sym} 920 30 0 1 {name=lMBIAS_s lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=lMBIAS_b lab=VSS}
T {125 nA mirror, long L} 1160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=lMP1_d lab=pbias}
C {lab_pin.sym} 1180 0 0 0 {name=lMP1_g lab=pbias}
C {lab_pin.sym} 1220 -30 0 1 {name=lMP1_s lab=VDD}
C {lab_pin.sym} 1220 0 0 1 {name=lMP1_b lab=VDD}
T {125 nA mirror, long L} 1460 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MP2 l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 30 0 1 {name=lMP2_d lab=vcasc}
C {lab_pin.sym} 1480 0 0 0 {name=lMP2_g lab=pbias}
C {lab_pin.sym} 1520 -30 0 1 {name=lMP2_s lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=lMP2_b lab=VDD}
T {weak W/L, unit Vds 0.15 V over Vdsat} 1760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MVC l=80u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=lMVC_d lab=vcasc}
C {lab_pin.sym} 1780 0 0 0 {name=lMVC_g lab=vcasc}
C {lab_pin.sym} 1820 30 0 1 {name=lMVC_s lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=lMVC_b lab=VSS}

T {pedestal sinks, IB1 = 6 IREF and IB2 = 4 IREF} 2200 -160 0 0 0.4 0.4 {}
T {144 um over 144 units, unit cascode density} 2160 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MKB1 l=1u w=144u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=lMKB1_d lab=IB1}
C {lab_pin.sym} 2180 0 0 0 {name=lMKB1_g lab=vcasc}
C {lab_pin.sym} 2220 30 0 1 {name=lMKB1_s lab=nib1}
C {lab_pin.sym} 2220 0 0 1 {name=lMKB1_b lab=VSS}
T {144 units (5.9 x IREF with the share), half L, ratio within 0.8 %} 2160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 250 0 0 {name=MIB1 l=20u w=72u ng=72 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 220 0 1 {name=lMIB1_d lab=nib1}
C {lab_pin.sym} 2180 250 0 0 {name=lMIB1_g lab=vgate}
C {lab_pin.sym} 2220 280 0 1 {name=lMIB1_s lab=VSS}
C {lab_pin.sym} 2220 250 0 1 {name=lMIB1_b lab=VSS}
T {96 um over 96 units, unit cascode density} 2560 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 0 0 0 {name=MKB2 l=1u w=96u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=lMKB2_d lab=IB2}
C {lab_pin.sym} 2580 0 0 0 {name=lMKB2_g lab=vcasc}
C {lab_pin.sym} 2620 30 0 1 {name=lMKB2_s lab=nib2}
C {lab_pin.sym} 2620 0 0 1 {name=lMKB2_b lab=VSS}
T {96 units, half L, ratio within 0.8 %} 2560 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 250 0 0 {name=MIB2 l=20u w=48u ng=48 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 220 0 1 {name=lMIB2_d lab=nib2}
C {lab_pin.sym} 2580 250 0 0 {name=lMIB2_g lab=vgate}
C {lab_pin.sym} 2620 280 0 1 {name=lMIB2_s lab=VSS}
C {lab_pin.sym} 2620 250 0 1 {name=lMIB2_b lab=VSS}

T {fixed base of 60 units, so that a code step is 1.1 to 1.7 % of ISET} 0 440 0 0 0.4 0.4 {}
T {60 fingers, unit density} -40 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MCBASE l=1u w=60u ng=60 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=lMCBASE_d lab=ISET}
C {lab_pin.sym} -20 600 0 0 {name=lMCBASE_g lab=vcasc}
C {lab_pin.sym} 20 630 0 1 {name=lMCBASE_s lab=nbase}
C {lab_pin.sym} 20 600 0 1 {name=lMCBASE_b lab=VSS}
T {60 units, 40 um2 each for 0.85 % sigma} -40 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1100 0 0 {name=MUB[59:0] l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1070 0 1 {name=lMUB_d lab=nbase}
C {lab_pin.sym} -20 1100 0 0 {name=lMUB_g lab=vgate}
C {lab_pin.sym} 20 1130 0 1 {name=lMUB_s lab=VSS}
C {lab_pin.sym} 20 1100 0 1 {name=lMUB_b lab=VSS}

T {bit 0, one unit} 500 440 0 0 0.4 0.4 {}
T {1 finger, unit density} 460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MC0 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=lMC0_d lab=ISET}
C {lab_pin.sym} 480 600 0 0 {name=lMC0_g lab=vcasc}
C {lab_pin.sym} 520 630 0 1 {name=lMC0_s lab=s0}
C {lab_pin.sym} 520 600 0 1 {name=lMC0_b lab=VSS}
T {small, low gate feedthrough} 460 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 850 0 0 {name=MS0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 820 0 1 {name=lMS0_d lab=s0}
C {lab_pin.sym} 480 850 0 0 {name=lMS0_g lab=on0}
C {lab_pin.sym} 520 880 0 1 {name=lMS0_s lab=n0}
C {lab_pin.sym} 520 850 0 1 {name=lMS0_b lab=VSS}
T {dump switch, as its pair} 660 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 850 0 0 {name=MD0 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 820 0 1 {name=lMD0_d lab=VDD}
C {lab_pin.sym} 680 850 0 0 {name=lMD0_g lab=off0}
C {lab_pin.sym} 720 880 0 1 {name=lMD0_s lab=n0}
C {lab_pin.sym} 720 850 0 1 {name=lMD0_b lab=VSS}
T {unit, 40 um2} 460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1100 0 0 {name=MU0 l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1070 0 1 {name=lMU0_d lab=n0}
C {lab_pin.sym} 480 1100 0 0 {name=lMU0_g lab=vgate}
C {lab_pin.sym} 520 1130 0 1 {name=lMU0_s lab=VSS}
C {lab_pin.sym} 520 1100 0 1 {name=lMU0_b lab=VSS}
T {inverter, static} 460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1350 0 0 {name=MIP0a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1380 0 1 {name=lMIP0a_d lab=off0}
C {lab_pin.sym} 480 1350 0 0 {name=lMIP0a_g lab=D0}
C {lab_pin.sym} 520 1320 0 1 {name=lMIP0a_s lab=VDD}
C {lab_pin.sym} 520 1350 0 1 {name=lMIP0a_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1550 0 0 {name=MIN0a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1520 0 1 {name=lMIN0a_d lab=off0}
C {lab_pin.sym} 480 1550 0 0 {name=lMIN0a_g lab=D0}
C {lab_pin.sym} 520 1580 0 1 {name=lMIN0a_s lab=VSS}
C {lab_pin.sym} 520 1550 0 1 {name=lMIN0a_b lab=VSS}
T {inverter, static} 660 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 1350 0 0 {name=MIP0b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1380 0 1 {name=lMIP0b_d lab=on0}
C {lab_pin.sym} 680 1350 0 0 {name=lMIP0b_g lab=off0}
C {lab_pin.sym} 720 1320 0 1 {name=lMIP0b_s lab=VDD}
C {lab_pin.sym} 720 1350 0 1 {name=lMIP0b_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 1550 0 0 {name=MIN0b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 1520 0 1 {name=lMIN0b_d lab=on0}
C {lab_pin.sym} 680 1550 0 0 {name=lMIN0b_g lab=off0}
C {lab_pin.sym} 720 1580 0 1 {name=lMIN0b_s lab=VSS}
C {lab_pin.sym} 720 1550 0 1 {name=lMIN0b_b lab=VSS}

T {bit 1, two units} 1000 440 0 0 0.4 0.4 {}
T {2 fingers, unit density} 960 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MC1 l=1u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=lMC1_d lab=ISET}
C {lab_pin.sym} 980 600 0 0 {name=lMC1_g lab=vcasc}
C {lab_pin.sym} 1020 630 0 1 {name=lMC1_s lab=s1}
C {lab_pin.sym} 1020 600 0 1 {name=lMC1_b lab=VSS}
T {small, low gate feedthrough} 960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 850 0 0 {name=MS1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 820 0 1 {name=lMS1_d lab=s1}
C {lab_pin.sym} 980 850 0 0 {name=lMS1_g lab=on1}
C {lab_pin.sym} 1020 880 0 1 {name=lMS1_s lab=n1}
C {lab_pin.sym} 1020 850 0 1 {name=lMS1_b lab=VSS}
T {dump switch, as its pair} 1160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 850 0 0 {name=MD1 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 820 0 1 {name=lMD1_d lab=VDD}
C {lab_pin.sym} 1180 850 0 0 {name=lMD1_g lab=off1}
C {lab_pin.sym} 1220 880 0 1 {name=lMD1_s lab=n1}
C {lab_pin.sym} 1220 850 0 1 {name=lMD1_b lab=VSS}
T {unit, 40 um2} 960 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1100 0 0 {name=MU1[1:0] l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1070 0 1 {name=lMU1_d lab=n1}
C {lab_pin.sym} 980 1100 0 0 {name=lMU1_g lab=vgate}
C {lab_pin.sym} 1020 1130 0 1 {name=lMU1_s lab=VSS}
C {lab_pin.sym} 1020 1100 0 1 {name=lMU1_b lab=VSS}
T {inverter, static} 960 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1350 0 0 {name=MIP1a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 1380 0 1 {name=lMIP1a_d lab=off1}
C {lab_pin.sym} 980 1350 0 0 {name=lMIP1a_g lab=D1}
C {lab_pin.sym} 1020 1320 0 1 {name=lMIP1a_s lab=VDD}
C {lab_pin.sym} 1020 1350 0 1 {name=lMIP1a_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 1550 0 0 {name=MIN1a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 1520 0 1 {name=lMIN1a_d lab=off1}
C {lab_pin.sym} 980 1550 0 0 {name=lMIN1a_g lab=D1}
C {lab_pin.sym} 1020 1580 0 1 {name=lMIN1a_s lab=VSS}
C {lab_pin.sym} 1020 1550 0 1 {name=lMIN1a_b lab=VSS}
T {inverter, static} 1160 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1350 0 0 {name=MIP1b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1380 0 1 {name=lMIP1b_d lab=on1}
C {lab_pin.sym} 1180 1350 0 0 {name=lMIP1b_g lab=off1}
C {lab_pin.sym} 1220 1320 0 1 {name=lMIP1b_s lab=VDD}
C {lab_pin.sym} 1220 1350 0 1 {name=lMIP1b_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1550 0 0 {name=MIN1b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1520 0 1 {name=lMIN1b_d lab=on1}
C {lab_pin.sym} 1180 1550 0 0 {name=lMIN1b_g lab=off1}
C {lab_pin.sym} 1220 1580 0 1 {name=lMIN1b_s lab=VSS}
C {lab_pin.sym} 1220 1550 0 1 {name=lMIN1b_b lab=VSS}

T {bit 2, four units} 1500 440 0 0 0.4 0.4 {}
T {4 fingers, unit density} 1460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MC2 l=1u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=lMC2_d lab=ISET}
C {lab_pin.sym} 1480 600 0 0 {name=lMC2_g lab=vcasc}
C {lab_pin.sym} 1520 630 0 1 {name=lMC2_s lab=s2}
C {lab_pin.sym} 1520 600 0 1 {name=lMC2_b lab=VSS}
T {small, low gate feedthrough} 1460 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 850 0 0 {name=MS2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 820 0 1 {name=lMS2_d lab=s2}
C {lab_pin.sym} 1480 850 0 0 {name=lMS2_g lab=on2}
C {lab_pin.sym} 1520 880 0 1 {name=lMS2_s lab=n2}
C {lab_pin.sym} 1520 850 0 1 {name=lMS2_b lab=VSS}
T {dump switch, as its pair} 1660 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 850 0 0 {name=MD2 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 820 0 1 {name=lMD2_d lab=VDD}
C {lab_pin.sym} 1680 850 0 0 {name=lMD2_g lab=off2}
C {lab_pin.sym} 1720 880 0 1 {name=lMD2_s lab=n2}
C {lab_pin.sym} 1720 850 0 1 {name=lMD2_b lab=VSS}
T {unit, 40 um2} 1460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1100 0 0 {name=MU2[3:0] l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1070 0 1 {name=lMU2_d lab=n2}
C {lab_pin.sym} 1480 1100 0 0 {name=lMU2_g lab=vgate}
C {lab_pin.sym} 1520 1130 0 1 {name=lMU2_s lab=VSS}
C {lab_pin.sym} 1520 1100 0 1 {name=lMU2_b lab=VSS}
T {inverter, static} 1460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1350 0 0 {name=MIP2a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1380 0 1 {name=lMIP2a_d lab=off2}
C {lab_pin.sym} 1480 1350 0 0 {name=lMIP2a_g lab=D2}
C {lab_pin.sym} 1520 1320 0 1 {name=lMIP2a_s lab=VDD}
C {lab_pin.sym} 1520 1350 0 1 {name=lMIP2a_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1550 0 0 {name=MIN2a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1520 0 1 {name=lMIN2a_d lab=off2}
C {lab_pin.sym} 1480 1550 0 0 {name=lMIN2a_g lab=D2}
C {lab_pin.sym} 1520 1580 0 1 {name=lMIN2a_s lab=VSS}
C {lab_pin.sym} 1520 1550 0 1 {name=lMIN2a_b lab=VSS}
T {inverter, static} 1660 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 1350 0 0 {name=MIP2b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 1380 0 1 {name=lMIP2b_d lab=on2}
C {lab_pin.sym} 1680 1350 0 0 {name=lMIP2b_g lab=off2}
C {lab_pin.sym} 1720 1320 0 1 {name=lMIP2b_s lab=VDD}
C {lab_pin.sym} 1720 1350 0 1 {name=lMIP2b_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1550 0 0 {name=MIN2b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1520 0 1 {name=lMIN2b_d lab=on2}
C {lab_pin.sym} 1680 1550 0 0 {name=lMIN2b_g lab=off2}
C {lab_pin.sym} 1720 1580 0 1 {name=lMIN2b_s lab=VSS}
C {lab_pin.sym} 1720 1550 0 1 {name=lMIN2b_b lab=VSS}

T {bit 3, eight units} 2000 440 0 0 0.4 0.4 {}
T {8 fingers, unit density} 1960 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MC3 l=1u w=8u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=lMC3_d lab=ISET}
C {lab_pin.sym} 1980 600 0 0 {name=lMC3_g lab=vcasc}
C {lab_pin.sym} 2020 630 0 1 {name=lMC3_s lab=s3}
C {lab_pin.sym} 2020 600 0 1 {name=lMC3_b lab=VSS}
T {small, low gate feedthrough} 1960 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 850 0 0 {name=MS3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 820 0 1 {name=lMS3_d lab=s3}
C {lab_pin.sym} 1980 850 0 0 {name=lMS3_g lab=on3}
C {lab_pin.sym} 2020 880 0 1 {name=lMS3_s lab=n3}
C {lab_pin.sym} 2020 850 0 1 {name=lMS3_b lab=VSS}
T {dump switch, as its pair} 2160 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 850 0 0 {name=MD3 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 820 0 1 {name=lMD3_d lab=VDD}
C {lab_pin.sym} 2180 850 0 0 {name=lMD3_g lab=off3}
C {lab_pin.sym} 2220 880 0 1 {name=lMD3_s lab=n3}
C {lab_pin.sym} 2220 850 0 1 {name=lMD3_b lab=VSS}
T {unit, 40 um2} 1960 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1100 0 0 {name=MU3[7:0] l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=lMU3_d lab=n3}
C {lab_pin.sym} 1980 1100 0 0 {name=lMU3_g lab=vgate}
C {lab_pin.sym} 2020 1130 0 1 {name=lMU3_s lab=VSS}
C {lab_pin.sym} 2020 1100 0 1 {name=lMU3_b lab=VSS}
T {inverter, static} 1960 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 1350 0 0 {name=MIP3a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1380 0 1 {name=lMIP3a_d lab=off3}
C {lab_pin.sym} 1980 1350 0 0 {name=lMIP3a_g lab=D3}
C {lab_pin.sym} 2020 1320 0 1 {name=lMIP3a_s lab=VDD}
C {lab_pin.sym} 2020 1350 0 1 {name=lMIP3a_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1550 0 0 {name=MIN3a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1520 0 1 {name=lMIN3a_d lab=off3}
C {lab_pin.sym} 1980 1550 0 0 {name=lMIN3a_g lab=D3}
C {lab_pin.sym} 2020 1580 0 1 {name=lMIN3a_s lab=VSS}
C {lab_pin.sym} 2020 1550 0 1 {name=lMIN3a_b lab=VSS}
T {inverter, static} 2160 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1350 0 0 {name=MIP3b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1380 0 1 {name=lMIP3b_d lab=on3}
C {lab_pin.sym} 2180 1350 0 0 {name=lMIP3b_g lab=off3}
C {lab_pin.sym} 2220 1320 0 1 {name=lMIP3b_s lab=VDD}
C {lab_pin.sym} 2220 1350 0 1 {name=lMIP3b_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1550 0 0 {name=MIN3b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1520 0 1 {name=lMIN3b_d lab=on3}
C {lab_pin.sym} 2180 1550 0 0 {name=lMIN3b_g lab=off3}
C {lab_pin.sym} 2220 1580 0 1 {name=lMIN3b_s lab=VSS}
C {lab_pin.sym} 2220 1550 0 1 {name=lMIN3b_b lab=VSS}

T {bit 4, sixteen units} 2500 440 0 0 0.4 0.4 {}
T {16 fingers, unit density} 2460 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MC4 l=1u w=16u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=lMC4_d lab=ISET}
C {lab_pin.sym} 2480 600 0 0 {name=lMC4_g lab=vcasc}
C {lab_pin.sym} 2520 630 0 1 {name=lMC4_s lab=s4}
C {lab_pin.sym} 2520 600 0 1 {name=lMC4_b lab=VSS}
T {small, low gate feedthrough} 2460 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 850 0 0 {name=MS4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 820 0 1 {name=lMS4_d lab=s4}
C {lab_pin.sym} 2480 850 0 0 {name=lMS4_g lab=on4}
C {lab_pin.sym} 2520 880 0 1 {name=lMS4_s lab=n4}
C {lab_pin.sym} 2520 850 0 1 {name=lMS4_b lab=VSS}
T {dump switch, as its pair} 2660 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 850 0 0 {name=MD4 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 820 0 1 {name=lMD4_d lab=VDD}
C {lab_pin.sym} 2680 850 0 0 {name=lMD4_g lab=off4}
C {lab_pin.sym} 2720 880 0 1 {name=lMD4_s lab=n4}
C {lab_pin.sym} 2720 850 0 1 {name=lMD4_b lab=VSS}
T {unit, 40 um2} 2460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1100 0 0 {name=MU4[15:0] l=40u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 1 {name=lMU4_d lab=n4}
C {lab_pin.sym} 2480 1100 0 0 {name=lMU4_g lab=vgate}
C {lab_pin.sym} 2520 1130 0 1 {name=lMU4_s lab=VSS}
C {lab_pin.sym} 2520 1100 0 1 {name=lMU4_b lab=VSS}
T {inverter, static} 2460 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1350 0 0 {name=MIP4a l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 1380 0 1 {name=lMIP4a_d lab=off4}
C {lab_pin.sym} 2480 1350 0 0 {name=lMIP4a_g lab=D4}
C {lab_pin.sym} 2520 1320 0 1 {name=lMIP4a_s lab=VDD}
C {lab_pin.sym} 2520 1350 0 1 {name=lMIP4a_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 1550 0 0 {name=MIN4a l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 1520 0 1 {name=lMIN4a_d lab=off4}
C {lab_pin.sym} 2480 1550 0 0 {name=lMIN4a_g lab=D4}
C {lab_pin.sym} 2520 1580 0 1 {name=lMIN4a_s lab=VSS}
C {lab_pin.sym} 2520 1550 0 1 {name=lMIN4a_b lab=VSS}
T {inverter, static} 2660 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1350 0 0 {name=MIP4b l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2720 1380 0 1 {name=lMIP4b_d lab=on4}
C {lab_pin.sym} 2680 1350 0 0 {name=lMIP4b_g lab=off4}
C {lab_pin.sym} 2720 1320 0 1 {name=lMIP4b_s lab=VDD}
C {lab_pin.sym} 2720 1350 0 1 {name=lMIP4b_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1550 0 0 {name=MIN4b l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 1520 0 1 {name=lMIN4b_d lab=on4}
C {lab_pin.sym} 2680 1550 0 0 {name=lMIN4b_g lab=off4}
C {lab_pin.sym} 2720 1580 0 1 {name=lMIN4b_s lab=VSS}
C {lab_pin.sym} 2720 1550 0 1 {name=lMIN4b_b lab=VSS}

T {temperature share, VGS of the IREF diode forced across rppd, a third of it copied into the diode} 3100 -920 0 0 0.4 0.4 {}
T {3 units, 125 nA tail} 3060 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 250 0 0 {name=MSTAIL l=40u w=3u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 220 0 1 {name=lMSTAIL_d lab=ntail}
C {lab_pin.sym} 3080 250 0 0 {name=lMSTAIL_g lab=vgate}
C {lab_pin.sym} 3120 280 0 1 {name=lMSTAIL_s lab=VSS}
C {lab_pin.sym} 3120 250 0 1 {name=lMSTAIL_b lab=VSS}
T {pair in weak inversion, ntail keeps 0.2 V} 3060 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 0 0 0 {name=MSA l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -30 0 1 {name=lMSA_d lab=npa}
C {lab_pin.sym} 3080 0 0 0 {name=lMSA_g lab=vgate}
C {lab_pin.sym} 3120 30 0 1 {name=lMSA_s lab=ntail}
C {lab_pin.sym} 3120 0 0 1 {name=lMSA_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 0 0 0 {name=MSB l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -30 0 1 {name=lMSB_d lab=npb}
C {lab_pin.sym} 3380 0 0 0 {name=lMSB_g lab=vshare}
C {lab_pin.sym} 3420 30 0 1 {name=lMSB_s lab=ntail}
C {lab_pin.sym} 3420 0 0 1 {name=lMSB_b lab=VSS}
T {load, long L} 3060 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3100 -750 0 0 {name=MSLA l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3120 -720 0 1 {name=lMSLA_d lab=nload}
C {lab_pin.sym} 3080 -750 0 0 {name=lMSLA_g lab=nload}
C {lab_pin.sym} 3120 -780 0 1 {name=lMSLA_s lab=VDD}
C {lab_pin.sym} 3120 -750 0 1 {name=lMSLA_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -750 0 0 {name=MSLB l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -720 0 1 {name=lMSLB_d lab=vpass}
C {lab_pin.sym} 3380 -750 0 0 {name=lMSLB_g lab=nload}
C {lab_pin.sym} 3420 -780 0 1 {name=lMSLB_s lab=VDD}
C {lab_pin.sym} 3420 -750 0 1 {name=lMSLB_b lab=VDD}
T {1 pF, dominant pole of the loop} 3660 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3700 0 0 0 {name=CS model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=lCS_p lab=vpass}
C {lab_pin.sym} 3700 30 0 1 {name=lCS_m lab=VSS}
T {pass device, fed from VDD through the copy} 3360 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 250 0 0 {name=MSP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 220 0 1 {name=lMSP_d lab=ncopy}
C {lab_pin.sym} 3380 250 0 0 {name=lMSP_g lab=vpass}
C {lab_pin.sym} 3420 280 0 1 {name=lMSP_s lab=vshare}
C {lab_pin.sym} 3420 250 0 1 {name=lMSP_b lab=VSS}
T {16 segments of 162 kOhm, 2.6 MOhm in all, rppd for its low TC. A 32-node chain stalled the macro's operating point at code 29} 3660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3700 250 0 0 {name=RS[15:0] w=0.5e-6 l=316e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3700 220 0 1 {name=lRS_p lab=vshare,nshare[14:0]}
C {lab_pin.sym} 3700 280 0 1 {name=lRS_m lab=nshare[14:0],VSS}
T {cascodes keep the VDD tone off vgate} 3060 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 -500 0 0 {name=MSKA l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 -530 0 1 {name=lMSKA_d lab=nload}
C {lab_pin.sym} 3080 -500 0 0 {name=lMSKA_g lab=vcasc}
C {lab_pin.sym} 3120 -470 0 1 {name=lMSKA_s lab=npa}
C {lab_pin.sym} 3120 -500 0 1 {name=lMSKA_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 -500 0 0 {name=MSKB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 1 {name=lMSKB_d lab=vpass}
C {lab_pin.sym} 3380 -500 0 0 {name=lMSKB_g lab=vcasc}
C {lab_pin.sym} 3420 -470 0 1 {name=lMSKB_s lab=npb}
C {lab_pin.sym} 3420 -500 0 1 {name=lMSKB_b lab=VSS}
T {3 fingers at the mirror density} 3660 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 -750 0 0 {name=MSCD l=10u w=3u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3720 -720 0 1 {name=lMSCD_d lab=ncopy}
C {lab_pin.sym} 3680 -750 0 0 {name=lMSCD_g lab=ncopy}
C {lab_pin.sym} 3720 -780 0 1 {name=lMSCD_s lab=VDD}
C {lab_pin.sym} 3720 -750 0 1 {name=lMSCD_b lab=VDD}
T {one finger, a third of the share into the IREF diode} 3960 -830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -750 0 0 {name=MSCO l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -720 0 1 {name=lMSCO_d lab=IREF}
C {lab_pin.sym} 3980 -750 0 0 {name=lMSCO_g lab=ncopy}
C {lab_pin.sym} 4020 -780 0 1 {name=lMSCO_s lab=VDD}
C {lab_pin.sym} 4020 -750 0 1 {name=lMSCO_b lab=VDD}
