v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=d}
C {iopin.sym} 0 40 0 0 {name=p2 lab=s}
C {ipin.sym} 0 80 0 0 {name=p3 lab=g}
C {iopin.sym} 0 120 0 0 {name=p4 lab=vss}
T {Two devices, body tied to vss} 160 -140 0 0 0.25 0.25 {}
T {The body is tied because the kit's isolated p-well (isolbox) adds about 0.8 fF/um2 at zero bias,
more than the drain and source junctions it would hide. The line rests at 0 V, so the junctions
stay reverse biased up to the +5 dBm swing (0.4 V peak a side).} 160 -110 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=w ng=ng m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=d}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=g1}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M2 l=0.13u w=w ng=ng m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 180 200 0 0 {name=l6 lab=g2}
C {lab_pin.sym} 220 230 0 1 {name=l7 lab=s}
C {lab_pin.sym} 220 200 0 1 {name=l8 lab=vss}
T {Ron*W 900 ohm*um a device at 0.99 V, fingers 2.5 um wide} 260 90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=R1 w=0.5e-6 l='(0.184/(2.5e-6*ng)-140)*0.506/258.4*1e-6' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 0 {name=l9 lab=g}
C {lab_pin.sym} 450 30 0 0 {name=l10 lab=g1}
C {sg13g2_pr/rppd.sym} 450 200 0 0 {name=R2 w=0.5e-6 l='(0.184/(2.5e-6*ng)-140)*0.506/258.4*1e-6' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 170 0 0 {name=l11 lab=g}
C {lab_pin.sym} 450 230 0 0 {name=l12 lab=g2}
T {Lengths use ng (2.5 um fingers) because w inside an rppd instance is its own width.} 160 300 0 0 0.15 0.15 {}
T {gate bias 184 kohm*um / w, sized for line loss, gate node 0.80 ns on, 0.36 ns off
at slow_hot on the extracted core (taus bench), under the 1 ns that settling allows} 480 80 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R3 w=0.5e-6 l='(0.525/(2.5e-6*ng)-140)*0.506/258.4*1e-6' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l13 lab=d}
C {lab_pin.sym} 700 30 0 0 {name=l14 lab=mid}
C {sg13g2_pr/rppd.sym} 700 200 0 0 {name=R4 w=0.5e-6 l='(0.525/(2.5e-6*ng)-140)*0.506/258.4*1e-6' model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 170 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 700 230 0 0 {name=l16 lab=s}
T {drain-source 525 kohm*um / w, holds mid at the line voltage,
mid node of an off stack 0.74 ns at slow_hot (taus bench)} 730 80 0 0 0.15 0.15 {}
