v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mpre_bl L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {full bitline swing well inside the high phase} 140 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=bl}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=pre_gate_n}
C {devices/lab_pin.sym} 220 170 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mpre_blb L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {full bitline swing well inside the high phase} 400 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 230 0 1 {name=l5 lab=blb}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=pre_gate_n}
C {devices/lab_pin.sym} 480 170 0 1 {name=l7 lab=vdda}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=Mequal L=0.18 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equaliser, minimum} 660 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 230 0 1 {name=l9 lab=bl}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=pre_gate_n}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11 lab=blb}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=Mhold_bl L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds a static line only} 920 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 lab=bl}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=bl_hold}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=Mhold_blb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds a static line only} 1180 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=blb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=bl_hold}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 lab=vss}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=pre_gate_n}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=bl_hold}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {PMOS devices here are 0.18 um long or more: off at ff, 85 C, the 0.15 um bin leaks about 44 nA/um and the 0.18 um bin about 2 nA/um (sleep current).} 140 -120 0 0 0.25 0.25 {}
