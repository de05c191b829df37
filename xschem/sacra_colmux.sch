v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=Mbl0_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low} 140 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 170 0 1 {name=l1 lab=bl0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=sel0}
C {devices/lab_pin.sym} 220 230 0 1 {name=l3 lab=dbl}
C {devices/lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 200 0 0 {name=Mbl0_p L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the precharge level} 400 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 230 0 1 {name=l5 lab=dbl}
C {devices/lab_pin.sym} 440 200 0 0 {name=l6 lab=sel0_n}
C {devices/lab_pin.sym} 480 170 0 1 {name=l7 lab=bl0}
C {devices/lab_pin.sym} 480 200 0 1 {name=l8 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=Mblb0_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low} 660 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 170 0 1 {name=l9 lab=blb0}
C {devices/lab_pin.sym} 700 200 0 0 {name=l10 lab=sel0}
C {devices/lab_pin.sym} 740 230 0 1 {name=l11 lab=dblb}
C {devices/lab_pin.sym} 740 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 200 0 0 {name=Mblb0_p L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the precharge level} 920 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l13 lab=dblb}
C {devices/lab_pin.sym} 960 200 0 0 {name=l14 lab=sel0_n}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l15 lab=blb0}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l16 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=Mbl1_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low} 1180 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l17 lab=bl1}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l18 lab=sel1}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l19 lab=dbl}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=Mbl1_p L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the precharge level} 1440 250 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l21 lab=dbl}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l22 lab=sel1_n}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l23 lab=bl1}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l24 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 420 0 0 {name=Mblb1_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low} 140 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 390 0 1 {name=l25 lab=blb1}
C {devices/lab_pin.sym} 180 420 0 0 {name=l26 lab=sel1}
C {devices/lab_pin.sym} 220 450 0 1 {name=l27 lab=dblb}
C {devices/lab_pin.sym} 220 420 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 420 0 0 {name=Mblb1_p L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the precharge level} 400 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 450 0 1 {name=l29 lab=dblb}
C {devices/lab_pin.sym} 440 420 0 0 {name=l30 lab=sel1_n}
C {devices/lab_pin.sym} 480 390 0 1 {name=l31 lab=blb1}
C {devices/lab_pin.sym} 480 420 0 1 {name=l32 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 420 0 0 {name=Mbl2_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low} 660 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 390 0 1 {name=l33 lab=bl2}
C {devices/lab_pin.sym} 700 420 0 0 {name=l34 lab=sel2}
C {devices/lab_pin.sym} 740 450 0 1 {name=l35 lab=dbl}
C {devices/lab_pin.sym} 740 420 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 420 0 0 {name=Mbl2_p L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the precharge level} 920 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 450 0 1 {name=l37 lab=dbl}
C {devices/lab_pin.sym} 960 420 0 0 {name=l38 lab=sel2_n}
C {devices/lab_pin.sym} 1000 390 0 1 {name=l39 lab=bl2}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l40 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 1240 420 0 0 {name=Mblb2_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low} 1180 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1260 390 0 1 {name=l41 lab=blb2}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l42 lab=sel2}
C {devices/lab_pin.sym} 1260 450 0 1 {name=l43 lab=dblb}
C {devices/lab_pin.sym} 1260 420 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 420 0 0 {name=Mblb2_p L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the precharge level} 1440 470 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l45 lab=dblb}
C {devices/lab_pin.sym} 1480 420 0 0 {name=l46 lab=sel2_n}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l47 lab=blb2}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l48 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 200 640 0 0 {name=Mbl3_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low} 140 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 610 0 1 {name=l49 lab=bl3}
C {devices/lab_pin.sym} 180 640 0 0 {name=l50 lab=sel3}
C {devices/lab_pin.sym} 220 670 0 1 {name=l51 lab=dbl}
C {devices/lab_pin.sym} 220 640 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 640 0 0 {name=Mbl3_p L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the precharge level} 400 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 480 670 0 1 {name=l53 lab=dbl}
C {devices/lab_pin.sym} 440 640 0 0 {name=l54 lab=sel3_n}
C {devices/lab_pin.sym} 480 610 0 1 {name=l55 lab=bl3}
C {devices/lab_pin.sym} 480 640 0 1 {name=l56 lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} 720 640 0 0 {name=Mblb3_n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {passes the write low} 660 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 740 610 0 1 {name=l57 lab=blb3}
C {devices/lab_pin.sym} 700 640 0 0 {name=l58 lab=sel3}
C {devices/lab_pin.sym} 740 670 0 1 {name=l59 lab=dblb}
C {devices/lab_pin.sym} 740 640 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 980 640 0 0 {name=Mblb3_p L=0.18 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {passes the precharge level} 920 690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1000 670 0 1 {name=l61 lab=dblb}
C {devices/lab_pin.sym} 960 640 0 0 {name=l62 lab=sel3_n}
C {devices/lab_pin.sym} 1000 610 0 1 {name=l63 lab=blb3}
C {devices/lab_pin.sym} 1000 640 0 1 {name=l64 lab=vdda}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=bl0}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=blb0}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=bl1}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=blb1}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=bl2}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=blb2}
C {devices/iopin.sym} -200 240 0 0 {name=p7 lab=bl3}
C {devices/iopin.sym} -200 280 0 0 {name=p8 lab=blb3}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=sel0}
C {devices/ipin.sym} -200 360 0 0 {name=p10 lab=sel1}
C {devices/ipin.sym} -200 400 0 0 {name=p11 lab=sel2}
C {devices/ipin.sym} -200 440 0 0 {name=p12 lab=sel3}
C {devices/ipin.sym} -200 480 0 0 {name=p13 lab=sel0_n}
C {devices/ipin.sym} -200 520 0 0 {name=p14 lab=sel1_n}
C {devices/ipin.sym} -200 560 0 0 {name=p15 lab=sel2_n}
C {devices/ipin.sym} -200 600 0 0 {name=p16 lab=sel3_n}
C {devices/iopin.sym} -200 640 0 0 {name=p17 lab=dbl}
C {devices/iopin.sym} -200 680 0 0 {name=p18 lab=dblb}
C {devices/iopin.sym} -200 720 0 0 {name=p19 lab=vdda}
C {devices/iopin.sym} -200 760 0 0 {name=p20 lab=vss}
T {PMOS devices here are 0.18 um long or more: off at ff, 85 C, the 0.15 um bin leaks about 44 nA/um and the 0.18 um bin about 2 nA/um (sleep current).} 140 -120 0 0 0.25 0.25 {}
