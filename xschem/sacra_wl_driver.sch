v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mup L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {drives 32 access gates and the wire} 140 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=wl}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=sel_n}
C {devices/lab_pin.sym} 220 170 0 1 {name=l3 lab=vpuf}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vpuf}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=Mdown L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds the wordline low while vpuf ramps} 400 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=wl}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=sel_n}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=vss}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=sel_n}
C {devices/opin.sym} -200 40 0 0 {name=p2 lab=wl}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vpuf}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
T {PMOS devices here are 0.18 um long or more: off at ff, 85 C, the 0.15 um bin leaks about 44 nA/um and the 0.18 um bin about 2 nA/um (sleep current).} 140 -120 0 0 0.25 0.25 {}
