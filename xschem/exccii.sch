v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {EX-CCCII} -600 -700 0 0 0.6 0.6 {}
T {PMOS follower wells sit on Y, so the sources are driven against a fixed bulk and x follows I/UT on both sides} -600 -620 0 0 0.3 0.3 {}
C {iopin.sym} -600 -500 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -470 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -440 0 0 {name=p3 lab=Y}
C {iopin.sym} -600 -410 0 0 {name=p4 lab=X1}
C {iopin.sym} -600 -380 0 0 {name=p5 lab=X2}
C {iopin.sym} -600 -350 0 0 {name=p6 lab=Z1P}
C {iopin.sym} -600 -320 0 0 {name=p7 lab=Z1N}
C {iopin.sym} -600 -290 0 0 {name=p8 lab=Z1L}
C {iopin.sym} -600 -260 0 0 {name=p9 lab=Z2P}
C {iopin.sym} -600 -230 0 0 {name=p10 lab=Z2N}
C {iopin.sym} -600 -200 0 0 {name=p11 lab=ISET}
C {iopin.sym} -600 -170 0 0 {name=p12 lab=VCN}

T {ISET gate filter} 2300 -120 0 0 0.4 0.4 {}
T {The receiver's mirror gates take ISET through a low-pass to VDD, because the ISET line follows VDD and its capacitance to VSS turns a supply tone into a bias tone; 544 kOhm and 1.0 pF put the pole near 290 kHz} 2300 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2340 100 0 0 {name=RF w=0.5e-6 l=200e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2340 70 0 1 {name=lRF_p lab=ISET}
C {lab_pin.sym} 2340 130 0 1 {name=lRF_m lab=iset_f}
C {sg13g2_pr/cap_cmim.sym} 2600 100 0 0 {name=CF model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2600 70 0 1 {name=lCF_top lab=iset_f}
C {lab_pin.sym} 2600 130 0 1 {name=lCF_bottom lab=VDD}
T {cascode biases, fed ISET/8 so that every main device keeps its vdsat margin as ISET moves} 0 -120 0 0 0.4 0.4 {}
T {ISET/8 from the receiver line} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPBN l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lMPBN_s lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=lMPBN_g lab=iset_f}
C {lab_pin.sym} 20 30 0 1 {name=lMPBN_d lab=vbn}
C {lab_pin.sym} 20 0 0 1 {name=lMPBN_b lab=VDD}
T {replica of the nmos line cascodes at their current density} 340 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MBNC l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=lMBNC_d lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=lMBNC_g lab=vbn}
C {lab_pin.sym} 320 30 0 1 {name=lMBNC_s lab=tbn}
C {lab_pin.sym} 320 0 0 1 {name=lMBNC_b lab=VSS}
T {triode, L=10u sets the main VDS near vdsat + 0.1 V} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MBNM l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lMBNM_d lab=tbn}
C {lab_pin.sym} 580 0 0 0 {name=lMBNM_g lab=vbn}
C {lab_pin.sym} 620 30 0 1 {name=lMBNM_s lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=lMBNM_b lab=VSS}
T {copy of the vbn pair, sinks ISET/8 for vbp} 940 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MNBPC l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=lMNBPC_d lab=vbp}
C {lab_pin.sym} 880 0 0 0 {name=lMNBPC_g lab=vbn}
C {lab_pin.sym} 920 30 0 1 {name=lMNBPC_s lab=tbp2}
C {lab_pin.sym} 920 0 0 1 {name=lMNBPC_b lab=VSS}
T {as MBNM} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MNBPM l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=lMNBPM_d lab=tbp2}
C {lab_pin.sym} 1180 0 0 0 {name=lMNBPM_g lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=lMNBPM_s lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=lMNBPM_b lab=VSS}
T {replica of the pmos line cascodes at their current density} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 0 0 0 {name=MBPC l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=lMBPC_s lab=tbp}
C {lab_pin.sym} 1480 0 0 0 {name=lMBPC_g lab=vbp}
C {lab_pin.sym} 1520 30 0 1 {name=lMBPC_d lab=vbp}
C {lab_pin.sym} 1520 0 0 1 {name=lMBPC_b lab=VDD}
T {triode, L=10u sets the main VSD near vdsat + 0.1 V} 1840 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 0 0 0 {name=MBPM l=10u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=lMBPM_s lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=lMBPM_g lab=vbp}
C {lab_pin.sym} 1820 30 0 1 {name=lMBPM_d lab=tbp}
C {lab_pin.sym} 1820 0 0 1 {name=lMBPM_b lab=VDD}

T {ISET receiver and nmos bias line} 0 330 0 0 0.4 0.4 {}
T {two units, L=2u for matching, ISET at VDD-VSG} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 450 0 0 {name=MPS l=2u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=lMPS_s lab=VDD}
C {lab_pin.sym} -20 450 0 0 {name=lMPS_g lab=ISET}
C {lab_pin.sym} 20 480 0 1 {name=lMPS_d lab=iset_s}
C {lab_pin.sym} 20 450 0 1 {name=lMPS_b lab=VDD}
T {LV cascode, wide and L=1u for matched VDS} 340 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 450 0 0 {name=MPSC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=lMPSC_s lab=iset_s}
C {lab_pin.sym} 280 450 0 0 {name=lMPSC_g lab=vbp}
C {lab_pin.sym} 320 480 0 1 {name=lMPSC_d lab=ISET}
C {lab_pin.sym} 320 450 0 1 {name=lMPSC_b lab=VDD}
T {one unit, ISET/2} 640 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 450 0 0 {name=MPB1 l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=lMPB1_s lab=VDD}
C {lab_pin.sym} 580 450 0 0 {name=lMPB1_g lab=iset_f}
C {lab_pin.sym} 620 480 0 1 {name=lMPB1_d lab=nbias_p}
C {lab_pin.sym} 620 450 0 1 {name=lMPB1_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 940 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 450 0 0 {name=MPB1C l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=lMPB1C_s lab=nbias_p}
C {lab_pin.sym} 880 450 0 0 {name=lMPB1C_g lab=vbp}
C {lab_pin.sym} 920 480 0 1 {name=lMPB1C_d lab=nbias}
C {lab_pin.sym} 920 450 0 1 {name=lMPB1C_b lab=VDD}
T {LV cascode of the nmos line} 1240 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 450 0 0 {name=MNB1C l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 420 0 1 {name=lMNB1C_d lab=nbias}
C {lab_pin.sym} 1180 450 0 0 {name=lMNB1C_g lab=vbn}
C {lab_pin.sym} 1220 480 0 1 {name=lMNB1C_s lab=nbias_s}
C {lab_pin.sym} 1220 450 0 1 {name=lMNB1C_b lab=VSS}
T {nmos unit, ISET/2} 1540 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 450 0 0 {name=MNB1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 420 0 1 {name=lMNB1_d lab=nbias_s}
C {lab_pin.sym} 1480 450 0 0 {name=lMNB1_g lab=nbias}
C {lab_pin.sym} 1520 480 0 1 {name=lMNB1_s lab=VSS}
C {lab_pin.sym} 1520 450 0 1 {name=lMNB1_b lab=VSS}

T {followers, x1 to x2 is 13 to 16 units for Q = 1 with the photodiode and the loop delay} 0 710 0 0 0.4 0.4 {}
T {sensing lines, cascoded diodes at 0.10 to 0.13 V overdrive (0.08 to 0.10 V at ss_cold), L=1u trades speed for a 2 % copy mismatch} 0 760 0 0 0.4 0.4 {}
T {input branch} 1080 840 0 0 0.4 0.4 {}
T {ISET/2 into N1} 1240 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 980 0 0 {name=MPI l=2u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1240 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1100 0 0 {name=MPIC l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {drain cascodes on VCN, 1u of width per follower unit at L=0.5u, so all three sit at one current density and M1 to M3 share one VDS at every supply} 1240 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1170 0 0 {name=MC1 l=0.5u w=7u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1170 0 0 {name=lMC1_g lab=VCN}
C {lab_pin.sym} 1160 1170 0 1 {name=lMC1_b lab=VSS}
C {lab_wire.sym} 1160 1205 0 0 {name=ln1d lab=n1d}
T {takes M2's drain off the x1 pmos line} 400 1160 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1170 0 1 {name=MC2 l=0.5u w=13u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=lMC2_g lab=VCN}
C {lab_pin.sym} 480 1170 0 0 {name=lMC2_b lab=VSS}
C {lab_wire.sym} 480 1205 0 0 {name=ld2 lab=d2}
T {takes M3's drain off the x2 pmos line} 1880 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1170 0 0 {name=MC3 l=0.5u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1760 1170 0 0 {name=lMC3_g lab=VCN}
C {lab_pin.sym} 1800 1170 0 1 {name=lMC3_b lab=VSS}
C {lab_wire.sym} 1800 1205 0 0 {name=ld3 lab=d3}
T {M1: 7 units of 7u/2u, each drawn as two halves, L=2u keeps DIBL off the loop, width sets gms UT / I 0.79 (0.76 at ss_cold), the level of M4, so that Rx1 is even in the input DC} 1240 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1240 0 0 {name=M1 l=2u w=49u ng=14 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M4: 7 units of 3u/0.5u, each drawn as two halves, well on Y, gms UT / I 0.785 (0.761 at ss_cold)} 1240 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1360 0 0 {name=M4 l=0.5u w=21u ng=14 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1240 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1500 0 0 {name=MNIC l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {ISET/2 sink from N4} 1240 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1620 0 0 {name=MNI l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M2: 13 units, 0.93 ISET, gms UT / I 0.79 (0.76 at ss_cold), the level of M5, so that the x1 conductance rises and falls alike with the input DC} 400 1230 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1240 0 1 {name=M2 l=2u w=91u ng=26 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M5: 13 units, well on Y} 400 1350 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1360 0 1 {name=M5 l=0.5u w=39u ng=26 m=1 model=sg13_hv_pmos spiceprefix=X}
T {M3: 16 units, gms UT / I 0.79 (0.76 at ss_cold), the level of M6} 1880 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1240 0 0 {name=M3 l=2u w=112u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
T {M6: 16 units, well on Y} 1880 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1360 0 0 {name=M6 l=0.5u w=48u ng=32 m=1 model=sg13_hv_pmos spiceprefix=X}
T {x1 pmos line, 2 x 4u/1u at 0.11 V overdrive} 400 970 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 980 0 1 {name=MP1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 400 1090 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 1100 0 1 {name=MP1C l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 400 1490 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1500 0 1 {name=MN1C l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x1 nmos line, 2 x 2u/1u at 0.10 V overdrive} 400 1610 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1620 0 1 {name=MN1 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x2 pmos line, as x1} 1880 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 980 0 0 {name=MP2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1880 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 1100 0 0 {name=MP2C l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1880 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1500 0 0 {name=MN2C l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {x2 nmos line, as x1} 1880 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1620 0 0 {name=MN2 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 980 0 0 {name=lMPI_g lab=iset_f}
C {lab_pin.sym} 1160 980 0 1 {name=lMPI_b lab=VDD}
C {lab_pin.sym} 1120 1100 0 0 {name=lMPIC_g lab=vbp}
C {lab_pin.sym} 1160 1100 0 1 {name=lMPIC_b lab=VDD}
C {lab_pin.sym} 1160 1240 0 1 {name=lM1_b lab=VSS}
C {lab_pin.sym} 1160 1360 0 1 {name=lM4_b lab=Y}
C {lab_pin.sym} 1120 1500 0 0 {name=lMNIC_g lab=vbn}
C {lab_pin.sym} 1160 1500 0 1 {name=lMNIC_b lab=VSS}
C {lab_pin.sym} 1120 1620 0 0 {name=lMNI_g lab=nbias}
C {lab_pin.sym} 1160 1620 0 1 {name=lMNI_b lab=VSS}
C {lab_pin.sym} 480 1240 0 0 {name=lM2_b lab=VSS}
C {lab_pin.sym} 480 1360 0 0 {name=lM5_b lab=Y}
C {lab_pin.sym} 1800 1240 0 1 {name=lM3_b lab=VSS}
C {lab_pin.sym} 1800 1360 0 1 {name=lM6_b lab=Y}
C {lab_pin.sym} 480 980 0 0 {name=lMP1_b lab=VDD}
C {lab_pin.sym} 520 1100 0 1 {name=lMP1C_g lab=vbp}
C {lab_pin.sym} 480 1100 0 0 {name=lMP1C_b lab=VDD}
C {lab_pin.sym} 520 1500 0 1 {name=lMN1C_g lab=vbn}
C {lab_pin.sym} 480 1500 0 0 {name=lMN1C_b lab=VSS}
C {lab_pin.sym} 480 1620 0 0 {name=lMN1_b lab=VSS}
C {lab_pin.sym} 1800 980 0 1 {name=lMP2_b lab=VDD}
C {lab_pin.sym} 1760 1100 0 0 {name=lMP2C_g lab=vbp}
C {lab_pin.sym} 1800 1100 0 1 {name=lMP2C_b lab=VDD}
C {lab_pin.sym} 1760 1500 0 0 {name=lMN2C_g lab=vbn}
C {lab_pin.sym} 1800 1500 0 1 {name=lMN2C_b lab=VSS}
C {lab_pin.sym} 1800 1620 0 1 {name=lMN2_b lab=VSS}
C {lab_pin.sym} 420 900 0 0 {name=lVDD_rail lab=VDD}
C {lab_pin.sym} 420 1700 0 0 {name=lVSS_rail lab=VSS}
C {lab_wire.sym} 480 1040 0 0 {name=lsp1_s lab=sp1_s}
C {lab_wire.sym} 480 1560 0 0 {name=lsn1_s lab=sn1_s}
C {lab_pin.sym} 420 1300 0 0 {name=lX1 lab=X1}
C {lab_wire.sym} 1160 1040 0 0 {name=lin_p lab=in_p}
C {lab_wire.sym} 1160 1560 0 0 {name=lin_n lab=in_n}
C {lab_pin.sym} 1220 1300 0 1 {name=lY lab=Y}
C {lab_wire.sym} 1800 1040 0 0 {name=lsp2_s lab=sp2_s}
C {lab_wire.sym} 1800 1560 0 0 {name=lsn2_s lab=sn2_s}
C {lab_pin.sym} 1860 1300 0 1 {name=lX2 lab=X2}
C {lab_wire.sym} 480 1135 0 0 {name=lsp1 lab=sp1}
C {lab_wire.sym} 480 1450 0 0 {name=lsn1 lab=sn1}
C {lab_wire.sym} 1800 1135 0 0 {name=lsp2 lab=sp2}
C {lab_wire.sym} 1800 1450 0 0 {name=lsn2 lab=sn2}
C {lab_wire.sym} 1340 1180 0 0 {name=ln1 lab=n1}
C {lab_wire.sym} 1340 1420 0 0 {name=ln4 lab=n4}
N 420 900 480 900 {}
N 480 900 1160 900 {}
N 1160 900 1800 900 {}
N 420 1700 480 1700 {}
N 480 1700 1160 1700 {}
N 1160 1700 1800 1700 {}
N 480 900 480 950 {}
N 480 1010 480 1070 {}
N 480 1130 480 1140 {}
N 480 1200 480 1210 {}
N 480 1270 480 1300 {}
N 480 1300 480 1330 {}
N 480 1390 480 1460 {}
N 480 1460 480 1470 {}
N 480 1530 480 1590 {}
N 480 1650 480 1700 {}
N 480 1300 420 1300 {}
N 1160 900 1160 950 {}
N 1160 1010 1160 1070 {}
N 1160 1130 1160 1140 {}
N 1160 1140 1200 1140 {}
N 1200 1140 1200 1180 {}
N 1160 1200 1160 1210 {}
N 1160 1270 1160 1300 {}
N 1160 1300 1160 1330 {}
N 1160 1390 1160 1420 {}
N 1160 1420 1160 1470 {}
N 1160 1530 1160 1590 {}
N 1160 1650 1160 1700 {}
N 1160 1300 1220 1300 {}
N 1800 900 1800 950 {}
N 1800 1010 1800 1070 {}
N 1800 1130 1800 1140 {}
N 1800 1200 1800 1210 {}
N 1800 1270 1800 1300 {}
N 1800 1300 1800 1330 {}
N 1800 1390 1800 1460 {}
N 1800 1460 1800 1470 {}
N 1800 1530 1800 1590 {}
N 1800 1650 1800 1700 {}
N 1800 1300 1860 1300 {}
N 520 980 580 980 {}
N 580 980 580 1140 {}
N 580 1140 480 1140 {}
N 520 1620 580 1620 {}
N 580 1620 580 1460 {}
N 580 1460 480 1460 {}
N 1760 980 1700 980 {}
N 1700 980 1700 1140 {}
N 1700 1140 1800 1140 {}
N 1760 1620 1700 1620 {}
N 1700 1620 1700 1460 {}
N 1700 1460 1800 1460 {}
N 520 1240 1100 1240 {}
N 1100 1240 1120 1240 {}
N 1100 1240 1100 1180 {}
N 1100 1180 1200 1180 {}
N 1200 1180 1740 1180 {}
N 1740 1180 1740 1240 {}
N 1740 1240 1760 1240 {}
N 520 1360 1100 1360 {}
N 1100 1360 1120 1360 {}
N 1100 1360 1100 1420 {}
N 1100 1420 1160 1420 {}
N 1160 1420 1740 1420 {}
N 1740 1420 1740 1360 {}
N 1740 1360 1760 1360 {}

T {follower dummy rows, one outside each outer row, every terminal on the array's ring net so that none carries current} 0 1780 0 0 0.4 0.4 {}
T {NMOS rows, 20 units of 3.5u/2u, as wide as the follower units beside them} 40 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1900 0 0 {name=MDN1 l=2u w=70u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1870 0 1 {name=lMDN1_d lab=VSS}
C {lab_pin.sym} -20 1900 0 0 {name=lMDN1_g lab=VSS}
C {lab_pin.sym} 20 1930 0 1 {name=lMDN1_s lab=VSS}
C {lab_pin.sym} 20 1900 0 1 {name=lMDN1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1900 0 0 {name=MDN2 l=2u w=70u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1870 0 1 {name=lMDN2_d lab=VSS}
C {lab_pin.sym} 280 1900 0 0 {name=lMDN2_g lab=VSS}
C {lab_pin.sym} 320 1930 0 1 {name=lMDN2_s lab=VSS}
C {lab_pin.sym} 320 1900 0 1 {name=lMDN2_b lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1900 0 0 {name=MDP1 l=0.5u w=30u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1870 0 1 {name=lMDP1_d lab=Y}
C {lab_pin.sym} 580 1900 0 0 {name=lMDP1_g lab=Y}
C {lab_pin.sym} 620 1930 0 1 {name=lMDP1_s lab=Y}
C {lab_pin.sym} 620 1900 0 1 {name=lMDP1_b lab=Y}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1900 0 0 {name=MDP2 l=0.5u w=30u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 1870 0 1 {name=lMDP2_d lab=Y}
C {lab_pin.sym} 880 1900 0 0 {name=lMDP2_g lab=Y}
C {lab_pin.sym} 920 1930 0 1 {name=lMDP2_s lab=Y}
C {lab_pin.sym} 920 1900 0 1 {name=lMDP2_b lab=Y}

T {sense row dummies, one at each end of every mirror row, gate on the supply} 0 1990 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2060 0 0 {name=MDPQ2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2090 0 1 {name=lMDPQ2_d lab=z2n_p}
C {lab_pin.sym} -20 2060 0 0 {name=lMDPQ2_g lab=VDD}
C {lab_pin.sym} 20 2030 0 1 {name=lMDPQ2_s lab=VDD}
C {lab_pin.sym} 20 2060 0 1 {name=lMDPQ2_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 2060 0 0 {name=MDPQ1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 260 2090 0 1 {name=lMDPQ1_d lab=z1n_p}
C {lab_pin.sym} 220 2060 0 0 {name=lMDPQ1_g lab=VDD}
C {lab_pin.sym} 260 2030 0 1 {name=lMDPQ1_s lab=VDD}
C {lab_pin.sym} 260 2060 0 1 {name=lMDPQ1_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 480 2060 0 0 {name=MDPS2A l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 500 2090 0 1 {name=lMDPS2A_d lab=VDD}
C {lab_pin.sym} 460 2060 0 0 {name=lMDPS2A_g lab=VDD}
C {lab_pin.sym} 500 2030 0 1 {name=lMDPS2A_s lab=VDD}
C {lab_pin.sym} 500 2060 0 1 {name=lMDPS2A_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 720 2060 0 0 {name=MDPS2B l=1u w=3.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2090 0 1 {name=lMDPS2B_d lab=VDD}
C {lab_pin.sym} 700 2060 0 0 {name=lMDPS2B_g lab=VDD}
C {lab_pin.sym} 740 2030 0 1 {name=lMDPS2B_s lab=VDD}
C {lab_pin.sym} 740 2060 0 1 {name=lMDPS2B_b lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 960 2060 0 0 {name=MDPS1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 2090 0 1 {name=lMDPS1_d lab=r1_p}
C {lab_pin.sym} 940 2060 0 0 {name=lMDPS1_g lab=VDD}
C {lab_pin.sym} 980 2030 0 1 {name=lMDPS1_s lab=VDD}
C {lab_pin.sym} 980 2060 0 1 {name=lMDPS1_b lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2060 0 0 {name=MDNR2 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 2030 0 1 {name=lMDNR2_d lab=z2n_n}
C {lab_pin.sym} 1180 2060 0 0 {name=lMDNR2_g lab=VSS}
C {lab_pin.sym} 1220 2090 0 1 {name=lMDNR2_s lab=VSS}
C {lab_pin.sym} 1220 2060 0 1 {name=lMDNR2_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 2060 0 0 {name=MDNR1 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 2030 0 1 {name=lMDNR1_d lab=z1n_n}
C {lab_pin.sym} 1420 2060 0 0 {name=lMDNR1_g lab=VSS}
C {lab_pin.sym} 1460 2090 0 1 {name=lMDNR1_s lab=VSS}
C {lab_pin.sym} 1460 2060 0 1 {name=lMDNR1_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 2060 0 0 {name=MDNS2A l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 2030 0 1 {name=lMDNS2A_d lab=VSS}
C {lab_pin.sym} 1660 2060 0 0 {name=lMDNS2A_g lab=VSS}
C {lab_pin.sym} 1700 2090 0 1 {name=lMDNS2A_s lab=VSS}
C {lab_pin.sym} 1700 2060 0 1 {name=lMDNS2A_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1920 2060 0 0 {name=MDNS2B l=1u w=1.8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 2030 0 1 {name=lMDNS2B_d lab=VSS}
C {lab_pin.sym} 1900 2060 0 0 {name=lMDNS2B_g lab=VSS}
C {lab_pin.sym} 1940 2090 0 1 {name=lMDNS2B_s lab=VSS}
C {lab_pin.sym} 1940 2060 0 1 {name=lMDNS2B_b lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2160 2060 0 0 {name=MDNS1 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 2030 0 1 {name=lMDNS1_d lab=q1_n}
C {lab_pin.sym} 2140 2060 0 0 {name=lMDNS1_g lab=VSS}
C {lab_pin.sym} 2180 2090 0 1 {name=lMDNS1_s lab=VSS}
C {lab_pin.sym} 2180 2060 0 1 {name=lMDNS1_b lab=VSS}

T {z1+ into node B, and its copy for LPO: each draws I_x1 from its node} 0 2130 0 0 0.4 0.4 {}
T {1:1 copy of the x1 pmos line} 40 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2250 0 0 {name=MZ1PP l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=lMZ1PP_s lab=VDD}
C {lab_pin.sym} -20 2250 0 0 {name=lMZ1PP_g lab=sp1}
C {lab_pin.sym} 20 2280 0 1 {name=lMZ1PP_d lab=z1p_p}
C {lab_pin.sym} 20 2250 0 1 {name=lMZ1PP_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 340 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 2250 0 0 {name=MZ1PPC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2220 0 1 {name=lMZ1PPC_s lab=z1p_p}
C {lab_pin.sym} 280 2250 0 0 {name=lMZ1PPC_g lab=vbp}
C {lab_pin.sym} 320 2280 0 1 {name=lMZ1PPC_d lab=Z1P}
C {lab_pin.sym} 320 2250 0 1 {name=lMZ1PPC_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 640 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 2250 0 0 {name=MZ1PNC l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 2220 0 1 {name=lMZ1PNC_d lab=Z1P}
C {lab_pin.sym} 580 2250 0 0 {name=lMZ1PNC_g lab=vbn}
C {lab_pin.sym} 620 2280 0 1 {name=lMZ1PNC_s lab=z1p_n}
C {lab_pin.sym} 620 2250 0 1 {name=lMZ1PNC_b lab=VSS}
T {1:1 copy of the x1 nmos line} 940 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 2250 0 0 {name=MZ1PN l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2220 0 1 {name=lMZ1PN_d lab=z1p_n}
C {lab_pin.sym} 880 2250 0 0 {name=lMZ1PN_g lab=sn1}
C {lab_pin.sym} 920 2280 0 1 {name=lMZ1PN_s lab=VSS}
C {lab_pin.sym} 920 2250 0 1 {name=lMZ1PN_b lab=VSS}
T {1:1 copy of the x1 pmos line} 1240 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2250 0 0 {name=MZ1LP l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2220 0 1 {name=lMZ1LP_s lab=VDD}
C {lab_pin.sym} 1180 2250 0 0 {name=lMZ1LP_g lab=sp1}
C {lab_pin.sym} 1220 2280 0 1 {name=lMZ1LP_d lab=z1l_p}
C {lab_pin.sym} 1220 2250 0 1 {name=lMZ1LP_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1540 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2250 0 0 {name=MZ1LPC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2220 0 1 {name=lMZ1LPC_s lab=z1l_p}
C {lab_pin.sym} 1480 2250 0 0 {name=lMZ1LPC_g lab=vbp}
C {lab_pin.sym} 1520 2280 0 1 {name=lMZ1LPC_d lab=Z1L}
C {lab_pin.sym} 1520 2250 0 1 {name=lMZ1LPC_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1840 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2250 0 0 {name=MZ1LNC l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2220 0 1 {name=lMZ1LNC_d lab=Z1L}
C {lab_pin.sym} 1780 2250 0 0 {name=lMZ1LNC_g lab=vbn}
C {lab_pin.sym} 1820 2280 0 1 {name=lMZ1LNC_s lab=z1l_n}
C {lab_pin.sym} 1820 2250 0 1 {name=lMZ1LNC_b lab=VSS}
T {1:1 copy of the x1 nmos line} 2140 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2250 0 0 {name=MZ1LN l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2220 0 1 {name=lMZ1LN_d lab=z1l_n}
C {lab_pin.sym} 2080 2250 0 0 {name=lMZ1LN_g lab=sn1}
C {lab_pin.sym} 2120 2280 0 1 {name=lMZ1LN_s lab=VSS}
C {lab_pin.sym} 2120 2250 0 1 {name=lMZ1LN_b lab=VSS}

T {x1 cross lines: I_M5 onto a pmos line q1, I_M2 onto an nmos line r1} 0 2580 0 0 0.4 0.4 {}
T {1:1 copy of the x1 nmos line} 40 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2700 0 0 {name=MX1N l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=lMX1N_d lab=q1_n}
C {lab_pin.sym} -20 2700 0 0 {name=lMX1N_g lab=sn1}
C {lab_pin.sym} 20 2730 0 1 {name=lMX1N_s lab=VSS}
C {lab_pin.sym} 20 2700 0 1 {name=lMX1N_b lab=VSS}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 340 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 2700 0 0 {name=MX1NC l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 2670 0 1 {name=lMX1NC_d lab=q1}
C {lab_pin.sym} 280 2700 0 0 {name=lMX1NC_g lab=vbn}
C {lab_pin.sym} 320 2730 0 1 {name=lMX1NC_s lab=q1_n}
C {lab_pin.sym} 320 2700 0 1 {name=lMX1NC_b lab=VSS}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 640 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 2700 0 0 {name=MQ1C l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 2670 0 1 {name=lMQ1C_s lab=q1_s}
C {lab_pin.sym} 580 2700 0 0 {name=lMQ1C_g lab=vbp}
C {lab_pin.sym} 620 2730 0 1 {name=lMQ1C_d lab=q1}
C {lab_pin.sym} 620 2700 0 1 {name=lMQ1C_b lab=VDD}
T {q1 line, LV cascode diode, as the x1 pmos line} 940 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2700 0 0 {name=MQ1 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2670 0 1 {name=lMQ1_s lab=VDD}
C {lab_pin.sym} 880 2700 0 0 {name=lMQ1_g lab=q1}
C {lab_pin.sym} 920 2730 0 1 {name=lMQ1_d lab=q1_s}
C {lab_pin.sym} 920 2700 0 1 {name=lMQ1_b lab=VDD}
T {1:1 copy of the x1 pmos line} 1240 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2700 0 0 {name=MX1P l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 2670 0 1 {name=lMX1P_s lab=VDD}
C {lab_pin.sym} 1180 2700 0 0 {name=lMX1P_g lab=sp1}
C {lab_pin.sym} 1220 2730 0 1 {name=lMX1P_d lab=r1_p}
C {lab_pin.sym} 1220 2700 0 1 {name=lMX1P_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1540 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2700 0 0 {name=MX1PC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2670 0 1 {name=lMX1PC_s lab=r1_p}
C {lab_pin.sym} 1480 2700 0 0 {name=lMX1PC_g lab=vbp}
C {lab_pin.sym} 1520 2730 0 1 {name=lMX1PC_d lab=r1}
C {lab_pin.sym} 1520 2700 0 1 {name=lMX1PC_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1840 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2700 0 0 {name=MR1C l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2670 0 1 {name=lMR1C_d lab=r1}
C {lab_pin.sym} 1780 2700 0 0 {name=lMR1C_g lab=vbn}
C {lab_pin.sym} 1820 2730 0 1 {name=lMR1C_s lab=r1_s}
C {lab_pin.sym} 1820 2700 0 1 {name=lMR1C_b lab=VSS}
T {r1 line, LV cascode diode, as the x1 nmos line} 2140 2640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 2700 0 0 {name=MR1 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2670 0 1 {name=lMR1_d lab=r1_s}
C {lab_pin.sym} 2080 2700 0 0 {name=lMR1_g lab=r1}
C {lab_pin.sym} 2120 2730 0 1 {name=lMR1_s lab=VSS}
C {lab_pin.sym} 2120 2700 0 1 {name=lMR1_b lab=VSS}

T {z1- into node A returns I_x1, z2+ for BPO draws 0.9 I_x2 to cancel the 10 % band-pass peaking of the loop delay} 0 3030 0 0 0.4 0.4 {}
T {1:1, sources I_M5} 40 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3150 0 0 {name=MZ1NP l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3120 0 1 {name=lMZ1NP_s lab=VDD}
C {lab_pin.sym} -20 3150 0 0 {name=lMZ1NP_g lab=q1}
C {lab_pin.sym} 20 3180 0 1 {name=lMZ1NP_d lab=z1n_p}
C {lab_pin.sym} 20 3150 0 1 {name=lMZ1NP_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 340 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 3150 0 0 {name=MZ1NPC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 3120 0 1 {name=lMZ1NPC_s lab=z1n_p}
C {lab_pin.sym} 280 3150 0 0 {name=lMZ1NPC_g lab=vbp}
C {lab_pin.sym} 320 3180 0 1 {name=lMZ1NPC_d lab=Z1N}
C {lab_pin.sym} 320 3150 0 1 {name=lMZ1NPC_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 640 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3150 0 0 {name=MZ1NNC l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 3120 0 1 {name=lMZ1NNC_d lab=Z1N}
C {lab_pin.sym} 580 3150 0 0 {name=lMZ1NNC_g lab=vbn}
C {lab_pin.sym} 620 3180 0 1 {name=lMZ1NNC_s lab=z1n_n}
C {lab_pin.sym} 620 3150 0 1 {name=lMZ1NNC_b lab=VSS}
T {1:1, sinks I_M2} 940 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 3150 0 0 {name=MZ1NN l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 3120 0 1 {name=lMZ1NN_d lab=z1n_n}
C {lab_pin.sym} 880 3150 0 0 {name=lMZ1NN_g lab=r1}
C {lab_pin.sym} 920 3180 0 1 {name=lMZ1NN_s lab=VSS}
C {lab_pin.sym} 920 3150 0 1 {name=lMZ1NN_b lab=VSS}
T {0.9 copy of the x2 pmos line} 1240 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3150 0 0 {name=MZ2PP l=1u w=7.2u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3120 0 1 {name=lMZ2PP_s lab=VDD}
C {lab_pin.sym} 1180 3150 0 0 {name=lMZ2PP_g lab=sp2}
C {lab_pin.sym} 1220 3180 0 1 {name=lMZ2PP_d lab=z2p_p}
C {lab_pin.sym} 1220 3150 0 1 {name=lMZ2PP_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1540 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3150 0 0 {name=MZ2PPC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3120 0 1 {name=lMZ2PPC_s lab=z2p_p}
C {lab_pin.sym} 1480 3150 0 0 {name=lMZ2PPC_g lab=vbp}
C {lab_pin.sym} 1520 3180 0 1 {name=lMZ2PPC_d lab=Z2P}
C {lab_pin.sym} 1520 3150 0 1 {name=lMZ2PPC_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1840 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3150 0 0 {name=MZ2PNC l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3120 0 1 {name=lMZ2PNC_d lab=Z2P}
C {lab_pin.sym} 1780 3150 0 0 {name=lMZ2PNC_g lab=vbn}
C {lab_pin.sym} 1820 3180 0 1 {name=lMZ2PNC_s lab=z2p_n}
C {lab_pin.sym} 1820 3150 0 1 {name=lMZ2PNC_b lab=VSS}
T {0.9 copy of the x2 nmos line} 2140 3090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3150 0 0 {name=MZ2PN l=1u w=3.6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3120 0 1 {name=lMZ2PN_d lab=z2p_n}
C {lab_pin.sym} 2080 3150 0 0 {name=lMZ2PN_g lab=sn2}
C {lab_pin.sym} 2120 3180 0 1 {name=lMZ2PN_s lab=VSS}
C {lab_pin.sym} 2120 3150 0 1 {name=lMZ2PN_b lab=VSS}

T {x2 cross lines} 0 3480 0 0 0.4 0.4 {}
T {1:1 copy of the x2 nmos line} 40 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3600 0 0 {name=MX2N l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3570 0 1 {name=lMX2N_d lab=q2_n}
C {lab_pin.sym} -20 3600 0 0 {name=lMX2N_g lab=sn2}
C {lab_pin.sym} 20 3630 0 1 {name=lMX2N_s lab=VSS}
C {lab_pin.sym} 20 3600 0 1 {name=lMX2N_b lab=VSS}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 340 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3600 0 0 {name=MX2NC l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 3570 0 1 {name=lMX2NC_d lab=q2}
C {lab_pin.sym} 280 3600 0 0 {name=lMX2NC_g lab=vbn}
C {lab_pin.sym} 320 3630 0 1 {name=lMX2NC_s lab=q2_n}
C {lab_pin.sym} 320 3600 0 1 {name=lMX2NC_b lab=VSS}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 640 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 3600 0 0 {name=MQ2C l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 3570 0 1 {name=lMQ2C_s lab=q2_s}
C {lab_pin.sym} 580 3600 0 0 {name=lMQ2C_g lab=vbp}
C {lab_pin.sym} 620 3630 0 1 {name=lMQ2C_d lab=q2}
C {lab_pin.sym} 620 3600 0 1 {name=lMQ2C_b lab=VDD}
T {q2 line, LV cascode diode, as the x1 pmos line} 940 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3600 0 0 {name=MQ2 l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 3570 0 1 {name=lMQ2_s lab=VDD}
C {lab_pin.sym} 880 3600 0 0 {name=lMQ2_g lab=q2}
C {lab_pin.sym} 920 3630 0 1 {name=lMQ2_d lab=q2_s}
C {lab_pin.sym} 920 3600 0 1 {name=lMQ2_b lab=VDD}
T {1:1 copy of the x2 pmos line} 1240 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 3600 0 0 {name=MX2P l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 3570 0 1 {name=lMX2P_s lab=VDD}
C {lab_pin.sym} 1180 3600 0 0 {name=lMX2P_g lab=sp2}
C {lab_pin.sym} 1220 3630 0 1 {name=lMX2P_d lab=r2_p}
C {lab_pin.sym} 1220 3600 0 1 {name=lMX2P_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1540 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 3600 0 0 {name=MX2PC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 3570 0 1 {name=lMX2PC_s lab=r2_p}
C {lab_pin.sym} 1480 3600 0 0 {name=lMX2PC_g lab=vbp}
C {lab_pin.sym} 1520 3630 0 1 {name=lMX2PC_d lab=r2}
C {lab_pin.sym} 1520 3600 0 1 {name=lMX2PC_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 1840 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3600 0 0 {name=MR2C l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 1 {name=lMR2C_d lab=r2}
C {lab_pin.sym} 1780 3600 0 0 {name=lMR2C_g lab=vbn}
C {lab_pin.sym} 1820 3630 0 1 {name=lMR2C_s lab=r2_s}
C {lab_pin.sym} 1820 3600 0 1 {name=lMR2C_b lab=VSS}
T {r2 line, LV cascode diode, as the x1 nmos line} 2140 3540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 3600 0 0 {name=MR2 l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 3570 0 1 {name=lMR2_d lab=r2_s}
C {lab_pin.sym} 2080 3600 0 0 {name=lMR2_g lab=r2}
C {lab_pin.sym} 2120 3630 0 1 {name=lMR2_s lab=VSS}
C {lab_pin.sym} 2120 3600 0 1 {name=lMR2_b lab=VSS}

T {z2- into node A returns I_x2} 0 3930 0 0 0.4 0.4 {}
T {1:1, sources I_M6} 40 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 4050 0 0 {name=MZ2NP l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 4020 0 1 {name=lMZ2NP_s lab=VDD}
C {lab_pin.sym} -20 4050 0 0 {name=lMZ2NP_g lab=q2}
C {lab_pin.sym} 20 4080 0 1 {name=lMZ2NP_d lab=z2n_p}
C {lab_pin.sym} 20 4050 0 1 {name=lMZ2NP_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 340 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 4050 0 0 {name=MZ2NPC l=1u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 4020 0 1 {name=lMZ2NPC_s lab=z2n_p}
C {lab_pin.sym} 280 4050 0 0 {name=lMZ2NPC_g lab=vbp}
C {lab_pin.sym} 320 4080 0 1 {name=lMZ2NPC_d lab=Z2N}
C {lab_pin.sym} 320 4050 0 1 {name=lMZ2NPC_b lab=VDD}
T {cascode, twice the main width at L=1u, copy gain within 0.4 %} 640 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 4050 0 0 {name=MZ2NNC l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 4020 0 1 {name=lMZ2NNC_d lab=Z2N}
C {lab_pin.sym} 580 4050 0 0 {name=lMZ2NNC_g lab=vbn}
C {lab_pin.sym} 620 4080 0 1 {name=lMZ2NNC_s lab=z2n_n}
C {lab_pin.sym} 620 4050 0 1 {name=lMZ2NNC_b lab=VSS}
T {1:1, sinks I_M3} 940 3990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 4050 0 0 {name=MZ2NN l=1u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 4020 0 1 {name=lMZ2NN_d lab=z2n_n}
C {lab_pin.sym} 880 4050 0 0 {name=lMZ2NN_g lab=r2}
C {lab_pin.sym} 920 4080 0 1 {name=lMZ2NN_s lab=VSS}
C {lab_pin.sym} 920 4050 0 1 {name=lMZ2NN_b lab=VSS}
