v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=ib}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vdrv}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vsense}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
T {Bias from ib (50 uA sunk by the amplifier bias block), 10 uA per 4 um finger} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.5u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {ib diode, 5 units of 10 uA, vsg near 0.53 V} 60 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MPSW l=2u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l5 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=ib}
C {lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {replica switch current, 40 uA, long for matching} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPRES l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l9 sig_type=std_logic lab=vres}
C {lab_pin.sym} 1180 0 0 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 -30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {replica resistor current, 20 uA, same vds as MPSW} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPT l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1780 0 0 0 {name=l14 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1820 -30 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {slow amplifier tail, 2 uA keeps the outer loop slow} 1860 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MPL l=0.5u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 1 {name=l17 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2380 0 0 0 {name=l18 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2420 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {second stage load, 2 uA} 2460 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MPN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l21 sig_type=std_logic lab=nd}
C {lab_pin.sym} 2980 0 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 3020 -30 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {10 uA into the NMOS reference} 3060 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 0 0 0 {name=MND l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 1 {name=l25 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3580 0 0 0 {name=l26 sig_type=std_logic lab=nd}
C {lab_pin.sym} 3620 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {NMOS reference diode, 10 uA} 3660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 0 0 0 {name=MNT l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l29 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 4180 0 0 0 {name=l30 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4220 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4220 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {fast amplifier tail, 200 uA, keeps the phase margin with the heavier bleed} 4260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=MNB l=0.5u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 1 {name=l33 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 4780 0 0 0 {name=l34 sig_type=std_logic lab=nd}
C {lab_pin.sym} 4820 30 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4820 0 0 1 {name=l36 sig_type=std_logic lab=vss}
T {rail bleed, 80 uA, pulls the rail back after the overshoot of the all-bits edge} 4860 -40 0 0 0.2 0.2 {}
T {Replica switch and replica resistor} 0 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MS1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l37 sig_type=std_logic lab=rw}
C {lab_pin.sym} -20 500 0 0 {name=l38 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 20 530 0 1 {name=l39 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 500 0 1 {name=l40 sig_type=std_logic lab=vss}
T {two cell fingers of 2.5 um, five in series for 36 mV at 40 uA} 60 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MS2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l41 sig_type=std_logic lab=s1}
C {lab_pin.sym} 580 500 0 0 {name=l42 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 620 530 0 1 {name=l43 sig_type=std_logic lab=s2}
C {lab_pin.sym} 620 500 0 1 {name=l44 sig_type=std_logic lab=vss}
T {stack} 660 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MS3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l45 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 500 0 0 {name=l46 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1220 530 0 1 {name=l47 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1220 500 0 1 {name=l48 sig_type=std_logic lab=vss}
T {stack} 1260 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MS4 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 470 0 1 {name=l49 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1780 500 0 0 {name=l50 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 1820 530 0 1 {name=l51 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1820 500 0 1 {name=l52 sig_type=std_logic lab=vss}
T {stack} 1860 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MS5 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 470 0 1 {name=l53 sig_type=std_logic lab=s4}
C {lab_pin.sym} 2380 500 0 0 {name=l54 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 2420 530 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 500 0 1 {name=l56 sig_type=std_logic lab=vss}
T {stack} 2460 460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 500 0 0 {name=RREP w=4e-6 l=34.55e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 470 0 0 {name=l57 sig_type=std_logic lab=vres}
C {lab_pin.sym} 3000 530 0 0 {name=l58 sig_type=std_logic lab=vss}
T {twice the stack and its wiring at half their current, 4 um wide for matching, trimmed for the rppd heads} 3040 460 0 0 0.2 0.2 {}
C {res.sym} 3600 500 0 0 {name=RWREP value="188 tc1=0.00353 scale=\{drawn(1, 0.601, 0.303)\}" m=1}
C {lab_pin.sym} 3600 470 0 0 {name=l90 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 3600 530 0 0 {name=l91 sig_type=std_logic lab=rw}
T {replica wiring: four diffusion contacts and five via1 to via4 cuts in series, 188 ohm at the kit's high-end values, 20 % of the stack, so the rail holds switch plus wiring to the rppd sheet; the cells' drawn terminals are 12 to 15 % of their switches and the rest makes up for the pins and tracks of the shunt arms; 113 and 57 ohm at the typical and low-end values, the kit's wiring TC1} 3640 460 0 0 0.2 0.2 {}
T {Outer loop amplifier, replica balance} 0 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MSP1 l=8u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l59 sig_type=std_logic lab=o1d}
C {lab_pin.sym} -20 1000 0 0 {name=l60 sig_type=std_logic lab=vres}
C {lab_pin.sym} 20 970 0 1 {name=l61 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 1000 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {wide and long for offset, inputs near 40 mV, 1280 um2 a side} 60 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1000 0 0 {name=MSP2 l=8u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 1030 0 1 {name=l63 sig_type=std_logic lab=o1}
C {lab_pin.sym} 580 1000 0 0 {name=l64 sig_type=std_logic lab=vsw}
C {lab_pin.sym} 620 970 0 1 {name=l65 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 1000 0 1 {name=l66 sig_type=std_logic lab=vdd}
T {matched to MSP1} 660 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1000 0 0 {name=MSN1 l=16u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l67 sig_type=std_logic lab=o1d}
C {lab_pin.sym} 1180 1000 0 0 {name=l68 sig_type=std_logic lab=o1d}
C {lab_pin.sym} 1220 1030 0 1 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 0 1 {name=l70 sig_type=std_logic lab=vss}
T {low vgs keeps the pair saturated, long for gain} 1260 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1000 0 0 {name=MSN2 l=16u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=l71 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1780 1000 0 0 {name=l72 sig_type=std_logic lab=o1d}
C {lab_pin.sym} 1820 1030 0 1 {name=l73 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l74 sig_type=std_logic lab=vss}
T {matched to MSN1} 1860 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1000 0 0 {name=MSN3 l=16u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 970 0 1 {name=l75 sig_type=std_logic lab=vref}
C {lab_pin.sym} 2380 1000 0 0 {name=l76 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2420 1030 0 1 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 1000 0 1 {name=l78 sig_type=std_logic lab=vss}
T {twice MSN1 at twice the current, no systematic offset} 2460 960 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 1000 0 0 {name=CC model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3000 970 0 0 {name=l79 sig_type=std_logic lab=o1}
C {lab_pin.sym} 3000 1030 0 0 {name=l80 sig_type=std_logic lab=vref}
T {3.75 pF Miller, outer loop near 100 kHz so a rail dip barely moves vref} 3040 960 0 0 0.2 0.2 {}
T {Rail amplifier and pass device} 0 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RTOP w=0.5e-6 l=38.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l81 sig_type=std_logic lab=vsense}
C {lab_pin.sym} 0 1530 0 0 {name=l82 sig_type=std_logic lab=vdiv}
T {20 kohm} 40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 1500 0 0 {name=RBOT w=0.5e-6 l=154e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1470 0 0 {name=l83 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 600 1530 0 0 {name=l84 sig_type=std_logic lab=vss}
T {80 kohm, vdiv = 0.8 vsense keeps the fast pair tail in saturation} 640 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MF1 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1470 0 1 {name=l85 sig_type=std_logic lab=fd}
C {lab_pin.sym} 1180 1500 0 0 {name=l86 sig_type=std_logic lab=vdiv}
C {lab_pin.sym} 1220 1530 0 1 {name=l87 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 1220 1500 0 1 {name=l88 sig_type=std_logic lab=vss}
T {25 uA each side, fast pair} 1260 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MF2 l=0.26u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l89 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1780 1500 0 0 {name=l90 sig_type=std_logic lab=vreff}
C {lab_pin.sym} 1820 1530 0 1 {name=l91 sig_type=std_logic lab=ftail}
C {lab_pin.sym} 1820 1500 0 1 {name=l92 sig_type=std_logic lab=vss}
T {matched to MF1} 1860 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1500 0 0 {name=MFA l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 1530 0 1 {name=l93 sig_type=std_logic lab=fd}
C {lab_pin.sym} 2380 1500 0 0 {name=l94 sig_type=std_logic lab=fd}
C {lab_pin.sym} 2420 1470 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 1500 0 1 {name=l96 sig_type=std_logic lab=vdd}
T {short load, pg node pole above 100 MHz} 2460 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1500 0 0 {name=MFB l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1530 0 1 {name=l97 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2980 1500 0 0 {name=l98 sig_type=std_logic lab=fd}
C {lab_pin.sym} 3020 1470 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3020 1500 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {matched to MFA} 3060 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 1500 0 0 {name=MPASS l=0.13u w=75u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3620 1530 0 1 {name=l101 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 3580 1500 0 0 {name=l102 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3620 1470 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3620 1500 0 1 {name=l104 sig_type=std_logic lab=vdd}
T {wide for the gate charge current at 50 mV headroom (slow_hot), not wider to limit the overshoot at tt} 3660 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1500 0 0 {name=CL model=cap_cmim w=140e-6 l=140e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1470 0 0 {name=l105 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 4200 1530 0 0 {name=l106 sig_type=std_logic lab=vss}
T {29 pF rail decoupling, holds the dip from seven drivers under 100 mV} 4240 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 1500 0 0 {name=RF w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4800 1470 0 0 {name=l107 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4800 1530 0 0 {name=l108 sig_type=std_logic lab=vreff}
T {50 kohm, vref filter} 4840 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5400 1500 0 0 {name=CF model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 5400 1470 0 0 {name=l109 sig_type=std_logic lab=vreff}
C {lab_pin.sym} 5400 1530 0 0 {name=l110 sig_type=std_logic lab=vss}
T {0.94 pF. The 20 kohm vref node took a 9 mV kick from pg through MF2, so the fast pair sees vref through a 3 MHz pole, far above the outer loop} 5440 1460 0 0 0.2 0.2 {}
