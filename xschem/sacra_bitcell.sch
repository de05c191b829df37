v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mdown_q L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cell ratio 2 against the access device} 140 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=q}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=qb}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=Mdown_qb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cell ratio 2 against the access device} 400 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=qb}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=q}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=Mup_q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, weaker than the access device for writes} 660 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 230 0 1 {name=l9 lab=q}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=qb}
C {devices/lab_pin.sym} 740 170 0 1 {name=l11 lab=vpuf}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=vpuf}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=Mup_qb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, weaker than the access device for writes} 920 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l13 lab=qb}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=q}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l15 lab=vpuf}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=vpuf}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=Mpass_q L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeps reads from flipping the cell} 1180 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=bl}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=wl}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 lab=q}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mpass_qb L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, keeps reads from flipping the cell} 1440 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l21 lab=blb}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 lab=wl}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l23 lab=qb}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 lab=vss}
C {devices/capa.sym} 200 -100 0 0 {name=Cq m=1 value=0.2f footprint=1206 device="wire estimate"}
T {storage node wire, equal on both sides} 140 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -130 0 1 {name=l25 lab=q}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l26 lab=vss}
C {devices/capa.sym} 400 -100 0 0 {name=Cqb m=1 value=0.2f footprint=1206 device="wire estimate"}
T {storage node wire, equal on both sides} 340 -60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 -130 0 1 {name=l27 lab=qb}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l28 lab=vss}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=blb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=wl}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vpuf}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vss}
