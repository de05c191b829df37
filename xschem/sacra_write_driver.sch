v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Minvert_p L=0.18 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {data inverter} 140 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 230 0 1 {name=l1 lab=wdata_n}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=wdata}
C {devices/lab_pin.sym} 220 170 0 1 {name=l3 lab=vdda}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=Minvert_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {data inverter} 400 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 170 0 1 {name=l5 lab=wdata_n}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=wdata}
C {devices/lab_pin.sym} 480 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Menable_blb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {overpowers the cell pull-up through the mux} 660 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=dblb}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=we}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 lab=mid_blb}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=Mdata_blb L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {overpowers the cell pull-up through the mux} 920 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l13 lab=mid_blb}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=wdata}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=Menable_bl L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {overpowers the cell pull-up through the mux} 1180 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=dbl}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=we}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 lab=mid_bl}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=Mdata_bl L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {overpowers the cell pull-up through the mux} 1440 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l21 lab=mid_bl}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 lab=wdata_n}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 lab=vss}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=dbl}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=dblb}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=we}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=wdata}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdda}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
T {PMOS devices here are 0.18 um long or more: off at ff, 85 C, the 0.15 um bin leaks about 44 nA/um and the 0.18 um bin about 2 nA/um (sleep current).} 140 -120 0 0 0.25 0.25 {}
